* gm/ID tables of {{ device }} at {{ process }}
.lib {{ library }} {{ process }}

* sources, with the pfet's biases negated
vg g 0 dc 0 ac 1
vd d 0 dc 0
vb b 0 dc 0
hsense sense 0 vd 1

{% for width, length in sizes %}
x{{ loop.index }} d g 0 b {{ device }} w={{ width }} l={{ length }}
{% endfor %}

.save all{% for name in vectors %} {{ name }}{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach celsius {{ temps | join(" ") }}
  option temp = $celsius

* dc sweeps of vgs, fine up to the knee of strong inversion, then coarse. wrdata writes
* every vector of the plot: naming the saved ones costs ngspice a lookup each, and
* takes longer than the sweeps themselves.
  foreach vds {{ vds | join(" ") }}
    alter vd dc = {{ sign }}$vds
    foreach vsb {{ vsb | join(" ") }}
      alter vb dc = {{ body_sign }}$vsb
{% for start, stop, step in vgs_sweeps %}
      dc vg {{ sign }}{{ start }} {{ sign }}{{ stop }} {{ sign }}{{ step }}
      wrdata sweep_{$celsius}_{$vds}_{$vsb}_{{ loop.index }}.txt all

      destroy all
{% endfor %}
    end
  end

* drain noise at single points. hsense reads the drain current at 1 V/A, and the
* trailing 1 of the noise line keeps the density of every generator, of which we take id.
  foreach vds {{ noise_vds | join(" ") }}
    alter vd dc = {{ sign }}$vds
    foreach vsb {{ noise_vsb | join(" ") }}
      alter vb dc = {{ body_sign }}$vsb
      foreach vgs {{ noise_vgs | join(" ") }}
        alter vg dc = {{ sign }}$vgs
        noise v(sense) vg lin 1 {{ noise_hz }} {{ noise_hz }} 1
{% for size in sizes %}
        let n{{ loop.index }} = onoise.m.x{{ loop.index }}.m{{ device }}.id
{% endfor %}
        echo noise $celsius $vds $vsb $vgs{% for size in sizes %} $&n{{ loop.index }}{% endfor %}

        destroy all
      end
    end
  end
end
.endc
.end

* {{ cell }}: stage-1 loop answering a 1 mV offset step in the window, {{ corner }}
{% import "study/plant.j2" as planted %}
{{ header }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
ib vdd ibias 10u

* phase drives: ideal sources stand in for the phase logic; the window stays open
vaz az 0 pwl({{ az }})
vazb azb 0 pwl({{ azb }})
vrst rst 0 0
vinit init 0 0
vip inp 0 0
vin inn 0 0
{{ planted.source(plant) -}}
xdut {{ plant.gate }} inn outp outn ibias az azb rst init vdd 0 {{ cell }}
.ic {% for node, level in initial %}v(xdut.{{ node }})={{ "%.6g" % level }} {% endfor %}


.options method=gear maxord=2 reltol=1e-5 abstol=1e-14 vntol=1e-9
.save all @m.xdut.xl1.xo1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xdut.x1.xaa.msky130_fd_pr__pfet_g5v0d10v5[gm]
.tran 0.1n {{ stop }}n 0 0.5n

.control
set num_threads=1
{{ planted.alters(plant) -}}
run
let od = v(xdut.o1p) - v(xdut.o1n)
meas tran m_before find od at={{ step - 1 }}n
meas tran m_early find od at={{ early }}n
meas tran m_late find od at={{ late }}n
let tau = ({{ late }}n - {{ early }}n) / ln((m_early - m_before) / (m_late - m_before))
print tau
meas tran m_gm_loop find @m.xdut.xl1.xo1.msky130_fd_pr__pfet_g5v0d10v5[gm] at={{ step - 1 }}n
meas tran m_gm_aux find @m.xdut.x1.xaa.msky130_fd_pr__pfet_g5v0d10v5[gm] at={{ step - 1 }}n
let gm_loop = m_gm_loop
let gm_aux = m_gm_aux
print gm_loop gm_aux
.endc
.end

Stage-1 gain and noise with and without the xhigh_po temperature coefficient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param supply=4.5 vin=0

* ngspice drops tc1 and tc2 of the xhigh_po body, so the load is flat in temperature.
* The card gives tc1 = -1.47e-3 - 5e-7*2000 and tc2 = 2.7e-6 about 25 C, a factor of 0.780 at 125 C,
* applied here by shortening the body.
.param rlength=14.09

Vdd vdd 0 {supply}
Vcm cm 0 {vin}
Vdiff gatep cm dc 0 ac 1
Itail vdd cs 200u
XM1 outp gatep cs cs sky130_fd_pr__pfet_g5v0d10v5 W=800 L=2 nf=40
XM2 outn cm cs cs sky130_fd_pr__pfet_g5v0d10v5 W=800 L=2 nf=40
XR1 outp 0 0 sky130_fd_pr__res_xhigh_po_5p73 L={rlength}
XR2 outn 0 0 sky130_fd_pr__res_xhigh_po_5p73 L={rlength}
XC1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 outn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.control
set num_threads=1
foreach length 14.09 10.99
  alterparam rlength = $length
  reset
  op
  let rload = v(outp)/100u
  print rload v(outp)
  ac dec 50 100k 100g
  let gain = mag(v(outp,outn))
  meas ac a1 find gain at=100k
  let a1_3db = a1/sqrt(2)
  meas ac f3db when gain=a1_3db fall=1
  set again = $&a1
  noise v(outp,outn) Vdiff dec 50 100k 100g
  let vn_in_uv = onoise_total/$again*1e6
  print vn_in_uv
end
.endc
.end

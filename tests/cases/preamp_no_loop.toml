# Pre-amplifier candidates of the study, sized by hand.
# The sizes are provisional: the sizer replaces them for the chosen arrangement.
# Widths and lengths in um, resistors in ohm, capacitors in F.
# A tail unit is one copy of the pbias diode (W = 4, L = 2), 10 uA.

switch_w = 0.42

[unit]
w = 4
l = 2

[bias]
wn = 4
ln = 4
wc = 2
lc = 4
wv = 8
lv = 4

# Section V-A of the 16-bit reference: four stages with the current halved stage by
# stage, L = 1 pairs, plain tails, each stage nulled on its own output by a loop
# amplifier that is zeroed while the converter converts.
[candidate.reference]
scheme = "local"
about = "four stages, each nulled on its own output by a zeroed loop amplifier (reference, Section V-A)"

[[candidate.reference.stage]]
w = 100
l = 1
tail_units = 10
load_ohm = 10e3
cl_f = 0.5e-12
reset_w = 1
aux = true
aux_w = 12
aux_units = 1.25
cst_f = 2e-12

[[candidate.reference.stage]]
w = 50
l = 1
tail_units = 5
load_ohm = 20e3
cl_f = 0.25e-12
reset_w = 1
aux = true
aux_w = 6
aux_units = 0.62
cst_f = 2e-12

[[candidate.reference.stage]]
w = 25
l = 1
tail_units = 3
load_ohm = 33e3
cl_f = 0.15e-12
reset_w = 1
aux = true
aux_w = 3
aux_units = 0.38
cst_f = 2e-12

[[candidate.reference.stage]]
w = 12
l = 1
tail_units = 2
load_ohm = 50e3
cl_f = 0.1e-12
reset_w = 1
aux = true
aux_w = 2
aux_units = 0.25
cst_f = 2e-12

# The plan's first arrangement: one auxiliary pair at stage 1, whose gates follow the
# final output during az, so one loop holds every stage.
[candidate.single_loop]
scheme = "single"
about = "three stages, one loop from the final output to a stage-1 auxiliary pair"

[[candidate.single_loop.stage]]
w = 40
l = 1
tail_units = 10
load_ohm = 10e3
cl_f = 0.5e-12
reset_w = 1
aux = true
aux_w = 4
aux_units = 1
cst_f = 2e-12

[[candidate.single_loop.stage]]
w = 100
l = 1
tail_units = 5
load_ohm = 24e3
cl_f = 0.2e-12
reset_w = 1

[[candidate.single_loop.stage]]
w = 40
l = 1
tail_units = 2
load_ohm = 60e3
cl_f = 0.08e-12
reset_w = 1

# The reference's local loops with a wide L = 2 stage-1 pair in weak inversion on a
# cascoded tail, whose transconductance barely moves between 0 V and VREF/2.
[candidate.long_channel]
scheme = "local"
about = "three stages, local zeroed loops, wide L = 2 stage-1 pair on a cascoded tail"

[[candidate.long_channel.stage]]
w = 800
l = 2
tail_units = 10
tail_cascode = true
load_ohm = 10e3
cl_f = 0.5e-12
reset_w = 1
aux = true
aux_w = 80
aux_units = 1
cst_f = 2e-12

[[candidate.long_channel.stage]]
w = 100
l = 1
tail_units = 5
load_ohm = 24e3
cl_f = 0.2e-12
reset_w = 1
aux = true
aux_w = 20
aux_units = 1
cst_f = 2e-12

[[candidate.long_channel.stage]]
w = 40
l = 1
tail_units = 2
load_ohm = 60e3
cl_f = 0.08e-12
reset_w = 1
aux = true
aux_w = 10
aux_units = 0.5
cst_f = 2e-12

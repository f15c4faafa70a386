# Device tables and mismatch coefficients

`arnos tables` (`make tables`) sweeps both 5 V devices with batch ngspice and writes
their gm/ID tables and the mismatch coefficients of the devices the comparator uses.
Everything lands in build/gmid and is rebuilt by every CI run.

## gm/ID tables

Each process corner (tt, ss, ff) of each device is one ngspice run that loads
sky130.lib.spice once and loops temperature (-40, 27 and 125 C), length (0.5 to 4 um),
vds and vsb in its control block, with a dc sweep of vgs inside. The files are
build/gmid/DEVICE_PROCESS_TEMP.csv, one per device, corner and temperature, and each
begins with comment lines naming the kit, the corner, the temperature, the grid and the
units. Values are per um of width: id, gm, gds, gmb, cgg, cgs, cgd, cdd (with the
overlap capacitances, which ngspice's instance values leave out), vth, and the thermal
noise factor gamma on a coarser grid. The pfet is swept at vsg, vsd and vbs and its id
and vth are stored as magnitudes.

`gmid.Tables` reads them back. Between grid points id is interpolated on a log scale and
gm, gds and gmb as ratios to id. A temperature between two table temperatures (85 C at
tt_warm) is interpolated linearly between its two neighbours, and the same rule carries
the xhigh_po sheet resistance and the cap_mim_m3_1 capacitance per area, taken from the
kit's corner parameters and cards. The xhigh_po card's tc1 and tc2 are applied there,
because ngspice drops them (design review case P4). The cap_mim_m3_1 card has no
temperature terms. A missing or garbled table, a corner or temperature outside the tables
and a bias outside the grid are errors.

## Mismatch coefficients

build/gmid/pelgrom.csv holds coefficients of a single device, sigma = A / sqrt(W L), from
400 fixed-seed Monte Carlo samples at each of two sizes on the kit's mismatch models at
tt and 27 C. A pair's difference has sqrt(2) times the sigma. The figures below are from
the `arnos tables` run made here on 2026-12-20, whose file is rebuilt unchanged by every
run.

| device | quantity | A | kit's own coefficient |
|---|---|---|---|
| nfet_g5v0d10v5 (10/2, 40/4 um) | threshold | 8.28 mV um | 8.2 mV um |
| | current factor | 0.073 % um | none |
| pfet_g5v0d10v5 (10/2, 40/4 um) | threshold | 12.24 mV um | 12 mV um |
| | current factor | 0.36 % um | none |
| res_xhigh_po_5p73 (L 10, 40 um) | resistance | 4.60 % um | 4.64 % um |
| cap_mim_m3_1 (10 x 10, 20 x 20 um) | capacitance | 0.463 % um | 0.47 % um |

The kit varies only the threshold of the 5 V devices. The current-factor spread above is
fully correlated with it (through the model's mobility degradation), so it is no
independent term and must not be added to the threshold term in quadrature.

## Checks

| check | result | test |
|---|---|---|
| one table value per process corner against a direct operating point, both devices, three temperatures | within 1e-6 (bound 1 %) | tests/test_gmid_runs.py |
| 85 C interpolation against a direct 85 C run | id within 0.71 %, gm 1.58 %, gds 0.13 %, cgg 0.05 %, vth 0.01 mV (bounds 3 %, 3 %, 5 %, 3 %, 5 mV) | tests/test_gmid_runs.py |
| xhigh_po sheet resistance at 85 C against the card by hand | 1735.6 ohm/sq, equal | tests/test_gmid.py |
| sign of the temperature interpolation flipped (tests/faults/temp_interp_sign.patch, on a copy) | the 85 C nfet gm moves by 33 %, the pfet id by 29 % | tests/test_gmid_runs.py |
| fitted threshold coefficient against the spread of one size by hand, and against the kit | within three standard errors (150 samples a size in the test) | tests/test_pelgrom_runs.py |

The 85 C figures and the fault's movement are the ones the tests printed in the runs made
here. Interpolation between grid points in length and vds was not checked against
simulation. The whole `arnos tables` took 37 s on 8 cores in the run made here.

# Sizer

`arnos size spec/comparator16.toml` sizes the comparator of the 16-bit converter from its
specification. It keeps the pre-amplifier that the study chose (doc/preamp_study.md) and
scales it: the stage-1 tail, the currents of stages 2 to 4, the auxiliary pairs' share of
each tail, the loop amplifiers' currents, every stage's bandwidth and the storage capacitors.
Each try is judged at all six corners against the plan's budgets, and the sizer keeps the try
with the least supply current that meets them all, then the least area. It writes
build/sizing/comparator16.json (every size, t_amp, the reset timer's N and threshold, and the
predicted figures at every corner) and build/sizing/comparator16_preamp.toml, a sizes file
that `arnos study` reads. `arnos predict --corner NAME` prints one corner's predictions as
`name = value` lines for the bench post scripts. The sizing of the run made here is in
doc/comparator16_sizing.md, written by `arnos size spec/comparator16.toml --table
doc/comparator16_sizing.md`.

## Inputs

| file | what the sizer takes from it |
|---|---|
| spec/comparator16.toml | the converter, the DAC unit and its driver, the timing budgets, the plan's budgets, the fixed parts of the chosen pre-amplifier and the search |
| signoff/comparator16.limits.toml | the rows (offset, recovery, decision time, bit cycle, replica tracking) and the corners |
| build/gmid | the gm/ID tables and the Pelgrom coefficients (`arnos tables`) |
| spec/comparator16_first_cycles.csv | the gain share and the sensitivity to a stage-1 offset at cycles 2 and 3 of the reference's switching, from the first-cycles runs (`arnos shares build/study/recovery.csv`, after `make recovery`) |
| spec/comparator16_cells.toml | the latch of the first cells, which the sizer widens |
| spec/comparator16_handoff.csv | the hand-off delay and the falling threshold of each drawn Schmitt trigger of the reset timer at every corner, from transients of the drawn timer (`python -m arnos.timer spec/comparator16.toml`) |

The xhigh_po loads are taken at each corner's temperature from the kit's card, as our
schematic benches draw them, because ngspice drops the card's temperature coefficients.

## Design equations

Each topic is a module of arnos/design.

| module | what it gives |
|---|---|
| operating | a whole device's operating point from the tables at its finger width, the loads at temperature, MiM capacitors grown by the corner's edge, the p2ps parasitic of the loads |
| stage | the bias block, the tails with their impact-ionisation current, each stage's gain, output common mode and pole, the next stage's Miller load read at the stage's own pole |
| noise | the amplify-phase noise of the chain integrated at the stage-3 output and referred by the gain at the strobe (a step response of the stage poles), after the Appendix of the 16-bit reference |
| held | the noise held on every Cst, from a small-signal network of the window state: every stage, its loop amplifier, the held gates with their switches, and vb, which all held gates share |
| loops | the loop amplifier, each loop's gain, its two poles, damping, settling and start-up |
| headroom | the saturation margins of the stage-1 pair, tail cascode and tail at VREF/2, with both inputs there and with one input carrying the whole tail |
| offset | Pelgrom terms of the pairs, loads and storage capacitors, each loop's leftover, the switch charge, the stage-1 correction lost between 0 V and VREF/2, at the strobe and statically, and the sigma that 120 samples allow at 99 % |
| first_cycles | the cycle-2 trip point of the 99 % raw stage-1 offset and the largest stage-1 threshold sigma that the recovery row allows |
| latch | the StrongARM's regeneration constant, decision time, offset, charge per decision and area |
| replica | the DAC settling time, one replica's discharge, and the choice of N and threshold, each step counted with the drawn Schmitt trigger's hand-off delay at its fraction and corner (spec/comparator16_handoff.csv, written by `python -m arnos.timer spec/comparator16.toml`) |
| supply | the pre-amplifier's supply current and area |

Four effects set the accuracy of the predictions, and each was found by setting the model
against the study's benches:

- The tails' drain passes the impact-ionisation current beside the channel current, a third
  of it at ff and 125 C with 4.2 V across. The tables carry it (isub).
- The xhigh_po loads carry the kit's p2ps parasitic, 0.106 fF/um2 over half the body on each
  end. On the 40 to 60 kOhm loads of stages 3 and 4 it is about as large as the MiM load.
- The next stage's gate-drain capacitance loads a stage (1 + A) times, with A read at the
  stage's own pole, where it has fallen.
- ngspice gives the xhigh_po body no thermal noise, because the body is an expression
  resistor: a 5.0 kOhm load reads 0.94 nV/rtHz against 9.10 nV/rtHz for a plain 5 kOhm
  resistor (tests/test_design_runs.py). The sizer holds the noise budgets on the physical
  figure and predicts the simulated one for the noise prediction row (`vn_in_uv`), and pending
  keeps a 'tool:' row.

A window leftover of stage k (its raw offset over its loop gain, its zeroed loop amplifier)
is stored again by the loop of stage k + 1, so statically it cancels. At the strobe it does
not quite, because after the reset it returns through stage k's own pole while the
correction that cancels it acts one stage on; this is the offset at the strobe of case R26.
The switch charge left when az falls is seen by no loop. Its mean scales as the channel
charge over Cst through each stage's auxiliary share, but the factor that the study's settle
decks give ranges from -0.27 to -1.10 over the corners of three sizings run here on 2026-12-20
(the study's sizes drawn as 5 um fingers, and the sizer's first two sizings, Cst 2 and 1 pF and
Cst 6 and 2 pF), and the sizer
takes at each corner the largest of the three (-1.10 at ff_hot, arnos/design/offset.py).

Two budgets come from runs rather than from the equations. The start-up from discharged
storage converges more slowly at ss_hot than the loop's time constant gives: a stage-1 loop of
397 ns there left 1.2 uV after the stated start-up, and one of 569 ns left 5.8 uV (the settle
decks of the study's sizes and of the second sizing, in the same runs). The sizer
holds every loop under 420 ns at every corner. The first-cycles shares come from the runs of
the study's sizes and are taken for the sized pre-amplifier too; the recovery row is judged by
the offset bench.

## Search and budgets

The search of spec/comparator16.toml is tried in order of nominal current. For each stage-1
tail, later-stage scale, auxiliary share and loop speed, the operating points are found once
per corner in parallel processes; the bandwidth, the storage capacitors and the latch then
change only the poles and the stored terms. The budgets, all at every corner:

| budget | bound |
|---|---|
| amplify-phase noise | 35 uV |
| held noise | 30 uV |
| latch noise over the gain | 5 uV |
| total noise | 46 uV |
| offset sigma at 0 V and VREF/2 | 30.6 uV, the sigma for which 120 samples about 35 uV lie within 150 uV with 99 % |
| offset mean, static and at the strobe | 35 uV. The offset means are those of the first conversion after the loops settle; the drift over back-to-back conversions is not predicted. |
| correction lost between 0 V and VREF/2 | 20 uV sigma |
| gain at the strobe through stage 4 | 500 |
| start-up | 5 us, and every loop under 420 ns |
| loop damping at the coldest corners | 0.7 |
| stage-1 tail saturation margin at VREF/2 | 50 mV |
| stage-1 threshold sigma | 2.5 mV / (3.93 x the worst cycle-2 sensitivity), 0.568 mV |
| supply current | 1.0 mA for the pre-amplifier, 1.2 mA in all |

t_amp is the longest that the decision and bit-cycle rows allow after the slowest corner's
reset and the worst latch time taken 25 % longer, less 2 ns kept for the rdy-to-strobe logic and
the extracted latch. When no try meets every budget, `arnos size` stops with the budget that the
most tries missed and the best figure any try reached.

## Against the study's benches

The sized pre-amplifier was rendered with the study's templates and run through the study's
benches at all six corners (`arnos study --sizes build/sizing/comparator16_preamp.toml
--candidate comparator16`, made here on 2026-12-20). The predictions are taken at the study's
25 ns strobe and without the loads' thermal noise, as the benches simulate them.
tests/test_sizer_runs.py repeats the comparison in every CI run.

| corner | gain at strobe | amplify noise (uV) | held noise (uV) | total (uV) | lost 0 V to VREF/2 (uV sigma) | static offset (uV) | supply current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 400 / 372 (+7 %) | 21.4 / 22.1 (-3 %) | 15.7 / 15.8 (0 %) | 26.6 / 27.1 (-2 %) | 5.2 / 4.4 | -15.8 / -15.2 | 0.386 / 0.394 |
| ss_hot | 171 / 163 (+5 %) | 28.1 / 28.4 (-1 %) | 15.5 / 14.3 (+9 %) | 32.1 / 31.7 (+1 %) | 3.4 / 3.0 | -8.0 / -7.3 | 0.385 / 0.388 |
| ff_cold | 789 / 707 (+12 %) | 17.7 / 17.7 (0 %) | 16.8 / 18.6 (-10 %) | 24.4 / 25.7 (-5 %) | 7.8 / 7.1 | -28.6 / -26.7 | 0.439 / 0.433 |
| ss_cold | 901 / 917 (-2 %) | 21.8 / 20.3 (+7 %) | 15.4 / 18.5 (-17 %) | 26.7 / 27.5 (-3 %) | 5.7 / 6.3 | -15.3 / -6.3 | 0.380 / 0.382 |
| ff_hot | 136 / 126 (+7 %) | 29.4 / 30.3 (-3 %) | 17.5 / 18.9 (-8 %) | 34.2 / 35.8 (-4 %) | 4.7 / 7.3 | -34.5 / -31.5 | 0.447 / 0.449 |
| tt_warm | 208 / 199 (+5 %) | 25.0 / 25.8 (-3 %) | 15.9 / 15.9 (0 %) | 29.6 / 30.3 (-2 %) | 4.5 / 3.7 | -16.7 / -15.3 | 0.387 / 0.396 |

Each cell gives the prediction, then the run. Every budget of the plan's requirements table
holds in the runs at every corner: the amplify-phase noise is at most 30.3 uV (ff_hot) against
35 uV, the held noise 18.9 uV (ff_hot) against 30 uV, the correction
lost between 0 V and VREF/2 7.3 uV sigma (ff_hot) against 20 uV, the reset discards at most
1.04 uV per mV (tt, stage 1) against 10 uV per mV, the start-up leaves at most 0.65 uV (ss_hot)
against 5 uV, the stage-1 tail keeps 122 mV of saturation margin at VREF/2 (ss_hot, the
cascode), every full-scale first decision resolves, and the pre-amplifier with its bias draws
at most 0.449 mA (ff_hot) against 0.9 mA. The tables of these runs are in
doc/comparator16_study_figures.md.

The stage-1 loop's time constant, from the study's loop-step deck in the run of
tests/test_sizer_runs.py made here, was predicted at 217, 386,
132, 137, 344 and 308 ns against 210, 390, 109, 131, 352 and 301 ns simulated (tt, ss_hot,
ff_cold, ss_cold, ff_hot, tt_warm). Two figures lie outside the 15 % target, and
tests/test_sizer_runs.py lists them as misses: the held noise at ss_cold (-17 %) and the loop
at ff_cold (+21 %), where the loop is fastest and least damped. The model's held noise leaves out the flicker
noise of the loop amplifiers and the coupling between the loops beyond one stage. The
predicted total, which the noise prediction row compares, stays within 5 % at every corner.
The loads' thermal noise, which ngspice leaves out, adds 1.9 to 5.6 uV to the predicted total
(the physical figure that the budgets hold, 25.8 to 39.5 uV).

## Open

- `arnos size` takes about 60 s on 8 cores (57 to 65 s in the runs made here), against a
  10 s target. Most of it is the first operating points of each corner (tt_warm interpolates
  between table temperatures) and the latch's Newton solves.
- The systematic offset and the start-up rest on factors fitted to runs, above.
- The search keeps the study's auxiliary share and loop amplifier currents. A try with
  auxiliary pairs at 0.05 of the tails and loop amplifiers at twice the current met every
  budget by the equations, but in the study's benches its later stages' loops saturated at
  ff_hot and its start-up left 8.2 uV at ff_cold (design review case G8), and the equations
  do not yet hold the correction range or the coupling of fast loops.

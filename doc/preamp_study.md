# Pre-amplifier study

We chose a four-stage pre-amplifier whose stage 1 is a wide, long-channel PMOS pair in
weak inversion on a cascoded tail, and in which every stage is nulled on its own output by
a local loop. Each loop drives an auxiliary pair through storage capacitors (Cst), and its
loop amplifier is itself zeroed in the current domain while the converter converts. This
is the scheme of Section V-A of the 16-bit reference, with a stage 1 whose
transconductance barely moves between 0 V and VREF/2 input. It is the candidate
`long_channel` below. Its sizes in spec/preamp_study.toml were chosen by hand and are
provisional until the sizer sets them.

## The chosen arrangement

Stage 1 is an 800/2 um pfet_g5v0d10v5 pair at 100 uA a side, in its own n-well tied to the
common source, on a cascoded tail of 200 uA. At about 0.08 uA/um the pair works in weak
inversion, where its transconductance follows the tail current and hardly the
source-drain voltage, so the current-domain correction stored at 0 V input still fits at
VREF/2. The loads are 5 kOhm xhigh_po resistors to vss with a 0.2 pF cap_mim_m3_1 on each
output, which keeps the stage time constant near 5 ns. Stages 2 to 4 are L = 1 um pairs at
100, 50 and 30 uA with plain tails and loads of 12, 24 and 40 kOhm. Every stage output
sits at about 0.55 V to 0.85 V, and the reset switch (rst) shorts each output pair.

Every stage has an auxiliary pair at one tenth of its tail current, whose drains share the
stage outputs. Its gates (gap, gan) sit on 2 pF storage capacitors. While az is high, gan
is held at the loop reference vb and the loop amplifier drives gap until the stage's own
output is zero. The loop amplifier is a five-transistor PMOS-input amplifier at 10 uA
(stage 1) or 5 uA (stages 2 to 4). While az is low, its inputs are tied to a replica of the
stage output common mode, and a zeroing pair with 0.5 pF storage (g4, g4n) nulls its
offset through a second loop. Because each stage is nulled on its own output with its
input at the nulled output of the stage before, the zero-input state that the reset
restores is the nulled state, and the reset discards nothing of a stored correction (design
review cases R11 and R16). Each loop holds two poles, the stage's and the loop amplifier
driving Cst, so it settles without the long tail of R17.

The storage nodes start discharged at power-up. The start-up that the study runs, and that
the benches must run, is this: `init` is high for 250 ns, which connects every storage
node to vb while vb is driven with ten times its current; then the loop amplifiers are
zeroed for 600 ns; then the first window is 1.5 us long. Every later window is the 200 ns
sampling window.

| port | direction | description |
|---|---|---|
| inp, inn | input | DAC summing nodes |
| outp, outn | output | to the latch inputs |
| ibias | input | 10 uA bias current |
| az | input | high during the sampling window |
| azb | input | non-overlapping complement of az |
| rst | input | per-cycle reset, shorts every stage output |
| init | input | start-up precharge, high for 250 ns after power-up |
| vdd, vss | supply | 4.5 V to 5.5 V, ground |

## Candidates

| candidate | arrangement | role in the study |
|---|---|---|
| reference | four stages with L = 1 pairs on plain tails, current halved stage by stage, auxiliary pairs at one eighth of the current, the same local zeroed loops | the reference's own scheme (Section V-A, Fig. 13) |
| single_loop | three equal stages, one auxiliary pair at stage 1 whose gates follow the final output during az | the plan's first arrangement, kept to show R11 and R17 on the kit's models |
| long_channel | as reference, with the wide L = 2 stage-1 pair on a cascoded tail, stage currents 200, 100, 50 and 30 uA | the choice |

The single_loop stages are equal, with the last one loaded like the others, so that its
reset residual can be set against the closed form of R11. Its noise follows from that
sizing and is not what rules it out.

## How the figures are made

`arnos study` renders every candidate from spec/preamp_study.toml with the templates in
templates/preamp and runs the decks of templates/study at the six corners of the
specification, one ngspice process and one folder each (build/study/CANDIDATE/
BENCH_CORNER_CASE). The models are the kit's continuous models with the corner's process,
resistor and capacitor files. Ideal sources drive az, azb, rst and init, and in the noise
and headroom decks they hold the Cst voltages that the settle deck left at the end of its
window. The transient noise run that replaces them is the bench of arnos:bench:trnoise and
is not part of this study.

| figure | deck | definition |
|---|---|---|
| DC gain, offset | settle | a 1.5 us window from precharged storage, then the output at 0 V input and with 50 uV; offset = -output / gain |
| gain at strobe | cycles | six bit cycles of 40 ns after the window (rst 5 ns, strobe 25 ns after rst falls), 0 and 50 uV input |
| amplify noise | noise_amplify | .noise of the amplify state from 100 kHz to 100 GHz, integrated at the output and divided by the gain at the strobe |
| held noise | switch_op, noise_held | .noise of the window state with every closed switch replaced by its simulated on-resistance, integrated on the Cst voltages weighted by their input-referred effect, and the same for the zeroing state on the g4 voltages |
| lost between 0 V and VREF/2 | settle | change of the offset from 0 V to VREF/2 input for 1 mV planted in series with a stage-1 gate, 1 % on one stage-1 device width and 1 % on one stage-1 load, each less the unplanted change, times the kit's mismatch sigma (threshold and xhigh_po; the kit's models carry no current-factor term) |
| reset discard | cycles | input-referred offset at the last strobe minus the static one, per mV planted in series with a gate of each stage in turn and with each loop amplifier's input, less the unplanted run; the largest case is shown |
| start-up error | settle | offset after the start-up and one 200 ns window from discharged storage, minus the same sequence from precharged storage, with 1 mV planted at stage 1; "after 1 window" is a single 200 ns window from discharged storage |
| saturation margin | headroom | smallest abs(vds) - abs(vdsat) of every pair, tail and auxiliary device at VREF/2 input |
| full-scale decision | cycles | output at the strobe with inp at VREF and inn at VREF/2; then the next decision at VREF/2 with -1 LSB, and a fine decision at 0 V with +1 LSB (signed so that the correct sense is positive) |
| current | cycles | mean supply current of the pre-amplifier with its bias over the bit cycles |

The budgets are those of the plan's requirements table: amplify noise at most 35 uV and
held noise at most 30 uV referred to the input, at most 20 uV sigma lost between 0 V and
VREF/2, at most 10 uV per mV discarded by the reset, convergence within a stated start-up
(5 uV), and every device saturated with the full-scale decision resolved.

## Results

The tables in doc/preamp_study_figures.md are written by `make study` (`arnos study
--table doc/preamp_study_figures.md`) and hold every candidate at every corner. The run
behind them was made here on 2026-12-20 from the sizes and templates of this commit; CI
does not rerun it, because the whole study takes about 20 minutes on 8 cores. The worst
corner of each candidate against each budget is:

| requirement | budget | reference | single_loop | long_channel | long_channel margin |
|---|---|---|---|---|---|
| amplify-phase noise | 35 uV | 32.4 (ff_hot) | 40.9 (ss_hot), missed | 28.2 (ss_hot) | 6.8 uV |
| noise held on the storage | 30 uV | 26.2 (ff_hot) | 14.5 (ss_cold) | 25.1 (ff_cold) | 4.9 uV |
| lost between 0 V and VREF/2 | 20 uV sigma | 389 (ff_hot), missed at every corner | 295 (ff_cold), missed at every corner | 7.7 (ff_cold) | 12.3 uV |
| discarded by the reset | 10 uV per mV | 0.51 (ss_hot) | 45.4 (ss_hot, stage 2), missed at every corner | 3.80 (ss_hot, stage 1) | 6.2 uV per mV |
| start-up from discharged storage | 5 uV | 4.6 (ss_hot) | 15.9 (ff_hot), missed at ff_hot and ss_hot | 2.0 (ss_cold) | 3.0 uV |
| saturation at VREF/2 | above 0 | 580 mV (ss_cold) | 614 mV (ff_hot) | 110 mV (ss_hot, stage-1 tail cascode) | 110 mV |
| full-scale first decision | resolves | 1002 mV (tt_warm) | 1143 mV (tt_warm) | 1267 mV (tt_warm) | resolves at every corner |
| supply current | 0.9 mA | 0.725 mA (ff_hot) | 0.468 mA (ff_hot) | 0.615 mA (ff_hot) | 0.285 mA |

The reference meets every budget but one. Its L = 1 um stage-1 pair on a plain tail loses
up to 160 uV per mV of threshold offset and 45 to 470 uV per percent of load mismatch
between 0 V and VREF/2, because the tail current and the pair's transconductance both
follow the pair's source voltage (design review cases C1 and R18). The single loop
discards 17 to 45 uV per mV of stage-2 offset at the strobe (case R11), and its start-up
misses at the hot corners (case R17).

The chosen candidate loses at most 22 uV per mV of stage-1 threshold offset (ff_cold) and
1.8 uV per percent of load mismatch (ss_cold). With the kit's mismatch coefficients for
an 1200/2 um device pair (0.35 mV sigma) and 5.73 x 14 um loads (0.73 % sigma of their
difference), that is at most 7.7 uV sigma. Its stage-1 loop leaves at most 3.8 uV per mV at the strobe, and its
loop amplifiers' own offsets leave less.

## Choice

We take `long_channel`, the only candidate that meets every budget at every corner. Its
stage 1 answers the common-mode cases (C1, R12, R14, R18) by working in weak inversion on a
cascoded tail, not by drain cascodes, so it keeps a gain of about 7 and the noise of R15 is
not an issue. The local loops answer R11 and R16, and two poles in each loop answer R17.
The body of the pair stays on its common source (S2), and the tail cascode still has
110 mV to spare at ss_hot with a VREF/2 input.

## What the study does not settle

- The first decision after a VREF/2 step of one input decides -1 LSB wrongly at every
  corner (the "next decision" column, 35 to 200 mV of the wrong sign at the strobe). The
  wide pair's gate capacitance pulls its common source down with the input, and the
  cascoded tail takes longer than the 5 ns reset to recharge it. The fine decision two
  cycles later is right at every corner. The converter's redundant bit cycles are meant for
  such errors, but the cycle bench will show whether they cover it. The reference misses
  this check only at ff_hot and the single loop, with its small L = 1 um pair, not at all,
  so the miss comes with the wide pair that the common-mode budget needs.
- The systematic offset after cancellation is -10 to -35 uV, mostly charge injection of
  the storage switches. It is part of the residual offset that the offset bench measures.
- The rough area is about 53,000 um2 (gate area counted four times, resistor bodies, MiM
  plates with spacing), against the stretch row of 30,000 um2 for the whole comparator. The
  eight 2 pF storage capacitors take about 10,000 um2 of it.
- The start-up costs about 2.4 us of simulated time before the first window ends, which
  the offset bench must run for every sample. The CI time must be costed again when that
  bench is built (case R6).
- The amplify-phase noise is integrated from 100 kHz. Noise below about 1 MHz is partly
  held on the storage and cancelled at the next decision, so both noise figures count it,
  which reads high.

## Checks against hand calculations

tests/test_study_runs.py runs these at tt in every CI:

| figure | check | result |
|---|---|---|
| held noise | one 2 pF storage capacitor through 20 kOhm against kT/C, at tt and ss_hot | within 5 % (the run prints both) |
| loop time constant | stage-1 loop answering a 1 mV step, against Cst / (gm of the loop amplifier x gm of the auxiliary pair x R) from the same run's operating point | within 30 % (70 ns against 69 ns in the run made here) |
| offset read-back | 1 mV and -1 mV planted in series with a stage-1 gate of stage 1 alone, without a window | within 1 % |
| reset residual | single_loop with 1 mV in series with a stage-2 gate, against Vos2 (x^2/2) e^-x / (A1 (1 - e^-x (1 + x + x^2/2))) of case R11, with x and A1 from the same run's gains | a listed miss: the run made here gives 30 uV per mV against 50 uV per mV from the closed form. After the reset, stage 1 returns to its held level faster than its small-signal pole, so the closed form overstates the residual by about 1.65 |

Design review
=============

The comparator plan was reviewed before any design work by reviewers who had
only the requirements and the plan, and who had to show each fault with a
failing case. The table keeps every finding, what was changed for it, and the
test or run that must cover it. A status of *open* means that the covering
test does not exist yet, because the part it tests is not built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - Output offset storage with series capacitors is undone by the per-cycle
       reset, which shorts the stage outputs while the capacitors still hold
       A1 times the stage-1 offset. At t_amp of 5 tau, 9.6 % of the raw
       offset is left at the strobe, and more at ss_cold.
     - high
     - Offset is cancelled in the current domain by auxiliary pairs whose
       gates are held on Cst, so a shorted output is the zero-input state.
       Which stages are nulled, and on which output, is left to the
       pre-amplifier study, because one loop at stage 1 and two az parts
       both bring corrections back at the reset (R11, R16).
     - Offset bench copy with 1 mV in series with a stage-1 gate, through az
       and ten bit cycles at all six corners, must leave under 10 uV; then
       the offset Monte Carlo.
     - open (no pre-amplifier yet)
   * - R2
     - When az opens, Cst holds the stage's own noise as well as kT/C. A
       bench without that term reads 41 to 50 uV where the truth is 50 to
       75 uV, so a quarter Cst would pass the 60 uV row.
     - high
     - The held term is simulated by an az-state .noise with each closed
       switch replaced by a resistor of its on-resistance, integrated across
       Cst and referred by the simulated current ratio, and the sizer
       predicts the same quantity.
     - Lone RC deck against kT/C within 5 %; about 100 az openings with
       trnoise against the held term within 20 %; fault quarter_storage_cap
       must fail the noise row. The sizer's held term against the study's
       held-noise decks of the sized pre-amplifier (tests/test_sizer_runs.py).
     - sizer: the held term comes from a network of every stage, loop, held
       gate and vb (arnos/design/held.py), compared with the decks in
       doc/sizer.md; noise bench open
   * - R3
     - az ending at the first cycle edge lets rst lead az (13 % of the offset
       never stored at ss_hot), or az lag the DAC hold step (6 mV stored per
       10 ps of skew).
     - high
     - az falls 3 ns before the first cycle edge, and every phase edge comes
       from one master edge through stated XSPICE delays.
     - Offset Monte Carlo with the phase control as built and with cycle
       moved 1 ns earlier against az.
     - open (no phase control yet)
   * - R4
     - 3 + 7 + 30 ns fills the 40 ns bit cycle and no row bounds the reset,
       so an 8.9 ns reset at ss_hot passes every row while the cycle overruns.
       A supply-referred threshold moves the replica time by 24 % over the
       supply range.
     - high
     - Binding row bit_cycle (37 ns), stretch row replica_overhead (1.3), a
       vref port for the Schmitt threshold, and t_amp from the slowest
       corner's reset.
     - Cycle bench at all six corners, printing t_cycle_ns and track_ratio.
     - open (no cycle bench yet)
   * - R5
     - A plain stage-1 tail at ss_hot gives a gain of 7.53 at 2.5 V and 6.20
       at 0 V input, so an offset stored at one common mode leaves up to a
       fifth of the raw offset at the other.
     - high
     - The offset is searched at both common modes. The correction lost
       between them is now one budget of 20 uV sigma, simulated per corner
       with every current-domain mismatch and the tail change, which the
       pre-amplifier study must meet (C1, R12, R14, R18). See also case S2
       below.
     - Stage-1 transconductance sweep over common mode at all six corners
       against the sizer; the offset row at both common modes.
     - open (no stage 1 with its tail yet)
   * - R6
     - At 60 s a run, the offset rows alone take 4 core-hours, and the whole
       sign-off about 125 minutes on two cores.
     - high
     - About 10 s a run with the model load, a 500 ns offset sample, one
       cycle transient per corner, trnoise runs at tt only, and every step
       timed by CI.
     - Short offset search against a full search within 2 uV on three tt
       samples; the times that CI prints.
     - open (no benches yet); CI prints step and check times now
   * - R7
     - The last stage's output common mode (0.62 to 0.84 V) starves an NMOS
       latch pair at ss_cold, so the StrongARM has a PMOS pair and resets its
       outputs low. A NAND SR latch after it loses the decision at every
       reset.
     - medium
     - An inverter on each StrongARM output before a NAND SR latch, the
       second fix that the finding allows. Case L1 below shows why the NOR
       latch was not kept.
     - Extracted latch at tt and five more supply and temperature corners,
       ss -40 C 4.5 V and ff 125 C 5.5 V among them: decisions at +-1 mV and
       outputs complementary through the StrongARM reset (unit test). Later
       the cycle bench at ss_cold and ff_hot.
     - fixed in the latch cell; cycle bench open
   * - R8
     - xhigh_po load mismatch adds about 48 uV sigma against a 50 uV total,
       and the worst of 40 samples exceeds 2.5 sigma in about 40 % of draws.
     - medium
     - Resistor and MiM mismatch in the offset equations, every stage inside
       the cancellation loop, and a residual budget of 38 uV sigma.
     - Sizer unit test of one stage's predicted sigma against a 40-sample
       device-level Monte Carlo of the pair and its loads.
     - the sizer's offset holds the pair, load and Cst terms from the fitted
       coefficients and judges 3.93 sigma for 120 samples (tests/test_design.py);
       the 40-sample device-level comparison is not built
   * - R9
     - Output storage would cancel the 30 mV offset of the narrow input
       device, and the interpolation sign flip moves the decision time by
       under 10 %.
     - medium
     - Current-domain cancellation leaves several hundred microvolts of a
       30 mV offset, and the interpolation carries gm/ID, the xhigh_po sheet
       resistance and the MiM capacitance. A fault that is still not caught
       stays a listed miss.
     - Each fault patch in signoff run, and a unit test of the interpolation
       patch at tt_warm.
     - interpolation built and its patch moves the
       85 C values (tests/test_gmid_runs.py); fault
       entries open
   * - R10
     - Referring .noise by the DC gain reads 1.13 times low at t_amp of
       5 tau (1.47 times at 3 tau).
     - medium
     - The amplify-phase noise is referred by the small-signal gain at the
       strobe, in the bench and in the sizer.
     - Noise bench prints both gains; trnoise transient against .noise
       within 15 % at tt.
     - open (no noise bench yet)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - The replica and the DAC use copies of one driver scaled with their
       capacitors, so resizing the driver moves both times together. One
       discharge to a threshold of 0.3 vref ends after about 1.2 RC, while a
       VREF/2 step settles to half an LSB after ln(65536), about 11 RC. The
       track ratio then stays far below 1.0 unless the replica driver stops
       being a copy or the fixture's drivers are oversized. On the kit's
       models at tt, a 10 x 10 um cap_mim_m3_1 discharged by a 2/0.5 um
       nfet_g5v0d10v5 crosses 0.3 vref after 0.61 ns, while the same pair
       settles a 2.5 V step to half an LSB after 2.20 ns, a ratio of 0.28.
     - high
     - The reset timer chains several identical replica discharges, their
       number set from the settling that the resolution needs (at least four
       at the ratio above), and the DAC fixture's drivers scale in
       proportion to their capacitors.
     - Cycle bench track_ratio at all six corners. The sizer's discharge and
       settling times against ngspice at tt and ss_hot within 3.4 %
       (tests/test_replica_design_runs.py).
     - sizer and drawn timer: three replicas to 0.3 vref, each step counted with
       its drawn Schmitt trigger's measured hand-off, track 1.03 to 1.25 times
       the settling; the drawn timer resets within 3 % of the sizer at tt,
       ss_hot and ff_cold (tests/test_timer_runs.py); cycle bench open, listed
       with replica_tracking in signoff/pending
   * - S2
     - The 0.6 V tail rule was set at 0 V input, where the tail has most
       room. At ss_cold, 4.5 V and VREF/2 input, a 20/1 um stage-1 device at
       150 uA needs a source-gate voltage of 1.80 V with its bulk on the
       supply, which leaves 0.45 V across the tail (1.67 V and 0.58 V with
       the bulk on the source). A transconductance drop of 10 % would turn a
       1.7 mV raw offset sigma into 170 uV.
     - high
     - The 0.6 V rule holds at VREF/2 input and 4.5 V at every corner. The
       stage-1 pair has its own well on a separate body port, so it can be
       tied to the common source, and the sizer widens the pair (40/1 um per
       side gives 1.51 V at the same point, so 0.74 V across the tail).
       The sizer and an ss_cold simulation check the 1 % limit between 0 V
       and VREF/2.
     - Stage-1 transconductance sweep over common mode at ss_cold; the offset
       row at both common modes. The sizer's margins of the pair, tail cascode
       and tail at VREF/2, from the tables' vdsat with the cascode's body
       effect, against the study's headroom decks (doc/sizer.md).
     - sizer: every try holds 50 mV at VREF/2 at every corner; the study's
       headroom decks of the sized pre-amplifier are in doc/sizer.md; the
       offset bench at both common modes is open

The figures of cases S1 and S2 come from the short ngspice runs in
tests/test_review_cases.py (templates review_replica_discharge.sp.j2 and
review_tail_headroom.sp.j2), which run in every CI. The S2 operating points
are single pfet_g5v0d10v5 devices at ss and -40 C, with the gate at 2.25 V,
the drain at 0.5 V and 150 uA.

Findings from the cell simulations
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - L1
     - With the NOR SR latch driven straight from the StrongARM outputs (the
       plan's first form, kept as tests/cases/latch_nor_direct.spice), the
       state held by the NOR latch sets unequal loads on the two outputs
       while both rise together before regeneration. The schematic then
       decides a +-1 mV input in the wrong sense at tt, 27 C, 5.0 V.
     - high
     - An inverter on each StrongARM output, feeding a NAND SR latch on the
       NMOS next to vss (case C2). The StrongARM outputs then see two equal
       inverters in the same state, whatever the latch holds. Both outputs
       of the reset StrongARM are low, so both inverter outputs are high and
       the NAND latch holds.
     - Latch bench with each decision taken against the state held and
       along with it: +-1 mV on the extracted netlist and +-0.3 mV on the
       schematic, each at six supply and temperature corners, and the first
       form, which must fail the bench.
     - fixed

Review of the changed plan
--------------------------

Cases S1, S2 and L1 changed three parts of the plan: the reset timer chains
several replica discharges, the stage-1 tail rule holds at VREF/2 with the
stage-1 pair in its own well on its common source, and the latch has an
inverter on each StrongARM output before a NAND SR latch. The changed plan was
reviewed again in the same way, by a reviewer who had only the requirements and
the changed plan and who sized every deck for itself. The figures in the first
column are that reviewer's, from its own ngspice decks on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - With the pair in its own well, the stage-1 transconductance still moves
       with the input common mode, through the pair's own source-drain
       voltage. A 40/1 um pair at 150 uA a side into a 0.7 V output common
       mode, nulled at 0 V input, keeps 8.7 % to 11.6 % of its offset at
       VREF/2 (tt, ss_hot, ff_cold), so 148 to 197 uV sigma for the 1.7 mV
       raw sigma, against the 38 uV budget. ff_hot at 4.5 V is the worst
       corner, not ss_cold.
     - high
     - The fix first chosen, drain cascodes that follow the input, failed
       again (R12, R13, R15). The stage-1 topology is now left to the
       pre-amplifier study, whose candidates must keep the correction lost
       between 0 V and VREF/2 under 20 uV sigma at all six corners.
     - Sizer unit test of the residual at all six corners; the offset bench
       at both common modes.
     - study: met by the chosen stage 1 at every corner
       (6.2 uV sigma at most); the extracted offset
       bench is open
   * - C2
     - The inverters need not isolate the NAND latch. The StrongARM outputs
       rise together to about 2 V before they split, inside the inverters'
       active region, so the inverter input capacitance can follow the
       state held. In the reviewer's deck the latch toggled on inputs up to
       +-2.7 mV to +-7.7 mV over the six corners.
     - medium
     - The case holds for the plan as written, which does not say which
       NAND input the inverter drives. The reviewer's NAND takes the
       inverter output on the NMOS at the top of the stack, next to the
       output, where its load depends on the state held. The cell as built
       takes it on the NMOS next to vss. With the two NMOS swapped, the
       schematic of the cell decides 1 mV wrongly at tt. As built it
       resolves +-0.3 mV against either state held at six corners. The rule
       is written in the latch template.
     - The latch bench takes each decision once against the state held and
       once along with it (unit tests at 1 mV on the extracted netlist and
       at 0.3 mV on the schematic, each at six corners), and a
       unit test of the swapped stack, which must fail the bench.
     - fixed
   * - C3
     - Four chained discharges cannot stay under the 1.3 stretch ratio,
       because each step adds the Schmitt trigger and hand-off delay of 0.21
       to 0.53 ns. With that delay N = 4 gives 1.39 to 1.76 times the DAC
       settling time, and a half-size driver overruns the 7 ns reset budget
       at ss_hot. N = 3 with 3 um Schmitt triggers gives 1.07 to 1.26. For
       the 14-bit sizing neither N = 3 nor N = 4 holds at every corner.
     - medium
     - The detection delay of each step is counted, and the sizer chooses N
       and the threshold fraction, with no fixed floor of four.
     - Cycle bench track_ratio at all six corners, for both sizings.
     - sizer: N and the threshold are chosen with the drawn triggers' measured
       hand-off delays (spec/comparator16_handoff.csv) and the reset's own logic
       delay counted, the reset lasts at most 5.3 ns at ss_hot, and the greatest
       track ratio is 1.295 (ff_cold); the 14-bit sizing is open with comparator14

The reviewer found no fault in the tail headroom at VREF/2 (at least 0.73 V at
every corner with an ideal tail), in the well capacitance on the stage-1 tail,
in the Schmitt threshold as a fraction of vref, or in the added inverter and
NAND delay. It could not check the replica recharge, because the duty cycle of
cycle is not given, or the timer's share of the supply current, because the
unit capacitor is not given.

The C2 swap and the held-state figures of the cell come from
tests/test_latch_schematic.py and tests/test_extracted_cells.py. The reviewer's
decks are kept in doc/review as it left them.

Later reviews of the plan
-------------------------

The plan as changed for C1 (drain cascodes tied to the inputs, an auxiliary
pair in every stage, az in two parts) was reviewed twice more in the same
way. R11 to R14 came from the first of these reviews and R15 to R18 from the
second. Together they show that no arrangement tried so far meets noise,
offset over common mode and the reset at once. The plan therefore leaves the
stage-1 topology and the offset-cancellation scheme to a pre-amplifier study,
and keeps the chained replica timer, the NAND latch with inverters and the
full-scale first decision. The figures in the second column are the
reviewers', from their own decks and hand analysis, and are not rerun here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix or study
     - covered by
     - status
   * - R11
     - One loop at stage 1 that nulls the final output leaves -Vos2 on the
       stage-1 output at the end of az. The reset shorts it every cycle, and
       at a 2.67 tau strobe Vos2 (x^2/2) e^-x / (A1 P3(x)) is left, 49 uV
       per mV of stage-2 offset, about 65 uV sigma for an 80/2 um stage-2
       pair.
     - high
     - Every stage is nulled on its own output, or the study shows another
       scheme. Study requirement: the correction discarded by the reset,
       at the strobe, under 10 uV per mV of each stage's raw offset.
     - Study decks with 1 mV in series with a gate of each stage in turn,
       through az and bit cycles at all six corners, against the R11
       expression; later the offset Monte Carlo.
     - study: met by the chosen local loops (1.9 uV
       per mV at most); bench open
   * - R12
     - With the cascode gates at the inputs, the pair sits at the edge of
       triode (0.13 to 0.43 V source-drain). An 80/2 um pair at 200 uA a
       side keeps 2.1 % to 3.1 % of a threshold offset at VREF/2, and its
       raw sigma by the kit's mismatch is about 1.3 mV.
     - high
     - The budget is the simulated fraction per corner times the raw sigma
       from the kit's mismatch, 20 uV sigma, and the study chooses the
       topology, length and current that meet it.
     - Study decks of the correction lost between 0 V and VREF/2 at six
       corners; later the extracted stage-1 residual against the sizer.
     - study: met by the chosen stage 1 (6.2 uV
       sigma at most); the sizer holds 20 uV from the tables at every corner,
       against the study's decks of the sized pre-amplifier in doc/sizer.md;
       bench open
   * - R13
     - In the first decision one input can lie near VREF with the other at
       VREF/2. Cascode gates at the average of the two inputs starve the
       conducting side: at ss_cold, 4.5 V the stage-1 differential output
       was 26 mV instead of 0.96 V.
     - medium
     - A candidate must resolve a full-scale first decision with every
       device saturated, and the cycle bench starts with one.
     - Study headroom deck at VREF/2, 4.5 V, ss_cold with a full-scale
       input; later the cycle bench at every corner.
     - study: the full-scale first decision resolves
       at every corner; the next decision does not
       (see the study section)
   * - R14
     - At ss_cold, 4.5 V and VREF/2, an 80/4 um pair puts the common source
       at 4.12 V, and a cascoded L = 4 um tail then moves by 0.38 % to 2.1 %
       over the common-mode range.
     - medium
     - No fixed tail tolerance. The tail change is counted in the correction
       lost between the two common modes, with the tail sized from the
       final pair's common-source voltage at ss_cold.
     - As R12.
     - study: met by the chosen stage 1 (6.2 uV
       sigma at most); the sizer holds 20 uV from the tables at every corner,
       against the study's decks of the sized pre-amplifier in doc/sizer.md;
       bench open
   * - R15
     - An 80/4 um pfet with an input-tied 80/1 um drain cascode at 200 uA
       into 3.75 kOhm has a gain of 1.26 to 1.83 and 10.3 to 13.8 nV/rtHz
       at the input. Even with all 30 ns amplifying, the matched-filter
       limit is 57 uV at ss_hot against the 35 uV amplify-phase budget.
     - high
     - Stage 1 is sized from the noise row first (about 7 nV/rtHz at
       125 C and a gain of at least about 3), and the common mode is then
       handled in a way that keeps that gain. This is a requirement of the
       study.
     - Study noise decks (amplify phase and held) at six corners; later the
       noise bench.
     - study: met (amplify noise 24.8 uV, held
       16.7 uV at most); noise bench open
   * - R16
     - With az in two parts, the loops of stages 2 to 4 null one output
       together, so the stage-2 output holds about Vos2 - Vos3 at the end
       of az. The reset discards 59 to 67 uV per mV at 2.67 tau, 16 to 19
       at 4 tau and 7 to 8 at 5 tau.
     - high
     - As R11: each stored correction nulls its own stage's output, or the
       study shows another scheme under 10 uV per mV.
     - As R11.
     - study: met by the chosen local loops (1.9 uV
       per mV at most); bench open
   * - R17
     - With four stage poles inside the stage-1 loop, 60 degrees of phase
       margin needs a crossover under about 0.13/tau, so the closed loop's
       time constant is at least 7.6 tau (about 38 ns). Half a window
       leaves about 8 % of the offset, and 95 to 333 uV per mV from a
       discharged Cst.
     - high
     - Fewer poles inside each loop, or a stated start-up of several windows
       that the offset bench also runs, with the CI time costed again.
     - Study convergence deck from a discharged Cst at the slowest corner;
       later the offset bench with the stated start-up.
     - study: met with the stated start-up (1.4 uV
       at most); offset bench open
   * - R18
     - The load mismatch appears at the input as 0.75 V sigma(dR/R)/A1,
       1.35 mV sigma for 400 um2 xhigh_po loads at ss_cold with A1 = 1.83.
       Stored at the 0 V tail current, a 2.1 % tail change at VREF/2 leaves
       28 uV sigma, above the 20 uV budget.
     - medium
     - Every current-domain mismatch times the tail change is in the
       common-mode term: the tail held to about 0.7 %, larger loads, or
       more stage-1 gain.
     - Study decks with a planted load mismatch at both common modes, six
       corners.
     - study: met by the chosen stage 1 (6.2 uV
       sigma at most); the sizer holds 20 uV from the tables at every corner,
       against the study's decks of the sized pre-amplifier in doc/sizer.md;
       bench open

Pre-amplifier study
-------------------

The stage-1 topology and the cancellation scheme were chosen by a study of three
arrangements at all six corners (doc/preamp_study.md; figures in
doc/preamp_study_figures.md, written by ``arnos study`` in a run made here on
2026-12-20, with the resistor temperature coefficient of case P4 applied). The chosen
arrangement (``long_channel``) has a wide 1200/2 um stage-1 pair at low current density
on a cascoded tail, with every stage nulled on its own output by a slow local loop whose
amplifier is zeroed in the current domain while az is low. What the study showed for each
open case:

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - id
     - what the study showed
     - where
   * - C1, R12, R14, R18
     - The reference's L = 1 um pair on a plain tail loses up to 280 uV per mV of threshold
       offset and 43 to 650 uV per percent of load mismatch between 0 V and VREF/2 (34 to
       581 uV sigma). The chosen pair loses at most 18 uV per mV and 1.5 uV per percent,
       6.2 uV sigma at most (ff_cold), with no drain cascodes.
     - settle decks, ``lost`` column
   * - R11, R16
     - One loop at stage 1 leaves 16 to 35 uV per mV of stage-2 offset at the strobe. The
       local loops leave at most 1.9 uV per mV of the offset of any of the first three
       stages or their loop amplifiers. The closed form of R11 gives about 1.65 times the
       transistor-level figure at tt on equal stages, a listed miss of its unit test.
     - cycles decks, ``reset discard`` column; tests/test_study_runs.py
   * - R13
     - The full-scale first decision resolves at every corner (at least 1.11 V at the
       strobe). The decision right after a VREF/2 step of one input is wrong at every corner
       with the chosen wide pair (case P1 below).
     - cycles decks, full-scale columns
   * - R15
     - Stage 1 keeps a gain near 7 with no cascodes. Amplify-phase noise at most 24.8 uV and
       held noise at most 16.7 uV, against 35 and 30.
     - noise decks
   * - R17
     - Each local loop holds two poles. Loops fast enough to start in one short window rang
       at the cold corners, so the loops are slow and the stated start-up has a 5 us first
       window (init 250 ns, zeroing 600 ns), after which the error is at most 1.4 uV.
     - settle decks, start-up columns

Review of the chosen pre-amplifier
----------------------------------

The chosen arrangement was reviewed by one reviewer who had only the requirements, the
plan and the study document, and who built its own stage-1 decks on the kit's models. The
decks are kept in doc/review/preamp as it left them; its stage 1 is the 800/2 um pair of an
earlier draft of the study document, which was corrected to the 1200/2 um pair that the
study's figures come from (P5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - P1
     - After a full-scale first decision, the inp gate falls by VREF/2. The off device's
       gate capacitance in accumulation pulls the common source below both gates, and the
       200 uA tail needs 31 to 43 ns to restore it, so at the strobe the pair carries under
       half its current. The 1-LSB signal is mostly lost, and the auxiliary current, which
       keeps flowing, leaves the stored correction uncancelled: with 1 mV planted at a
       stage-1 gate the next decision is wrong by 0.1 to 1.2 mV at every corner
       (reviewer's decks, ideal tail). The study's mismatch-free column showed only the
       sign.
     - high
     - Not fixed in this study. The common source must be restored during rst, by a tail
       boost of about 1.5 mA while rst is high or by a clamp that pulls it up to a replica
       of the input common mode plus Vsg. A 400 uA boost on the 800/2 pair was tried in
       the study's development and did not restore the next decision at tt. Deriving the
       auxiliary current from the stage-1 tail would remove the offset term but not the
       lost signal.
     - The recovery study of the first cycles of a conversion (`arnos recovery`, the section
       on the first cycles in doc/preamp_study.md): with the reference's switching and the
       99 % raw stage-1 offset planted, the second decision trips within 1682 uV at every
       corner, and the lone VREF/2 step is reported with no gain at the next strobe. Later
       the recovery row of the offset Monte Carlo and the cycle bench.
     - study done, no restore needed; the rows stay open with comparator16:spec:recovery
       and comparator16:spec:decision_time until their benches exist
   * - P2
     - With the study's noise figures, a quarter Cst doubles the held noise to at most
       55.3 uV with the latch term (ff_hot), under the 60 uV row, so the fault
       quarter_storage_cap would not fail spec:noise at any corner.
     - medium
     - No fix: the design is not made weaker for a fault. The fault is kept and its miss
       listed when its entry is added; the final sizing's margin is printed then.
     - Fault entry quarter_storage_cap with the noise bench.
     - open; expected miss listed with arnos:fault:quarter_storage_cap
   * - P3
     - The offset budget assumed a zero mean. With the study's systematic offsets (tt
       -20.3, ss_hot -10.7, ff_cold -35.2 uV) and 38 uV sigma, all 120 samples pass with
       93 %, not 99 %. Holding 99 % needs 32.5 uV sigma.
     - medium
     - The sizer budgets sigma against each corner's mean at both common modes, and the
       study's systematic figure at VREF/2 is to be reported with it.
     - Sizer unit test; offset Monte Carlo.
     - open; listed with comparator16:spec:offset
   * - P4
     - ngspice drops the temperature coefficients of the kit's xhigh_po body, which is an
       expression resistor: a 5 kOhm load reads 4989 Ohm at 125 C and 4997 Ohm at -40 C,
       where the card's tc1 and tc2 give 0.78 and 1.17 times the 25 C value. Every hot
       and cold figure of the first study run used loads with no temperature coefficient.
     - low
     - The study now scales every xhigh_po length by the card's polynomial at the corner's
       temperature and resistor corner, and its figures were run again. With the
       coefficient applied, the first loop sizing rang at the cold corners, so the loops
       were slowed and the start-up window lengthened (case R17 above). Sign-off simulates
       in the same ngspice and cannot see the coefficient, which is a tool row on the
       pending list.
     - tests/test_study.py (scale against the card); tests/test_study_runs.py (ngspice still
       drops the coefficient)
     - fixed in the study; tool row open
   * - P5
     - The study document named an 800/2 um pair in weak inversion while its figures come
       from a 1200/2 um pair, and the reviewer's operating points put gm/ID at 11 to 16,
       moderate inversion.
     - low
     - The document now names the 1200/2 um pair and says moderate inversion. The sizer
       takes gm/ID from its tables.
     - doc/preamp_study.md
     - fixed

Review of the plan after the study's choice
-------------------------------------------

This round reviewed the plan after the study's choice. Before the plan was changed to the
chosen pre-amplifier, the study's figures were checked with independent decks (the chosen
netlist, benches of their own and loads scaled to the corner), and the gm/ID tables
against direct operating points off their grid. These decks reproduced the study's noise
and common-mode figures within 3 % at ss_hot and ff_cold. The changed plan was then
reviewed by one reviewer who had only the requirements, the plan and the study document.
R19 came from both, R20 to R22 from the reviewer, and R23 to R27 from the independent
decks and a Monte Carlo of their own. The figures in the second column are theirs and are
not rerun here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R19
     - After a full-scale first decision, inp falls from VREF to VREF/2 while inn stays at
       VREF/2, with no mismatch. The stage-1 common source, about 9 pF of gate capacitance
       to the two inputs, drops from 3.62 V to 2.04 V at tt and has come back only to
       2.57 V by the strobe. The pre-amplifier gain at that strobe is 0 to 0.4 against 175
       to 1030 in steady operation (tt, ss_hot, ss_cold and ff_cold), and the stage-3
       output crosses zero at an input of +25 mV to beyond +300 mV. A reset of 15 ns or
       30 ns does not help, because the pair needs 55 to 70 ns at tt. With 1 mV planted at
       a stage-1 gate, even the decision two cycles later is wrong at tt and ff_cold. The
       planned recovery figure, the stage-3 output over the steady gain, read about 1 mV
       per mV and would have passed the 2.5 mV row.
     - high
     - The reset restores the stage-1 common source by design, so that the gain at the
       next strobe is at least 90 % of its steady value, and the recovery row is the trip
       point of that same decision, found by a search with a full-scale decision before
       every step. Smaller steps (VREF/4 to VREF/32) left at most 61 uV. Case R27 later
       made the lone VREF/2 step a reported figure, not a requirement.
     - The recovery study of the first cycles of a conversion at six corners, with planted
       offsets of both signs (`arnos recovery`): the lone step leaves a gain share of 0.00 at
       every corner and fails its gain check, as found here. Later the recovery row of the
       offset Monte Carlo and the cycle bench.
     - study done; the lone step is reported, not required (R27); rows open with
       comparator16:spec:recovery and comparator16:spec:decision_time
   * - R20
     - The study's start-up (5.85 us from discharged storage and a window) takes 19 s at
       ss_hot for the pre-amplifier alone, and a whole offset sample 20.6 s to 22.6 s,
       before the latch, the timer and parasitics are added. Each fault simulates its
       whole row again, so one CI run holds 360 offset samples (two variants and the rerun
       with the narrow device), 63 minutes on two cores for the offset row alone.
     - medium
     - Each sample starts from the operating point of the closed loops with its own
       mismatch and then runs three windows. The whole start-up is run once per corner in
       the cycle bench, nominal and with a planted offset. The time of a sample is
       budgeted with the fault reruns counted, and case R28 later set its figures.
     - The offset bench's timing (10 s a run on the schematic, 20 s an offset sample on
       the extracted netlist) and the times that CI prints.
     - open; listed with comparator16:spec:offset
   * - R21
     - With every Cst at a quarter the held noise doubles (14.5 to 33.5 uV at ff_hot), but
       the total stays at 41.9 uV at most, so quarter_storage_cap cannot fail spec:noise
       with the study's sizes. The patch does move the systematic offset to -72 uV
       (ff_hot) and the reset discard to 64 uV per mV (ss_cold). This is case P2, found
       again.
     - medium
     - No change to the design. The fault is kept, and its miss is listed unless the
       sizer's own Cst sits close to its noise budget.
     - The fault entry quarter_storage_cap, which prints its figures.
     - open; expected miss listed with arnos:fault:quarter_storage_cap
   * - R22
     - With 32.5 uV sigma about a systematic offset of 35 uV, all 120 samples pass with a
       probability of 97.6 %, not 99 %.
     - medium
     - The residual offset sigma is budgeted at 30.6 uV when the systematic offset reaches
       35 uV (case P3).
     - The sizer's offset budget check.
     - sizer: offset.budget gives 30.6 uV about 35 uV and 38.2 uV about zero
       (tests/test_design.py), and every try holds it at both common modes
   * - R23
     - At a pfet point at ff, 85 C and L = 1.3 um, near gm/ID 18, the lookup read id 200 %
       and gds 207 % high, because temperatures between the tables were blended at a fixed
       gate voltage. A length between 1 and 2 um added a further 16 % in id and 30 % in
       gds. The kit bins its models by width, and at ss and -40 C an nfet of W = 5 um
       carries 21 % more current per um than the tabled W = 10 um. The tables' own 85 C
       check had been made at a single bias in strong inversion.
     - high
     - A temperature between the tables is interpolated at a fixed inversion level, with
       the overdrive taken over the interpolated threshold and scaled with absolute
       temperature, and log(id) interpolated in 1/T. The tables are made at the finger
       widths of the layout generators, and each table carries its width in its name and
       header. vsb is interpolated at a fixed overdrive too, log(id) along vgs and vds as a
       Hermite curve through gm/ID and gds/ID, and length in 1/L within each of the kit's
       length bins. Under 0.8 um only the grid lengths are tabled.
     - tests/test_gmid_runs.py, with lookups against direct operating points off every
       grid at once, at three inversion levels, for both devices and two process corners;
       `arnos tables --check` at random points. The results are tabled in doc/tables.md.
     - fixed; the twelve test points meet the bounds, the random points that miss are
       listed in doc/tables.md
   * - R24
     - The pair's devices carry ad = as = pd = ps = 0, and the n-well tied to the common
       source has no diode to the substrate. The schematic therefore leaves out about 0.5
       to 1 pF on the common source, a figure taken from the kit's ps2nw card.
     - medium
     - The schematic netlists give the devices their junction areas and perimeters and the
       well its diode, as drawn, so that schematic and extracted figures compare like with
       like.
     - The extracted benches against the schematic ones.
     - open (no rendered netlists of the comparator yet)
   * - R25
     - The templates drew the stage-1 pair as W = 300 um with m = 4 and the tails with
       m = N. The kit scales its threshold sigma by the instance parameter mult, which
       ngspice leaves at 1 when only m is given, so each instance took one draw with the
       sigma of a single unit. Eighty 300/2 um instances with m = 4 gave 0.505 and
       0.422 mV sigma, the same as with m = 1, where the 1200/2 um area should give
       0.245 mV. In a 20-sample Monte Carlo of the whole pre-amplifier at tt, the
       correction lost between 0 V and VREF/2 was 7.9 uV sigma as rendered and 3.9 uV with
       mult passed, which is the study's figure.
     - medium
     - Every multi-unit instance passes mult=N together with m=N, as the kit's own xschem
       symbols do.
     - tests/test_mult_mismatch.py, a device-level Monte Carlo of one m = 4 instance
       against four single instances.
     - fixed
   * - R26
     - In decks that cycle the study's netlist without mismatch (rst 5 ns, strobe 25 ns
       after rst falls), the trip point at the strobe lies at -73 to -75 uV at
       ff_cold, +15 uV at ss_hot and -5 uV at tt, where the study's static offset at
       ff_cold is -19 uV. A decision at -76 uV then keeps only 1.5 to 3.8 uV of margin at
       ff_cold, and 5 uV more from recovery turns it.
     - medium
     - The sizer predicts the offset at the strobe as well as the static one. The cause was
       found with the strobe-time runs of `arnos recovery`: each loop nulls its stage only to
       within the zeroed loop amplifier's residual, and at ff_cold stage 1 leaves +54.6 uV
       and stage 2 -65.8 uV at the input, which nearly cancel in the static -19.0 uV. Stage
       2's share reaches the stage-3 output through two poles, the signal through three, so
       25 ns after the reset the decision trips at -30.1 uV, and 10 ns after it at
       -74.5 uV, the reviewer's figure. It stays within the 35 uV systematic allowance of
       R22 at every corner, so the design is not changed. The decision-time bench finds the
       trip point first and takes its 76 uV of overdrive beyond it. The offset row keeps
       measuring through real bit cycles.
     - The strobe-time table of doc/preamp_recovery_figures.md at six corners. Later the
       cycle bench's trip point against the sizer, and the offset Monte Carlo.
     - cause found, no fault of the design; open for the sizer and the benches with
       comparator16:spec:decision_time
   * - R27
     - The switching of the 16-bit reference (Section II-B) never moves inp alone by
       VREF/2. After a full-scale first decision the P side falls by VREF/2 or stays, the
       N side falls by VREF/4, and later steps halve. In decks that follow this switching
       the stage-1 common source is back within 1 mV at the cycle-2 strobe, but the later
       stages have not recovered, and the chain keeps only 0.43 to 0.79 of its steady gain
       there (0.90 to 0.95 at cycle 3 and 0.97 to 0.99 from cycle 4). The stored
       correction acts in full, so the trip point moves by about the raw stage-1 offset
       times (1/share - 1), 0.52 to 0.70 mV per mV planted at cycle 2. Even with nothing
       planted, the +-76 uV decision at cycle 2 is wrong at ss_hot for one sign and at
       ff_cold.
     - high
     - The recovery row is the trip point of the second decision under the reference's
       switching, found from that decision's own gain, and it must lie within the 2.5 mV
       that the redundancy leaves to the comparator. The fine cycles must show under 5 uV
       of recovery error. A restore is allowed where these figures need it. The lone
       VREF/2 step of R19 is reported but not required.
     - The recovery study at six corners with planted offsets (`arnos recovery`): gain
       shares of 0.43 to 0.80 at decision 2, 0.89 to 0.95 at decision 3 and 0.97 or more
       from decision 4, and every +-76 uV decision right without a plant. Later the
       recovery row of the offset Monte Carlo and the fine decisions of the cycle bench.
     - study done, no restore needed; open with comparator16:spec:recovery

The Monte Carlo of case R25 (20 samples at tt with the kit's mismatch, the whole start-up
and four windows) put the residual offset at -11.1 uV mean, with the worst sample
at -25.2 uV as rendered and at -16.6 uV with mult passed. The static offset is therefore
far inside its +-150 uV row at tt.

A probe of two restore directions for R19 found neither simple one sufficient. A tail
boost switched in during the reset pushes its current into the 5 kOhm loads, which lifts
the stage-1 output common mode to 2.5 V at 1 mA and cuts the steady gain at 0 V input from
398 to 132 (1 mA) or to 2 (2 mA). A clamp of the common source to a replica follower
reached 86 % to 92 % of the steady gain at tt, ss_hot and ff_cold, but moved the steady
offset by about 70 uV per mV of raw offset. Switched at the follower's source, it moved
the offset by 7 to 21 uV per mV and reached only 36 % to 52 %. A replica at the pair's own
length is dragged down with the common source, while one at L = 0.5 um recovers within the
reset.

Review of recovery inside a conversion
--------------------------------------

This round reviewed the plan with recovery inside a conversion, as changed for R25 to R27.
The reviewer had the requirements, the plan, Sections II and V of the 16-bit reference and
the study document. It ran the study's netlist through the reference's switching with
ideal decisions, planted offsets at stage 1 and stage 2, and timed the offset sample. It
found no change that would ease a limit of the requirements. The figures in the second
column are the reviewer's and are not rerun here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R28
     - On the schematic pre-amplifier alone, on one core, a run costs 2.3 s fixed, 1.6 s
       per us of window and 0.165 s per bit cycle. The offset sample as planned (three
       windows, two searches and four recovery conversions) then costs 11 to 15 s before
       the latch, the timer, XSPICE and parasitics are added. The recovery conversions
       alone add 16 core-minutes over the 360 samples.
     - medium
     - A run is budgeted at 10 s on the schematic and an offset sample at 20 s on the
       extracted netlist. The recovery conversions follow the searches without windows of
       their own. CI must finish within 60 minutes on the CI machine, and the two-core
       time is printed as well.
     - The offset bench's timing, with one sample timed on the extracted netlist, and the
       times that CI prints.
     - open; listed with comparator16:spec:offset
   * - R29
     - At ff_cold after a negative first decision, 1 mV planted at a stage-1 gate moves
       the cycle-2 trip point from -64 uV to +1057 uV (1.12 mV per mV), and 2 mV moves it
       to 2.17 mV, where the plan quoted 0.52 to 0.70 mV per mV. A pair sized on 0.70
       could have 0.91 mV of raw sigma, whose worst case over 120 samples at 99 % is
       4.0 mV, outside the 2.5 mV row.
     - high
     - The plan quotes 0.26 to 1.12 mV per mV. The sizer holds the stage-1 threshold sigma
       under 2.5 mV / (3.93 x the worst sensitivity), about 0.55 mV, and the study's pair
       (0.35 mV) gives 1.6 mV.
     - The recovery study measures 1.12 mV per mV at ff_cold after a negative first
       decision, and -1682 uV with 1.39 mV planted (3.93 x 0.353 mV); tests/test_recovery_runs.py
       holds the shift against 1 mV x (1/share - 1) within 35 %. Later a sizer test against
       the same run, and the recovery row of the offset Monte Carlo.
     - measured within the row; the sizer holds the stage-1 sigma under 0.568 mV from
       the first-cycles table and predicts -1620 uV for the ff_cold run with 1.39 mV
       planted, which tripped at -1682 uV (tests/test_design.py); open with
       comparator16:spec:recovery
   * - R30
     - At ss_hot without mismatch, decision 7 comes right after the N side returns to 0 V,
       a differential step of 35 mV at 4.5 V. Its trip point is -20.5 uV or -1.2 uV after
       the two sign paths, against -10.8 uV after small steps. That is +-9.7 uV against
       the 5 uV bound of the fine cycles, and no bench printed it.
     - medium
     - In the reference's array the first redundant bit follows C7 and C8 and corrects
       decisions 1 to 7. The fine-cycle bound therefore starts at decision 8, after
       differential steps of at most 40 mV, and the cycle bench prints it for both sign
       paths at six corners.
     - The recovery study: decision 7 shows up to 10.8 uV at ss_hot and decision 8 at most
       4.8 uV, with and without 1 mV at stage 1. Later the cycle bench (rec_fine_uv).
     - measured; open with comparator16:spec:decision_time until the cycle bench exists
   * - R31
     - Under the reference's switching the second decision lies near zero only when inp
       starts at 3VREF/4 or VREF/4. After a full-scale first decision it sees VREF/4.
     - low
     - The recovery conversions start from 3VREF/4 and VREF/4. The full-scale first
       decision of R13 stays in the cycle bench.
     - tests/test_recovery.py, on the study's stimulus. Later the offset bench's recovery
       conversions.
     - fixed in the study; open with comparator16:spec:recovery
   * - R32
     - At ff_cold with a negative first decision and 2 mV planted, the linear estimate
       from +-delta gave 2.42 mV where bracketing gave 2.17 mV, because the stage-3 output
       was 0.8 V at zero input.
     - low
     - A second conversion is run at the estimate whenever the stage-3 output there
       exceeds about 0.5 V.
     - tests/test_recovery.py, on the recovery measurement of arnos/recovery.py, which the
       study uses and the offset bench will: its second conversion takes the zero of the
       line through the estimate and the nearer of the two first points.
     - fixed in the measurement; open with comparator16:spec:recovery

Findings of the sizer's groundwork
----------------------------------

The stage model that the sizer will use was checked against transistor-level runs of the
chosen pre-amplifier. Two findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G1
     - The study's netlists draw each pair as single wide devices (W = 200 um and the like,
       or four 300 um units for stage 1), in the kit's widest bin, while the gm/ID tables
       and the layout use fingers of 5 um. At ff and 125 C a pfet of L = 1 um carries 23 %
       less current per um at W = 200 um than at W = 5 um, and at tt and 27 C 36 % less,
       with gm/ID 6 % to 7 % higher (tests/test_design_runs.py, in the runs made here). The
       study's figures are therefore those of devices that the layout will not draw.
     - medium
     - The sizes file can give a stage's finger width (finger = 5), and the templates then
       draw the pair and the auxiliary pair as instances of that width with m = mult = the
       number of fingers. The sizer's netlists will draw fingers throughout, and its sized
       pre-amplifier is run through the study's benches again.
     - tests/test_study.py (the finger rendering); tests/test_design_runs.py, which runs the
       fingered netlist and prints the two widths' currents.
     - the sizer's sizes draw every pair as 5 um fingers, and the sized pre-amplifier was
       run through the study's benches that way (doc/sizer.md); closed
   * - G2
     - With every pair drawn as 5 um fingers, the stage model's gains to the outputs of
       stages 1, 2 and 3 agree with the runs within 2 % at tt and ss_cold, but at ff_hot
       the gain to stage 3 is 102 by the model against 139 in the run made here. Stage 1
       agrees there too; in a probe made here and not kept, stage 2 carried about 30 % more
       current than its tail mirror gives the model. The cause is
       the impact-ionisation current of the tail, whose drain sits about 4.2 V from its
       source: a 10-unit tail at ff, 125 C, vsg 1.39 V and vsd 4.23 V reports a channel
       current of 108.1 uA and a substrate current (isub) of 31.5 uA, and its drain passes
       139.5 uA; at tt and 27 C isub is 5.9 nA (tests/test_design_runs.py, in the runs made
       here). The tables hold the model's channel current,
       as do the direct operating points that check them, so neither sees it.
     - high
     - The tables carry isub, the impact-ionisation current of each finger, beside id,
       and the stage model adds it to every tail and to the stage-1 tail cascode.
     - tests/test_design_runs.py: the model's gains to the outputs of stages 1, 2 and 3
       agree with the runs within 3 % at tt, ss_cold and ff_hot (ff_hot 142.8 against
       139.4 to stage 3, in the run made here).
     - closed

Findings of the sizer
---------------------

The design equations were set against the study's benches of three sizings of the chosen
arrangement: the study's own sizes drawn as fingers, and two sizings of the sizer as it was
being built. These cases came out of that comparison.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G3
     - The study's noise decks let ngspice sum the noise over 20 points a decade. A held-noise
       spectrum with a sharp peak then read 47.5 uV at ff_cold where 100 and 400 points a
       decade give 25.4 and 25.7 uV (the first sizing, in the runs made here).
     - high
     - The noise decks take 100 points a decade. The study's figures in
       doc/preamp_study_figures.md were made at 20; the fingered study sizes give the same
       held noise within 5 % at 100 (ss_cold, 15.5 and 16.2 uV, in the runs made here).
     - arnos/study.py NOISE_PER_DECADE; the noise bench must do the same.
     - fixed in the study's decks; noise bench open
   * - G4
     - ngspice gives the kit's xhigh_po body no thermal noise, because it is an expression
       resistor: a 5.0 kOhm load reads 0.94 nV/rtHz against 9.10 nV/rtHz for a plain 5 kOhm
       resistor (tests/test_design_runs.py). Every simulated noise figure, sign-off's too, leaves out the loads'
       noise, 5.6 uV of the 39.5 uV that the sizer predicts at ff_hot.
     - high
     - The sizer holds the noise budgets on the physical figure and predicts the simulated
       one (vn_in_uv) for the noise prediction row. signoff/pending keeps the 'tool:' row
       arnos:kit:xhigh_po_noise.
     - tests/test_design.py (the Appendix factor, kT/C); the noise bench once built.
     - open with the 'tool:' row
   * - G5
     - The kit's xhigh_po model puts its p2ps parasitic, 0.106 fF/um2 of body, half on each
       end. On the 40 to 60 kOhm loads of stages 3 and 4 it is about as large as the MiM
       load. Without it and the drain junctions, the model's gain at the strobe read 3 % to
       15 % high against the runs of the first sizing.
     - medium
     - The stage model counts it at the output, with the length the benches draw at the
       corner's temperature, and the drain junctions (cjd, now a table column) of the pair
       and the auxiliary pair, and reads the next stage's Miller load at the stage's own
       pole.
     - tests/test_sizer_runs.py at all six corners.
     - met, see doc/sizer.md
   * - G6
     - The first cells' latch has a random offset of 32 to 53 mV sigma, because its
       cross-coupled pairs refer through an integration gain of only 0.16 to 0.33. Over
       the pre-amplifier's gain at the strobe through stage 4 at ff_hot (about 800) that is
       66 uV sigma alone, against a 30.6 uV budget for everything.
     - high
     - The sizer widens the latch's input pair and cross-coupled pairs (2 and 4 times, or 4
       and 8 times, 9 to 15 mV sigma) and counts the latch offset over the gain in the
       offset sigma.
     - arnos/design/latch.py (helper tests); the offset bench once built.
     - sizer: met by the prediction; bench open
   * - G7
     - The mean offset that the storage switches leave scales as their channel charge over
       Cst through each stage's auxiliary share, but its factor ranged from -0.27 to -1.10
       over the corners and the three sizings, largest at ff_hot (-1.10 in both sizings).
       The first sizing (Cst 2 and 1 pF) left -64.6 uV at ff_hot.
     - medium
     - The sizer takes at each corner the largest factor of the three runs and holds the
       mean, statically and at the strobe, under the plan's 35 uV.
     - The offset bench (its mean per corner against the prediction).
     - open until the offset bench
   * - G8
     - The start-up from discharged storage converged more slowly at ss_hot than the loop's
       small-signal time constant gives: a stage-1 loop of 569 ns there left 5.8 uV after
       the stated start-up (Cst 6 pF), inside the model's start-up time. A try with loop
       amplifiers at twice the current, auxiliary pairs at 0.05 of the tails and Cst 3 pF
       left 8.2 uV at ff_cold, and its later stages' loops saturated at ff_hot (-6 mV of
       static offset).
     - high
     - The sizer holds every loop under 420 ns at every corner (397 ns left 1.2 uV), and
       keeps the study's auxiliary share (0.1) and loop amplifier currents.
     - The study's settle decks of the sized pre-amplifier (doc/sizer.md); later the cycle
       bench with the whole start-up.
     - met in the run made here, see doc/sizer.md
   * - G9
     - The replica chain missed the stretch row replica_overhead (at most 1.3) while the sizer
       counted the plan's 0.2 to 0.5 ns of Schmitt and hand-off delay per step: the best chain
       (three replicas to 0.08 vref) tracked 1.02 times the settling at ss_hot with the
       shortest delay and 1.68 times at ff_cold with the longest.
     - low
     - The sizer counts each corner's measured hand-off of the drawn trigger (case G10) in
       place of the spread, and chooses three replicas to 0.3 vref: 1.03 to 1.295.
     - The cycle bench's track_ratio at all six corners.
     - met by the sizer; cycle bench open
   * - G10
     - The first drawn reset timer, at the sizer's 0.08 vref, held its Schmitt triggers' falling
       threshold at 0.0754 to 0.0851 vref over the six corners, but so near 0 V each trigger's
       input pfet is almost fully on when it trips, and a hand-off took 0.79 ns at tt and
       1.02 ns at ss_hot where the sizer counted 0.2 to 0.5 ns. The reset lasted 5.5 to
       5.7 ns at tt, 7.9 to 8.3 ns at ss_hot and 4.2 to 4.3 ns at ff_cold, 54 % to 62 % over
       the sizer's figures, and overran the 7 ns reset budget at ss_hot.
     - high
     - Triggers are drawn at 0.08, 0.15, 0.2, 0.25, 0.3 and 0.35 vref, each within 10 % of its
       fraction at every corner, their hand-off delays are measured at every corner into
       spec/comparator16_handoff.csv (0.35 to 1.02 ns), and the sizer counts them with the
       reset's own logic delay. It chooses 0.3 vref, and the drawn timer resets in 3.64, 5.32
       and 2.71 ns at tt, ss_hot and ff_cold against 3.58, 5.16 and 2.69 ns predicted.
     - tests/test_timer_runs.py (the reset times against the sizer at three corners, and a
       measured hand-off against the table).
     - fixed
   * - G11
     - After a first input near either rail the second decision is wrong: near VREF at every
       corner, and near 0 V at tt, tt_warm, ff_cold and ff_hot. This fails the conversion row.
     - high
     - To be done: a restore of the stage-1 common source, which a full-scale first decision
       drags below both gates, during rst (the plan allows one), or a smaller common-source
       capacitance against the tail, judged by the conversion row at every corner.
     - The smoke transient (tests/test_render_runs.py), where the second decision is a listed
       miss; later the conversion bench, whose first inputs lie across the range.
     - open; listed with decision_time and conversion

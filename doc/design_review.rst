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
     - Offset is cancelled in the current domain by an auxiliary stage-1 pair
       whose gates are held on Cst, in a loop around the pre-amplifier, so a
       shorted output is the zero-input state.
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
       must fail the noise row.
     - open (no noise bench yet)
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
     - Cascoded stage-1 tail, stage-1 transconductance within 1 % between
       0 V and VREF/2, most gain in stages 2 and 3, the term in the sizer,
       and the offset searched at both common modes. See also case S2 below.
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
     - Extracted latch at tt: decisions at +-1 mV and outputs complementary
       through the StrongARM reset (unit test). Later the cycle bench at
       ss_cold and ff_hot.
     - fixed in the latch cell; cycle bench open
   * - R8
     - xhigh_po load mismatch adds about 48 uV sigma against a 50 uV total,
       and the worst of 40 samples exceeds 2.5 sigma in about 40 % of draws.
     - medium
     - Resistor and MiM mismatch in the offset equations, every stage inside
       the cancellation loop, and a residual budget of 38 uV sigma.
     - Sizer unit test of one stage's predicted sigma against a 40-sample
       device-level Monte Carlo of the pair and its loads.
     - open (no sizer yet)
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
     - open (no faults yet)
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
     - Cycle bench track_ratio at all six corners.
     - open (no reset timer yet); listed with replica_tracking in
       signoff/pending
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
       row at both common modes.
     - open (no stage 1 with its tail yet); listed with arnos:sizer:equations
       in signoff/pending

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
     - With the NOR SR latch driven straight from the StrongARM outputs, the
       latch's state sets unequal loads on the two outputs while both rise
       together before regeneration. The schematic then decided a +-1 mV
       input in the wrong sense at tt 5.5 V, ff 125 C 5.5 V and ff -40 C
       5.5 V, although the StrongARM alone, with equal fixed loads, resolved
       0.1 mV at each of these corners.
     - high
     - An inverter on each StrongARM output, feeding a NAND SR latch. The
       StrongARM outputs then see two equal inverters in the same state,
       whatever the latch holds. Both outputs of the reset StrongARM are
       low, so both inverter outputs are high and the NAND latch holds. The schematic then resolves +-0.3 mV
       at tt 5.0 V and 5.5 V, ss 4.5 V at -40 C and 125 C, and ff 5.5 V at
       -40 C and 125 C, and +-0.1 mV at tt 5.0 V.
     - Extracted latch at tt at +-1 mV (unit test), and the schematic runs
       named here.
     - fixed

# comparator16 netlist

`arnos render spec/comparator16.toml` (`make render`) writes build/netlist/comparator16.spice
from the sizing of `arnos size` (doc/sizer.md): the pre-amplifier of the study's templates at
the sized widths, the non-overlapping complement of az, the StrongARM latch of the first
cells at the sized widths, and the reset timer. Every element is a kit device. It then draws
every cell under comparator16 as an xschem schematic with a symbol (build/xschem/comparator16),
netlists the drawing with xschem and compares the two netlists with netgen, which must call
them a unique match. The pictures in doc/schematics are xschem's SVG exports of the top cell,
of pre-amplifier stage 1 and of the timer, from the run made here on 2026-12-20.

| port | direction | description |
|---|---|---|
| inp, inn | input | DAC summing nodes (P side and N side) |
| outp, outn | output | decision, full swing, held by the NAND SR latch until the next strobe |
| rdy | output | rst released, the pre-amplifier amplifies |
| az | input | auto-zero, high during the sampling window |
| init | input | start-up precharge of the storage nodes |
| cycle | input | bit-cycle start |
| latch | input | latch strobe |
| ibias | input | 10 uA bias current into the block |
| vref | input | DAC reference, equal to vdd |
| vdd, vss | supply | 4.5 V to 5.5 V, ground |

| cell | contents |
|---|---|
| comparator16_preamp | four stages with their auxiliary pairs, storage, loop amplifiers and zeroing pairs, the bias block |
| comparator16_nonoverlap | cross-coupled NOR gates, each waiting for the other's output through two inverters, so az and its complement are never both high |
| comparator16_strongarm | the PMOS-input StrongARM, an inverter on each output and the NAND SR latch |
| comparator16_timer | three replicas of the DAC unit capacitor with copies of its switch driver, each ending in a Schmitt trigger on vref whose falling threshold is 0.3 vref, and the rst and rdy gates |

## Phase control

The benches drive az, init, cycle and latch from templates/benches/phase_control.spice.j2, a
block of XSPICE digital models rendered by arnos/phases.py. A 100 MHz master clock steps a
counter, and every edge is a master edge plus a stated buffer delay: init is high for 250 ns,
the loop amplifiers are then zeroed for 600 ns, the first window lasts 5 us and every later
window 200 ns. az falls 3 ns before the first cycle edge, cycle is high for the first 20 ns of
each 40 ns bit cycle, and latch rises t_amp after rdy and falls 1 ns before the next cycle edge.
tests/test_phases_runs.py measures each of these within 0.2 ns. Note that ngspice runs every
deck with XSPICE devices at trtol = 1, so such decks take more time steps.

## Smoke transient

The smoke transient (arnos/smoke.py, templates/benches/smoke.sp.j2, run by
tests/test_render_runs.py) drives the rendered comparator at tt with its loads scaled to the
corner, its storage discharged at power-up, the phase control with the whole start-up, one
window and seven bit cycles. The first decision is full-scale, the residues then follow the
reference's switching and halve, and the last two decisions are +1 mV and -1 mV. Each decision
is read 37.5 ns after its cycle edge. In the run made here on 2026-12-20, on one core:

| cycle | inp (V) | inn (V) | decision (V) | rst (ns) | decision time (ns) |
|---|---|---|---|---|---|
| 1 | 4.922875 | 2.5 | +5.00 | 3.64 | 27.64 |
| 2 | 2.422875 | 1.25 | -5.00, wrong | 3.64 | 27.64 |
| 3 | 1.172875 | 0.625 | +5.00 | 3.64 | 27.63 |
| 4 | 0.547875 | 0.3125 | +5.00 | 3.64 | 27.64 |
| 5 | 0.235375 | 0.15625 | +5.00 | 3.64 | 27.64 |
| 6 | 0.079125 | 0.078125 | +5.00 | 3.64 | 27.63 |
| 7 | -0.001 | 0 | -5.00 | 3.64 | 27.63 |

The decision time runs from rdy rising to the first of the StrongARM's output inverters
crossing mid-supply; t_amp is 27.3 ns. outp and outn stay complementary through every latch
reset. The run took 79 s on one core, while a CI run shared the machine; the same cycles from
the operating point, without the start-up, took 40 s and gave the same decisions. The second
decision, +1.17 V after the full-scale first one, is wrong: the conducting side's gate falls by
VREF/4 and drags the stage-1 common source from 2.56 V to 1.53 V, below both gates, and the
tail needs about 30 ns to bring it back (design review case G11). The test lists it as a miss.
From the operating point at ss_hot and ff_cold (`arnos.smoke.run(..., startup=False)`, runs
made here on 2026-12-20) the second decision is wrong too (+1.06 V and
+1.29 V), every other decision is right, rst lasts 5.31 and 2.71 ns and the decision times are
27.76 to 27.77 ns and 27.56 to 27.58 ns.

The smoke transient's input is one case of a wider fault. The second decision is wrong after a
first input near either rail: near VREF at every corner, and near 0 V at tt, tt_warm, ff_cold
and ff_hot. This fails the conversion row. No bench of the project runs these conversions yet.

## Open

- The devices carry no junction areas or perimeters and the n-wells no diodes yet (design
  review case R24), so schematic and extracted figures do not yet compare like with like.
- The first cells (latch, stage-1 pair) and their layouts are still made from
  spec/comparator16_cells.toml, not from the sizing.
- The second decision is wrong after a first input near either rail, at the corners given
  under Smoke transient (design review case G11). This fails the conversion row.

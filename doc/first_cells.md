# Latch and stage-1 input pair

These are the first two cells of the 16-bit comparator that are drawn and
extracted. Their sizes in spec/comparator16_cells.toml were chosen by hand and
are provisional until the sizer sets them. `arnos cells` renders the schematic
netlists (build/netlist) and the layout parameters (build/layout) from that
file, and the Magic scripts in layout/ draw the cells from the parameters, so a
new sizing needs no edit of either.

## Latch (comparator16_latch)

The latch is a StrongARM sense amplifier with a PMOS input pair, because the
last pre-amplifier stage puts its output common mode at 0.6 V to 0.8 V. The
strobe `latch` is inverted inside the cell to drive the tail and the four reset
devices. While `latch` is low, every inner node (pa, pb, xp, xn) is pulled to
vss. Each StrongARM output drives one inverter, and the two inverters set and
reset a NAND SR latch, which holds the decision while the StrongARM is reset.

Two details decide whether the latch follows a 1 mV input or its own history.
Both StrongARM outputs rise together to about 2 V before they split, so any
load on them that depends on the state held shifts the decision towards
keeping or towards toggling that state. We first drove a NOR SR latch straight
from xp and xn, and that version decides 1 mV wrongly (design review case L1).
The inverters give xp and xn equal loads, but only if each inverter drives the
NAND's NMOS next to vss. On the NMOS next to the output, the inverter's load
follows the state held again, and the latch toggles on inputs of several mV
(case C2). The latch testbench therefore takes every decision once against the
state held and once along with it.

| port | direction | description |
|---|---|---|
| inp, inn | input | pre-amplifier outputs; inp above inn gives outp high |
| latch | input | strobe, decides on the rising edge, resets while low |
| outp, outn | output | decision, full swing, held through the reset |
| vdd, vss | supply | 4.5 V to 5.5 V, ground |

The layout mirrors every matched pair about one vertical axis. The PMOS devices
hang in one row from the vdd rail and the NMOS devices stand in one row on the
vss rail. Each device has its own guard ring from the kit's generator, tied to
its rail. The xp and xn wires cross twice, the second crossing turned by 180
degrees, so both nets carry the same mix of layers. This matters because at these small
sizes an extra load of a few aF on one of pa, pb, xp or xn moves the latch
threshold by a large part of a millivolt, and a first layout with a single
crossing decided 1 mV inputs wrongly.

## Stage-1 input pair (comparator16_input_pair)

The input pair has four units a side in two rows, ABBA over BAAB, with a dummy
at each end of each row. All twelve units sit in one n-well inside an n-tap
guard ring. The ring is the `body` port, kept apart from `tail` so that the
comparator can tie the well to the common source and avoid the body effect at
VREF/2 input (design review case S2). The dummies are off, with every terminal
on `body`.

| port | direction | description |
|---|---|---|
| inp, inn | input | gates of side A and side B |
| dp, dn | output | drains of side A and side B |
| tail | input | common source |
| body | input | n-well and guard ring |

Every column holds one A and one B unit whose sources meet the metal2 tail bus
at the same point, and the tail wiring is mirror-symmetric, so the tail drop is
the same for both sides at any size. The drain and gate wiring maps onto itself
when the array is turned by 180 degrees with A and B exchanged.

## Results

The figures below are printed by `python3 -m pytest -q -s tests` (the tests
named in the last column), on the netlists that `signoff extract` writes from
the layouts, with the kit's models at the stated corner. The latch bench drives
+1, +1, -1, -1 and +1 mV into five strobes 40 ns apart and checks every
decision and its hold through the following reset at 90 % of the supply.

| figure | value | corner | test |
|---|---|---|---|
| latch decisions at +-1 mV, held through reset | correct at every corner below | extracted | test_latch_decides_and_holds |
| latch delay, strobe at vdd/2 to the outputs crossing | 1.16 ns | tt 27 C 5.0 V | test_latch_decides_and_holds |
| | 1.11 ns | tt 27 C 5.5 V | |
| | 1.12 ns | ss -40 C 4.5 V | |
| | 1.60 ns | ss 125 C 4.5 V | |
| | 0.93 ns | ff -40 C 5.5 V | |
| | 1.30 ns | ff 125 C 5.5 V | |
| latch decisions at +-0.3 mV | correct at the same six corners | schematic | test_latch_resolves_300_uV_against_either_state |
| pair systematic input offset | -0.001 uV at each corner | extracted, tt 27 C 5.0 V, ss -40 C 4.5 V, ff 125 C 5.5 V | test_pair_systematic_offset |
| pair differential gain in that bench | -1.79, -2.05, -1.54 | same three | test_pair_systematic_offset |

The latch inputs sit at 0.7 V at tt, 0.6 V at ss and 0.8 V at ff. The pair
bench feeds 200 uA into tail (with body on tail), holds both gates at 1.0 V and
loads dp and dn with 5 kOhm each.

| cell | area |
|---|---|
| comparator16_latch | 467 um2 |
| comparator16_input_pair | 430 um2 |

The areas are the figures of `signoff run signoff/comparator16.toml`, where
both cells pass drc, lvs and pex. The offset bench is checked by a copy of the
schematic with 1 mV in series with one gate, which must read -1 mV within 1 %
(test_pair_bench_reads_a_known_gate_offset).

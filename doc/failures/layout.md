# Core layout failures

The core is drawn by layout/tdc_core.tcl in Magic with the kit's device generators. Every device is built from one-finger generator cells in a single row per block, so the schematic's wide devices are repeated fingers that netgen merges again. Each finger brings drain, gate and source up on met2 to a channel of met3 tracks, one track per net. Nets that leave a block run on met4 columns to the bus along the top (bias, supply, EN, CLR and the 14 tap tracks between VSS shields) or down to the output pins on the bottom edge. Slices are placed in the order 0 6 1 5 2 4 3, and every tap track is drawn to the length of the longest one.

## What was run

Run: `make layout layout-drc layout-lvs layout-ext layout-png` (mk/layout.mk; these targets are outside `make test`). They were run on the first drawing and again after the stage and arbiter sizes changed (inner PMOS switch 3 x 4.0/0.35, NMOS control 4 x 5.0/0.82, arbiter tap inverters 3/0.4 and 1.5/0.5, skew gate 0.42/0.15); the second run gave the same DRC and LVS results and 4081 capacitors. The wiring figures under 'What does not work yet' are from the first drawing.

| Check | Result |
|---|---|
| Magic DRC, drc(full) style | 0 errors |
| LVS, netgen with the kit's setup | Circuits match uniquely, 553 devices and 295 nets after parallel merging; 28 shorted dummy fingers dropped from the layout netlist |
| Extraction | Done, capacitance only, build/layout/tdc_core.ext.spice with the subcircuit's port order, 4087 capacitors (4081 after the size change) |
| Size | 956 um by 88 um |

The KLayout DRC deck, antenna checks and the signoff configuration of the drawn core were not run. No bench has simulated the extracted netlist.

## Devices placed at half their coordinates

The first run gave 3867 DRC errors, with every device overlapping the wrong wires. The script sets `snap internal`, and getcell then reads its parent point in 5 nm units, not in lambda. The placement now converts to 5 nm units.

## Tap contacts and latch-up spacing

754 errors remained. The tap's met1 enclosed its mcon by 0.05 um where met1.5 needs 0.06 um, and rows of up to 40 um of fingers had taps only at their ends (LU.2, LU.3). The tap's met1 was extended, and a row now gets a tap at least every 10 um.

## Dummies in LVS

netgen first reported VDD and VSS as swapped pins. The cause was the two dummy classes. The end dummies of the common-centroid groups have all four pins on one supply, and after parallel merging they left one extra nfet_01v8_lvt and one extra pfet_01v8_lvt. The LVS target now drops instances whose nodes are all equal before the match, and the verdict is read from netgen's report, because netgen exits 0 on a mismatch.

## What does not work yet

- Tap wires are far too heavy. The extracted wiring capacitance of the taps (C lines only, before device capacitance) is 149 to 176 fF, against a whole tap load of about 100 fF that must be equal within 1 %. The fast taps carry about 11 fF more than the slow ones, and the spread is 17 %. The slices are 137 um wide with one finger per column, so each tap track runs about 270 um of met3 between two shields and under many met4 columns. The stage delay after extraction will be well above the 16 % margin carried by the DACs. Fixing this needs shorter slices (fingers sharing diffusion, or the n and p rows facing one channel) rather than more shielding.
- SB and FB are not mirror images. In every arbiter SB carries 23.6 fF of wiring and FB 27.2 fF. At about 6 ps per fF that is roughly 20 ps of systematic skew, against an arbiter offset budget of 1.5 ps. The skew device MCF sits at the far right of the row, which stretches the FB track, and the tracks are ordered by first use, so the two channels are not symmetric.
- Tap wires have equal lengths but not equal surroundings. The met4 columns beside each tap column differ from slice to slice, and the padded tap tracks run past the last slice.
- Only the control devices are common-centroid (s f f s, with a dummy at each end). The switches of the two stages are mirrored about the group but not interleaved, and every finger has its own diffusion, which adds junction capacitance.
- VDD and VSS are single 0.34 um tracks and columns. No IR drop or electromigration check was run.

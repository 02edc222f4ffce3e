# Stage, bias, launch and strobe failures

Figures in these notes come from scratch ngspice runs of the schematic (two 7-stage rings or a stage chain, each tap
with its arbiter input and tap buffer), nominal devices, unless a note names a bench, a corner or mismatch seeds.

## PMOS stage held by its switches, not its control device
With the first cut's replicas scaled by W/L at L=8, the PMOS replica set VBP so low that the stage's control device
alone would have carried 1.26 mA at tt; the two 8.6/0.35 lvt switches let 405 uA through and dropped 0.28 and 0.41 V.
The stage PMOS current then rose 2.2 % for a 5 % step of IIN while the NMOS current rose 5.3 %, so the rising edge
followed half the current change and the rising LSB was 0.5 to 0.7 of the falling one (ring runs, tt and ff). The
control devices are now longer (NMOS 17/0.7, PMOS 34/0.5) and the replicas' W/L was set in simulation (NMOS 9.6/7.3,
PMOS 28.5/4.6), so each control device carries about 13 to 16 times IIN at mid-rail and sits in saturation. Each edge
now follows 0.9 to 1.0 of a current step, and tracking over a 1.33x step is 0.8 to 0.9 at every corner.

## Rising and falling LSB drifting apart over corners
With lvt NMOS switches the rising LSB was 3.0 ps above the falling one at ss and 1.4 ps below it at ff: the PMOS lvt
threshold rises more at ss, -40 C than the NMOS lvt one. Standard-Vt NMOS switches (nfet_01v8 6.7/0.15) shift the
falling edge the same way as the rising one over corners. The two rings (real cells) now give rising minus falling
LSB of -0.5 ps (tt), about 0 (ss) and -1.4 to -1.9 ps (ff); stage_pair (chain) gives +1.2, +1.5 and -0.2 ps.

## Stage mismatch against charge sharing
Control devices of 6 um2 (NMOS) and 8.4 um2 (PMOS) gave a slow-minus-fast sigma of 4.8 ps rising and 4.1 ps falling at
ss over 20 seeds, mostly from the control devices: doubling their area gave 3.5 and 3.1 ps. The stage now has 12 and
17 um2 controls. A sharp input edge at ss moves the p-side island from 1.68 to 1.27 V and lifts the tap by about 0.15 V
before the starved ramp; the n-side island rises 0.7 V and pulls the tap down by about 0.25 V, above the 0.2 V aim.
stage_pair at ss, 10 seeds: 2.95 ps rising, 3.66 ps falling (limit 4, aim 2.8).

## Tracking read over too wide a current range
stage_ss with the coarse DAC as it stood (24.9 uA at code 4, 54.7 uA at code 28, ss) read a tracking of 0.24: above
about 40 uA the switches limit the stage again. Near the 350 ps point (20 to 27 uA at ss) the stage tracks 0.8 to 0.9,
so the row waits for the coarse range to be re-centred on the currents the stage needs.

## Launch kick grew with the control devices
Launched from rest (benches/launch.sp, tt), VBN of the slow ring moved 6.7 mV and VBP 4.6 mV while the rings ran, and
6.1 and 8.5 mV at park; ss 4.7/3.8 and 4.4/7.3 mV, ff 7.6/6.0 and 6.9/5.6 mV. The larger control devices hold more gate
charge than the first cut's, whose VBN moved 1.3 mV. A charge-neutral launch is not built yet.

## Strobe phase against the slow taps
STROBE from the OR of the catch lines through two cs_inv stages on the slow bias (benches/strobe.sp, catches near
stages 3, 6 and 9) rose 48 to 268 ps after the last slow tap crossing at ss and tt but 303 to 397 ps at ff, so its
distance to the nearest slow tap was 90 ps at tt, 48 ps at ss and 5 ps at ff. Within one corner the phase moves about
160 ps with the catch tap (rising or falling catch), and from ss to ff about 200 ps. Tap-weight loads on the stages
moved ss by 266 ps and ff by 130 ps, and a kit buffer after them moved both the same way, so neither fits every corner.

## Park pull-up too weak at ss
With a 2/0.15 standard-Vt pull-up in the launch stage, parking with tap 6 high took tap 0 about 1 ns from low to
high at ss, -40 C (benches/launch.sp, first park), against 0.35 ns for a stage edge. It is now 4/0.15, which brings
tap 0 through mid-rail about 0.35 ns after EN. An lvt pull-up of the same strength was still on while EN rose
through the launch stage's outer switch and took the launch-stage gain at ss to 0.67 LSB; the standard-Vt one is
off before the switch conducts. Its drain adds about 2 fF to tap 0, so every cs_inv carries the same device, held
off, on its output.

## Next conversion launched on a bias the last park left
benches/launch.sp launches two conversions 22 ns apart and measures the second. Its first-lap LSB is 18.7 ps against
16.7 ps in lap 3 at tt, 24.8 against 18.1 ps at ss and 18.9 against 17.8 ps at ff, while the slow stage itself moves
only from 380 to 376 ps (tt). The first conversion parked the two rings at different phases, so their bias nodes
kept different kicks: at ss VBP_S - VBP_F was 25.4 mV before the first launch and 26.9 mV before the second, with
VBP relaxing with about 100 ns (12.5 kohm diode impedance and 1 kohm with 8 pF). Not fixed yet: it needs a
charge-neutral launch and park.

## Strobe tied to the arbiter's latency
From the slow tap crossing at the catching arbiter, CATCH reaches mid-rail after about 900 ps at ss, 600 to 650 ps at
tt and 470 to 540 ps at ff (benches/strobe.sp with waveforms). The OR's nand2_1 then took another 450 to 900 ps to lift
the first replica stage's 80 fF of switch gates; a nand2_4 now drives it. With the rings at their 350 ps operating
point, STROBE's distance to the nearest slow tap is 15 ps at tt, 85 ps at ss and 27 ps at ff (catches near stages 3,
6 and 9), and at one corner its phase after the last slow tap moves over most of a stage with the interval (tt: 119,
233 and 347 ps). A fixed chain of replica stages behind CATCH cannot keep STROBE 60 ps from every tap edge while the
catch latency moves this much; STROBE has to take its time from the slow taps, with CATCH only enabling it.

## Launch stage resting with its NMOS stack charged
Per-stage charge from VBN and VBP (scratch copy of benches/launch.sp, tt, a 0 V source in each stage's bias pins):
with EN on the outer NMOS switch, the launch stage rests with tap 6 high, so its inner switch joins n2 to the
parked output; n2 rests at 1.11 V and n1 at 0.42 V, its control device is cut off, and at every launch it fills
its channel with 34 fC from VBN. The other six stages draw only what the running wavefront takes, about -15 fC
from VBN and +32 fC from VBP (one stage in transition at a time). The launch stage now has its EN switch beside OUT
(MNE), so at rest the stack below it sits at VSS with the control device fully on, as in any stage whose output
is high, and launch is an ordinary inner-switch closing. The wavefront's charge is taken up by two gate dummies
in cs_nand on a buffered EN (MXN on VBN, inverted at rest; MXP on VBP, inverted while running), sized in the same
scratch deck: VBN moves 0.1 mV and VBP 0.5 mV between rest and running at tt (3.4 and 5.4 mV before).

## First lap slowed by stack nodes a park left
In the same two-conversion deck the bias over lap 1 equalled the bias over lap 3 to 0.1 mV, yet lap 1 read
22.1 ps against 16.3 ps (tt). The rising edges of two slow-ring stages ran 12 to 16 ps slow in lap 1 only: a park
at mid-edge had sent a runt down the ring, which left their floating p1 and p2 at 1.80 V where a running ring
leaves them at 1.84 V (the switch gates couple the input edge onto the floating island). The fast ring parked at
another phase and kept 1.84 V. Every stage now has two minimum keepers with their gates on OUT: MKP holds p1 at
VDD while OUT is low, MKN holds n1 at VSS while OUT is high. They sit at the control device's source, so they
never carry current past it; running and resting stacks then start each edge from the same charge at any park
phase. Lap 1 against lap 3 in the scratch deck: tt 13.97 against 14.19 ps, and the conversion from the operating
point 13.94 against 14.18 ps; ff 15.21 against 15.41 ps.

## Bias settling too slow for the searches
benches/settle.sp (helper runs at tt and ss) read 3.17 and 7.27 counts after a coarse MSB step and 0.41 beats
after a fine step at tt, against 3 counts and 0.2 beats: VBP settled with about 300 ns at tt and 400 ns at ss. The
PMOS replica diode is degenerated by its two long switch replicas, so VBP sees about three times the NMOS diode's
impedance, and it waits on VBN through the mirror leg as well. With the launch charge cancelled in cs_nand, the
MIM caps no longer have to hold the kick: CN is now 4 pF and CP 3 pF. settle then reads 0.41 counts and 0.092 beats
at tt, 1.35 counts and 0.039 beats at ss (build/signoff/D_settle_tt, D_settle_ss).

## Launch stage too quick with its stack at rest at VSS
With the EN switch beside OUT and the whole stack resting at VSS, EN closing the switch shared OUT with the empty
stack at once: the launch stage took 220 ps against 387 ps before, and its gain fell to 0.50 LSB at tt and 0.47 at
ss (benches/launch.sp, offset -0.50 and -0.53 LSB). The EN switch now sits between the inner switch and the control
device: at rest n3 above it follows OUT through the inner switch, as in the first launch stage, while the control
device and n1, n2 below it rest at VSS and hold the same gate charge as in a running stage. Launch gain is then
0.75 LSB at tt and 0.74 at ss, offset -0.25 and -0.26 LSB (build/signoff/D_launch), inside the 0.3 LSB limit but
short of the +0.03 and 0.00 LSB the first launch stage gave. Not closed.

## Charge sharing on the NMOS island
Not changed in this cut: the n-side island still pulls the tap by about 0.25 V at ss against the 0.2 V aim.

## Conversions in a 26 MHz sequence (benches/history.sp)
Seven conversions at 26 MHz from the launch pair (probe 250 ps after reset, overflow, probe, lost STOP, probe, a
park at another ring phase, probe) beside a reference pair on bias held at its operating-point values, whose
lap-2 to lap-3 LSB stands for the free-running LSB. With the cells of this cut (build/signoff/D_history_tt, _ss):
the probe's fractional code spreads by 0.062 LSB at tt, 0.126 LSB at ss and 0.15 LSB at ff; the second-lap LSB is
within 1.13 % (tt), 0.90 % (ss) and 1.02 % (ff) of the free-running LSB, the first-lap LSB within 1.03 %, 3.11 % and
2.49 %. At ff the dummies leave 1.8 mV on VBN and 4.7 mV on VBP over the first lap: their charge does not follow the
wavefront's over corners. About 1.3 % of a
first-lap shortfall at tt remains with the bias held ideal (the reference pair's own lap 1), so part of it is in
the stages, not the bias. Not closed.

## Rising-edge sigma at ss set by the lvt PMOS switches
With the keepers and the nf 2 switches of revision 2, stage_pair gave 4.21 ps sigma on the rising edge at ss (40
seeds, schematic) against the 4 ps limit, and 3.61 ps on the falling edge. A keeper length of 0.5 um gave 4.26 ps.
The kit's lvt PMOS has the largest threshold mismatch of its 1.8 V devices (10.9 mV um against 5.9 for the standard
PMOS and 5.5 for the lvt NMOS), so the two 3 um2 switches, which turn on while the input edge crosses their
threshold, outweigh the 17 um2 control device. Trials at ss, 40 seeds each (scratch copies of stage_pair): a control
device of twice the area (48/0.7) gave 4.90 ps, worse, because its larger drain shares more charge into the output
when the inner switch opens; standard-Vt switches of the same size left the stage switch-limited (1.07 ns rising at
code 4, tracking 0.26); switches of L 0.5 gave 3.94 ps but a 395 ps stage the search could not bring to 350 ps; both
switches at 12.9/0.35 in three fingers gave 3.35 ps rising and 3.45 ps falling but raised the supply bench to
667.6 uA at tt; a standard-Vt outer switch gave 5.01 ps; an outer switch of 4.3/0.35 gave 3.02 ps rising but
4.62 ps falling. The inner switch alone at 12.9/0.35 in three fingers (4.5 um2), in cs_inv and cs_nand,
gave 3.18 ps rising and 3.72 ps falling at ss, 1.77 and 3.37 ps at tt, 1.68 and 3.02 ps at ff (signoff sim
stage_pair, 40 seeds at each corner), and stage_ss's tracking rose from 0.52 to 0.59, but the larger switch loads
every tap: the supply bench rose to 645 uA at tt.

## Stage sigma against supply current
Every fF on a tap costs about 3 uA of ring current, and the bias chain and the DAC follow the stage current, so
the sizes that set the stage sigma also set the supply. Trials, each a scratch worktree with `signoff sim` of
stage_pair at ss (40 seeds) and supply at tt (schematic):

| inner PMOS switch | NMOS control | arbiter tap inverters | rise / fall sigma, ss | supply, tt | LSB, tt |
|---|---|---|---|---|---|
| 12.9/0.35 | 17/0.7 | 4/0.4, 2/0.5 | 3.11 / 3.92 ps | 629.6 uA | 16.03 ps |
| 10.8/0.35 | 17/0.7 | 3/0.4, 1.5/0.5 | 3.37 / 4.11 ps | 586.3 uA | 15.74 ps |
| 12.0/0.35 | 17/0.7 | 3/0.4, 1.5/0.5 | 3.17 / 4.10 ps | 598.5 uA | 15.99 ps |
| 12.0/0.35 | 24/1.0 | 3/0.4, 1.5/0.5 | 3.02 / 3.57 ps | 596.3 uA | 16.30 ps |
| 12.0/0.35 | 20/0.82 | 3/0.4, 1.5/0.5 | 2.99 / 3.71 ps | 596.9 uA | 16.40 ps |

A smaller tap load lowers the stage current, so the control devices run at less overdrive and their threshold
mismatch weighs more: the falling edge crossed 4 ps once the slow stage's current at ss fell from 21 to 19.7 uA.
The control device's current mismatch goes as 1/L at a given current, so a longer NMOS control takes the falling
sigma back without loading the tap; its longer drain shares more charge into the output, and stage_ss's tracking
at ss fell to 0.50 at 24/1.0 and 0.54 at 20/0.82 (0.58 at 17/0.7). The drawn sizes are the last row. The supply
also follows the trimmed LSB, since a 480 ps interval takes fewer stages at a larger LSB: the same circuit drew
663 uA at 14.8 ps and 630 uA at 16.0 ps. The fine step is about 1.2 ps, so the trim lands anywhere within 0.6 ps
of its target; the target is now 15.9 ps (see the timing notes).

## Launch offset after the control devices grew
With the NMOS control device at 20/0.82 and the tap load cut for the supply limit, the launch stage gained 0.59
of a ring stage's LSB and the zero-interval offset of the launch pair was -0.41 LSB at tt and ss and -0.43 at ff
(launch bench), against 0.3; the converter's offset read -0.625 LSB at tt (offset bench, quarter-LSB sweep). Three
attempts on the stage and its loads did not move it enough: the charge dummy back to 3.5/0.7 (-0.43 at ff), the
NMOS control device back to 17/0.7 (-0.38), and heavier EN wires of 30 and 60 fF on both sides (-0.46, -0.48).
The fix is a deliberate skew: a small PMOS gate on EN_S alone (source, drain and body on VDD) delays the slow
ring's launch. The delay is a share of the EN stage's starved delay on the slow bias, which the trim holds at
350 ps at every corner, so it tracks the LSB: widths of 0.42, 0.5, 0.6 and 0.7 um gave -0.13, -0.08, -0.01 and
+0.05 LSB at tt, -0.17, -0.12, -0.06 and -0.01 at ss and -0.16, -0.11, -0.04 and +0.02 at ff (launch bench,
signoff sim, no mismatch).

## Supply on a code edge
With the 0.7 um skew gate the converter's offset at tt came within 0.125 LSB of zero (offset bench), the supply
bench's 480 ps sat at 28.99 LSB, on a code edge, its three conversions read two codes, and the supply read
600.4 uA against 600 (`.ci/run` on a clean clone of 59d6737). The same circuit without the gate read one code and
596.4 uA, and with the fine DAC of the revision before (LSB 16.37 ps at tt, 8/8 units) and the gate 596.6 uA
(supply bench, tt, scratch copies). The gate is now 0.42 um: 596.4 uA at tt, launch offset -0.13 to -0.17 LSB.
The supply has under 1 % of margin at tt and moves by about 4 uA with where the mid-scale interval falls against
a code edge, so the supply needs a real cut: the extracted core, whose taps are heavier, misses supply_current (README, The drawn core).

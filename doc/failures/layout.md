# Core layout failures

The core is drawn by layout/tdc_core.tcl in Magic with the kit's device generators and no router. It is seven slices in the folded order 0 6 1 5 2 4 3 at a pitch of 31.4 um. Each slice is mirrored about its centre line, with the slow stage in the left half and the fast stage in the right half, so every slow net has a fast twin drawn as its mirror image.

From the top down, a slice holds the row of p control devices, the stage p row, the band of tap wires, the stage n row and the row of n control devices. The arbiters sit below in two tiers, slices at even positions in the lower tier and odd positions in the upper one, because an arbiter (45 um) is wider than a slice. The stage rows carry only the switches, the keepers, the first tap inverter and the tap buffer. Each row brings its tap nets (and SB on the p side) to a short channel facing the band, and every other net to a channel on its far side.

The control devices of the two stages form one common-centroid group per polarity: dummy, slow, fast, centre, fast, slow, dummy. The n control device is one 10 um finger a side, the p control device two 8.5 um fingers a side. Switches of L = 0.35 um and more are multi-finger generator cells that share diffusion. The 0.15 um switches stay single fingers, because the generator puts the gate contacts of their fingers on alternate sides, away from the channel.

Every tap wire in the band has the same length, two slice pitches less one post spacing, and runs between the same kind of neighbours (a shield and a tap row). Rightward wires start at their output post and end at the next stage's left input post. Leftward wires end at their output post and start at the right input post. The two one-pitch wires (3 to 4 and 6 to 0) keep the full length and run on past one end of the slices, with grounded fill and the posts of the missing slices drawn there. The skew device MCF sits in the fast half of the arbiter on FB. Its mirror image in the slow half is a twin without diffusion: the same gate poly, contact pad and column metal on SB, and no transistor.

Bias, supply, EN and CLR pins are on the left edge, CATCH, TS and TF on the bottom edge.

## What was run

On commit 43c1a38 we ran `make layout layout-drc layout-lvs layout-caps layout-png` (mk/layout.mk, outside `make test`). layout-caps runs layout-ext and then tools/tap_caps.py, which prints the sum of all C elements (to ground and coupling) of every tap net and of SB and FB of every arbiter. It only reports, and fails if a net is missing.

| Check | Result |
|---|---|
| Magic DRC, drc(full) style | 0 errors |
| LVS, netgen with the kit's setup | Circuits match uniquely, 553 devices and 295 nets after parallel merging; 52 shorted dummies dropped from the layout netlist |
| Extraction | capacitance only, flat, 3979 capacitors |
| Size | 279 um by 146 um (x from -39.6 to 239.2 um, y from -0.2 to 145.4 um) |

Wiring capacitance of the taps, in fF (slow and fast net of tap i, S_i and F_i):

| Tap | Slow | Fast | Slow - fast |
|---|---|---|---|
| 0 | 30.540 | 30.562 | -0.022 |
| 1 | 30.536 | 30.558 | -0.022 |
| 2 | 30.544 | 30.566 | -0.021 |
| 3 | 30.494 | 30.474 | 0.020 |
| 4 | 30.491 | 30.507 | -0.016 |
| 5 | 30.491 | 30.507 | -0.016 |
| 6 | 30.307 | 30.355 | -0.048 |

Wiring capacitance of the arbiter inputs, in fF:

| Arbiter | SB | FB | SB - FB |
|---|---|---|---|
| 0 | 38.680 | 38.703 | -0.023 |
| 1 | 38.524 | 38.519 | 0.006 |
| 2 | 38.524 | 38.519 | 0.006 |
| 3 | 38.525 | 38.507 | 0.018 |
| 4 | 33.688 | 33.683 | 0.005 |
| 5 | 33.688 | 33.683 | 0.005 |
| 6 | 33.688 | 33.683 | 0.005 |

Arbiters 0 to 3 sit in the lower tier and have the longer SB and FB posts. The first cut had 149 to 176 fF on the taps and 23.6 fF (SB) against 27.2 fF (FB) in every arbiter.

The KLayout DRC deck, antenna checks and the signoff configuration of the drawn core were not run. No project bench simulates the extracted netlist; simulated after extraction, the converter fails rows that the schematic meets (README, The drawn core).

## Where the tap capacitance comes from

We split the 30.49 fF of S3 by drawing variants of the script outside the repository and extracting them the same way. Without the band wires the net has 23.05 fF, so the band wire is 7.4 fF. Without the posts across the band as well it has 18.26 fF, so the output post and the two input posts are 4.8 fF. The rest is the short channel tracks, stubs and gate jogs, and the generator cells themselves. A separate layout holding only the devices on one tap (two 3.35 um NMOS drains, the 4.0 um PMOS drains on two columns, two 2.0 um PMOS drains, and the gates of the next stage, the keepers, the tap inverter), extracted flat, gives 9.4 fF on their terminals alone, mostly the full-height metal of the contact columns and the coupling between drain and source columns.

## Failures met on the way

### DRC after the first drawing

The first run gave 982 errors. The p rows had no n-well of their own, only the generator's per-device wells, so ties sat outside any well and the device wells were too close together. Each p row now gets one n-well strip. The arbiter's centre units started at the edge of the centre block, which put its first tie 0.3 um from the first gate via of the slow half; they now start 0.15 um in. Two stubs of one net 0.39 um apart each got a via2 pad; a stub closer than 0.6 um to the last via of its net now joins that via on met2.

### Mirror images extracted differently

With the hierarchical extraction, the slow and fast taps of a stage differed by up to 1.5 fF and SB and FB by 0.3 fF, although the drawing is an exact mirror image. The difference came from the overlap corrections of the mirrored generator instances (the merge adjustments in the .ext file). Flattening the same drawing before extraction gives mirror images equal values, so layout-ext now flattens the core first. LVS still extracts the hierarchy.

### Stubs of unequal length

A slow net and its fast twin that cross the slice centre (the control nodes n1, n2, p1, p2, the latch nodes) need separate tracks, so one of the two had longer stubs beside the tap stubs. Stubs of such a net now run as far as its twin's track. The gates held at VDD on the slow side of the latches likewise run as far as the clr_b track of their fast twins.

### SB and FB not alike

After the mirror, SB and FB still differed by 0.28 to 0.33 fF. Four causes were found. The exclusion list of the arbiter jumpers was written in braces, so the slice index was not substituted, and SB and FB got jumpers inside the arbiter's centre block; the list is now built with `list`. The SB and FB posts ran over the edges of the centre block, which hold different nets on the two sides; they moved out to 6.1 um from the centre. Stubs of the centre nets (CATCH, o2) sat 2 um from the first FB stub and CLR, clr_b from the first SB stub; the centre block got 1 um of margin and a met2 guard on each edge, and the output inverter is split into two fingers, one at each edge. Finally the skew device added 0.3 fF of gate wiring to FB; a twin with its gate tied off left that on FB alone, so the twin has no diffusion and its gate is SB.

### Tall p control fingers

One 17 um finger a side for the p control device gave LU.3 errors (p diffusion more than 15 um from an n tap). It is two 8.5 um fingers a side.

### Arbiters wider than slices

With the control devices in rows of their own the slice pitch dropped from 45.5 um to 31.4 um, narrower than an arbiter. The arbiters went into two tiers. The n-well strips still covered only the slices, so the outer arbiters' p devices had wells of their own, which gave six extra nets in LVS and an nwell.4 error; each tier's strip now spans its own arbiters.

## What does not work yet

- The taps carry 30.3 to 30.6 fF of wiring capacitance, against the 6 fF per tap that netlist/ring.sp assumes (cw0 to cw6) and an aim of at most about 15 fF. About 9.4 fF is in the generator cells, 7.4 fF in the band wire and 4.8 fF in the posts across the band. The band wire is two slice pitches long because of the folded order; shorter wires need narrower slices or a different floorplan. The stage delay of the extracted core will be above the schematic's, and the ring netlist's wire estimate should be raised to the extracted value before the core is simulated.
- The slow and fast taps agree within 0.05 fF and all taps within 0.26 fF (0.9 %). Tap 6, whose wire closes the ring and runs past the left end of the slices, is the lowest.
- SB and FB agree within 0.023 fF in every arbiter, but the lower-tier arbiters carry about 4.8 fF more on both inputs than the upper-tier ones, so the arbiters of even and odd positions resolve at slightly different speeds.
- The band and the launch extras reach past the slices, so about a fifth of the core's width holds no slice.
- The script is about 930 lines, longer than the first cut.
- VDD and VSS are single 0.34 um tracks joined by met4 spines at the left edge. No IR drop or electromigration check was run.
- Resistance was not extracted.

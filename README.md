# chime-ring

chime-ring is a self-calibrating Vernier ring time-to-digital converter on SKY130, the phase
detector of an all-digital PLL in a 2.4 GHz radio. It converts the interval from a rising edge
of the 26 MHz reference (REF, START) to the next DCO edge (STOP) into a 6-bit code with a
15.9 ps LSB (the trim's target, within the specification's 15 +/- 1.5 ps) over 64 codes. Two
gated rings of seven distributed-switch current-starved inverters run at 350 ps (slow) and one
LSB less (fast) a stage, and an arbiter at each tap pair reports where the STOP edge catches up.

```
IREF 10 uA -> dac_coarse --IC_S-------------> bias_gen slow --VBN_S, VBP_S--> ring slow --S[6:0]--+
                 |   \------IC_F--+---------> bias_gen fast --VBN_F, VBP_F--> ring fast --F[6:0]--+-> arbiter x7 -> CATCH[6:0]
                 \--IC_COPY-> dac_fine --IF--/
REF  -> launch pair -> EN_S      CATCH enables the next suitable slow tap sample edge -> STROBE
STOP -> launch pair -> EN_F      STROBE, CATCH, tap samples -> tdc_logic -> CODE[5:0], VALID, OVERFLOW
                                 FIRE -> 12 delay cells -> LOAD -> 4 more -> LOAD_LATE (VALID); rings parked -> CLR
```

The datasheet (doc/datasheet.md) gives the ports, the output timing and the operation, and
doc/design_review.rst keeps the reviews of the plan and of the first cut with the run or row
that covers each finding. Design failures met on the way are in doc/failures/.

## Results

Every figure below is from the schematic (xschem leaf cells with the kit's junction
expressions and estimated wire loads, hand-written SPICE above them, the logic as kit cells)
in ngspice, from `.ci/run` on a clean clone of commit c497892 (`signoff run -j 6
signoff/chime_ring.toml`). The core is drawn (`make layout`, see below). Simulated after
extraction, the converter fails rows that the schematic meets (see The drawn core), so the
extracted column is empty and every status below holds for the schematic alone. No figure
comes from a model. Sigma rows are over fixed mismatch seeds (40 for stage_pair, 20 for
bias_mc, 10 for launch).

| Row | Limit | tt | ss | ff | Extracted | Status |
|---|---|---|---|---|---|---|
| convert_tt, convert_corners: code error, 7 taps near code edges, probes, overflow, lost STOP | at most 1 LSB | 1 | 1 | 1 | | met |
| zero_offset: untrimmed offset | -1 to 1 LSB | -0.125 | -0.375 | -0.375 | | met |
| offset_systematic (project) | -0.3 to 0.3 LSB | -0.125 | -0.375 | -0.375 | | missed at ss and ff (pending) |
| conversion_time: VALID after START, 900 ps | at most 30 ns | 28.16 | 29.09 | 26.56 | | met |
| conversion_900_code: code error at 900 ps | at most 1 LSB | 0.35 | 0.78 | 0.35 | | met |
| supply_current: 26 MHz conversions at mid-scale | at most 600 uA | 596.4 | | | | met, 0.6 % margin |
| stage_sigma_rise, stage_sigma_fall: slow minus fast, one bias, 40 seeds | at most 4 ps | 2.12, 3.43 | 2.99, 3.71 | 2.12, 3.04 | | met |
| probe_history: probe code spread | 0 codes | 1 | 1 | 2 | | missed (pending) |
| converting_lsb: stage gain while converting against free-running | within 1 % | -0.01 | -0.97 | -0.29 | | met |
| capture_margin: STROBE to the nearest tap-sample crossing | at least 60 ps | 68 | 10 | 146 | | missed at ss (pending) |
| code_lead: CODE settled before VALID | at least 1 ns | 1.52 | 1.15 | 1.08 | | met |
| decode_margin: result inputs settled before LOAD | at least 2 ns | 3.97 | 2.33 | 2.80 | | met |
| rearm_margin: re-arm done before the next REF | at least 4 ns | 4.60 | 4.77 | 6.96 | | met |
| ring_clock: faster ring at coarse code 16 | at most 300 MHz | 248 | 272 | 217 | | met |
| lsb_edges (stretch): rising less falling LSB | at most 1.5 ps | 1.22 | 2.07 | 1.22 | | stretch, missed at ss |
| stage_tracking: delay against current, codes 4 to 28 | at least 0.5 | | 0.54 | | | met |
| dac_compliance: IC_S, IC_F at codes 0, 16, 31 | within 1 % | 0.17 | 0.07 | 0.46 | | met |
| fine_step: fine DAC step over IC_S | 0.4 to 0.6 % | 0.480 | 0.445 | 0.507 | | met |
| coarse_settle, fine_settle (counts, beats, 8 T_ref after the step) | 3, 0.2 | 0.52, 0.171 | 1.87, 0.018 | 0.43, 0.051 | | met |
| dac_startup: IREF on to a settled DAC | at most 5 us | 3.13 | 2.80 | 3.30 | | met |
| lsb_spread, fine_range (bias_mc, 20 seeds) | 2 ps, codes 3 to 28 | 1.54, 6 to 13 | 0.94, 4 to 12 | | | met |
| launch_offset (launch bench) | -0.3 to 0.3 LSB | -0.13 | -0.17 | -0.16 | | met |
| launch_en_skew, launch_offset_sigma (10 seeds, tt) | 2 ps, 0.25 LSB | 1.54, 0.249 | | | | met, launch_offset_sigma by 0.001 LSB |
| strobe_placement (strobe bench, raw taps) | at least 60 ps | 42 | 9 | 63 | | missed (pending) |
| history bench: probe spread, lap-1 and lap-2 LSB error | 0.1 LSB, 1 %, 1 % | 0.24, 4.3, 1.8 | 0.22, 1.3, 2.3 | 0.20, 4.9, 1.4 | | missed (pending) |
| arbiter_rest | pass | pass | pass | pass | | met |

The trim picked coarse and fine codes 6 and 10 at tt, 1 and 9 at ss and 13 and 9 at ff, for
a slow stage of 353.6, 353.8 and 350.7 ps and a free-running LSB of 16.56, 15.58 and 16.17 ps.
One fine code moves the LSB by about 1.3 ps, so the trim lands up to 0.65 ps from its 15.9 ps
target, and at tt that is past the specification's 16.5 ps (trim_resolution on the pending list).

Every row of the specification that an earlier revision met is met here, on the schematic, and
so is every project row that an earlier revision met. Two margins are thin: supply_current
(596.4 uA; with a 0.7 um launch skew gate the 480 ps conversions sat on a code edge and read
600.4 uA, doc/failures/stage.md) and launch_offset_sigma (0.249 LSB). The pending list
(signoff/pending) holds every row that is not met or not built, with its reason, and every part
of the specification not built yet. `make crossings` ran on commit 87419b6 (the circuits of c497892); its record is doc/crossings.md, with its misses (rearm_margin 3.74 ns at ff, 1.6 V, -40 C; code_lead 0.92 ns at ss, 2.0 V, 85 C; converting_lsb -1.09 % at ss, 1.6 V, 85 C), while every code stays within 1 LSB and conversion_time within 29.84 ns. `make sweep` ran on commit 87419b6 at tt (doc/sweep.md): fourteen codes at quarter-LSB steps, code widths 0.75 to 1.25 LSB, peak DNL and INL 0.25 LSB, the sweep's own resolution.

### The drawn core

layout/tdc_core.tcl draws the two rings and the seven arbiters as seven mirrored slices, slow
stage on the left and fast stage on the right, in the folded order 0 6 1 5 2 4 3, with the
control devices of both stages common-centroid with dummies and the arbiters in two tiers below.
On commit 6a88aa5 (`make layout layout-drc layout-lvs layout-caps`, 14 s): 0 errors in
Magic's full rules, netgen "Circuits match uniquely" (553 devices, 295 nets), 279 x 146 um. The
extracted wiring is 30.3 to 30.6 fF on every tap, slow and fast within 0.05 fF, and the two
arbiter inputs agree within 0.03 fF in every slice. The schematic assumes 6 fF of wire a tap, so
the drawn core is about 24 fF a tap heavier than the circuit that meets the supply limit.
Simulated after extraction, the converter fails supply_current at tt, conversion_time at tt and
ss (at ss a 900 ps interval ends in overflow), zero_offset at ss, and the code transfer, whose
codes at tt read one lap (seven codes) high because the catch lines rise later than the decode
expects. The drawn wiring couples each slow tap to the fast tap of the same stage, so the two
rings pull each other and the converting LSB is not the free-running LSB that the trim sets.
The KLayout deck and antenna checks were not run.

## Set-up and use

Two commands do all set-up on a fresh machine of the project's kind (ngspice, xschem, Yosys,
Icarus and the sky130A kit under PDK_ROOT, as that machine provides them):

    make demo     # installs the Python packages, builds netlists and logic, runs a 900 ps conversion at tt and prints its code
    make test     # the same build, then the logic bench, signoff run on every configuration and pytest

`make demo` runs the convert900 bench at the typical corner on transistors: the trim by
successive approximation on the free-running rings, then one 900 ps conversion, and prints its
code and the time from START to VALID.

## Sign-off

The project needs the `signoff` command (`signoff help`). It judges the benches against the
specification's limits in signoff/chime_ring.limits.toml, an exact copy of the locked file.
Only a run that ends in SIGNOFF PASS is signed off. While rows stand on the pending list the
verdict is SIGNOFF OPEN.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, drawn by hand; they are the sources |
| netlist/ | hand-written SPICE above the leaves: ring, tdc_core, dac_coarse, dac_fine, chime_ring |
| rtl/, tb/ | the conversion logic in SystemVerilog and its self-checking Icarus bench |
| flow/ | Yosys synthesis to sky130_fd_sc_hd |
| layout/ | the Magic script of the core; `make layout`, `layout-drc`, `layout-lvs`, `layout-ext`, `layout-caps` and `layout-png` (mk/layout.mk) build and check it outside `make test` |
| benches/ | ngspice decks and the command benches with their shared Python (benches/chime.py) |
| signoff/ | the configuration, the locked limits copy and the pending list; signoff/crossings and signoff/sweep hold the configurations of `make crossings` and `make sweep`, which are not run in CI |
| tests/ | pytest cases of the bench measurements; planted faults in tests/faults |
| doc/ | datasheet, design review and design failure notes |

## CI

`.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest from PyPI) and runs
`make test`. `make signoff` runs as many parallel jobs as both the cores and the memory allow
(one whole-converter ngspice takes about 3.2 GB), six on this project's 8-core, 24 GB machine.

`.ci/run` on a clean clone of commit 99ac822, which changes only documents since c497892, with
an empty HOME, took 72.3 minutes of wall time and 395.7 minutes of CPU time (user) on an 8-core
machine (Xeon at 2.0 GHz), passed the logic bench and the 27 pytest cases, and ended in SIGNOFF
OPEN with every failure on the pending list and the same figures as the run on c497892. That
run, of the same circuits and benches, took 40.4 minutes and 187.4 minutes of CPU time; the
cause of the doubling was not looked into. At the newer rate CI is over its 200-minute CPU aim
and a 2-core machine would need over 3 hours (about 95 minutes at the earlier rate). The
converter benches share one trim per corner within a run (benches/chime.py). The wall time is
over the 30-minute aim: the parallel runs are capped at six by memory, and the convert bench at
ss (twelve conversions) and bias_mc (40 runs) set the end.

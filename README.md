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
in ngspice, from `.ci/run` on a clean clone of commit bdeef00 (`signoff run -j 6
signoff/chime_ring.toml`), whose circuits and benches this revision keeps. A first-cut layout of
the core exists (`make layout`, DRC clean, LVS match) but is not simulated, so the extracted
column is empty, and no figure comes from a model. Sigma rows are over fixed mismatch seeds (40
for stage_pair, 20 for bias_mc, 10 for launch).

| Row | Limit | tt | ss | ff | Extracted | Status |
|---|---|---|---|---|---|---|
| convert_tt, convert_corners: code error, 7 taps near code edges, probes, overflow, lost STOP | at most 1 LSB | 1 | 1 | 1 | | met |
| zero_offset: untrimmed offset | -1 to 1 LSB | -0.625 | -0.375 | -0.375 | | met |
| offset_systematic (project) | -0.3 to 0.3 LSB | -0.625 | -0.375 | -0.375 | | missed (pending) |
| conversion_time: VALID after START, 900 ps | at most 30 ns | 28.85 | 29.09 | 27.26 | | met |
| conversion_900_code: code error at 900 ps | at most 1 LSB | 0.01 | 0.20 | 0.35 | | met |
| supply_current: 26 MHz conversions at mid-scale | at most 600 uA | 596.6 | | | | met, 0.6 % margin |
| stage_sigma_rise, stage_sigma_fall: slow minus fast, one bias, 40 seeds | at most 4 ps | | 2.99, 3.71 | | | met; 2.12 to 2.99 and 3.04 to 3.71 over the corners |
| probe_history: probe code spread | 0 codes | 1 | 0 | 2 | | missed (pending) |
| converting_lsb: stage gain while converting against free-running | within 1 % | -0.24 | -0.96 | +0.14 | | met |
| capture_margin: STROBE to the nearest tap-sample crossing | at least 60 ps | 69 | 8 | 151 | | missed at ss (pending) |
| code_lead: CODE settled before VALID | at least 1 ns | 1.52 | 1.15 | 1.08 | | met |
| decode_margin: result inputs settled before LOAD | at least 2 ns | 3.96 | 2.40 | 2.80 | | met |
| rearm_margin: re-arm done before the next REF | at least 4 ns | 4.62 | 4.77 | 6.95 | | met |
| ring_clock: faster ring at coarse code 16 | at most 300 MHz | 247 | 271 | 216 | | met |
| lsb_edges (stretch): rising less falling LSB | at most 1.5 ps | 1.29 | 2.09 | 1.32 | | stretch, missed at ss |
| stage_tracking: delay against current, codes 4 to 28 | at least 0.5 | | 0.54 | | | met |
| dac_compliance: IC_S, IC_F at codes 0, 16, 31 | within 1 % | 0.17 | 0.07 | 0.46 | | met |
| coarse_settle, fine_settle (counts, beats, 8 T_ref after the step) | 3, 0.2 | 0.52, 0.11 | 1.87, 0.05 | 0.43, 0.21 | | fine_settle missed at ff (pending) |
| dac_startup: IREF on to a settled DAC | at most 5 us | 3.13 | 2.80 | 3.30 | | met |
| lsb_spread, fine_range (bias_mc, 20 seeds) | 2 ps, codes 3 to 28 | 1.00 | 1.40 | | | met; fine codes 8 to 17 |
| launch_offset (launch bench) | -0.3 to 0.3 LSB | -0.41 | -0.41 | -0.43 | | missed (pending), met before at -0.25 |
| launch_en_skew, launch_offset_sigma (10 seeds, tt) | 2 ps, 0.25 LSB | 1.51, 0.21 | | | | met |
| strobe_placement (strobe bench, raw taps) | at least 60 ps | 47 | 9 | 63 | | missed (pending) |
| history bench: probe spread, lap-1 and lap-2 LSB error | 0.1 LSB, 1 %, 1 % | 0.13, 3.5, 1.7 | 0.22, 1.2, 2.1 | 0.19, 4.8, 1.6 | | missed (pending) |
| arbiter_rest | pass | pass | pass | pass | | met |

The trim picked coarse and fine codes 6 and 12 at tt, 1 and 11 at ss and 13 and 11 at ff, for
a slow stage of 353.6, 353.8 and 350.7 ps and a free-running LSB of 16.37, 15.73 and 15.89 ps.

Every row of the specification that an earlier revision met is met here, on the schematic.
Two project rows that an earlier revision met, launch_offset and fine_settle, are missed and
stand on the pending list with their reasons: the sizes that brought stage_sigma_fall at ss
and supply_current back within their limits at once lowered the stage current (doc/failures,
stage notes, "Stage sigma against supply current"). The pending list (signoff/pending) holds
every row that is not met or not built, with its reason, and every part of the specification
not built yet.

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
| layout/ | the Magic script of the core (first cut); `make layout`, `layout-drc`, `layout-lvs`, `layout-ext` and `layout-png` (mk/layout.mk) build and check it outside `make test` |
| benches/ | ngspice decks and the command benches with their shared Python (benches/chime.py) |
| signoff/ | the configuration, the locked limits copy and the pending list; signoff/crossings and signoff/sweep hold the configurations of `make crossings` and `make sweep`, which are not run in CI |
| tests/ | pytest cases of the bench measurements; planted faults in tests/faults |
| doc/ | datasheet, design review and design failure notes |

## CI

`.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest from PyPI) and runs
`make test`. `make signoff` runs as many parallel jobs as both the cores and the memory allow
(one whole-converter ngspice takes about 3.2 GB), six on this project's 8-core, 24 GB machine.

`.ci/run` on a clean clone of commit bdeef00 took 52.8 minutes of wall time and 303 minutes of CPU
time (user) on the 8-core machine, and ended in SIGNOFF FAIL on launch_offset, fine_settle and a
pending row that no longer failed (launch_offset_sigma); the pending list now holds the first two
and drops the third. `.ci/run` on a clean clone of commit 053afba (the same circuits and benches,
with that pending list) took 42.2 minutes of wall time and 242 minutes of CPU time (user), passed
the logic bench and the 27 pytest cases, and ended in SIGNOFF OPEN with every failure on the
pending list. The CPU time is over the 200-minute budget: the convert bench (twelve conversions
and a trim at each corner), bias_mc (40 samples) and offset take most of it, and a 2-core machine
would need about 2 hours.

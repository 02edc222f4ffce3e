# chime-ring datasheet

chime-ring is a Vernier ring time-to-digital converter for the phase detector of an
all-digital PLL on SKY130. A REF rising edge launches a slow ring of seven current-starved
stages near 350 ps, and the next STOP edge launches a fast ring one LSB quicker per stage. The
code is the number of stages the STOP edge needs to catch up, about 15.9 ps a code over 64 codes (the
trim's target; one fine code is about 1.3 ps, so it lands within 0.65 ps of it: 15.58, 16.56 and 16.17 ps
at ss, tt and ff on the schematic, the README's run). With the drawn core the code width while
converting is not this free-running LSB (README, The drawn core).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V |
| IREF | input | 10 uA reference current, drawn out of the pin; the pin sits between 0.47 V (ss) and 1.15 V (ff) in scratch runs of the dac bench (schematic) |
| REF | input | 26 MHz reference clock; its rising edge is START |
| STOP | input | one rising edge from the DCO retimer after each REF rising edge |
| RST_N | input | asynchronous reset, active low; holds both rings parked and every arbiter preset |
| CAL_DONE | input | high once the DAC codes are final: unselected coarse units lose their supply. Low during the searches, when they are dumped. A port until the calibration logic drives it |
| COARSE[4:0] | input | coarse DAC code; from the calibration registers once they are built |
| FINE[4:0] | input | fine DAC code; from the calibration registers once they are built |
| CODE[5:0] | output | result, 0 to 63 |
| OVERFLOW | output | no catch within 64 stages, or no STOP by the slow ring's fifth stage; CODE is 63 |
| VALID | output | CODE and OVERFLOW hold a result |

## Output timing

- CODE and OVERFLOW change only when a new result is loaded, and hold until the next one.
- VALID rises with each result, clocked by LOAD through four kit delay cells, so CODE has
  settled about 1 ns before it. It stays high through the next REF rising edge and falls once
  the launch pair sets EN_S. It then stays low until the next result, so a reader clocked by REF
  sees VALID high with the previous code, and a reader of VALID's rising edge sees every result.
- On the schematic, a 900 ps interval gives VALID within 30 ns of REF, and the converter is
  re-armed before the next REF edge at 26 MHz. With the drawn core, simulated after extraction,
  a 900 ps interval misses 30 ns at tt and ends in overflow at ss.

## Operation

Between conversions EN_S and EN_F are low and both rings rest at taps H L H L H L H. The
launch pair is armed by a kit latch once CLR has ended and REF and STOP are low. REF rising then
sets EN_S and STOP rising sets EN_F through two equal latches, each followed by a starved stage
on the slow ring's bias, so EN rises with a tap's slope. The launch stage gains about 0.6 of a
ring stage's LSB, and a small gate load on EN_S alone delays the slow launch by about a quarter
of an LSB, so the launch pair's own zero-interval offset stays within 0.2 LSB at every corner
(launch bench). An arbiter at each tap pair reports F first once the fast edge has passed the
slow edge on a matching edge.

STROBE takes its timing from the slow ring itself. A catch on tap k opens a window that passes
the next rising slow tap four or five stages later, so STROBE lands between slow tap edges.
The code is right only while the catch line rises within a few stages of the slow edge that it
judges; a later catch, as in the drawn core, reads one lap (seven codes) high. STROBE captures
CATCH, all seven slow tap samples and two Johnson counters clocked by slow tap 6. The taps give the slow stage count modulo 14, which picks the
counter away from its own edge, and the run of ones in CATCH gives the catch tap.

If EN_F is still low at the slow ring's first tap-4 edge, the STOP is late or missing, and the
conversion ignores STROBE and ends at the overflow count with CODE 63 and OVERFLOW. Overflow
takes priority over any later strobe.

FIRE parks both rings and clears the launch pair. The result is loaded twelve kit delay cells
after FIRE, which sets PARK. CLR follows as soon as both rings show their parked pattern with
both EN inputs low, presets every arbiter to S first, clears the counters and the capture state,
and clears PARK, which ends the pulse.

## Trim

The coarse DAC sets both rings' current, I0 + code x Iu with I0 = 34 Iu and Iu = IREF / 19
(17.9 uA and 0.53 uA), and a quarter-scale copy feeds the fine DAC, which adds 0.45 to 0.51 % of
that current per step to the fast ring only (dac bench, ss to ff), with one unit always on so its
output mirror never cuts off. The benches trim with the calibration's targets, a
4.90 ns slow period and a fast ring that is 14 LSB shorter, by successive approximation on the
free-running rings with CAL_DONE low. The codes hold only at the supply and temperature of the
trim, so the trim must run again when either moves. The calibration logic that will set these
codes after reset is not built yet.

## Characteristics

Figures come from the runs named in the README's results table.

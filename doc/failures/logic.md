# Logic failures

Figures in these notes come from the Icarus bench, from Liberty timing of the synthesised netlist and from a scratch ngspice run of the gate netlist at tt, as each note says, and not from a model or an extracted layout.

## Outputs unknown after reset in the bench

The first bench run left every output at x. The bench declared `rst_n` with an initial value of 0, which gives no
event at time zero, so no asynchronous clear ever fired. The bench now assigns 0 to `rst_n` at the start of its stimulus,
which is the x to 0 edge that a power-on reset gives. The reset test then reads all ten output bits as known and zero.

## Gate netlist outputs without drivers

Yosys reported every output as used but undriven after `dfflibmap`, so `check -assert` stopped the flow. The mapped
flip-flops were kit cells that Yosys knew nothing about, so their Q pins had no direction. The script now reads the
Liberty file with `read_liberty -lib` before synthesis. We also split internal buses after mapping, because aliases
between bus bits would otherwise each cost a port buffer.

## Timestep too small in the gate-level check

The first ngspice run of the gate netlist stopped at 43.562 ns with "timestep too small" on the branch of an input
source, at the rising edge of EN_S. A deck with only one a21boi, one inverter and three sources fails the same way, and
moving the edge by 2 ps makes it pass, so the cause is the simulator's step control at that source breakpoint and not
the logic. A node capacitance of 0.01 fF on every node (`.option cshunt=1e-17`) clears it, as does `abstol=1e-10`.

## Decode slower than the FIRE to LOAD delay

The first gate netlist took 5.0 ns from STROBE to the code register at tt and 11.8 ns at ss (Liberty timing), against
about 2.9 ns from STROBE to LOAD through four delay cells at tt. The decode was a chain of adders mapped for area
(popcount, 14 q + p, the subtraction of since_catch and the clamp). We now write the catch stage less one as
7 x lap + first_tap, with the lap split into a pair count and one bit, and map for delay with gate sizing. A SAT proof
in Yosys shows the new decode equal to the old one for all 2^20 captured states. The path is now 3.2 ns at tt, 6.9 ns
at ss and 2.0 ns at ff for 108 more transistors, so FIRE to LOAD must still be longer than four delay cells.

## VALID with CODE, no setup for the reader
In the review's transistor run of the converter, VALID and CODE changed together 283 to 300 ps after LOAD, because
both were flops on LOAD. VALID is now a flop on LOAD_LATE, LOAD through four more delay cells, and the Icarus bench
fails any VALID edge less than 1 ns after the last CODE or OVERFLOW change.

## Decode settled after LOAD at ss
On transistors at ss LOAD rose 3.03 ns after STROBE while the CODE4 and CODE5 register inputs settled 3.36 and 3.38 ns
after it (review run of the converter), and a 601 ps conversion that captured 37 loaded 21. The decode was binary
arithmetic: a popcount of the taps, a window, a lap sum times 14 and a clamp. It is now one-hot throughout: the phase
ranges are two Johnson literals each, m comes from the first catching tap and a phase range, the lap sum is an AND-OR
of the lap and m, and the code is a lookup of the lap sum and the tap. The tap-6 counters count in Johnson code and the
20 capture flops have no enable and are dfxtp_4. OpenSTA, STROBE clock to LOAD clock on build/logic/tdc_logic.v:
ss_n40C_1v60 3.40 ns arrival (6.70 before), tt_025C_1v80 1.53 ns (3.11), ff_100C_1v95 1.01 ns (2.03).

## A flat lookup was slower than the arithmetic
The first one-hot decode wrote the code as one table over (lap, tap, phase), 672 AND terms. Yosys and ABC gave 1040 cells
and 6.29 ns at ss (OpenSTA, same paths). ABC cannot know that the seven taps hold only 14 of their 128 patterns, so
it kept every phase term whole. Writing each phase range as its two Johnson literals and splitting the table into m,
the lap sum and the code gave 343 cells and 3.30 ns; the capture flops' fanout of 13 took 1.4 ns from a dfxtp_1, which
the dfxtp_4 halves.

## Late STOP read as a code
With the bench's ring model parked by FIRE, 69 LSB read 62 and 70 to 72 LSB read 63, all without OVERFLOW (review run
of the Icarus bench). FIRE from the overflow count parked the rings, a later strobe still set the capture, and the result
took the decode of a parked ring. The overflow now has priority in the result, the capture ignores a strobe once the
overflow is set, and the overflow flop also looks at STROBE itself, which stays high once it has risen, so an accepted strobe before
stage 70 holds it off without waiting for the capture flop. Restoring the old priority in a copy of the RTL makes the
bench fail at catch stages 71 to 73.

## Late-STOP check racing the strobe
For code 1 the old check's two flops switched on the tap-4 edge 90 to 230 ps before the strobe, so the accept term could
glitch low (review). One flop now records EN_F low at any tap-4 rising edge before FIRE and holds it; in a normal
conversion EN_F is high from its launch until FIRE, so the flop never moves.

## Bench blind to the counter window
Narrowing the decode window to one to three stages from the counter's own edge still passed, because the bench's
counters changed with no delay (review). The bench now writes a neighbouring value into a captured counter whenever the
strobe came within three stages of that counter's edge, once with each neighbour, over catch stages 1 to 75 and strobe
delays of 1 to 6 stages in half stages. Moving the window to the tap-2 or tap-4 pattern in a copy of the RTL fails at
once (stage 9 reads 22, stage 3 reads 16).

## Seven catches with five stages
At a strobe delay of exactly six stages with a 20 ps arbiter, the seventh arbiter fires up to 100 ps ahead of its slow
edge, and the strobe lands between that edge and its tap buffer: seven catches and five stages, which no decode can
place (Icarus bench, stages 2 to 9 read one less). The decode took seven catches as six stages. The strobe now rises on
the ring's own edges three to five stages after the catch (see below), so at most six taps are caught when it rises.

## Bench passed with failures
vvp returned 0 after $finish whatever the count, and the Makefile read mk/logic.mk with -include, so a missing file
passed too. The bench now ends in $fatal when a check fails, vvp then returns 1, and the Makefile uses include.

## Launch armed too early
The first bench run with the new launch model never armed: the model's buffered REF and STOP were declared without a
value and had no event at time zero, so the arming latch saw them unknown. They now start low.

## Strobe on a tap edge
The strobe followed the first catch through two replica stages. Its rising edge came 15 ps from a slow tap crossing at
tt and 27 ps at ff (strobe bench, schematic, at least 60 wanted): the catch latency of the arbiter is about 1.5 stages
at ff, 1.8 at tt and 2.6 to 3.1 at ss while the stage is trimmed to 350 ps everywhere, and the phase also moved with the
catching tap and edge polarity, so no fixed delay behind CATCH could hold it. STROBE now takes its timing from the tap
samples and the catch lines only enable it: window k (a mux2i of samples k + 3 and k + 4, selected by sample k - 1) is
low from before the catch on tap k until the next rising slow tap four or five stages later, always an even stage, and
a catch inside the window lets the window's rising edge through a nand2, two nand4 and a nor2 to an inv_8. Strobe
bench, catches near stages 3, 4, 6, 9 and 12 (`signoff sim signoff/chime_ring.toml strobe --corner tt,ss,ff`, run
build/signoff/chime_ring.sim.strobe): 49 ps from the nearest slow tap crossing at tt, 138 at ss and 78 at ff, so tt
still misses by 11 ps; from the nearest tap-sample crossing 59, 41 and 137 ps. An earlier version of the same scheme
gave 79, 108 and 82 ps before the stage and launch cells changed under it (run /tmp/E/r13, scratch).

## Tap samples late and uneven
The first tap-window strobe gave phases from 16 to 330 ps after the last slow tap crossing at tt (scratch run of the
strobe bench): the tap samples, the core's inv_1 on a starved tap, follow a rising tap after 196 ps and a falling one
after 337 ps at tt (134 and 246 at ff), and the window rose on either. The windows now rise only on falling samples.
The phase also moves about 10 ps per fF on a sample (the samples now lag 239 and 378 ps at tt, 291 and 651 ps at ss,
with their loads): the bench's samples carry their wire and the logic's inputs, and
the logic's six tap-6 counter flops, about 11 fF on tap 6 alone, moved the strobes of catches on taps 2 and 3 by 56 ps at
tt. The counters now clock from CLK_S, the counter clock buffer on tap 6, so every sample carries the same load within
2 fF, and the window selects take the samples through an inv_1 in place of a mux select pin (14 ps earlier at tt). The
two strobes triggered by samples 2 and 4, which carry the late and overflow flop clocks (2 fF more), are still 30 to 50
ps later than the rest at tt. The enable tree of four a22oi and a nand4 spread the phase over 73 ps at tt against 30 ps
for the nand tree; larger mux2i, nand2, nand4, nor2 and output inverters all moved the strobe later (scratch runs).
Selected by sample k itself, the window opened only 2.5 stages after a catch on a falling tap at ss, against a catch
latency of 2.5 to 3.1 stages there; the select is now the sample of tap k - 1.

## Strobe of the last code against the overflow edge
The overflow flop clocked on the fifth rise of tap 6 (stage 70). With the strobe four or five stages after the catch and
up to 2.6 stages of gates at ss, the strobe of code 63 (catch at stage 64) comes at about stage 70.5, 35 ps before that
edge reaches the flop: code 63 could read as an overflow. The flop now clocks on the tap-2 sample at stage 73, with the
rises count at five, and the Icarus bench fails any code whose strobe comes less than a stage before the overflow edge;
with the old edge it fails at ss for latencies of 2.6 to 4.1 stages.

## Decode window for the new strobe
The decode placed the catch stage within the six stages before the captured count, which suited a strobe one to six
stages behind the catch. The tap samples lag the taps, so the count captured by the new strobe is three or four stages
past the catch stage at tt and ff and four or five at ss (bench model from the strobe bench's delays); the decode now
takes counts one to seven stages past it. The Icarus bench models the strobe as built (sample lags, windows, enable),
with catch latencies of one to four stages at each corner's delays and a wrong neighbour on the counter near its edge:
1830 conversions pass. Moving the window a stage later fails at one-stage latency at ff and tt. The bench's first tap
samples were transport delays: a park pulse on a tap shorter than the difference of the rise and fall lags left its
sample inverted, and the next conversion lost a tap-6 count (stage 9 read 0); the samples are now inertial.

## VALID after 30 ns when the trim lands low
A 900 ps conversion at tt read 61 with the trim at fine code 11 (a free-running LSB of 14.81 ps), and VALID came
30.86 ns after START; at fine code 12 (16.03 ps) it read 56 and VALID came at 28.76 ns (signoff sim convert900
--corner tt, two revisions of the arbiter). Each code adds about 0.42 ns, and the time from STROBE to VALID is fixed
by the delay cells: 5.0 ns to LOAD and 1.8 ns more to VALID at tt. The twelve cells from FIRE to LOAD cannot lose
one, since the decode settles 1.9 ns after STROBE at ss and LOAD comes 4.2 ns after it there (2.3 ns of the 2 ns
margin), and the four after LOAD hold CODE 1.1 ns ahead of VALID at ff. So 900 ps must take at most 58 codes at
tt, which needs a trimmed LSB of about 15.3 ps or more. The trim's target moved from 15.3 to 15.9 ps, the middle
of 15.3 to 16.5 ps; with fine steps of about 1.2 ps it lands within 0.6 ps of it. A shorter path from the
decode to VALID, which would give back the lower half of the LSB range, is not built.

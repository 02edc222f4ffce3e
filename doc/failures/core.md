# Ring, bias and converter failures

Figures in these notes come from the scratch ngspice runs of the schematic that found each failure, at tt unless a note names another corner, and not from a model or an extracted layout.

## Replica bias that biased nothing
The first bias_gen had its VBN port on no device, and the NMOS replica's gate sat on its own
drain with no path to the port. The op point put IIN at 4.9 V and the ring ran from a floating
gate. The diode node now reaches VBN through the poly resistor and its MIM, and the mirror
stack's control gate takes VBN.

## PMOS stacks out of headroom
With pfet_01v8 controls and switches the PMOS replica needed 1.4 V of gate drive for 32 uA at
tt, because this device's threshold is near 1 V, and the rising edge was 40 % slower than the
falling one. Every PMOS in the stage and the replica is now pfet_01v8_lvt (0.41 V at tt,
0.65 V at ss), and the NMOS control is nfet_01v8_lvt, which leaves the coarse DAC about 0.7 V
at ss and 1.6 V.

## Weak NMOS switches
Switches of W=2 L=0.5 carried only about 30 uA each at full gate drive, so the starved stage
was switch-limited and its delay did not follow the bias. The switches are now W=4 L=0.25
(NMOS) and W=8 L=0.35 (PMOS), about four times the control device's conductance.

## Conversion decks that took an hour
A whole-converter deck spent 272 s expanding the kit's subcircuits, and a 10 ps maximum step
held every deck to 10 ps steps. With `ngbehavior=hsa` and `ng_nomodcheck` set before the
netlist is read, expansion takes about 15 s, KLU removes a 27 s matrix reorder, and a 50 ps
maximum step lets the error control set the step. The two trim runs change the code sources
with `alter`, so the circuit is expanded once.

## Arbiters undecided after power-up
CLR came only from the re-arm, so after reset the arbiters held whatever state the op point
gave them and the first conversion read a code from a stale CATCH. Reset now also holds CLR.

## Re-arm that raced the parked rings
A fixed PARK to CLR delay of kit cells that covered the ring's flush at ff (2.8 ns) took
almost 7 ns at ss, and an overflow at ss then ended its re-arm after the next REF edge. CLR now
waits for both rings to show their parked pattern with both EN inputs low, which takes the
ring's own flush time at every corner.

## CLR too short to preset the arbiters
With CLR ended by PARK itself, the pulse lasted about 0.4 ns at tt. An arbiter latch had
its F side forced high but not yet its S side low when CLR fell, so it went back to F first,
CATCH stayed high, STROBE never rose again and the next conversion overflowed. PARK now
reaches CLR through two kit delay cells, which hold CLR for about 1 ns after PARK clears.

## Bias nodes that drifted between conversions
Parking the rings returned charge from the large PMOS controls to VBP, which jumped 12 mV
and relaxed over about 50 ns through the 5 kohm filter resistor. Each conversion started
from a different VBP, and four mid-scale conversions at 26 MHz read 31, 29, 29 and 30. The
resistor is now 0.45 kohm and each bias node has 8 pF of MIM, and the same conversions read
31, 31 and 31. FIRE also parks the rings now, as soon as the capture is held.

## Trim that extrapolated past the DAC
The converter benches chose the coarse code from ring runs at codes 4, 16 and 28 and took the
code between the two runs that bracketed the slow ring's target. At ss the target lay near
code 2.3, outside every pair, so the trim extrapolated the 4-to-16 chord and clamped at code 0,
which left a 367 ps stage and a 2 LSB miss in convert at ss (signoff run of the first cut,
schematic). The trim is now a successive approximation on the free-running rings, as the
calibration will be: a bit is kept while the slow ring is still slower than its target, the
codes c and c + 1 on either side of it are compared and the nearer kept, and a target beyond
either end of a DAC stops the bench with a message that names the DAC.

## Conversions only at code centres
convert put every interval at the centre of a code, where an offset of up to half an LSB still
reads the right code, so neither the transfer between centres nor the history of the rings was
seen. Its intervals now sit 0.2 and 0.8 LSB into their codes on every tap, and a probe interval
at the centre of code 30 is converted after reset, after each of them, after an overflow and
after a lost STOP.

## Trim that ran on a false operating point
At ss the trim's run at coarse code 7 gave a slow ring with a 12 ns period while codes 6 and 8
gave 5.0 and 4.8 ns, and the search stopped on a failed measure. The operating point had put
the DAC's gate line VG at -463 V: the bench's ideal 10 uA source pulled the IREF pin far below
ground, where no junction clamped it. A transient from code 6 to code 7 settled at the expected
bias, so the circuit itself has one state there. The trim and conversion decks now carry the
pin's junction diode to VSS, as the DAC benches do (convert900 at ss, signoff run of this
revision before the fix, and a scratch rerun of codes 5 to 15).

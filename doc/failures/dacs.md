# Coarse and fine DAC failures

Figures in the first four notes come from the scratch ngspice runs of the schematic that found each failure, at tt unless a note names another corner, and not from a model or an extracted layout. The later notes name the bench run (`signoff sim signoff/chime_ring.toml BENCH --corner C`, schematic) or the scratch run that showed each figure.

## Fine step low and moving with corner
Our first fine DAC mirrored IC_COPY at 1 to 83 straight into 1 um wide NMOS units. The step came out at 0.21 % of IC at tt, 0.18 % at ss and 0.24 % at ff against 0.30 %. Near weak inversion a 1 um device carries about 30 % less than its share of an 83 um diode, and the loss changes with corner. We split the ratio into 1 to 20.8 in NMOS and 4 to 1 in PMOS, made the units 8 um wide and drew the diode in fingers of the unit width. The step is now 0.288 % at ss, 0.301 % at tt and 0.311 % at ff.

## Fine step drifting with the sum node
With 4 um long PMOS sum mirrors, the PMOS output device sat 0.7 V further from VDD than its diode at ff and gained about 4 %. Lengthening the pair to 8 um at W/L 2 pulled the sum node down to 0.59 V at ss, and the fine DNL grew to 0.18 LSB. We kept 8 um and widened the pair to W/L 4 and 1, which holds the node near 0.75 V at ss and the DNL under 0.02 LSB. The NMOS units still sit higher than their diode at ff, which leaves the +3.5 % there.

## Coarse unit current against the wide reference
The reference and offset sources were single 61 to 68 um devices against 8 um units, so Iu moved from 1.27 uA at ss to 1.31 uA at ff. Drawing the wide devices in fingers near the unit width holds Iu within 0.6 % of 1.30 uA at all three corners.

## Bench load beyond the DAC's range at ss
The first bench loaded each output with the lvt diode between two on-switches. At ss that node reached 1.0 V at code 16 and 1.33 V at code 31, past the 0.95 V the sources are sized for, and the coarse DNL read 1.05 LSB. The bench now loads with the plain W=2 L=0.5 diode, which stays between 0.68 and 0.90 V over every code and corner. We check headroom separately with the outputs held at 0.95 V.

## Coarse DAC compressed into the real bias generator at ss
The first cut's coarse DAC gave IC_S 47 uA at code 28 at ss (1.6 V, -40 C) against 66 uA ideal; the top 12 codes
added 2.9 uA. Its bench loaded each output with a bare diode near 0.7 V, while the real bias generator's input sat
at 1.27 V there, which left the source and the cascode 0.33 V between them. The DAC now has a wide-swing cascode:
the reference leg is 19 units with their outputs on VG, IREF leaves VG through a 7 kohm drop resistor, and the drop
sets the cascode gate line so that every unit source keeps VDSAT + 0.1 V and the cascodes the rest. The dac bench
loads IC_S and IC_F with the real bias generators and IC_COPY with the real fine DAC, and reports the current error
against I0 + code x Iu and the smallest VSD - VDSAT of the sources and cascodes: 0.07 %, 0.17 % and 0.46 %, and
120, 130 and 118 mV, at ss, tt and ff (dac bench).

## Unselected units leaked through their output switch at ff
Switching an unselected unit off by opening both its output and its dump switch let its cascode node float up to
VDD, and its lvt output switch, with VGS near zero, leaked about 0.14 uA into the output. At ff (2.0 V, 85 C) IC_S
read 24.4 uA at code 0 against 20 uA, and the search mode, where the same units dump, read 4.5 % lower (dac bench,
ff). A standard-Vt output switch stopped the leak but needed about 1 V of VSG at ss, -40 C, so a dumping unit took
the reference cascode down to 14 mV past VDSAT (dac bench, ss). The units now lose their supply through a small
standard-Vt switch above the source (OFF), which leaves the lvt output switches at VGS well below zero.

## Reference leg drawn as one device
With the reference leg as one nf=20 device of the unit's finger width and length, the model put its threshold
2.5 mV away from the single-finger units, so IC_S came out 1.4 % low at ss and 1.4 % high at ff against
I0 + code x Iu (dac bench, ss and ff). The reference leg is now made of instances of the unit cell itself.

## Reference cascode squeezed at ff
In the low-voltage cascode mirror the reference cascode gets what the source's VSG leaves after the source's own
VSD. At ff the lvt source's VSG was 0.55 V, so an 18 kohm drop resistor (0.15 V) left the reference cascode 35 mV
past VDSAT and IC_S 0.6 % high (dac bench, ff). The drop resistor is now 7 kohm and the units run at a higher
overdrive (W=2 L=12, VDSAT 0.24 V at ss), which leaves the reference cascode 120 mV at ff.

## Range against the new stage
With Iu = 1.25 uA and I0 = 20 uA the new stage trimmed at coarse code 2 at tt and 0 at ss (scratch bias_mc deck,
nominal), since it needs 19 to 26 uA on the schematic. The range is now Iu = IREF / 19 = 0.53 uA and I0 = 34 units
= 17.9 uA: 19.5 uA at code 3, 26.3 uA at code 16 and 32.6 uA at code 28. The nominal trims land at coarse code 5
(ss) and 15 (ff) on the schematic, and ff with 18 % more current for the extracted taps near code 24.

## Fine DAC sum node slow
A fine step from code 0 to 16 moved the beat count by 0.95 beats over the 128 T_ref window at tt (settle bench,
tt): the 64/8 and 26.2/8 PMOS sum pair held 6 pF on SUM, which slewed from zero current for about 250 ns. The
pair is now 32/4 and 11.2/4 (1.5 pF); the fine step is 0.41 to 0.45 % of IC_S and its DNL under 0.05 LSB (dac
bench, ss, tt, ff), and the beat error fell to 0.41 at tt, the rest being VBP in the bias generator.

## Start-up from IREF
The DAC's gate line (about 25 pF on the units' gates) is discharged only by IREF until the reference units conduct,
and then settles with C over the reference's gm. A start-up kick pulls VG down while CAL_DONE is low and a
twelve-unit detector on VG still carries less than a long NMOS load; it lets go at 40 to 60 % of the final current.
The first detector load, nfet W=0.42 L=20, gave no operating point at ss with IREF off (the model's bin at that
size); L=18 converges. IREF on to IC_S within 0.1 %: 2.80 us at ss, 3.13 us at tt and 3.30 us at ff (settle bench).

## Bias settling after a coarse step
After a coarse MSB step (code 16 to 0) the slow-ring count over the 64 T_ref window is 3.1 counts off at tt,
7.3 at ss and 2.5 at ff, against 3 (settle bench, tt, ss and ff). The DAC outputs step within 50 ns and VG moves
by under 10 uV; the tail is VBP in the bias generator, about 300 ns at tt and 400 ns at ss, behind VBN at about
100 ns. The beat count after a fine MSB step is 0.40 beats off at tt against 0.2, for the same reason. Open with
the bias generator.

## A false operating point from the ideal reference
In search mode at ss the dac bench's operating point put VG and the IREF pin at -463 V, with IC_S 62 % low (dac
bench, ss): an ideal current source can pull its node anywhere. The benches now give the IREF pin a kit junction
diode to VSS, as a real pin has; the search-mode current now sits within 0.001 % of the conversion mode's.

## Fine step kicked IC_COPY for half a microsecond
After the stage and tap loads shrank, the fine settle row read 0.210 beats at ff against 0.2 (settle bench, ff;
0.114 at tt and 0.049 at ss). The fast ring's control current overshot by 1.1 % about 150 ns after a fine MSB step
and took 0.6 us to settle, while IC_COPY, the gate line of the fine mirror, moved 15 mV and recovered over the
same time (scratch copy of the settle deck, ff, waveforms of both control currents and of IC_COPY). The 31 fine
units of 8/8 and the 166.67/8 diode put about 30 pF of gate on IC_COPY, and the MSB's sixteen units, going from
off to saturated, kicked it through their channel charge; the node then settled with that capacitance over the
diode's gm. With 2/2 units and a 41.67/2 diode IC_COPY no longer moved and ff fell to 0.10 beats, but tt rose to
0.25 and the fine step at ss fell to 0.39 % against 0.4 (settle and dac benches, tt, ss, ff): without the kick,
what is left is the PMOS sum pair slewing up from cut-off at fine code 0. The drawn fine DAC has 4/4 units, an
83.33/4 diode in the same 21 fingers (a quarter of the first gate area), one unit always on so that the sum pair
never cuts off, and MOUT 12.3/4 in place of 11.2/4 for the step at ss. Scratch sweeps with the unit always on
(settle and dac benches, signoff sim, tt, ss, ff): 2/2 units left 0.23 beats at tt, 8/8 left 0.27 at ff, 4/4 left
0.17, 0.02 and 0.05 at tt, ss and ff; without the unit always on 4/4 left 0.22 at tt. Two or three units always on
changed tt by less than 0.005 beats.

# Arbiter failures

Figures in these notes come from the scratch ngspice runs of the schematic that found each failure, at tt unless a note names another corner, and not from a model or an extracted layout.

## Offset from the other latch's held state
The first arbiter took the request next to the output in both the NAND3 stacks and the qualifier NORs. After S had won one polarity, the dummy NOR toggled with f2 while the qualifier did not, and the held latch kept its S-side request device fully inverted while the F-side one sat near threshold. The rising-edge offset was 6 ps. Moving the NORs' request inputs to small devices away from the output left 2.6 ps. A request at the bottom of the NAND3 stack left the upper nodes floating at whatever CLR had left them and gave 4.4 ps on falling edges. We now put the cross-coupled input on top and the request in the middle, so both sides hold the same charge in every state, and the nominal offset is between -1.6 and -1.0 ps at the three corners.

## Latch mismatch at minimum length
Near-minimum NAND devices (W=0.84 L=0.15) show a sigma(Vth) of 22 mV in the kit's mismatch model, about twice what their area predicts. On the falling latch, fed by the slower sb edge, they gave 2.2 ps of offset sigma at tt. The latch stacks and cross-coupled pull-ups are now 1.5 by 0.35 um and the second inverters use L=0.35, which brings each latch's own term to 0.9 ps at tt.

## Qualifier threshold above the metastable level
With minimum qualifier NORs the NOR switched at 0.82 V while a balanced latch rests at 0.80 V (tt), so a near tie could send a runt pulse to CATCH and the strobe. An lvt cross-coupled pull-up lifts the metastable level to 0.97 V (0.84 V at ss), and a weak series pull-up against an lvt pull-down puts the NOR threshold at 0.70 V (0.68 V at ss).

## Supply charge per tap edge
The converter's arbiters drew 126 uA at tt (review run of the supply bench), against about 40 uA for all seven. A
scratch deck of one arbiter on ideal 0.5 ns ramps, with the tap inverters, the second inverters and the rest on
separate supplies, gave 46 fC per tap edge at tt: 21 fC in the tap inverters, 7 in the second inverters and 18 in the
latches, qualifiers and output. Most of it is the charge of the nodes SB, S2 and the latch outputs, which every edge
moves; the tap inverters' crowbar is the smaller part at tt (their charge with the inputs swinging is 21 fC, of which
about 17 fC charges SB), and the larger part at ff (35 fC). Tap inverters of 4/0.75 lvt and 2/0.5 (same 3 and 1 um2)
and latch devices of 1/0.35 in place of 1.5/0.35 bring the arbiter bench's figure from 47.0 to 36.1 fC at tt, 34.4 to
27.9 at ss and 66.6 to 48.9 at ff (signoff sim arbiter, charge_per_edge_fc; the old figures from the same deck with
the old schematic). At about 15 edges an arbiter per mid-scale conversion that is roughly 97 uA for seven at tt, still
over the budget: the rest is node charge, which only smaller devices or fewer edges can remove.

## Offset grows with long tap inverters
Longer tap devices of the same area slew SB more slowly, so the second inverter's and the latch's mismatch, and the tap
inverter's own current mismatch, count for more. Sigma of the offset over 40 mismatch seeds at tt (scratch deck, ideal
ramps on S and F so that only the arbiter's devices mismatch, both edge polarities): 6/0.5 and 3/0.35 tap inverters
with 1.5/0.35 latches 1.51 and 1.68 ps; 4/0.75 and 2/0.5 with 1.5/0.35 latches 1.95 and 1.82 ps; 4/0.75 and 2/0.5 with
1/0.35 latches (as drawn) 2.14 and 2.05 ps. Tap inverters of 2/1.5 and 1/1 gave 4.6 ps (16 seeds), with SB 400 ps behind
the tap. None meets the 1.5 ps budget; the drawn sizes trade 0.5 ps of sigma for a quarter of the charge.

## Catch later with long tap inverters
The slower SB of the long tap inverters moves CATCH later: S edge to CATCH in the arbiter bench is 626, 914 and 501 ps
at tt, ss and ff, against 496, 749 and 388 ps with the old schematic in the same deck (signoff sim arbiter,
catch_delay_ps). The latch size does not enter: 1.5/0.35 latches with the same tap inverters gave 624 and 500 ps at
tt and ff (scratch run of the same deck). The strobe, timed from CATCH to fall midway between slow tap edges, sees
the shift of 0.3 to 0.5 stage.

## Stale reference stage in the arbiter bench
With the new stage and bias_gen, the bench's two-run bias trim for a 350 ps reference stage gave 451 ps at tt and no
edges at ss, so arbiter_pass was not measured at ss (signoff sim arbiter). The strobe now has its own bench, so the
arbiter bench keeps the strobe only as the load on CATCH, with a fixed bias, and no longer prints the strobe delay.

## The fast ring's steeper edges win early at ss
The fast stage runs on about 7 % more current than the slow one, so its tap edges are steeper: at ss the lag of a
fast falling edge behind a slow one changes from +24 ps at 90 % of the swing to -10 ps at 10 %. The arbiter decides
where its tap inverter and latch respond, not at mid-rail. A scratch deck (a slow and a fast stage on their own
bias_gens at the stage_pair currents, real tap loads, bisection on the lead of the fast input; nominal devices) gave
the mid-rail lag of F behind S at which the arbiter still calls F first: rising 4.0, 4.2 and 2.2 ps and falling 4.2,
11.9 and 2.4 ps at tt, ss and ff. With equal edges the same deck gave 0.8 ps at ss, so the 11.9 ps is slope, not
offset. At ss, -40 C the falling request SB rose through the 4/0.75 tap inverter 265 ps after the tap crossed
mid-rail, and the NAND stacks only began to pull once SB passed about 1.2 V, when the tap was at 0.25 V and the fast
edge had caught up. In the converter this read a 900 ps interval one code low at ss (convert900: code 56 for 57.6
LSB, the catch at a mid-rail lag of +7.8 ps; signoff sim convert900 --corner ss).
Neither part alone moved ss: tap inverters of 4/0.5, 4/0.35, 3/0.35 and 6/0.75 left 11.1 to 11.9 ps; lvt request
devices or a weaker request pull-up left 11.3 to 13.4 ps; a third inverter for sharp falling requests left 10.9 ps.
The cross-coupled stack devices are the ones that wait for the rail: with them lvt and the tap PMOS at 4/0.4 the
deck gave rising 5.6, 4.5, 4.3 ps and falling 1.2, 5.2, 0.3 ps. The remaining common part, 4 to 6 ps of F winning
early, reads as a shift of the transfer by about a third of an LSB, which left intervals just above a code edge one
code low. A small skew load on FB alone (an nfet of 0.42/0.25 as a gate capacitor, about 0.5 fF; the deck moves 5 to
7 ps per fF on FB) brings the tie to rising -0.4, -2.0, -1.1 ps and falling -2.6, +0.5, -2.8 ps. The converter then
read 900 ps as 61 (60.8 LSB) at tt, 57 (57.7) at ss and 59 (58.4) at ff (signoff sim convert900 at each corner).
The offset bench moved the other way, to -0.375, -0.375 and -0.625 LSB: the code now leaves 0 about half an LSB
early, a rounding transfer, which keeps every interval within one code. Over 12 mismatch seeds at tt the deck's
spread of the tie was 2.8 ps rising and 2.6 ps falling against 3.4 and 2.9 ps before. The skew makes SB and FB
unequal by design, so the drawn arbiter must hold them mirror images within a fraction of a fF.

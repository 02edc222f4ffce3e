Design review
=============

The plan was reviewed before design work by readers who had no part in it, and again by a
second reading of the plan and the specification. Each finding below was checked against the
plan, and the plan or the design now carries the fix. No limit was eased. The last column names
the bench, row or test that covers the finding; where that part is not built yet, the finding
stands on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single ring clock cannot place the snapshot two to four stages after every catch, and
       counting rising clock edges reads seven codes low on odd laps.
     - serious
     - STROBE is the OR of the CATCH lines through three starved stages biased like the slow
       ring. It captures CATCH, the slow taps and two lap counters (see case 1 of the second
       review).
     - ``convert`` (one code on every tap, every corner), ``tb/tb_tdc_logic.sv`` for all 64 codes
   * - 2
     - Nothing re-arms the converter after PARK, so the next REF edge cannot launch.
     - serious
     - Self-timed re-arm from kit delay cells: PARK resets both launch flip-flops, CLR follows
       about one lap later, clears the capture state and PARK, and so ends its own pulse.
     - ``convert`` and ``supply`` run consecutive conversions at 26 MHz
   * - 3
     - An arbiter cleared to the undecided state resolves at random at rest and reports a false
       catch in the first lap.
     - serious
     - CLR presets both latches of every arbiter to S first. Both latch sides carry the same
       three-input stack, so the preset adds no offset.
     - ``arbiter`` bench (``catch_at_rest`` at every corner), ``offset``, ``convert``
   * - 4
     - The LSB calibration budget did not close at coarse code 3.
     - serious
     - Fine DAC steps of 2 % of a quarter-scale copy of the coarse current (0.5 % of it), so a
       step follows the coarse code. The beat counter and the fine target from the slow count
       belong to the calibration logic, which is not built.
     - ``dac`` bench (``fine_step`` row); ``calibrated`` is not built yet (pending)
   * - 5
     - An LSB inside its limit can still overflow at 900 ps (13.6 ps needs 66 stages).
     - serious
     - LSB target 15.3 ps, trimmed to within 1.0 ps, so it stays above 14.2 ps. Later moved to
       15.9 ps, since at tt VALID for 900 ps needs 58 codes or fewer (logic failure notes, "VALID
       after 30 ns when the trim lands low").
     - ``convert900`` at every corner; ``model_mc`` is not built yet (pending)
   * - 6
     - Switch and tap-inverter thresholds were left out of the matching budget, and the tap
       load and supply current were far too low.
     - serious
     - Switches of 2.8 um2 (PMOS) and 1 um2 (NMOS), arbiter inputs of 3 um2 and 1 um2, taps
       near 100 fF, rings near 200 uA at 26 MHz conversions.
     - ``stage_pair`` (40 seeds, every corner), ``supply``
   * - 7
     - Charge held on a large control device swamps the starved current, so delay stops
       following the DAC.
     - serious
     - Control devices of 8 um2 (NMOS) and 15 um2 (PMOS) against about 100 fF of tap, with the
       distributed switches shielding them. Not closed: in the signoff run of this revision
       (schematic, ss) the delay falls only 0.41 times as fast as the current rises between
       coarse codes 4 and 28, so about half the stage delay does not follow the DAC.
     - ``stage_ss`` (``stage_tracking`` row, pending)
   * - 8
     - Launch from rest disturbs the bias nodes, which free-running calibration never sees.
     - serious
     - Parking returned 12 mV to VBP, which relaxed over about 50 ns, so consecutive
       conversions read up to two codes apart. Each bias node now has 8 pF of MIM behind
       5 kohm, and FIRE parks the rings as soon as the capture is held. The transfer LSB and
       the free-running LSB then agree within 1 % at tt and ff and 2 % at ss (signoff run,
       schematic). The dummy control load is not built.
     - ``convert`` prints ``lsb_ps`` from its own transfer beside ``lsb_free_ps``; ``supply``
       runs four conversions at 26 MHz
   * - 9
     - Whole-converter runs do not fit a 30 minute CI.
     - serious
     - Trim from two ring runs in one process, save only the nodes read, calibration logic out
       of the conversion decks, a 10 ps maximum time step.
     - CI's own time in the README
   * - 10
     - The first coarse step can clock the counter above 300 MHz.
     - minor
     - The coarse range is set so that code 16 keeps the slow ring near 250 MHz at ss, the
       fastest corner at a given current.
     - ``convert`` prints ``ring_mhz_code16`` at every corner
   * - 11
     - The jitter estimate left out bias-node noise, which is common to a ring.
     - minor
     - The poly resistor and MIM after each replica diode filter it. The estimate is not built.
     - ``model_mc`` jitter is not built yet (pending)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A lap count caught while it changes is ambiguous, so a catch near a tap-6 edge can read
       14 codes low, and a binary count can be caught between values.
     - serious
     - The strobe samples all seven slow taps as well as two 3-bit counters, one on each edge
       of tap 6. The taps give the slow stage count modulo 14, which selects the counter that
       is at least four stages from its own edge.
     - ``tb/tb_tdc_logic.sv`` (every code, strobe delays of 3 to 4 stages), ``convert``
   * - 2
     - The 1:8 bias replicas mismatch more than the fine DAC can trim, and no bench measures
       ring-to-ring mismatch.
     - serious
     - Confirmed and not fixed yet. ``stage_pair`` also runs the fast stage behind its own
       replica, and in the signoff run of this revision (schematic, 40 seeds at tt) the
       slow-minus-fast sigma is then 15.5 ps (rising) and 8.8 ps (falling), against 3.0 ps and
       2.6 ps for two stages on one bias. That is one LSB
       per stage, far beyond the fine DAC's range. The replicas need far more area or a
       different bias scheme.
     - ``stage_pair`` (``ring_diff_rise_ps``, ``ring_diff_fall_ps``), pending
       (``bias_replica_mismatch``)
   * - 3
     - A missing or late STOP leaves the rising latch forced to F first, so CATCH rises near
       stage 7 and a small valid code is reported instead of OVERFLOW.
     - serious
     - The logic samples EN_F at the slow ring's first tap-4 edge (stage 5). If STOP has not
       arrived, the strobe is ignored and the conversion runs to OVERFLOW and code 63.
     - ``convert`` (a conversion with no STOP, then a normal one), ``tb/tb_tdc_logic.sv``
   * - 4
     - How long VALID, CODE and OVERFLOW hold was not defined.
     - minor
     - CODE and OVERFLOW hold until the next result. VALID holds through the next REF rising
       edge and falls once EN_S is set, before the next result.
     - ``tb/tb_tdc_logic.sv``

Review of the first cut
-----------------------

The first cut was reviewed as built, on the schematic, with probed waveforms at tt and short runs
at ss. The figures in the failing cases are that cut's. The fix column says what this revision
changed, and the last column names the bench or row that covers it; the README's results table
gives their figures per corner, and ``signoff/pending`` lists every one still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The two 1:8 replicas gave 15.5 ps (rising) and 8.8 ps (falling) sigma of slow minus fast
       over 40 seeds at tt, about ten times what the fine DAC can trim.
     - serious
     - bias_gen replicas of 70 um2 (NMOS) and 131 um2 (PMOS), long devices at the stage's
       current density, about 1:13 to 1:16 of a stage, with an identical mirror leg.
     - ``bias_mc`` (rows ``lsb_spread``, ``fine_range``, 20 seeds at tt and ss);
       ``stage_pair`` ``ring_diff_rise_ps``, ``ring_diff_fall_ps``
   * - 2
     - The coarse DAC compressed at ss (47 uA at code 28 against 66 uA), hidden by a bench that
       loaded it with a bare diode.
     - serious
     - Wide-swing cascode (the cascode gate line one resistor drop below the source gate line),
       range re-centred on the stage's needs with extraction margin (19.5 uA at code 3 to 32.6 uA
       at code 28), unselected units switched off once CAL_DONE is high. The dac bench loads IC_S
       and IC_F with the real bias_gens and IC_COPY with the real fine DAC.
     - ``dac`` (rows ``dac_compliance``, ``dac_headroom``, ``dac_match``, ``fine_step``)
   * - 3
     - The trim extrapolated past its runs at ss and left a 367 ps stage at coarse code 0, the
       2 LSB miss of ``convert_corners``.
     - serious
     - ``benches/trim.sp`` runs a successive approximation on the free-running rings, as the
       calibration will, keeps the nearer of codes c and c + 1, and stops the bench with a
       message when a target lies beyond either end of a DAC.
     - every converter bench (``coarse_code``, ``fine_code``); ``ring_clock``
   * - 4
     - 720 uA in the supply bench against the 600 uA limit.
     - serious
     - Unselected DAC units off after calibration, replicas at 1:13 to 1:16, smaller arbiter
       tap inverters (3/0.4 and 1.5/0.5) and a lighter tap: 596.4 uA at tt (``.ci/run`` on a
       clean clone of c497892, schematic). The arbiters still draw about 100 uA against their
       40 uA budget (probed supply run), and the supply follows the trimmed LSB (663 uA at
       14.8 ps, 630 uA at 16.0 ps for one circuit).
     - ``supply`` (``supply_current``); ``arbiter`` (``charge_per_edge_fc``)
   * - 5
     - Stage tracking 0.41 at ss: the switches, not the control devices, set the delay.
     - serious
     - No series EN device in cs_inv; control devices longer (NMOS now 20/0.82, PMOS 34/0.5) so
       they stay in saturation below their switches; standard-Vt NMOS switches. Tracking 0.54 at
       ss (``.ci/run``, c497892).
     - ``stage_ss`` (``stage_tracking``)
   * - 6
     - After a park with tap 6 high, tap 0 returned high through a 0.42 um pull-up and left
       charge in the next stage's stack, so the next conversion read up to 10 codes wrong.
     - serious
     - The launch stage returns high through a 4/0.15 pull-up in about one stage's time, its EN
       switch sits inside the stack so its control device rests as a running stage's does, and
       small keepers hold the stack nodes at rest. The probe still reads one code apart at tt and
       ss and two at ff (``.ci/run``, c497892, schematic); probe_history and the history rows are
       pending.
     - ``convert`` (``history``: one probe after reset, after tests on every tap, after an
       overflow and after a lost STOP)
   * - 7
     - While the rings ran, VBP moved about 4 mV and VBN 1.3 mV, and VBP jumped 9 mV at park, so
       each conversion started from a bias set by the ones before it.
     - serious
     - The two EN stages of the launch pair sat on the slow bias alone: a copy of both now sits
       on the fast bias, so each bias takes the same charge at each launch and park, which took
       the stage gain while converting from 16.6 to 15.3 ps against 15.0 to 15.2 ps
       free-running (scratch run of one 900 ps conversion, tt, schematic). Gate dummies in the
       launch stage cancel the running wave's charge at tt; they under-compensate at ff.
     - ``convert`` (``converting_lsb``, ``bias_move_mv``)
   * - 8
     - The launch stage gained 0.25 LSB instead of one, so the offset was -0.6 to -0.9 LSB, and
       kit flip-flops in the launch path gave 5 to 8 ps of random skew.
     - serious
     - The matched launch pair: two equal latches, each followed by a starved stage on the slow
       bias, so EN has a tap's slope. Kit cells only arm and clear it. The launch stage gains
       0.6 LSB, not one (launch bench), and the arbiter's tie, which sat up to 12 ps of mid-rail
       lag towards F at ss, now sits within 3 ps of zero at every corner (faster tap inverters,
       lvt cross-coupled latch devices and a skew gate on FB; arbiter failure notes). A 0.42/0.5
       gate on EN_S alone delays the slow launch by about a quarter LSB: launch_offset -0.13,
       -0.17 and -0.16 LSB, converter offset -0.125, -0.375 and -0.375 LSB at tt, ss and ff
       (``.ci/run``, c497892); offset_systematic is pending at ss and ff.
     - ``offset`` (``zero_offset``, ``offset_systematic``); ``launch`` (``launch_offset``,
       ``launch_en_skew``, 10 seeds at tt)
   * - 9
     - convert measured only code centres, where the offset alone already decides the code.
     - serious
     - convert's intervals sit 0.2 and 0.8 LSB into codes on every tap. The 14-code sweep at
       quarter-LSB steps is ``make sweep``, recorded with its DNL and INL (doc/sweep.md: peak
       DNL and INL 0.25 LSB at tt, the sweep's resolution, run on 87419b6).
     - ``convert`` (``convert_tt``, ``convert_corners``); ``make sweep``
   * - 10
     - Rising and falling LSB were 16.6 and 13.3 ps, so alternate code bins differed by 0.22 LSB.
     - serious
     - Standard-Vt NMOS switches and longer control devices: rising less falling LSB 1.22 ps at
       tt, 2.07 ps at ss and 1.22 ps at ff (``.ci/run``, c497892, schematic), so ss is still over.
     - ``convert`` prints ``lsb_rise_ps``, ``lsb_fall_ps`` (stretch row ``lsb_edges``)
   * - 11
     - STROBE rose within 1 to 53 ps of a slow tap crossing in 8 of 9 conversions.
     - serious
     - The arbiter's catch latency moves from 500 ps (ff) to 910 ps (ss) while the stage stays
       at 350 ps, so STROBE now takes its edge from the slow tap samples, with CATCH only
       enabling it. Still open at ss (10 ps to the nearest tap-sample crossing, ``.ci/run``,
       c497892), because the kit inverters that buffer the taps lag rising and falling taps
       unequally.
     - ``convert`` (``capture_margin``, measured against the tap samples that the capture flops
       take); ``strobe``
   * - 12
     - VALID and CODE changed together, so a reader clocked by VALID had no setup.
     - serious
     - VALID is clocked by LOAD through four more kit delay cells (LOAD_LATE).
     - ``convert`` (``code_lead``)
   * - 13
     - FIRE to LOAD left 0.8 ns of decode margin, and on transistors at ss LOAD came before the
       decode settled; the re-arm after an overflow at ss ended 1.5 ns before the next REF.
     - serious
     - A shallower decode (one-hot terms and a small lookup) and twelve delay cells from FIRE to
       LOAD.
     - ``convert`` (``decode_margin``, ``rearm_margin``), ``convert900`` (``conversion_time``)
   * - 14
     - A strobe after the overflow count still loaded a decoded code without OVERFLOW.
     - serious
     - Overflow takes priority over any later strobe. The logic bench's ring model parks on FIRE
       and its intervals include 68 to 72 LSB.
     - ``logic`` (``logic_bench``); ``convert`` (an overflow at 70 LSB)
   * - 15
     - The late-STOP check's two flops switched on the tap-4 edge just before the strobe for
       code 1, so the accept term could glitch.
     - minor
     - One flop records EN_F low at that edge, and the accept term does not move in a normal
       conversion.
     - ``logic`` (``logic_bench``)
   * - 16
     - The logic bench could not see a wrong counter window.
     - serious
     - For catch stages 1 to 75 and strobe delays of 1 to 5.5 stages the bench gives the counter
       near its edge each neighbouring value, so a wrong window fails. The dead branch went.
     - ``logic`` (``logic_bench``)
   * - 17
     - stage_pair ran on currents copied from another run, CLR was tied low in the block benches,
       stage_ss lacked tap buffers, a mid-rail VALID was accepted, and a missing make include, an
       empty configuration list or a failed logic bench passed.
     - minor
     - stage_pair finds its own operating point in its own run, CLR presets the arbiters in the
       block benches, every tap has its buffer, a level near mid-rail fails the bench, and the
       build fails on each of the others.
     - ``stage_pair``, ``stage_ss``; ``tests/test_chime.py``; ``make test``
   * - 18
     - The leaf schematics were written by a generator as unwired grids, with junction areas that
       ignored nf.
     - minor
     - The generator and its device lists are gone. Every leaf is drawn as a schematic with the
       kit symbol's own junction expressions, and larger blocks (arbiter, strobe, launch, DACs)
       are SPICE above small leaves.
     - ``make cells``
   * - 19
     - The converter decks were templates inside the bench Python.
     - minor
     - ``benches/trim.sp`` and ``benches/converter.sp`` are plain decks; the Python writes only
       the codes, the REF and STOP waveforms and the saved nodes into ``bench.inc`` beside them,
       and reads the figures and waveforms back.
     - every converter bench
   * - 20
     - Simulated after extraction, the converter with the drawn core fails rows that the
       schematic meets, and coupled taps pull the two rings together.
     - serious
     - Not fixed (README, The drawn core).
     - ``extracted_benches`` (pending)

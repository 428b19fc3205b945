Design review
=============

The plan was reviewed once before design work. The first table keeps those findings, R1 to R8,
with the test or run that covers each and where it stands. The second keeps the cases of the
second review of the plan (issue 6), which were found by reading and checked here by the shortest
simulation that shows them. The third keeps the bank findings of the shared review, the
fourth the findings made while building, and the fifth those of the SG13G2 core study, which
no reviewer has read yet. The last three keep the reviews of later changes, each
by one reviewer who had no part in them: the changes to the plan (C1 to C8), the fitted device
model (F1 to F8) and the least-area search (S1 to S10).

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 25 25 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - An uncascoded core moves 4 to 5% over the supply range on SKY130 and 9 to 11% on SG13G2,
       because MN2's drain follows ``vdd`` and the loop holds only ``n UT ln K``.
     - high
     - NMOS cascodes MNC1 and MNC2 on ``vcn``; a long PMOS mirror on SKY130, PMOS cascodes where
       the stack has room (SG13G2).
     - ``spec:core_supply_change`` (1.5%) at every corner on SKY130; ``dc.change_pct`` of the
       block.
     - Core row runs in sign-off on SKY130. Block row waits for the bank; SG13G2 not built.
   * - R2
     - With rhigh's ``tc1`` a trim to 5.00 uA at 27 C gives about 7.0 uA at ``fast_85c`` on
       SG13G2, over 6.75 uA.
     - high
     - Trim target centred on the window. The sizing search computes it for each point from the
       model card's coefficients on SKY130 and the fitted ``tc1`` on SG13G2 (4.18 uA at the
       output and 2.09 uA in the core for the committed SKY130 sizes).
     - ``spec:core_current_low`` and ``spec:core_current_high`` at ``typical``, ``slow_0c`` and
       ``fast_85c`` on SKY130; tcltest ``size-47`` (the target against a weak-inversion hand
       figure); ``dc.iout_*`` on SG13G2 against a hand figure.
     - Core rows run on SKY130. SG13G2 not built.
   * - R3
     - ``option temp=27`` followed by ``alterparam`` and ``reset`` analyses at the deck's
       ``.temp`` again, so a trim loop built that way trims at the corner temperature.
     - high
     - Codes stepped with ``alter``, ``option temp=`` before every analysis, and the analysis
       temperature printed (``trim_temp_c``).
     - tcltest ``revert-1`` and ``revert-2`` (a short deck that shows the revert), ``dc-6`` (the
       core_dc measurement on a stand-in chooses the 27 C code at a ``.temp`` of 85 and -40).
     - Exist and pass.
   * - R4
     - A quarter-size cascode bias diode at half current leaves the bank mirrors in triode.
     - high
     - Bias diodes at five times the unit's density or more; every device on a bank gate behind a
       cascode.
     - ``isabias check`` printing ``VDS - VDSAT``; tcltest ``size-16`` to ``size-20`` (a
       quarter-ratio ``vcn`` diode at half the core current is outside the windows and is set
       aside by the full solve); ``dc.compliance_pct``.
     - The search and the check exist. The bank is not built, so ``dc.compliance_pct`` does not
       run.
   * - R5
     - With MS2 removed the core stays off, and a start-up time measured against its own final
       value reads near zero.
     - high
     - Each event runs 100 us; a copy that misses its running value reads the run length.
     - Fault ``startup_removed`` (``spec:core_startup``) and a clean run under 20 us.
     - Exist and run in sign-off on SKY130.
   * - R6
     - With ``pg`` pulled to ``vdd`` in power-down MN2 alone leaks 1 to 2.7 uA at the fast, hot
       SG13G2 corner.
     - high
     - PMOS header MH feeds the core, bias branches and start-up, and is off in power-down.
     - ``spec:core_powerdown_current`` at every corner on SKY130; ``dc.pd_na`` at ``fast_hot`` on
       SG13G2 against a hand figure of the header leakage.
     - Core row runs on SKY130. SG13G2 and its hand figure not built.
   * - R7
     - Deviation from the mean of one bank reads copy mismatch low.
     - medium
     - Deviation from the mean of all eight outputs.
     - The search predicts the 3-sigma deviation from the mean of all eight outputs (tcltest
       ``size-5`` and ``size-6``); a Pelgrom hand figure against the 30-sample ``mc`` result.
     - Prediction built. The bank and its ``mc`` bench are not built.
   * - R8
     - The least-area search can size away a fault and ignores current and sample margins.
     - medium
     - Bank ratio in whole units, rejection on supply current and predicted 3 sigma, committed
       sizes that the build never re-sizes.
     - Fault ``resistor_halved`` on the committed sizes (``spec:core_current_high``); tcltest
       ``size-8`` to ``size-15`` (bank rule and supply current), ``size-26`` and ``size-27``
       (the patched build keeps the halved lengths).
     - Search built. Fault runs in sign-off on SKY130 with the searched sizes, on the core and,
       as ``block_resistor_halved``, on the block's ``iout_high`` on the schematic.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 20 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - On SG13G2, after a long power-down at ``slow_cold``, ``vcp`` sits high and the PMOS
       cascodes stay off when MS2 pulls ``pg`` low, so start-up waits on leakage.
     - high
     - A second injector, driven by ``su``, pulls ``vcp`` down; the start-up bench adds a release
       after a 1 ms power-down.
     - The release after 1 ms is in ``benches/core_startup.sp`` (``spec:core_startup``).
     - Not built for SG13G2, whose core is the one with PMOS cascodes; SKY130 has none in the
       core. Listed under ``roadmap:sg13g2_configuration``.
   * - 2
     - A trim range centred on the untrimmed current cannot reach the 4.3 uA target at the low
       resistor corner, and silicon then ends over 6.75 uA at 85 C.
     - high
     - RF and the segments sized around the core target of 2.16 uA; the dc bench reports whether
       the target was reached within half a step.
     - ``spec:core_trim_reach`` at every corner; tcltest ``dc-3`` to ``dc-5``.
     - Fixed on SKY130 (``doc/core_sizing.md``). SG13G2 not built.
   * - 3
     - Judging start-up against 3.25 uA fails a healthy SG13G2 core at -40 C, where the trimmed
       current is about 2.9 uA. It holds on SKY130 too: in the extracted start-up bench of
       ``signoff run signoff/bias_generator_sky130.toml`` (2026-12-25) the running core at
       ``slow_cold`` and code 0 carries 1.236 uA, 2.47 uA at the output.
     - medium
     - Each copy is judged against the running value of a copy at the same corner, code and
       supply, which the bench kicks into running.
     - ``spec:core_startup``; tcltest ``startup-1`` to ``startup-6``.
     - Fixed in the core start-up bench.

Findings of the bank review
---------------------------

The shared design review's bank findings, BK1 to BK5, with what covers each here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - BK1
     - The PMOS feed of the sink reference runs denser than the output unit on a cascode biased
       for the unit, sits in triode and copies 0.60 to 0.67 of the core.
     - high
     - The cascode bias is sized for the densest device on its gate, or the feed's cascode is
       wide and short.
     - ``make margins`` (bench ``margins`` of the block, naming MFP and MFPC);
       ``dc.iout_min_ua`` at ``slow_0c``.
     - Fixed on the schematic. MFPC is 40/0.25 (finding B8), and MFP keeps 137 mV at
       ``slow_cold``. ``dc.iout_min_ua`` is 3.977 uA at ``slow_0c``, over 3.25 uA.
   * - BK2
     - With bias diodes at five times the unit's density the sinks kept 9 to 28 mV and the
       sources were 31 to 36 mV into triode.
     - high
     - The margin rule (50 mV for every device on ``vcn`` and ``vcp``, body effect included,
       at ``slow_cold`` and ``fast_85c``), met by the search's placement of the diodes and
       checked by an own schematic bench.
     - ``make margins`` in CI (bench ``core_margins``, tcltest ``margins-1`` to ``margins-15``,
       with cases at 50.01 and 49.99 mV).
     - Fixed on the schematic. Every device keeps 50 mV or more at both corners, the least
       being MNC2 at 62 mV (``slow_cold``) and the source cascodes at 67 mV (``fast_85c``) with
       RF at 7.49 um (finding B15; MN2 at 58 mV with the search's RF), with
       every device in its fingers (finding B11). The PMOS side needed the hand sizes of finding
       B8.
   * - BK3
     - A PMOS copy of ``pg`` on ``vdd`` reads 13 to 18% high and conducts 110 uA in power-down.
     - high
     - Every PMOS copy of ``pg`` on ``vsw``; each cascode bias referenced to the rail of the
       devices that it cascodes.
     - ``dc.pd_na`` and ``dc.change_pct`` of the block.
     - Fixed on the schematic. Every PMOS copy of ``pg`` (MP1, MP2, MBP, MFP) is on ``vsw``,
       which ``bias_core`` brings out as a port (tcltest ``netlist-25``). Where the core's PMOS
       mirror is not cascoded (SKY130), ``vcp`` serves only the sources on ``vdd``, and its
       diode MVP sits on ``vdd`` too. ``dc.pd_na`` is 68.8 nA at ``fast_hot`` and
       ``dc.change_pct`` 1.69% at ``slow_cold``.
   * - BK4
     - The SG13G2 core planned before the sizing search and the SG13G2 netlists would be sized
       by hand with no record.
     - medium
     - The SG13G2 core after both isabias issues, or sizes written by analysis and said so.
     - The SG13G2 sizes file, which says that it is a hand trial and why.
     - Holds. No SG13G2 point passes the search (``roadmap:sg13g2_sizing``).
   * - BK5
     - Thirty mismatch samples at three corners, each with its own trim search, may take one
       kit's sign-off past 20 minutes.
     - medium
     - Codes stepped inside one run; the run's time printed.
     - The run time that CI prints; ``benches/mc.sp`` and ``benches/temp.sp`` step the codes
       inside one transient.
     - Fixed for the ``mc`` bench: its 90 runs and the ``temp`` bench took the spec group from
       194 s to 217 s, and one whole sign-off run took 16 min 39 s (2026-12-26). The ``dc``
       bench still runs one transient per code.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - B1
     - The kit's res_xhigh_po model turns negative at a few volts across a short, narrow device.
       A plain operating point of the core landed on false states of 0.5 to 19 mA that a segment
       holds up with its own switch, even from a sweep of the supply up from zero.
     - high
     - Trim segments 5.73 um wide. Every running figure of the core benches comes from a
       transient that starts from zero (``uic``), never from an operating point.
     - ``core_dc`` at every corner in sign-off; the stand-in cases ``dc-1`` to ``dc-6``.
     - Fixed in the SKY130 core and its benches.
   * - B2
     - At ``slow_cold`` and 1.98 V the start-up pull-up MS1 overcame a one-unit MS3, ``su`` rose
       to 0.63 V, and MS2 injected while the core ran (1.8% supply change).
     - medium
     - MS3 of four units.
     - ``spec:core_supply_change`` at ``slow_cold``.
     - Fixed.
   * - B3
     - The plan's bulk-referenced EKV form with one slope factor, fitted to SKY130, predicted an
       NMOS 5/1 with its source 0.2 V above the bulk 63% low (0.457 uA against 1.226 uA), because
       the kit's subthreshold ``n`` (about 1.45) is far above its body-effect factor (about 1.2).
     - high
     - The fitted model refers the gate to the source and carries the body effect in the
       threshold (``gamma``, ``psi``), with ``n`` fitted apart (``doc/kit_fits.md``). The hand
       relations keep the plan's form with an explicit bulk connection.
     - tcltest ``held-out-*`` (the point with its source 0.2 V above the bulk, on both kits at
       four conditions).
     - Fixed; the point reads +1.9% on SKY130 and -3.1% on SG13G2 at tt, 27 C.
   * - B4
     - With the searched sizes (RF 0.69/7.81) the extracted start-up bench at ``fast_85c`` landed
       on the res_xhigh_po false state in the transient from zero, 89 V across RF and 9.8 mA,
       so the running value was wrong and ``core_startup`` read 100 us. It happened only in
       ngspice's HSPICE mode, which sign-off sets, and only with 0.5 us steps. A sweep of RF
       from 7.0 to 9.0 um in 0.1 um steps at 0.5 and 0.2 us found no other case.
     - high
     - The start-up transient is held to 0.2 us steps.
     - ``spec:core_startup`` at every corner.
     - Fixed for this layout. Any transient can still find the false state, so a running value
       far off the prediction must be read as a bench failure, not as a design figure.
   * - B5
     - The block's start-up bench, with four copies of the block, found the false state in its
       ramp too: at 0.2 us steps the kicked copy at ``slow_0c`` and code 7 (85 V across RF), and
       at 0.1 us steps the kicked, ramp and pulse copies at ``slow_cold`` and code 0 (``rs`` at
       85 kV). The outputs then read 23 to 110 nA, which looked like a start-up failure.
     - high
     - Both start-up benches read the peak of every copy's ``rs`` and its supply current. A run
       where one leaves the rails (or draws over 1 mA in the block, 100 uA in the core) is run
       again at the next of three steps, and prints the step that it used. Where all three
       land there, the run prints no time.
     - tcltest ``block-startup-7`` to ``block-startup-9`` and ``startup-8`` to ``startup-14``;
       ``spec:startup`` on the schematic and ``spec:core_startup``.
     - Fixed. In the sign-off run of 2026-12-25 every corner of both benches ran clean at its
       first step, and ``spec:startup`` is measured at every corner.
   * - B7
     - A mutation probe removed MPD1 (the ``ng`` pull-down) and MPD2 (the ``vcn`` pull-down)
       with no row failing. Without MPD2, ``vcn`` falls only through the diode MBN, so after a
       short power-down the pull-up of finding B9, whose gates are on ``vcn``, is weak at
       release. With MPD2 in, removing MPD1 lets ``ng`` rise in a power-down while the cascodes
       are off, and MVN drew 1687 nA from ``vdd`` through MVP 950 us into the power-down at
       ``fast_hot`` (``signoff sim ... core_startup --schematic``, 2026-12-25).
     - high
     - MPD1 stays, with an own row on ``ng`` in power-down (finding D3) and a fault that removes
       it. MPD2 is removed, because no row sees its removal: the block's start-up bench holds a
       5 us power-down of a running block, and with every device in its fingers (finding B11)
       the block restarted from it within 8.96 us at ``slow_cold`` without MPD2, against
       6.35 us with it (the fault run ``block_vcn_pulldown_removed`` and the sign-off run of
       2026-12-25, before MPD2 was taken out). One intermediate netlist, with the sink feed MFP
       in the wrong model bin (finding B11) and the outputs 15% low, read 100 us for that
       restart at ``slow_cold`` and code 7 without MPD2. That reading was not analysed, and it
       is why the reviewer's advice to keep MPD2 (finding D4) is recorded as open.
     - ``[[fault]]`` ``ng_pulldown_removed``, caught by ``spec:core_powerdown_gate`` (own row,
       50 mV); ``spec:startup`` (the blip of the release copy); tcltest ``block-startup-10`` to
       ``block-startup-15``.
     - Fixed for MPD1. MPD2 removed, with the open point above.
   * - B6
     - A stand-in case with one output of the kicked copy missing still printed a start-up time,
       because a failed measure left the previous output's reading under the same name.
     - medium
     - Every reading in the block benches has a name of its own.
     - tcltest ``block-startup-6`` and ``block-dc-7``.
     - Fixed.
   * - B8
     - The search placed ``vcp`` with its closed-form ``VDSAT`` (finding S5), and its bank left
       the source units (5/8) 5 mV into triode at ``slow_cold`` and their cascodes (5/0.5) 21 mV
       into triode at ``fast_85c``, with MRP at 0.3 mV and the sink feed MFP at 28 mV.
     - high
     - Hand sizes for the PMOS side, the sink feed's cascode and the ``vcp`` diode (units 20/8,
       cascodes 10/0.5, MFPC 40/0.25, MVP 3.5/8), written in a hand file that ``bin/isabias``
       lays over the searched sizes and names in each netlist's title (``doc/bank.md``).
     - ``make margins``; tcltest ``netlist-26`` to ``netlist-31`` for the hand file.
     - Fixed on the schematic. The search's own model of the PMOS side is still the closed
       form, so a new search would not find these sizes.
   * - B9
     - The plan's pull-up MS1, gate on ``vss``, drew 0.75 to 2.14 uA at the running point
       against the plan's 0.1 uA (C6). With its gate on ``vcn`` a single 0.42/8 device still
       drew 0.31 uA at ``fast_hot``.
     - medium
     - Two 0.42/8 devices in series (MS1 and MS5) with their gates on ``vcn``. Off, ``vcn`` sits
       at ``vss`` and the pull-up is fully on; running, ``vcn`` holds both near their threshold.
       The search's supply model still counts the pull-up with its gate on ``vss``, which
       overstates the supply current.
     - ``spec:startup_pull`` (own row, 0.2 uA); ``spec:core_startup``, ``spec:startup``,
       ``spec:core_startup_off``.
     - Fixed. The extracted core's pull-up carries 0.164 uA at ``fast_hot`` and 0.02 uA at
       ``typical``, and every start-up row is met.
   * - B10
     - Terminal currents of a few nA or less, read in a transient with the trapezoidal rule,
       rang from one time point to the next on the extracted core: the replica of MS3 read
       0.12 uA at ``slow_cold`` where its model current was some 0.2 nA, and the dc bench's first
       supply hold read 0.023% of drift at ``slow_cold`` from a 3 nA ring.
     - medium
     - The core dc bench runs with Gear integration, and the pull-up current is the replica's
       channel current from the model rather than the current in its drain lead.
     - ``spec:core_hold_settled``, ``spec:startup_pull``.
     - Fixed in those two benches. The block benches read currents of 4 uA and more; their
       ringing is finding B12, and their power-down figures are not compared with a second
       reading yet.
   * - B11
     - The netlist gave each device whole, where the layout draws fingers of at most 10 um (the
       PMOS mirror in 2 um fingers, the trim switches in 4 um ones), and the kit bins its models
       by the finger's width. At ``slow_cold`` the extracted core's ``pg`` sat 21 mV, ``vcn``
       18 mV and ``x1`` and ``x2`` 16 mV from the schematic's, so the schematic's margins did not
       describe the layout: MN2 read 74 mV on the schematic and 58 mV once its neighbours were
       modelled in their fingers.
     - high
     - The finger count belongs to the description: the kit names its widest finger, a size may
       give its own count, and the netlist gives each finger as an instance. The fitted solve
       and the bench's replica of MS3 take the finger too.
     - One run of ``core_op`` at ``slow_cold`` on the schematic and the extracted core: every
       node within 4 uV (``doc/core_operating_point.md``); tcltest ``netlist-33`` to
       ``netlist-37``; ``make margins``.
     - Fixed for the core, whose layout now takes each device's finger count from the
       description and fails on a count that it cannot draw (tcltest ``layout-12``). A copy must
       share the finger width of what it copies: MFP as one 4 um finger, against the mirror's
       2 um fingers, dropped the outputs by 15%, and it now takes two. MVN (5/1) still copies
       the 10/1 unit from another bin, which moves only the ``vcp`` bias. The block's layout
       draws the bank in the netlist's fingers (tcltest ``layout-16`` and ``layout-17``).
   * - B12
     - Output currents of some 3 to 5 uA, read in the leads of their sources in a transient with
       the trapezoidal rule, rang on the extracted block: the bench ``op`` read the extracted
       sinks 0.4 to 0.7% above the schematic's at ``slow_cold`` with every node voltage equal,
       and the block's ``supply_change`` read 1.31% on the schematic and 1.12% extracted.
     - medium
     - The block's dc bench and the bench ``op`` run with Gear integration, as ``core_dc`` does
       (finding B10). The start-up bench keeps the trapezoidal rule, which damps no real ringing.
     - ``spec:supply_change``, ``spec:compliance``, ``spec:iout_low``, ``spec:iout_high``; one
       run of ``op`` at ``slow_cold``, extracted and on the schematic (``doc/layout.md``).
     - Fixed. With Gear the extracted and schematic outputs agree to 0.1 nA, and
       ``supply_change`` reads 0.73% at ``slow_cold`` (RF at 7.49 um).
   * - B13
     - The block drawn as the core beside one bank channel between two rows is 12606 um2, 1.70
       times the least-area search's estimate of 7432 um2 (``bin/isabias area``, the hand sizes
       laid over the searched ones; the command had left them out and read 4768 um2). Half the
       box is channel, spacing and empty corners; the source mirror array alone is 182 um long.
     - medium
     - None yet. The row of 12606 um2 against 20000 um2 is met; a folded bank (the source
       array in two rows, the NMOS row under the core) and an estimate that counts channels
       and rings are the two ways to close the gap.
     - ``spec:area``; the split in ``doc/layout.md`` (tcltest ``layout-18``).
     - Open: the estimate does not follow the drawn block (as finding S9 for the core).
   * - B14
     - A guard ring opened on both sides and untied from its channel track leaves Magic's
       extraction of the core unchanged, device line for device line: the substrate ties every
       p tap to ``vss``, so the opened ring and the gates of its dummies stay on ``vss``, and LVS
       passes. The issue on the ring rule expected the opened tap to extract as a net apart.
     - medium
     - The project's own guard ring rule (``rules/guard_ring.py``) checks each ring's closure,
       tap type, contacts, metal 1 and supply label on the GDS itself.
     - tcltest ``rings-22`` (the cut copy: the rule reports ``core_nmos``, Magic's devices
       equal); ``make check-rules`` on every built layout.
     - Fixed by the rule; the cut is invisible to extraction by the kit's nature.
   * - B15
     - Under mismatch the search's trim range left ``slow_0c`` at its top: of 30 samples one
       trimmed to code 7 at 3.94 uA, 0.24 uA under the target, where half a step was 0.16 uA
       (schematic). The core's 2.3 to 2.4% sigma of current spans about one code either way.
     - high
     - RF shortened by half a segment's resistance (7.81 to 7.49 um), which centres the process
       corners in the range; a whole segment put 6 of 30 ``fast_85c`` samples at code 0
       (``doc/mismatch.md``).
     - ``spec:mc_trim_reach``, ``spec:mc_iout_low``, ``spec:mc_iout_high`` (30 samples at
       ``slow_0c`` and ``fast_85c``).
     - Fixed: every sample reaches its target at both corners after extraction, with about one
       code to spare at each end.
   * - B16
     - Once RF's length moved to the hand sizes, the fault ``resistor_halved``, which halved RF
       in the searched sizes, planted nothing in the netlist: the hand file laid 7.49 um back
       over it, only the segments were halved, and the trim took the change out. Sign-off
       reported both resistor faults as not caught (run of 2026-12-26), while tcltest
       ``faults-3``, which read the searched sizes alone, passed.
     - high
     - The patch halves RF in the hand sizes and the segments in the searched ones, and
       ``faults-3`` reads the sizes as the netlist takes them, the hand file laid over.
     - ``faults-3``; the faults ``resistor_halved`` and ``block_resistor_halved`` in sign-off.
     - Fixed.
   * - B17
     - The sinks' copy mismatch rows were met with too little room for the 30-sample estimate of
       sign-off. Over 200 samples at ``typical`` (seed 2718, figures given with the issue that
       asked for this change, not rerun here) each sink's 3 sigma read 2.27 to 2.52%, and a
       30-sample estimate of a true 2.5% reads over 3% on one draw in eight. One-device changes
       that only drew the samples anew read sink rows at 3.01 to 3.26%.
     - high
     - Sink units, sink reference and source feed from 12/4 to 20/8 in two 10 um fingers (hand
       sizes), predicted at 1.45% for the sinks and 1.61% for the sources; the search's
       mismatch screen from 2.4% to 2.0% (``doc/sizing.md``).
     - ``spec:mismatch_sink1`` ... ``spec:mismatch_source4`` (30 samples); the 200-sample runs
       of ``doc/mismatch.md``; tcltest ``size-49`` and ``size-50``.
     - Fixed. After extraction the 30-sample rows read 1.34 to 1.79%, and 200 samples of seed
       5150 read 1.17 to 1.60% at ``typical``, ``slow_0c`` and ``fast_85c``
       (``doc/mismatch.md``). The block grew from 12606 to 13696 um2.
   * - B18
     - A mutation run left two single-device changes to the bank passing every row: without the
       ``gn`` pull-down MPD3 and without the ``vcp`` pull-up MPU2. Their outputs stay off in
       power-down because the cascode gates go to their off rails, so no output row sees them,
       but the gate they hold floats on leakage: without MPD3 ``gn`` sat 314 mV above ``vss`` at
       ``slow_cold`` 950 us into a power-down entered from a running block, and without MPU2
       ``vcp`` sat 466 to 751 mV below ``vdd`` (``signoff sim ... powerdown --schematic`` on a
       copy of the description without each device, 2026-12-26).
     - medium
     - Both stay. The block bench ``powerdown`` runs the block, powers it down for 1 ms and
       reads each bank gate's distance from its off rail and every output's current 950 us in.
     - ``spec:powerdown_bank_gates`` (own row, 50 mV) with the faults ``gn_pulldown_removed``
       and ``vcp_pullup_removed``; ``spec:powerdown_entry_output`` (own row, 125 nA); tcltest
       ``block-powerdown-1`` to ``block-powerdown-7``.
     - Fixed.
   * - B19
     - The same run left the sink feed MFP with its source on ``vdd`` in place of ``vsw``
       passing every row: its cascode MFPC is off in power-down, and the trim takes out the
       header's drop that the copy then sees.
     - medium
     - The description carries the rule ``rail pg vsw`` in ``bias_core``, and the netlister
       fails when a PMOS with its gate on ``pg`` has its source off ``vsw``, in the core or in
       any cell above it through the instance's port map.
     - tcltest suite ``rails`` and ``faults-5``; the fault ``sink_feed_on_vdd``, a command fault
       that must stop ``make -B netlists``.
     - Fixed.
   * - B20
     - With the start-up pull-ups MS1 and MS5 at 0.42/0.8 in place of 0.42/8 the layout build
       drew ``vcn`` shorted to ``vss`` and ended without an error, and the ring rule passed the
       layout: MBN stands under MS1, and MS1's gate drop on ``vcn`` crossed the via of MBN's
       source on ``vss``. Only sign-off's LVS would have stopped it. The router never compared
       two drops of the same row.
     - high
     - The channel router lists every piece of metal 2 that it would draw and fails the build,
       naming both devices, where two nets' pieces come within 0.14 um (met2.2). The pull-ups
       build from 1.65 to 2.08 um long and from 2.76 um up, and fail at the other lengths tried.
     - tcltest ``layout-19`` to ``layout-22``; both committed layouts identical on every layer
       before and after.
     - Fixed for metal 2 of the channels. Metal 1 hookup against other nets' metal 1, and
       router metal 2 against metal 2 drawn elsewhere, are not checked by it.
   * - B21
     - Extracted with wire resistance (parasitics ``rc``) the block's output currents fall by 1
       to 1.5% and the core's by about 1%: ``iout_low`` moves from 3.810 to 3.751 uA at
       ``slow_0c``, 10.5% of its room to the limit, where every other row moves by under a
       tenth of its room. Sign-off extracts capacitance only. The resistor chain's lower end,
       ``vsr``, met ``vss`` on the strap that carries the bank's return current to the vss
       port, and sat 0.27 mV above MN1's source at typical, which the loop of MN1, MN2 and the
       chain reads as part of the chain's 61.5 mV.
     - medium
     - ``vsr`` meets ``vss`` only at the foot of MN1's source strip, on a metal 3 wire of its
       own (a Kelvin connection); the capacitance-only figures and the core's layout are
       unchanged. With it ``iout_low`` moves by 7.9% of its room and no row by more
       than a tenth, so the block stays signed off with ``c``. The wire resistance on the
       chain's nodes (``rs``, ``r1`` to ``r7``) still takes 0.75% of the output current at
       typical.
     - The comparison of every row but the block's start-up, before and after, in
       ``doc/layout.md``; tcltest ``layout-23`` to ``layout-26`` (the wire drawn, apart from
       the strap; a join to the strap, a missing GDS and the core alone fail).
     - Fixed.
   * - B22
     - The datasheet gave the supply and power-down currents and the supply change without the
       conditions they are read at.
     - low
     - Named: at ``vdd_nom``, outputs mid-window.
     - ``bin/datasheet``; ``doc/bank.md``.
     - Fixed.

Findings on the SG13G2 core
---------------------------

From the schematic study in ``studies/sg13g2_core/`` (``doc/sg13g2_core.md``), and G2 to G9 from
an independent review of its proposed form b1 (``studies/sg13g2_core/review/REVIEW.md``), by one
reviewer who had no part in it and was given only the plan and the proposal. Its verdict: do not
adopt as proposed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - G1
     - The plan's core form cannot hold the 50 mV margin rule on SG13G2 lv devices: with MN1's
       gate at the top of MNC1, ``VGS(MN1)`` falls short of ``VDSAT(MN1) + VDSAT(MNC1) + 100 mV``
       by 124 mV at ``typical`` and 254 mV at ``fast_85c``.
     - high
     - Proposed, not adopted: form b1 (MNC1 diode-connected, MNC2's gate on its drain, a
       strong-inversion cascoded PMOS mirror, K = 6). It holds the rule at ``slow_cold`` and
       ``fast_85c`` with under 2 mV of tolerance on ``vcp`` and misses at ``slow_0c`` and
       ``fast_hot``.
     - The study's decks (``studies/sg13g2_core/``).
     - Open: reviewed (G2 to G9), not adopted. A revision, form b2
       (``studies/sg13g2_core/b2/``), leaves 3 of 30 samples under 50 mV at ``slow_cold`` and 1
       at ``fast_85c``, with trim steps of up to 13%; not reviewed (``roadmap:sg13g2_sizing``).
   * - G2
     - ``vcp`` has no tolerance: its window is 26 mV wide at ``slow_cold`` and 44 mV at
       ``fast_85c``, with its tight edges on opposite sides, so the two corners share 1.7 mV.
       Over 30 mismatch samples 14 fail at ``slow_cold`` (MPC1 down to 33.3 mV) and 12 at
       ``fast_85c`` (MP2 down to 40.6 mV).
     - high
     - Widen the window instead of tuning ``vcp``: a wider MP1 and MP2, a lower ``n1``; aim for
       65 mV or more on both sides at both corners.
     - ``review/mc.py``; its seeds were set in ``.spiceinit``, which did not repeat a draw in
       the b2 study, so the counts may not be repeatable.
     - Open; b2 leaves 3 of 30 at ``slow_cold`` and 1 of 30 at ``fast_85c``.
   * - G3
     - MPC1's margin at ``slow_cold`` falls about 2.5 mV per 1% of core current: 47.3 mV at the
       plan's trim target, and MNC2 47.9 mV one step high.
     - high
     - Check the margins at the code the trim picks, half a step high; needs G2's widening.
     - ``review/run.py``.
     - Open.
   * - G4
     - The 3/1 unit runs in moderate inversion (current about R^-1.3): over 0 to 85 C the core
       moves 0.83 to 1.45 times, the first trim step is about 12%, and the outputs reach 3.36 uA
       at ``slow_0c`` and 6.61 uA at ``fast_85c``, leaving almost nothing for the bank, the
       supply and mismatch.
     - medium
     - Finer or geometric segments, or a fourth bit; the unit further into weak inversion; the
       trim target from these slopes.
     - ``review/trim.py``, ``review/temp.py``.
     - Open.
   * - G5
     - Without the ``vcp`` injector the core settles 46.7 us after the supply ramp at
       ``slow_cold``; the plan's pull-up on ``vcn`` has no node left in this core.
     - medium
     - The ``vcp`` injector becomes a required part of the core; the ``vcn`` pull-up moves to the
       bank.
     - ``review/startup.py``.
     - Open.
   * - G6
     - With ``vcp`` pulled to ``vdd`` in power-down while the injector follows ``su``, the block
       draws 13.7 uA at ``typical``; with ``vcp`` left free it draws 14 pA to 5 nA and restarts
       within 0.11 us.
     - high
     - Leave ``vcp`` free in power-down, or gate the injector with ``pd``.
     - ``review/pd/``.
     - Open.
   * - G7
     - The operating point is unique, and the zero-current state is no equilibrium: MN2's
       leakage starts the core on its own at ``typical`` (3.95 us) and ``fast_85c``, not at
       ``slow_cold``, so the fault ``startup_removed`` is caught only at the slow corners.
     - low
     - Keep the fault; record which corners catch it.
     - ``review/loop/gen.py``.
     - Open.
   * - G8
     - ``x2`` sits 17 to 51 mV above ``x1``; the current moves 0.06% per mV of cascode offset,
       but MN2's and MNC2's margins move one for one with it.
     - low
     - Count the offset in the margin budget.
     - ``review/vos.py``.
     - Open.
   * - G9
     - The core changes 0.72 to 0.87% over 1.08 to 1.32 V at all five corners, against 1.5%.
     - none
     - None.
     - ``review/supply.py``.
     - No change needed.

Review of the changes to the plan
---------------------------------

The changes above (the ``vsr`` port, figures from transients instead of operating points, the
kicked copy of the start-up bench, the trim range and the start-up sizes) were put to one reviewer
who had no part in them, with only the requirements, the plan and a description of the changes.
The reviewer ran proxy decks of the core from that description.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - The 5.73 um segments raise the threshold of the false state to about 39 V but do not
       remove it: 2 of 48 proxy operating points still landed on 11 and 17 mA.
     - medium
     - Every figure of the core benches comes from a transient from zero. Benches to come (``mc``,
       ``isabias check``, the block's dc points) must do the same or reject a solution with a node
       outside the rails.
     - ``core_dc``, ``core_startup``, ``core_op``.
     - Core benches fixed. The rule stands for the benches not built yet.
   * - C2
     - Code sources at a fixed level hold the switches' gates still while ``vdd`` moves, which
       hid about 0.45% of the supply change.
     - medium
     - The decoder and the power-down control drive their outputs from their own ``vdd``. The
       change then read 0.93% at ``slow_0c``, and the switches were widened from 4 to 16 um,
       which brought the worst back to 0.39%.
     - ``spec:core_supply_change``; tcltest ``decoder-1``.
     - Fixed.
   * - C3
     - Power-down read only from zero never raises ``pd`` on a running core.
     - low
     - The pulse copy of the start-up bench reads its supply current 950 us into its power-down.
     - ``spec:core_powerdown_after_run``; tcltest ``startup-1``.
     - Fixed.
   * - C4
     - The 0.42/8 ``vcn`` diode left MNC2 47 mV over its ``VDSAT`` at ``slow_cold``, under the
       plan's 50 mV.
     - low
     - Diode widened to 0.84/8. The search now places the diode deepest inside the windows of
       every device on ``vcn`` at ``slow_cold`` and ``fast_85c``.
     - ``isabias check`` prints the margin of every mirror and cascode device.
     - Fixed. With the searched sizes MNC2 keeps 75 mV at ``slow_cold`` in ngspice.
   * - C5
     - At the low-resistance corner only code 0 reached the target, with no spare code.
     - low
     - RF lengthened from 8.3 to 8.55 um; both passive extremes then had a spare code. The
       search replaced the spare codes by a trim span widened by the core's 3-sigma offset
       (finding S4).
     - ``spec:core_trim_reach``; tcltest ``dc-4`` and ``dc-5`` for the end codes.
     - Fixed for the searched sizes on SKY130 (``spec:core_trim_reach`` passes).
   * - C6
     - MS1 0.42/8 draws 0.75 to 2.1 uA against the plan's 0.1 uA.
     - low
     - First kept as a budget item, because longer PMOS bins fail ngspice's checks at -40 C.
       Then replaced by the pull-up of finding B9.
     - ``spec:startup_pull``.
     - Fixed (finding B9).
   * - C7
     - A slow but legal start-up could bias the first supply hold of the dc bench.
     - low
     - The bench reads each hold 1 us before its end too and reports the change.
     - ``spec:core_hold_settled`` (0.02%); tcltest ``dc-7``.
     - Fixed.
   * - C8
     - ``vsr`` carries only the MN2 branch, so a start-up left half on shows in ``pg`` but not
       in ``vsr``.
     - low
     - The dc bench reads ``su`` at the running point.
     - ``spec:core_startup_off`` (100 mV).
     - Fixed.

Review of the fitted device model
---------------------------------

The source-referenced model of finding B3, the kit fits and the hand relations were put to one
reviewer who had no part in them, with the plan's isabias section, the issue and a description of
the change. The reviewer ran single devices and ideal-mirror proxy cores in ngspice. Each fix
below was made after the review, and the figures in the last column come from ``make test`` on
the fits that the characterisation wrote afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - F1
     - The hand relations take the fitted ``n`` as the body factor too. ``beta-multiplier`` with
       the bulk on ground gave R = 28.58 kOhm for 2.16 uA on SKY130, where a proxy core runs at
       2.543 uA (+17.7%).
     - high
     - The Widlar and the beta multiplier are also solved on the fitted model itself
       (``--region fit``), with the body effect in the threshold. The plan's forms stay as the
       textbook relations.
     - tcltest ``loop-*``: an ideal-mirror proxy core of 10/1 units, K = 8, at tt 27 C, ss -40
       and 0 C, ff 85 and 125 C on both kits, within 10%.
     - Fixed; all ten cases pass.
   * - F2
     - The fit used W = 5 um only, and SKY130 is binned in width. The model was 18 to 90% off at
       the block's widths (a 16/4 PMOS +18%, a 0.42/4 PMOS -90%).
     - high
     - Widths 0.42, 1, 2, 5, 10, 20 and 40 um, each with its own shift of VT0, kp and n at tt and
       27 C; a width outside that range is refused.
     - tcltest ``held-out-*`` at five sizes of the block between fitted widths or lengths.
     - Partly fixed. The shifts are fitted at tt and 27 C only, and a point at one of the
       block's sizes misses 10% in nine of the twelve held-out cases, listed in
       ``tests/fit.test``. The largest is SG13G2's 0.6/8 NMOS at ss and -20 C (+49%).
   * - F3
     - The DIBL and channel-length terms came from VDS of half and all of the supply, and read
       the slope at MN2's drain (0.15 to 0.3 V) and at the PMOS mirror 2 to 10 times low.
     - high
     - Drain sweeps at 0.1, 0.2 and 0.4 V as well, a low-VDS DIBL term with a fitted knee, and
       the drain-voltage terms fitted on the change of current from half the supply, at each
       width.
     - tcltest ``slopes-*``: the change of ln(I) between two drain voltages within 25% of
       ngspice.
     - Fixed for the NMOS (0.87 to 1.07 of ngspice). The PMOS mirrors stay listed misses (0.45
       to 1.28 of ngspice).
   * - F4
     - ``res_at`` ignored SKY130's model-card coefficients, so the resistor read flat from 0 to
       85 C.
     - medium
     - ``res_at ... card`` applies the card's body and head coefficients about 25 C, with the
       body's ``tc1`` at the corner's sheet parameter.
     - tcltest ``res-6`` (0.866 at 85 C and 1.069 at 0 C of the 27 C value, against a hand calculation).
     - Fixed.
   * - F5
     - Temperature slopes from -40, 27 and 125 C missed by 15 to 46% at -40 and 125 C on SG13G2.
     - medium
     - VT0, kp and n fitted at -40, 0, 27, 85 and 125 C at tt, ss and ff, taken piecewise between
       them; the corner and temperature fits reach down to an inversion level of 1e-4.
     - tcltest ``held-out-*`` at -20, 50 and 110 C, temperatures that no corner fitted.
     - Mostly fixed. SKY130's PMOS 5/1 in weak inversion reads 12% low at -20 C (a listed
       miss), and the width misses of F2 remain.
   * - F6
     - 100 samples, the smaller size weighted 256 times the larger, and no PMOS hand check. The
       SG13G2 PMOS read 2.76 mV um against the card's 3.11.
     - medium
     - 300 samples a size, sizes weighted alike, PMOS hand checks on both kits.
     - tcltest ``hand-1`` to ``hand-4``.
     - Fixed; the SG13G2 PMOS reads 3.18 mV um at 2/1.
   * - F7
     - A source above the body-biased sweep's 0.3 V read up to 15% off on SG13G2.
     - low
     - Body-biased copies at a quarter and a half of the supply.
     - tcltest ``held-out-*`` (one point, 0.2 V above the bulk).
     - Fixed at that point; no held-out point above 0.3 V.
   * - F8
     - Triode and far outside the window: 20 to 125% off (a header at 10 mV, switches).
     - low
     - None. The model is meant for bias devices in saturation.
     - Not covered.
     - Open; stated in ``doc/kit_fits.md``.


Review of the least-area search
-------------------------------

The search, the operating-point check and the SKY130 sizes that the search wrote first (K = 16,
a 2/0.5 unit) went to one reviewer who had no part in them, with the plan's sizing section, the
issue and a description of the search. The reviewer ran single devices, mismatch samples and
proxy decks in ngspice. The fixes below were made after the review, and the committed sizes are
those of a later run of the search.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - The Pelgrom constants came from 2/1 and 8/4 only, and short channels spread more. The
       reviewer's samples of a 2/0.5 NMOS gave a sigma of VGS of 5.55 mV, where the fit gave
       about 4.0 mV, so the bank's predicted mismatch read low.
     - high
     - A 2/0.5 size in the mismatch characterisation, and the constants of the fitted size
       nearest in length, the larger AVT of two equally near.
     - tcltest ``size-34`` to ``size-36``; ``hand-1`` to ``hand-4``.
     - Partly fixed. The fit now gives 6.58 mV um for a 2/0.5 pair (4.65 mV for one device),
       still 16% under the reviewer's figure.
   * - S2
     - The reviewer expected the narrow res_xhigh_po variants to spread more over the sheet
       corners than the wide ones.
     - low
     - None. A short deck of the 0.35 um variant read 1.150 and 0.850 of its typical value at
       the high and low corners, as the other widths do.
     - Not covered.
     - Not reproduced.
   * - S3
     - On SG13G2 rhigh spreads by about 25% each way, so seven equal segments that span the
       corners step the current by more than 10%.
     - medium
     - None yet. Graded segments would depart from the plan's trim.
     - ``bin/isabias size ... --kit sg13g2`` lists the step among the nearest point's misses.
     - Open, under ``roadmap:sg13g2_sizing``.
   * - S4
     - The trim span was taken from the model alone, with a spare code at each end, and the
       switches' on resistance was left out on SG13G2.
     - medium
     - The span covers the drawn resistance at the three corners widened by the core's 3-sigma
       offset, with no spare code.
     - ``spec:core_trim_reach`` at every corner on SKY130.
     - Fixed on SKY130. The switch resistance on SG13G2 is open with its sizes.
   * - S5
     - The search's ``VDSAT`` of ``2 UT (sqrt(IC + 1/4) + 1/2)`` reads 10 to 34 mV under BSIM4's
       in moderate and strong inversion, so a margin can read high.
     - medium
     - None in the screen. ``isabias check`` prints ngspice's ``VDS - VDSAT`` beside the
       prediction for every mirror and cascode device.
     - ``bin/isabias check`` on both kits.
     - Open. On the committed SKY130 sizes the least margin in ngspice is 75 mV (MNC2 at
       ``slow_cold``).
   * - S6
     - The margins were judged at ``slow_cold`` only, and a hot, fast corner takes the cascode
       gates the other way.
     - medium
     - The cascode windows and the full solve include ``fast_85c``. The check stays at
       ``typical`` and ``slow_cold``, as the issue asks.
     - tcltest ``size-16`` to ``size-20``.
     - Fixed in the search.
   * - S7
     - A 30-sample estimate of a 2.4% sigma reaches about 3.0% at its 90% upper bound, so the
       plan's margin under the 3% limit is thin.
     - low
     - None. The plan's 2.4% stays.
     - Not covered until the ``mc`` bench exists.
     - Open.
   * - S8
     - On SG13G2 the search covers the same grid and bias forms as on SKY130, and no point
       passes its screen.
     - medium
     - The nearest-miss search (``--unmet nearest``) keeps every point with the rules that it
       misses and writes the one that misses fewest. On SG13G2 its nearest points take a 1/0.5
       PMOS mirror and do not solve, so the committed SG13G2 sizes are a hand trial.
     - tcltest ``size-37`` to ``size-39``.
     - Open, under ``roadmap:sg13g2_sizing``. The windows on ``vcn`` and ``vcp`` close by 220
       to 260 mV at 1.08 V, which points at the core's form (``doc/sizing.md``).
   * - S9
     - The area estimate does not track the drawn layout: 1395 um2 estimated against 2102 um2
       drawn for the K = 16 core.
     - medium
     - None. The estimate and the drawn area of the hand-chosen and the searched SKY130 cores
       are set side by side in ``doc/sizing.md``.
     - Not covered by a test.
     - Open for the block. On the searched core the estimate was 1867 um2 against 1841 um2
       drawn, and 2113 um2 against 2007 um2 for the hand-chosen core before it. The hand sizes
       of findings B8 and B9 (a second 0.42/8 pull-up device and a 3.5/8 ``vcp`` diode) brought
       the drawn core to 2208 um2, which the estimate (1867 um2, or 1894 um2 once ``bin/isabias
       area`` lays the hand sizes over the searched ones) does not follow; the
       PMOS pair's ring and the exits to the bank brought it to 2698 um2. The drawn block is
       finding B13.
   * - S10
     - The closed forms leave out the reverse current of the loop's devices.
     - low
     - None in the screen. The full solve that confirms each point carries it.
     - Not covered by a case of its own.
     - Open in the screen.

Review of the bank and start-up changes
---------------------------------------

The two-device pull-up on ``vcn``, the ``vcp`` diode on ``vdd``, the bank's hand sizes, the
removal of MPD2 and the bench numerics were put to one reviewer who had no part in them, with
only the requirements, the plan and a description of the changes. The reviewer ran proxy decks
of the core with an ideal 21.5 kOhm resistor, guessed sizes where the description gave none, and
Gear integration, and a proxy of the bank with ideal currents. The proxy read 18.7 nA of
pull-up current at ``typical`` and 171 nA at ``fast_hot``, against 21 nA and 164 nA here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 25 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D1
     - At ``slow_cold`` the start-up can lift ``ng`` (so MS3 turns the pull-up's effect off)
       before ``vcn`` has risen far enough for the core's cascodes to conduct. With an ideal
       capacitor on ``vcn`` the proxy started 12.2 us after the ramp with 0.85 pF, 54 us with
       1 pF and not within 100 us with 2 pF. The plan's pull-up on ``vss`` failed the same way
       (96 us with 1 pF). With 4 to 16 real 12/0.5 cascode units on ``vcn`` in place of the
       capacitor, the proxy started within some 9 us of the ramp's start.
     - high
     - Proposed: an NMOS cascode on ``vcn`` in series with MS3, so that ``su`` can fall only
       once the cascodes conduct, and a ``vcn`` capacitance sweep with a margin of two.
     - ``spec:startup`` on the extracted block, whose ``vcn`` carries the bank's cascode units
       and their wiring: 10.95 us worst at ``slow_cold`` (8.96 us on the schematic).
     - Open. Not seen on the extracted block (``signoff run`` of 2026-12-26), but no
       capacitance sweep has been made, so the margin to the failure is not known.
   * - D2
     - After power-down pulses of 15 to 100 ns the proxy restarted in 4.4 to 7.7 us at
       ``slow_cold`` (0.3 us with the plan's pull-up), because the kick through MBP had charged
       ``vcn`` before the core latched. Supply dips from 1.62 V to 0 to 1.0 V for 1 to 50 us
       restarted in 1.9 to 8.0 us. All are under 20 us, and no bench held either case.
     - medium
     - A power-down of 50 ns and a dip of the supply to 0.5 V for 5 us in the block's start-up
       bench.
     - ``spec:startup`` (the ``glitch`` and ``dip`` events of the ramp copy); tcltest
       ``block-startup-13`` to ``block-startup-15``.
     - Fixed on the schematic. At ``slow_cold`` the block restarts within 5.58 us of the glitch
       and 8.04 us of the dip (sign-off run of 2026-12-25). Other dip depths and lengths are not
       run.
   * - D3
     - Without MPD1 (and with MPD2) the proxy took 51 us to restart after a 100 us power-down
       at ``slow_cold``, because ``ng`` rose during the power-down while ``vcn`` was at ``vss``,
       and MS3 held ``su`` low.
     - medium
     - MPD1 stays. An own row holds ``ng`` within 50 mV of ``vss`` 950 us into a power-down of
       a running core, so that the core leaves every power-down from one state (finding B7).
     - ``spec:core_powerdown_gate``; ``[[fault]]`` ``ng_pulldown_removed``.
     - Fixed.
   * - D4
     - Without MPD2 the proxy restarted in 3.6 to 6.0 us at ``slow_cold`` against 0.78 us with
       it after long power-downs, and gained nothing after pulses shorter than the kick. The
       reviewer would keep MPD2.
     - low
     - MPD2 is left out, because no row sees its removal (finding B7). Its cost is start-up
       time, which ``spec:startup`` holds.
     - ``spec:startup``, ``spec:core_startup``.
     - Open. The 100 us reading of finding B7 is not explained.
   * - D5
     - The source cascodes' margin at ``fast_85c`` depends on the share of ``Ic`` that MVN
       feeds to MVP: at ``Ic``/2 every device kept 66 mV or more in the proxy, and at ``Ic`` the
       source cascodes fell to 29 mV at 2.1 uA. Silicon's resistor coefficient raises ``Ic`` at
       85 C beyond the simulated figure.
     - medium
     - MVN is half the unit's width (5/1 against 10/1), so it feeds ``Ic``/2.
     - ``make margins`` at the simulated ``Ic``.
     - Fixed at the simulated current. The margin at the model card's 85 C current is not
       run (the architecture's known model gap).
   * - D6
     - The running pull-up carries 171 nA at ``fast_hot`` in the proxy against the 0.2 uA row,
       15 to 20% of margin before mismatch.
     - low
     - A mismatch run of the row.
     - ``spec:startup_pull`` at the nominal point only.
     - Open. The ``mc`` bench (``doc/mismatch.md``) measures the outputs only; no row runs the
       pull-up's current over mismatch samples yet.
   * - D7
     - No injection while running was found for supply steps between 1.62 and 1.98 V in 1 and
       100 ns at ``fast_hot``, ``typical`` and ``slow_cold`` (``su`` at 5 mV or less).
     - none
     - None.
     - ``spec:core_supply_change``, ``spec:core_startup_off``.
     - No change needed.
   * - D8
     - The replica of MS3 equals the pull-up current only at dc, reads neither ``su`` nor MS2,
       and would draw its own mismatch sample in a mismatch run. Gear integration damps real
       ringing and must stay out of start-up transients.
     - low
     - Gear stays in the dc holds of ``core_dc`` only. The ``mc`` bench must leave the
       replica's mismatch off.
     - ``spec:startup_pull``, ``spec:core_startup_off`` (``su``).
     - Open. The replica lives in ``core_op``, which runs without mismatch samples; the ``mc``
       bench holds no replica.
   * - D9
     - MFPC cascodes a device on ``vsw`` from a ``vcp`` referenced to ``vdd``, an exception to
       the bank review's rule that each cascode bias follows the rail of the devices that it
       cascodes. The two rails differ by the header's drop, some 10 mV.
     - low
     - Recorded as an exception. MFP keeps 137 mV and MFPC 600 mV at ``slow_cold``.
     - ``make margins``.
     - Accepted.
   * - D10
     - On entering power-down, ``vsw`` falls and couples ``pg`` and ``su`` to -0.2 to -0.37 V at
       ``slow_cold`` and ``pg`` to -0.14 V at ``fast_hot`` in the proxy, near forward bias of
       their n+ drain junctions.
     - low
     - None. On the extracted core, with the pulse copy of the core start-up bench entering its
       power-down, ``su`` falls to -0.345 V at ``slow_cold`` and -0.206 V at ``fast_hot`` for
       some tens of nanoseconds, and ``pg`` to no lower than -0.048 V (a copy of the bench that
       reads the least of each from 50 to 60 us, ``signoff sim``, 2026-12-25). By reasoning,
       not by a run, a junction forward-biased by 0.35 V at -40 C or 0.21 V when hot, for tens
       of nanoseconds, conducts too little to matter.
     - Not covered by a row.
     - Accepted for the core. The extracted block is not read yet.


Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the requirements and working
concrete cases through it, and a second review followed once the operating point had changed (R12 to R15).
A later reading of the plan added two cases (C1 and C2), and the first working channel was read against the plan
twice more (L1 to L6, then M1 to M6), with runs of the channel itself. Each row below gives the failing case, how serious
it is, what was changed, and the bench or run that shows it now. A row whose check is not built yet says so,
and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A reservoir refilled through the self-biased inverters recovers the window's droop with a time constant
       near 200 ns, so the clamped reset-side gate still moves by 5 to 10 mV after XP is sampled and the search
       trims to 3.3 to 3.6 V/V.
     - serious
     - The reservoir is switched to VDD and ground during AZ, so the trip points sit on a stiff supply.
       Budget: at most 0.1 mV of movement between 290 and 595 ns.
     - The gain bench prints ``trip_move_mv`` (gate P at 290 against 595 ns); the chain bench prints it for
       the lit row.
   * - R2
     - CMPCLK is high from 720 to 790 ns and CLK rises at 700 and 800 ns, so a search that samples the strobe on
       a rising edge never decides.
     - serious
     - The search samples the strobe on the falling edge at 750 ns.
     - The chain bench's ``cal_cycles`` with the row table's strobe, through the co-simulated search
       (row cal_cycles), and the logic bench, which drives the strobe with the row table's timing (row
       search_bench); the planted fault ``strobe_on_rising_edge`` is caught there.
   * - R3
     - A current-fed reservoir could not reach its level in the first calibration rows, so the first decisions
       were forced.
     - serious
     - Switched refill, two rows of phases before RST_N releases, and every bench starts from an empty
       reservoir (``uic``).
     - The startup bench's ``vres_error_mv`` (row startup).
   * - R4
     - During SSIG the coupling capacitor hangs on the clamped inverter's 1/gm, not on ground, so the column's
       slow pole was 48 ns and 1 to 1.7% of the step was left at the sample.
     - serious
     - Slowest pole budgeted with every load, follower at least 120 uS, switches at most 1.5 kOhm, TX at
       295 ns. The follower's gate-source bootstrap onto the floating diffusion was found to slow the column
       further (design notes) and is cut by a floating-diffusion capacitor.
     - The chain bench's ``settle_error_pct`` (rows settle_typ and settle).
   * - R5
     - The 9 uA sink mirrors a 1 uA reference, so the reference noise reaches the column nine times over and
       both CDS samples see it.
     - serious
     - VBN is filtered near 100 kHz, bypassed while RST_N is low.
     - The noise bench runs the column with its bias block in its ``.noise`` (row noise).
   * - R6
     - With a current-fed reservoir, the fast corner left the rising output's PMOS and cascode 0.11 to
       0.15 V at full swing.
     - serious
     - Full-VDD reservoir and VCM at mid-rail.
     - The op bench prints the trip point, the inverter current, the output reset switch at VCM, the gain at
       code 32 and the rails' margins over the outputs at the end of a full-scale window, at each corner (run
       by ``signoff sim``; no sign-off row reads it); the lin bench at the fast corner (row linearity).
   * - R7
     - Leaving out the droop and alpha put T_S near 50 ns at typical, and T_S(63) could pass 720 ns.
     - moderate
     - Window opens at 640 ns; the pulse former ends every window at WIN's fall (715 ns).
     - The startup bench's ``window_end_ns`` at code 63 with RND.
   * - R8
     - A span of 2.2 needs a step of at least 1.9% at code 0, which was also the largest step allowed.
     - moderate
     - Span at least 2.3 with a step of at most 2.4% at every corner.
     - Delay-line runs in the design notes.
   * - R9
     - With conventional OUTP/OUTN and THP/THN pairs, each pair is split by 100 mV at the decision, so a 2 mV
       common-mode difference moves the decision by 3 to 4 mV.
     - moderate
     - Pairs OUTP/THP and THN/OUTN on separate tails.
     - Comparator runs in the design notes.
   * - R10
     - The plan said the floating reservoir allows only common-mode current; it allows only differential
       current.
     - wording
     - Corrected.
     - None needed.
   * - R11
     - The lin bench runs calibration and nine rows, 1.8 times the gain bench.
     - moderate
     - Budgeted by rows: chain 11 rows, gain 10, lin 17.
     - Run times in the design notes.
   * - R12
     - A starving blend that flattens gain against VDD over-corrects the corners: T_S(63) near 130 ns at slow.
     - serious
     - The blend is chosen for the smallest corner spread, and the window is ANDed with WIN.
     - The startup bench's ``window_end_ns`` with the longest code at every corner.
   * - R13
     - The real output load (1.1 pF at wcs, comparator gates, junctions) stretches the calibrated window at
       slow to about 77 ns.
     - serious
     - Inverters sized for about 40 ns at typical on 1.15 pF; calibrated T_S budgeted to 65 ns.
     - The chain and gain benches print the calibrated ``ts_ns`` at each corner.
   * - R14
     - Equal-size pairs at 0.55 and 0.75 V differ in gm by 1.5 to 2.1, so output common mode becomes gain error
       (0.7 to 1.6%).
     - serious
     - Both comparator tails from one mirror; ORST and AZ switches complementary with dummies. The StrongARM
       of L4 replaced that comparator and keeps equal currents with a THN-biased stack in each tail.
     - The gain bench prints ``vcm_error_mv``, the output common mode at 720 ns against VCM.
   * - R15
     - At the fast corner the input NMOS sits at its knee at full swing, 0.1 to 0.25% INL.
     - moderate
     - Headroom budgeted as Vdsat + 3 U_T per side at full swing; VCM at 0.65 V.
     - The op bench's margins at the fast corner and the lin bench at the fast corner (row linearity).
   * - C1
     - The gates float from 595 ns until AZ rises, so a row whose reset level differs from the previous row's
       moves the reset-side gate, and the reset sample is taken before it is back.
     - serious
     - AZ rises at 100 ns. Simulation showed more: the auto-zero kick on the column couples into the floating
       diffusion through the follower's gate-source capacitance, so the floating-diffusion capacitor was added
       too (design notes).
     - The chain bench reads pixel A, with a different reset level, in the row before the lit row, and prints
       ``prev_row_mv``, ``dark_mv`` and ``trip_move_mv``.
   * - C2
     - Gain and linearity could be signed off on the hand-written core with no layout.
     - serious
     - The core is drawn by ``layout/fia_core.py`` and checked in ``signoff/fia_core.toml`` (DRC, LVS, extraction
       and the gain row on the extracted netlist); the readout configuration simulates the extracted core.
     - ``signoff run signoff/fia_core.toml``, and every bench of ``signoff/readout.toml``. The planted fault
       ``swapped_input_labels`` must fail LVS.
   * - L1
     - The previous row leaves a memory in the next one: the first row after calibration read 1.6 to 5.2 mV low
       at the output, and a dark row after a row far below full scale 0.6 to 1.5% of full output off.
     - serious
     - Row timing of the second revision (AZ from 785 ns, while SX still shorts the plates). Budget: 0.1% of
       full output for any previous column level. The gain and lin benches read rows that follow ordinary rows.
     - The memory bench, with its own rows in ``signoff/readout.toml`` (``memory``, ``orst_residue``).
   * - L2
     - The starving blend followed the inverters' current, not their gm, so the search ran out of code at slow
       and ended at 2.9 to 3.4 V/V at the hot low-supply crossings.
     - serious
     - The delay line times the window with a replica of a core inverter that is clamped at its trip point
       until WIN rises and then charges the timing node with its own gm. Budget: code 8 to 55 at every
       corner, crossing and at three sigma.
     - The gain bench's ``code`` at the locked corners and the crossings' ``code`` row, and the mismatch record
       (``make mismatch``, ``doc/mismatch.md``): codes 34 to 40 at slow and 42 to 47 at fast, with four of its
       40 samples stopped by the simulator (listed in ``signoff/pending``).
   * - L3
     - The noise estimate counted the FIA's flicker noise whole and split the column term wrongly.
     - moderate
     - ``measure/noise.py`` weights the slow part of the window term by the AZ's double sampling and splits
       the column term device by device.
     - ``tests/test_noise.py`` (a known spectrum, which a factor of 2 or a swapped interval fails), and the
       noise bench's printed terms.
   * - L4
     - The comparator was two-stage, not the StrongARM that the specification names, and its pairs at 0.55 and
       0.75 V turn output common mode into decision error.
     - serious
     - StrongARM with a clocked tail switch over a THN-biased stack on each pair, so both pairs carry the same
       current. The outputs' common mode at the decision was brought from 6 to 10 mV to 2 to 3 mV in the
       core, and the rest stands as a budget row in ``signoff/pending``.
     - The comparator bench (trip point, decision shift per mV of common mode, load, decision time), run at
       the crossings by ``make crossings``, and the gain bench's ``vcm_error_mv``.
   * - L5
     - The slow corner's high gain had been put down to an offset from the samplers' opening steps.
     - moderate
     - The design notes are corrected; the figure came from L1.
     - The gain bench reads its points after an ordinary row.
   * - L6
     - The noise bench tied the pixel's RST high while its comment said off.
     - minor
     - RST is off and the floating diffusion is held at the reset level by a large inductor from a replica
       pixel.
     - The noise bench itself.
   * - M1
     - Where gm is lowest the T_S needed for 4.0 V/V exceeds what the window allows, and tracking cannot
       lengthen the window.
     - serious
     - ORST at 580 to 605 ns and WIN from 610 ns give up to 105 ns; the comparator loads the outputs with less
       than 0.1 pF; shorter inverters raise gm. Budget: T_S at most 100 ns at slow and ss/1.08 V/125 C.
     - The gain bench's ``ts_ns`` at slow and at the ss_lv_hot crossing.
   * - M2
     - The memory sits on the signal side, and precharging the floating gates does not remove it.
     - serious
     - AZ rises at 785 ns with SX to 795 ns, so both coupling capacitors start a row with the same charge.
     - The memory bench prints the reset and signal sides' residues separately.
   * - M3
     - The memory fix breaks the power limit unless power is recovered.
     - serious
     - The delay line's always-on mirror and the bias block's replica legs are gone; the window's replica runs
       only around the window.
     - The chain bench's ``p_uw`` at typical (row ``power``); settle and startup are re-run after each change.
   * - M4
     - The first calibration decision follows a mode change into calibration.
     - moderate
     - The search holds CAL high while RST_N is low, so the rows before the release already sample VCAL.
     - The memory bench's row into calibration, and the logic bench, which checks CAL from the start of the row
       of every decision and during every reset (row search_bench).
   * - M5
     - The noise table budgeted below its own estimate and ignored the fast corner's smaller capacitors.
     - moderate
     - The table is budgeted at ff, 1.32 V, 125 C with bcs passives (target 140 uV); 1.6 pF coupling
       capacitors.
     - The noise row at 27 and 125 C at every corner.
   * - M6
     - An overexposed row leaves its outputs at the rails, and a short ORST did not bring them back to VCM.
     - serious
     - ORST runs 580 to 605 ns with a 32 um PMOS switch in four units, sized for the slow corner, where the
       NMOS has 0.43 V of gate drive at VCM.
     - The memory bench's ``orst_residue_mv`` (at most 0.2 mV).

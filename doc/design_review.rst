Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the requirements and working
concrete cases through it, and a second review followed once the operating point had changed (R12 to R15).
A later reading of the plan added two cases (C1 and C2). Each row below gives the failing case, how serious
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
       (row cal_cycles).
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
       code 32 and the rails' margins over the outputs at the end of a full-scale window, at each corner; the
       lin bench at the fast corner (row linearity).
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
     - Both comparator tails from one mirror; ORST and AZ switches complementary with dummies.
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
     - The core is to be drawn, checked and extracted in an analog configuration, and gain and lin run on its
       extracted netlist.
     - Not built yet. The rows gain and linearity stay pending, and the drawn core is a pending part.

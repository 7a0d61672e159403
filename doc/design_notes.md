# Design notes

Each entry is a design failure met while building the channel, with its cause and the fix. Figures come from
the runs named in each entry: schematic simulations (ngspice 45, IHP SG13G2 models) or runs with the drawn FIA
core extracted from its layout, which every bench of the readout configuration has used since the core was
drawn. Figures from the model are marked as such in the entries about it.

## Operating point of the inverter pair

Before anything else was sized, DC runs of one self-biased inverter (PMOS 6u/3u, NMOS 2u/3u, scratch decks) on
the full-VDD reservoir gave, with the output held at VCM = 0.65 V:

| Corner | Trip point | Current | gm (P + N) | Gate capacitance |
|---|---|---|---|---|
| typ, 1.2 V, 27 C | 0.512 V | 10.0 uA | 119 uS | 206 fF |
| slow, 1.08 V, -40 C | 0.461 V | 3.5 uA | 90 uS | 194 fF |
| fast, 1.32 V, 125 C | 0.587 V | 18.0 uA | 120 uS | 214 fF |

The current spans about 5:1 over the corners, but gm only 1.33:1, much less than the 2:1 expected at the outset,
because the mobility lost at 125 C cancels the larger overdrive. Two things follow. A pure replica current in
the delay line would over-correct badly, so the blend leans towards the constant share. And the slow corner's
gain at a fixed window is about 0.71 of typical once the wcs capacitors are counted, so its calibrated window is
the longest.

The gate capacitance of a 3 um inverter is about 0.2 pF, so alpha with 1.5 pF coupling capacitors measures
0.867 (noise bench, typ), below the 0.88 budgeted for it. We kept L = 3 um for the low, still thresholds and accepted the
lower alpha, which costs about 1.5% of gain (trimmed) and a little noise. The op bench now prints the trip
point and the current of the finished core at each corner (0.513, 0.461 and 0.588 V; 9.4, 4.1 and 15.0 uA).

The integrator's margins were checked on the core alone with an ideal window (scratch runs, 50 mV in). At fast,
with a 51 ns window, the outputs end at 0.776 and 0.551 V while the reservoir has drooped to 1.253 and 0.051 V,
so the rising side's PMOS keeps about 0.47 V across it and the falling side's NMOS about 0.49 V. Both overdrives
are near 0.4 V there, so the fast corner runs at the edge of the budget's Vdsat + 3 U_T (R15), which agrees with
its linearity of 0.35% (lin bench). At slow the same margins exceed 0.3 V.

The op bench holds the code at 32 with no search and reads a 50 mV column step: 3.59 V/V at typical, 3.32 at
slow and 3.14 at fast, a spread of 1.14:1 against a budget of 1.8:1 (op bench, schematic, offset included). Its
first version left the comparator out and read 14% high, because the comparator's input pairs are about a
seventh of C_L.

The mid-rail switches were checked at 0.65 V (scratch DC runs): a 2u/2u transmission gate of minimum length
passes 13 kOhm at slow, where its NMOS half is off (7.5 MOhm) and only the PMOS conducts. The output reset gates
are therefore 16u PMOS with 4u NMOS, and the op bench reads them at 0.69, 1.96 and 0.28 kOhm (typical, slow,
fast).

## Column settling held back by the follower's bootstrap

The first chain run at typical left 2 to 6% of the step unsettled. The floating diffusion was only the
follower's gate, the reset and transfer drains and a wire, so the follower's gate-source capacitance was two
thirds of it. When the column moves, the floating diffusion follows, and the follower's effective
transconductance drops to a third: the column's time constant was about 64 ns instead of 21 ns. A 41 fF MIM
capacitor on the floating diffusion cuts the bootstrap to about a fifth. The conversion gain falls accordingly,
which suits a high-dynamic-range automotive pixel.

## Gates disturbed by the previous row (review case C1)

With AZ rising at 200 ns (scratch front-end runs), a reset level 0.38 V away from the previous row's moved the
reset-side gate, and the gate was still 8.6 mV from its trip point when SRST opened at 290 ns. Part of the slowness was the bootstrap
above. Raising AZ to 100 ns and adding the floating-diffusion capacitor brought the gate movement between
290 and 595 ns to 0.04 mV at typical in the chain bench, where pixel A's reset level sits 53 mV from pixel B's
(0.17 mV at slow with 62 mV). The previous row still shows in the settling figure: with pixel A 38 mV away the
typical settling error was 0.04%, with 53 mV it is 0.14%, and at fast it is 0.45% of full output.

## VBN start-up

The VBN filter (320 kOhm, 5 pF) took 3.5 us to charge from the 1 uA reference alone, and at 7.5 us the column
current was still 6 uA instead of 9 uA (scratch transients of the bias block with the column sink). Bypassing the resistor did not help, because the empty capacitor pulled
the reference diode down and the reference current was the limit. The fix has two parts: the filter resistor
is switched out while RST_N is low, and ten copies of the reference diode, fed 20 copies of a 0.5 uA diode,
charge the capacitor in under 1 us and switch off at release. The first version of this start lost a quarter
of its current in the enable switch, which sat at the mirror's source; moved to the drain, the start level is
within 1 mV of the reference's, and VBN is within 0.15 mV of its final value by the search's end. The bias
block takes RST_N for this, a port the block was first planned without.

## Power at typical

The first complete chain run drew 66 uW at typical, against 60 uW. The column sink went from 9 to 7.5 uA
(the follower keeps about 150 uS), and the cascode bias, which had its own 1 uA through a PMOS mirror, now comes
from a diode stacked on the reference, so it draws no current of its own. The chain bench now gives 57.7 uW.

The second revision's longer AZ, and inverters shortened to 2.7 um for gm at the hot low-supply crossing, took
the figure to 65.3 uW (chain bench, typical, extracted core, with the first-cut delay line and comparator).
The delay line's always-on 4 uA mirror and the bias block's replica and constant-share legs are gone, and the
gated replica that replaced them draws 2.7 uA on average, which gave 59.0 uW. The column sink then went from
7.5 to 7.0 uA, which lowered the column's noise term slightly (73.7 to 73.4 uV at fast and 125 C, noise
bench, extracted core), and the chain bench reads 57.35 uW at typical.

## The testbench's photodiode

A photodiode modelled as a plain capacitor behind the transfer gate never empties: the transfer gate ends each
transfer in subthreshold, and the charge that is still moving after 50 ns differs from what has moved after
500 ns by a few percent of the signal. That showed up as a 2 to 6% settling error that a pinned photodiode would
not have. The testbench's model now holds the light's charge separately and drains it through the transfer gate
while TX is high, and the pixel's transfer gate has no source junction of its own, since its source is the
photodiode. A non-linear capacitor model of the photodiode was tried first, and ngspice could not start it
(timestep too small at 12 ps).

## Noise bench

The first `.noise` runs aborted because the input sources had no AC value. The noiseless inductors that hold the
window-state core at its operating point first had 1 kH, which resonated with the gate and reservoir capacitance
near 3 kHz and added a spurious peak; with 1 MH the resonance sits below the sweep's 1 kHz start.

## Starving delay line of the first cut

These runs were made on the delay line alone, with ideal bias currents standing in for VBND and VBNR (scratch
decks, not benches of the sign-off configuration).

- Switching the mirror's drain on and off at each window start kicked VBND and VBNR by about 40 mV and moved
  T_S(0) by 5 ns. The mirror now runs all the time and its current is steered into the timing node or to VDD,
  which costs about 4 uA of steady current.
- Bit capacitors drawn as single rectangles weighed too much at small codes, because the kit's model adds
  40 aF per um of edge (0.31 LSB of DNL at 31 to 32). Every bit is now built from unit capacitors of 4.7 fF.
- Pull-ups on the off bits switched at the window's start and put about 3 fC on the timing node (a bow of
  0.22 LSB). The off bits' bottom plates are now tied to the timing node by a static PMOS.
- A minimum-length steering switch left the mirror's drain far above the bias diode's, so the current was 9%
  high at typical and 15% at fast. The steering switches are now 0.15/2 um.
- The trip latch now resets the timing node at once, which stopped a -15 mV kick on VBNR at fast.

With the finished cell: T_S(63)/T_S(0) is 2.41 at every corner, the largest step is 2.26% (code 0 to 1, slow),
RND adds half a step within 0.01 LSB, and the S/SB skew is under 0.12 ns.

## Settling at fast and the signal sampler's opening

With the new timing the chain bench's settling figure at fast was 0.76% of full output (schematic). The lit
row's and the stretched row's column swings agreed to 0.1 mV, but the gate difference at the window's start
was 1.1% lower in the lit row, and the gap was already there at 596 ns. SSIG opened at 590 ns, only 5 ns
before AZ released the gates, so the signal-side gate had not recovered from the sampler's opening kick when
it was let go; in the stretched row the same interval is 50 ns. SSIG now ends at 580 ns, and the figure at
fast is 0.27% (chain bench, schematic). The first cut's notes had seen this as an offset from the signal
sample, and took the slow corner's high gain figure (4.15 V/V) for it, which was wrong: the gain bench's 10 mV
point sat in the first row after calibration (review case L5), and the later rows' intercept is only about
1 mV.

## Memory of an overexposed row

After a row whose pixel pulled the column to 0 V, the next row read 0.68% of full output off at slow (memory
bench, schematic), against a budget of 0.1%. Both gates carried residues at their samples (0.34 and 0.57 mV),
and two things kept them from cancelling as the plan intends.

- Ending SSIG at 580 ns had left the signal sample 280 ns of clamp against the reset sample's 290 ns, which
  alone leaves about 0.2 mV between the two residues. SRST now ends at 280 ns, so both samples are equal.
- The clamp's time constant with the column in the loop is about 50 ns at slow with 2.0 pF coupling
  capacitors, which had been chosen for noise. Doubling the auto-zero switches changed nothing (0.31% both
  ways), while 1.5 pF gave 0.035% and 1.6 pF 0.040% (memory bench, slow, schematic).

The coupling capacitors are 1.6 pF, where noise at fast and 125 C reads 140.2 uV (noise bench, schematic)
against the plan's target of 140 uV and the limit of 150 uV.

The output reset was the other half of this entry. With a single-finger 16 um PMOS it left the outputs of an
overexposed row 0.66 mV apart when it opened at slow; in fingers it leaves them within 0.003 mV.

Each output on its own was further off. Once the memory bench ran through at slow, orst_residue read 0.82 mV
against 0.2 mV (memory bench, slow, extracted core). The waveforms of a scratch run to 5.42 us showed why. The
reset's dump pulled VCM, behind the bench's 1 kOhm, 107 mV low at its start, VCM was still 5 mV low when AZ
fell at 595 ns and 0.96 mV low at 604.5 ns, and the outputs followed it with a time constant near 5.5 ns,
because at ss, 1.08 V and -40 C the reset NMOS has 0.43 V of gate drive at VCM and the 16 um PMOS carried the
reset alone. In copies of the extracted netlist, twice the reset PMOS and its dummies left 0.156 mV and four
times 0.062 mV, while a 2.4 pF MIM capacitor on VCM at the column made it worse (1.1 mV). The reset PMOS is
now 32 um in four 8 um units and its dummy 16 um, drawn as units of the same count at twice the width, so the
extracted netlist has no more devices. Run full1 reads 0.155 mV at slow, 0.028 mV at typical and 0.011 mV at
fast. The extra load on the outputs lengthened the calibrated window by about 2.5% (52.1, 75.3 and 48.7 ns at
typical, slow and fast, gain bench), and at ss, 1.08 V, 125 C to 101.05 ns, over the budget of 100 ns
(crossings).

## Output common mode at the decision

The first cut's outputs sat 6 to 10 mV above VCM when the comparator decided. A scratch copy of the op bench
that saves every core node (the cm bench: code 32, a 50 mV row, typical unless named) split that into causes,
each of which was fixed where it arises.

- The refill switches were a 20 um PMOS and a 10 um NMOS. Their channel charges at the release did not cancel
  and kicked the floating reservoir's common mode up by 44 mV, and the gates followed by 60 to 100 mV. Both
  switches are 20 um now.
- After the release each inverter's drains ran to the rails within 15 ns and dumped their charge onto the
  outputs when the cascodes opened (+5 mV). The drains are now precharged to VCM just before the window. A
  first version held them at VCM from the release until the window, which made the inverters draw current
  from the floating reservoir for the whole gap. In the chain bench's stretched row that gap is 150 ns, so
  its reservoir drooped further and its gain fell, and the settling figure at fast read 16% (schematic). A
  precharge gated by WIN and not S never formed, because the delay line's path from WIN to S is as fast as
  one gate. The core now drives its cascodes from S through two slow stages and precharges the drains from S
  until two more stages later.
- The PMOS gate area is three times the NMOS's, so the floating gates followed rt more than rb, and the
  droop in the window dragged the whole floating set down. Its parasitics then pushed common-mode charge
  into the outputs (+2.7 mV at zero signal). A 53 fF MIM from each gate to rb evens the pull, and the
  inverters' PMOS bodies moved from rt to VDD, so both devices see a like body effect.
- Half-size dummies on the outputs take back the cascodes' channel charge at the window's close.

With these the schematic read +0.04, +0.44 and -1.50 mV (typical, slow, fast). The extracted core then read
+6.4, +5.8 and +8.0 mV, and two more causes showed only there.

- During the precharge the transmission gates' drop left the drains at VCM plus or minus 44 mV, while in the
  window the cascodes' drop leaves them at the output plus or minus 10 mV. Through the inverters' output
  resistance the reservoir settled its common mode for the one and then moved for the other, through the
  outputs. Each drain is now precharged through a copy of its own cascode, and the precharge overlaps the
  cascodes' opening by about 2 ns, so the opening's own kick settles through VCM.
- The drawn lanes of rtr and rbr, the reservoir side of the refill resistors, ran beside sl and orbi (16.5 and
  16.4 fF). Every window opening and every ORST release kicked the reservoir by about 30 mV. The lanes now lie
  beside their own rails, and the reservoir's coupling to any switching net is below 7 fF.

The extracted core now reads -2.65, -2.84 and -1.78 mV (cm bench, typical, slow, fast), against the budget of
2 mV. What is left is several steps under a millivolt each: the ORST release, the start of the precharge and
the close of the window. It stands in signoff/pending as a budget row.

## The kit's low-voltage PMOS model at large finger widths

Doubling the output reset switch to a single 32 um PMOS finger made it almost open at slow: the op bench read
49 kOhm instead of 1.96 kOhm. An operating-point sweep of one finger (scratch deck, typical, Vgs 1 V) showed
that the lv PMOS model stops scaling above about 15 um per finger: 1.72 mA at 15 um, 1.79 mA at 19 um and
1.60 mA at 30 um, while the lv NMOS and both hv devices scale linearly to 30 um. In weak inversion at slow a
32 um finger carried 50 nA where 16 um carried 4.6 uA. The first cut's 20 um refill PMOS was already affected.
Every lv PMOS wider than 10 um is now drawn in fingers (ng), and the output reset is back at its first-cut
width.

## Noise estimate

Weighted by the auto-zero's double sampling, the core's flicker noise fell from 25 to 12 uV at typical, 27 C,
as the plan expected. At 125 C, however, the window term read 123 uV at typical. The per-device spectra showed
why: junction and gate-current shot noise on the floating gates and rails, which the bench's 1 MH holding
inductors let grow without bound at low frequency (1.96e-10 A/rtHz at 1 kHz). In the circuit those nodes are
reset at every release, so that noise counts only from the release on. The post script now weights it with the
flicker part, and the window term at 125 C reads 80 uV at typical. The estimate is split as the plan's table
is: the clamped inverters sampled by SRST and SSIG, the column with its follower, sink and bias, the window,
and the kT/C terms.

## Window that tracks gm

The first cut's starving current blended a constant share with a copy of a replica inverter's current. The
core's current spans about 5:1 over the corners while its gm spans 1.3:1, and about 2:1 with the crossings,
so no blend tracked the gain (design review L2). The delay line now times the window with a replica
integrator: one unit of a core inverter, at the core's own W and L, clamped at its trip point, whose gate
steps down by about 2% of VDD when WIN rises. Its output current charges the timing node and the code's
capacitors until a detector trips, so T_S follows C/gm of the replica and the gain rests on capacitor
ratios and on matching. The replica and the detector's first stage are powered from the start of SSIG until
the window trips. What went wrong on the way:

- ORST alone leaves 15 ns before AZ falls, and the replica's clamp needs 15 to 70 ns, so the power gate is
  set by SSIG through one hv NMOS.
- At ss, 1.08 V, 125 C the search first ended at code 48 while every other corner ended near 37. The
  waveforms showed the old two-stage comparator's output rising at 755.9 ns, after the search's strobe at
  750 ns, so a decision above 4.0 V/V was read as below. With the strobe 20 ns later the same circuit
  calibrated to code 37. The StrongARM decides in under 12 ns at that crossing.
- Released with AZ, the replica integrated its own release step for the 15 ns before the window, and for
  150 ns in the chain bench's stretched row, whose window came out 0.7% shorter (settling figure 0.68% at
  typical, chain bench, extracted core). The replica's clamp now opens with WIN, and the figure is 0.28% (2 ns print step).
- At slow the 0.15 um clamp switches were almost off at mid-rail, so XCG had not settled when the window
  opened and the replica's gate sat up to 1.6 mV from its output, differently in every row. The window at a
  given code then depended on the codes of the rows before (70.95 ns for code 40 right after code 48, 77.3
  ns for code 40 later), and the gain bench read 4.15 to 4.21 V/V at slow. The clamp switches are 1 um now, and the gain bench reads
3.998 V/V at slow with code 37 (extracted core, 2 ns print step).
- The largest step was 2.50% with XCFIX at 7.5 um; at 7.9 um it is 2.37% and T_S(63)/T_S(0) is 2.47
  (span bench, typical, schematic delay line). RND adds 0.52 of a step.

The delay line draws 2.68 uA on average at typical (span bench), against the plan's 0.8 uA: the replica
needs about 2.8 uA and the detector's first stage about 2.4 uA while they run, from 300 ns to the trip.

The sign-off run on a fresh clone then read 0.517% for settling at fast (chain bench, extracted core), against
0.5%. A copy with the column sink back at 7.5 uA read 0.509%, so the sink is not the cause. The detector's
input was released by AZ, 15 ns before the window and 150 ns before it in the stretched row, and at 125 C its
leakage moved the detection level in that time. The detector's clamp, offset step and second-stage enable now
follow WIN, like the replica's clamp, and the delay line has no AZ input. In the sign-off run of this revision
(run full1 under Run times, extracted core) the chain bench reads 0.276% at typical, 0.243% at slow and 0.115%
at fast, and 57.35 uW at typical.

A first copy with that change drew 56.5 against 35.8 uA from VDD at fast and read 0.466% at typical. In a
scratch run with a 0 V source in the delay line's supply, the copy drew 25.6 uA against 5.1 uA in the same row
(chain deck to 3.2 us, fast, extracted core), in bursts of up to 190 uA in the 84 ns of AZ's low phase outside
the window. The cause was a name. The clamp chain's second inverter drove a node called az, and SPICE names
ignore case, so that node was the AZ port. In the copy it drove AZ high whenever WIN was low, against the AZ
phase through its 1 kOhm, so AZ sat between the rails in those 84 ns of every row, in the core as well. In the
committed cell the same node had made the AZ port the input and the output of two inverters in a row, a latch
that the phase had to flip at every edge. The memory bench at slow had stopped there with a time step too
small (3.186 us, an AZ edge), and with the name gone it runs through (memory bench, slow, extracted core).
Whether the same latch held up the chain bench at typical that did not finish in 45 minutes is not isolated.
That bench has finished in every run since (458 s in run full1). No other cell has an inner node that matches
a port's name apart from case (a scan of cells/ for the ports of each subcircuit).

## Comparator

The comparator is now a StrongARM: both input pairs (OUTP against THP, THN against OUTN) share the
integration nodes dx and dy, the cross-coupled NMOS and PMOS pairs sit on them, and each pair has its own
clocked tail. The first cut had become two-stage because a StrongARM on microampere tails from one mirror
could not regenerate at slow. Three things were met on the way.

- With plain tail switches pair A, whose gates sit 0.2 V above pair B's, carries several times pair B's
  current, and output common mode turns into decision error at about half its size. Each tail is a clocked
  switch over a stack of four 8u/0.5u devices with their gates on THN, so both pairs carry the same current.
  The decision moves by 0.01 to 0.17 mV per mV of common mode over the locked corners and the crossings
  (comparator bench, schematic; largest at the hot, low-supply crossings).
- When the tails turn on they pull the pairs' channel charge from all four gates, about 25 mV. OUTP and OUTN
  sit on the ADC's 1 pF, while THP and THN came through 1 kOhm, so the trip point moved by 1 to 5 mV with the
  corner. THP and THN are now held on 1 pF copies of the ADC capacitor while the clock is low, so both gates
  of each pair see the same kick.
- With the SR latch on the latch nodes directly, its state loaded them unequally and the decisions showed
  hysteresis near 0.5 mV. Inverters now buffer the latch nodes.

The offset sigma is 1.48 mV over 20 mismatch samples at typical (scratch offset bench, schematic), against
the plan's 0.8 mV. The kit's mismatch model gives about 3.9 mV um per device, so the four input devices
alone give 7.8/sqrt(WL) mV, and the load budget of 0.1 pF caps each device near 60 um2 (the idle gate
capacitance is about 1.1 fF per um2 with overlap), which puts the floor near 1 mV. Tripling the latch area
took the figure from 1.60 to 1.48 mV. It stands in the pending list as a budget row. The load on each
output is 92 to 100 fF over the corners.

The comparator bench's decision-time run at first failed at slow, where the transmission gates that set the
outputs between its two decisions were too weak at mid-rail to undo the first decision's pull on OUTP and
OUTN. The bench sets them through 1 kOhm switches now, and the decision takes 9.7 ns at slow.

The first cut's comparator, before the StrongARM, met these (scratch decks): a StrongARM whose latch NMOS sat
on two microampere tails could not regenerate at slow, so it was built two-stage; a switch in series with the
tail mirror dumped charge into the mirror's gate; mirror devices of different widths showed the narrow-width
effect. Its four 26/5.5 um input devices loaded each output with about 0.175 pF.

## Time step and the window's end

A gain run at typical took 334 s with a 0.5 ns print step, which also caps the time step, and 274 s with
2 ns. With every bench printing at 2 ns, the window's end was found only to the
nearest accepted time point. During the window the timing node ramps smoothly, the solver took 2 ns steps,
and the detector's second stage switched inside one of them without raising the local truncation error,
because its nodes hold a few femtocoulombs against the default charge tolerance of 10 fC. The window at a
fixed code then came out 39.74 to 40.75 ns from row to row at fast (memory bench, raw waveforms), with every
node of the delay line equal to 10 uV at the window's start, and the memory figures read up to 2.1% of full
output. The same steps also stopped some runs with a time step too small, named at vcm or ibias but caused by
the detector's stage switching in the middle of a 2 ns step. With the charge tolerance at 1e-16 C the window
at fixed code agreed within 4 ps in every row, and the memory figures fell to 0.04 to 0.24%, but a gain run
took 823 s instead of 274 s. The benches print at 0.5 ns again, as before. There a gain run at typical finds
the window within 8 ps of the tight-tolerance run (50.799 against 50.807 ns, gain bench, extracted core) in
502 s, with four runs sharing the machine.

Two settings then bought most of that time back. The search's XSPICE bridges make ngspice cut its truncation
tolerance trtol from 7 to 1 for the whole circuit, so the gain, chain and lin benches ran seven times tighter
than the memory and startup benches, which have no search. Device evaluation is most of a run (455 of 521 s
loading the matrix, 122,178 Newton iterations for 35,242 accepted time points, gain run at typical), so the
time goes with the number of time points. With `set xtrtol=7` the same gain run took 344 s and read 4.0012
against 4.0031 V/V with the window 50.780 against 50.798 ns; with a 1 ns print step as well, 284 s, 4.0017
V/V and 50.765 ns (scratch copies of the gain deck before this revision's delay line, extracted core, several
runs sharing the machine; tight-tolerance run 50.807 ns). The memory bench at fast, whose rows all use one
code, gave the window in every row: 41.970 to 41.984 ns at 0.5 ns, 41.947 to 41.968 ns at 1 ns and 39.61 to
40.96 ns at 2 ns, with the memory figure at 0.247, 0.250 and 0.782% (this revision's delay line, extracted
core).

With trtol at 7 and 1 ns, three of about 60 runs then stopped with a time step too small as a window closed:
the lin bench at fast, at 13.459 us with no node named, so the step was cut by the truncation error and not by
Newton failing, and the gain bench at two crossings (ff, 1.32 V, -40 C with no node named, and tt with wcs
passives at ssig). In the last accepted points the detector's later stages, the trip latch, the power gate and
S all switch, and en_b dips 0.12 V below ground. The stops went away with changes of the step sequence. The
lin run ran through at 0.5 ns and with trtol at 1, both crossings at 0.5 ns, with trtol at 3 and with trtol at
1, and the first one also with a shorter print range. Forty Newton iterations per point (itl4) stopped the lin
run at the same time. A shunt of 1 TOhm from every node to ground (rshunt) let the lin deck run through too, but in
the next sign-off run it moved the chain bench's settling figure at fast from 0.115% to 1.063% (the stretched
row's output 2.1 mV higher) and stopped two mismatch samples of the gain bench and a planted-fault run of the
startup bench with a time step too small at vcm, so it came out again; why it moved the stretched row is not
isolated. The two crossings took 411 and 384 s with trtol at 3 and 456 and 432 s with trtol at 1 (1 ns, same
machine load). A sign-off run with trtol at 3 then stopped three of the 20 mismatch samples of the gain bench
the same way, as a window closed, with Newton failing at ssig in two and at vcm in one. With trtol at 7 and 1
ns the fresh-clone CI of commit 0bec7a2 ran through, but a first mismatch record stopped two of its first
eight samples at slow at 3.095 us. A run of one of them to that time showed where: the last accepted step was
a whole 1 ns long and ended with the detector's third stage half way through its fall (d3 from 1.046 to 0.762
V, d2 at mid-rail), and from that point no step, however short, converged. The first stage ramps slowly, so
the truncation error sees nothing coming until the later stages switch inside one step. With the gain bench at
0.5 ns, one of the first eight samples at slow stopped the same way (6.286 us, d3 falling through mid-rail
over three 0.5 ns steps, Newton failing at vcm), so the shorter step does not remove the stop, and why no
short step converges from there is not found. The gain and chain benches print at 1 ns with trtol at 7, as in
the CI run, and the lin bench at 0.5 ns, where its run at fast ran through. The memory and startup benches
print at 1 ns and have not stopped in any run so far, which is no proof that they cannot. The mismatch record
lists the samples that stopped.

## Planted faults and the drawn core

Once the readout configuration simulated the extracted core, the two planted faults in cells/fia_core.sp no
longer reached any bench, because the benches see the layout and not the netlist. Both patches no longer
applied either. Each now comes with `make layout` as its build, since the layout script takes every size from
the netlist. The coupling capacitor with its length typed 3.26 um then showed a fault in the script itself:
it placed and labelled both coupling capacitors by their width only, so a capacitor that is not square lost
its top-plate strap and its XP label, LVS failed, the extractor fell back to positional net names, and the
noise bench stopped at the missing node instead of reporting the fault. The script now places and labels each
coupling capacitor by its own length. With the fault, the noise bench reads 341 uV at fast and 125 C
(extracted core), against 139.6 uV without it.

## Search logic

- `ngspice vlnggen` takes Verilator's options as its own unless they follow `--`, names its output after the
  first `.v` file, and exits 0 when Verilator fails. The make rule copies the wrapper to a `.v` name and checks
  that the library appeared.
- Across two `tran` runs in one session, the co-simulation shim kept its record of the outputs while d_cosim
  restarted them at 0, so an output that was 1 at the first evaluation stayed low. The wrapper passes cal
  inverted and the testbench include inverts it back.
- A missing library does not stop ngspice (it warns and the outputs sit at 0), so every bench that uses the
  search measures DONE rising, which voids the run when the search never ran.

## Run times

One thread per run, with the readout and drawn-core configurations side by side on 8 cores. In the sign-off
run of this revision on the working tree (run full1, with a 1 ns print step and trtol at 7 in every long
bench), a gain run took 250 to 410 s, a chain run about 450 s, a lin run about 325 s and a startup run about
165 s at 0.5 ns. The readout configuration's runs added up to 10,302 s, its spec check took 1360 s and its
planted faults 166 s, and both configurations 1528 s. Since then the lin bench prints at 0.5 ns and the
startup bench at 1 ns (87 s). The fresh-clone CI of commit 0bec7a2 then took 22 minutes, with 1237 s for the
readout configuration's spec check, 81 s for its planted faults and 340 s for the drawn core's, and its figures
equal run full1's except the lin bench's. The same CI on a fresh clone of commit 74b1247, which changed only
records, took 27.6 minutes with the same figures (readout spec check 1530 s), so the time varies by a few
minutes from run to run on this machine. With trtol at 1 and 0.5 ns a gain run had taken 9 to 12 minutes,
and the fresh-clone CI of the previous revision 2656 s.

The model, the search's benches and the flow took the fresh-clone CI of commit 53031fe to 57.5 minutes: 2063 s
for the readout configuration's spec check and 1307 s for its planted faults, with 290 minutes of CPU in all.
In the spec check the 23 gain runs took 276 to 429 s each (about half of the check's CPU), a model run 708 to
752 s, a lin run about 600 s and the flow 135 s. The planted comparator fault ran the model's bench at all three
corners, two at a time, after every other check had ended. Since then the model's bench runs its calibration
on transistors and its Monte Carlo beside its other block runs, and the comparator fault is tried on a row of
its own at typical alone (`model_agreement_typ`), so the faults take one model run. The spec check is bound by
its CPU (about 31 minutes of its runs on 8 cores), so CI stays above the 30 minutes it aims at. The
fresh-clone CI of commit 98f0585, with those two changes, took 40.8 minutes (spec check 2032 s, planted faults
338 s) and failed on two things described under Runs that did not finish.

## Crossed corners

Each block's shortest bench and the gain bench ran at the five crossings of the specification's ranges
(`make crossings`, extracted core), once for the previous revision and again for this one. Start-up held
everywhere (0 mV), the noise read at most 138.6 uV (ff, 1.08 V, 125 C), and the comparator met its four rows
at all five crossings (trip point 0.023 to 0.070 mV, 0.008 to 0.166 mV per mV of common mode, 93 to 99.7 fF,
4.3 to 9.6 ns). The gain bench read 4.006, 4.030 and 4.009 V/V at ff/1.08 V/125 C, ss/1.08 V/125 C and tt with
bcs passives (codes 45, 41 and 42). It stopped with a time step too small at the other two (see Time step and
the window's end), where copies of the same decks with the step sequence changed read 3.986 to 3.988 V/V with
code 42 (ff, 1.32 V, -40 C) and 3.995 to 3.997 V/V with code 40 (tt with wcs passives).

Two rows are missed at ss, 1.08 V, 125 C. The calibrated window is 101.05 ns against the budget of 100 ns,
because the larger output reset added load, and it closes at 712.2 ns, inside WIN. The longest code's window
(63 with RND) runs into WIN's fall (716.1 ns in the startup bench), because the tracking delay line stretches
every code there. Both stand in the pending list.

## Runs that did not finish

The first sign-off run of the previous revision on a fresh clone failed on time-outs, with other runs sharing
the machine for its second half. The chain bench at typical did not finish in 45 minutes, and the memory bench
at slow stopped at 3.186 us, an AZ edge, with a time step too small. The memory bench's stop came from the
latch on AZ in the delay line (see Window that tracks gm), and that bench runs through since the latch is
gone. The chain bench at typical has finished in every run since (458 s in run full1). Whether the latch had
held it up is not isolated. The lin bench's stop at fast with a 1 ns print step is described under Time step
and the window's end.

The fresh-clone CI of commit 98f0585 failed twice over. The three lin runs started 20 minutes into the spec
check, beside the model's runs, which now keep three ngspice processes each, and none had finished when the
bench's 12-minute time-out stopped it (they had taken 587 to 638 s in the CI of commit 53031fe). The lin bench
now has 20 minutes. The planted fault `coupling_cap_decimal` failed in its build: the kit's PCell library
writes a preprocessed module to the temporary folder under a fixed name and deletes it after loading, and
the two faults that rebuild the layout ran KLayout at the same moment in their own copies. The layout rule
now gives each clone a temporary folder of its own under `build/`.

## The model's block runs

The model (`model/`, bench `model`) takes its parameters from block runs at the corner and compares its
calibration with the gain bench's, run inside the same bench. Its first cuts met these faults.

- The delay line's deck ran 255 s at typical with a 0.1 ns print step, because ngspice caps the time step at
  the print step. At 0.5 ns it runs in 77 s and the windows moved by at most 0.02 ns.
- The noise bench's deck never runs at -40 C in the sign-off, only at 27 and 125 C. At the slow corner its
  operating point failed with the 10 TOhm shunt and ngspice's transient operating point had not ended after
  ten minutes. The model's copy of the deck uses 1 TOhm, which at typical moved the capacitances by under
  1e-4 and the total noise by 0.02% (scratch runs).
- The mismatch deck met the same failure at slow in a quieter form: the transient operating point finished,
  but with a core switched off in two of twelve samples (alpha times gm near 1e-7 S against 4e-5 S), which
  read as a gm sigma of 38% and a fixed-pattern gain of 88%. The deck now has the 1 TOhm shunt, with which
  both samples read normally, and the model refuses a sample that lies more than a factor of 2 from the others.
- The delay line's windows are not exactly additive in the bits: code 63 reads 0.42 ns (typical), 0.90 ns
  (slow) and 0.26 ns (fast) shorter than the sum of its bits' windows. The model keeps the bits additive and
  prints the difference as `window_full_scale_error_ns`. At the calibrated code it is worth a few tenths of a
  percent of gain.
- The window sweep uses a source for S with 1 ns edges and a 30 fF load estimate on the delay line's S. The
  start delay t_ov that the model fits (3.3 to 3.9 ns) takes up the difference between that source and the
  delay line's own edges together with the core's precharge overlap.

## Search bench and reset test

The search bench (`benches/logic/search_tb.sv`, Icarus) checks every step against a reference search, and
the planted fault `strobe_on_rising_edge` is caught with 135 failures. Of the mutants tried in scratch runs, a
level-sensitive strobe and a settle count of 2 pass, because there is only one falling edge inside the strobe
and the two-row reset rule already keeps the stale window out. Removing the settle counter, inverting CMP,
five decisions, a reset code of 0, RND stuck at 0, CAL low during reset and no DONE gate are caught. The
reset test misses an `edges` counter without a reset, because Icarus treats an unknown `if` as false and the
outputs stay known, and the search bench catches that one.

The search's header had said that the first decision always follows a whole row with CAL high. A short reset
after DONE, asserted after a row start and released within the first 100 ns, breaks that (41 of 59 columns
in a scratch run with 40 ns resets), because the seven settle edges then end before the row's strobe. The
architecture asks for a reset of two rows during normal rows, so the header now says so and the bench keeps
to it.

Icarus 13 returns 1 from `$isunknown` of a concatenation even when every bit is known, so both benches test
each output on its own.

## The search through the OpenROAD flow

`flow/run_flow.py` runs the kit's stock flow for ihp-sg13g2 with the slow and fast Liberty, then times the
routed search once per corner with that corner's Liberty alone and the 5% derates of the SDC. The port budgets
in `flow/constraint.sdc` come from the row table: the strobe arrives 40 to 70 ns after a falling CLK edge,
CMP 70 to 90 ns after it (the comparator decided in under 12 ns at ss, 1.08 V, 125 C), and the code must settle
30 ns after its deciding edge. RST_N is released with a rising CLK edge, so it is asynchronous to the settle
counter; it has a 10 ns maximum delay and no hold check. Whether the counter sees that first edge only decides
whether the first strobe is taken. The clock tree builder adds three unloaded inverters, which break the
Liberty's 1 fF minimum capacitance; no figure counts them.

# Design notes

Each entry is a design failure met while building the channel, with its cause and the fix. Figures come from
schematic simulations (ngspice 45, IHP SG13G2 models) named in each entry. Nothing here is from an extracted
layout or from the model, neither of which exists yet.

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

## Starving blend and the slow corner

With an even blend (two fingers from VBND, two from VBNR), the search settled on codes 37 (slow), 41
(typical) and 62 (fast) in the gain bench, so the fast corner had almost no code left for mismatch. The replica
current spans 0.55 to 1.6 uA here, while gm barely moves, so the replica share over-corrects, as the operating
point table predicted. Three fingers from VBND and one from VBNR gave codes 46, 39 and 52. With the finished
comparator, whose input pairs add about 0.175 pF to C_L, the codes became 63, 41 and 54 (chain bench).

At the slow corner the search now runs out of code: at 63 the window is clipped to 75 ns by WIN and the gain
on VCAL is still below 4.0 V/V (chain and gain benches, slow). The inverters' gm there is 0.76 of typical, the
wcs capacitors add 10% to C_L and the comparator another 14%. More gm at slow costs inverter current, which the
power limit (57.7 uW at typical now) leaves little room for. This stays open.

## Offset from the signal sample

The gain bench's slope between 10 and 40 mV exceeds the calibrated 4.0 by 1.7% at typical and 5% at slow,
because the output has an offset (about -3 mV at typical and -8 mV at slow) that the calibration on the 50 mV
VCAL step takes for gain. A run with a 0 mV step at slow traced it to the samplers' opening steps. SRST opens
305 ns before AZ releases the gates, so the clamp absorbs its step completely and the step ends up stored on
XP. SSIG opens only 5 ns before AZ releases, so most of its step is still on the gate when the gate is
released, and the two samples differ by 1.2 mV. Slower switch edges made it worse (24 mV at the output),
because the NMOS and PMOS halves then turn off at different moments. This stays open; the candidates are an
equal history for both samples (a matching step on XP at 590 ns) or much smaller samplers.

## Delay line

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

## Comparator

These runs were made on the comparator alone (scratch decks).

- A StrongARM whose latch NMOS sit on the two separate input pairs could not regenerate with microampere
  tails: pair A's source sits near 0.5 V, so the latch's sources cannot fall far enough, and at slow it did not
  decide at all. The comparator is therefore two-stage: the pairs integrate onto dx and dy, and a separate
  PMOS-input latch decides. This departs from the StrongARM that the specification names, and stands in the
  pending list.
- A switch in series with the tail mirror dumped charge into the mirror's gate (tails 2.3 times high and 5%
  apart). The tails now run all through calibration and are steered to VDD between decisions.
- The tails differed by 4% because their drains sit 0.18 V apart, which let the common-mode kick into the
  decision; tail B is 4% wider.
- Mirror devices of different widths showed the narrow-width effect (a ratio 2 times off); every mirror device
  is now made of 2 um fingers.
- The offset sigma is 0.64 to 0.66 mV in Monte Carlo runs with the kit's mismatch models (20 to 40 runs per
  corner). The four 26/5.5 um input devices load OUTP and OUTN with about 0.175 pF, against a budget of 0.1 pF,
  which a 0.8 mV offset does not allow.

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

One thread per run, timed here while other runs shared the machine: the chain bench took 3.2 minutes (11
rows), the startup bench 24 seconds and the noise bench 11 seconds for both temperatures. The gain bench's 21
runs (nominal and 20 mismatch samples) took 7.7 minutes on 8 cores. The whole sign-off run, with both planted
faults, took 11 to 12 minutes in the fresh-clone CI runs on 8 cores.

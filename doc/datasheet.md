# bedrock-column-readout

bedrock-column-readout reads one pixel column of an automotive high-frame-rate CMOS image sensor on IHP
SG13G2 and leaves the amplified CDS difference on the 1 pF-per-side differential sampling capacitors of a
column ADC, once per 800 ns row. A 4T pixel drives the column line. Two coupling capacitors sample the
column's reset and signal levels, and a floating inverter amplifier (FIA) integrates the difference onto the
ADC's capacitors for a window T_S, so the gain is α·gm·T_S/C_L. A current-starved delay line, timed by a replica
of one FIA inverter unit, cuts the window from the row's window edge, and at power-up a successive-approximation
search over its 6-bit code trims the gain to 4.0 V/V against a StrongARM comparator.

## Block diagram

```
            VDDH domain (3.0-3.6 V)                     |  VDD domain (1.08-1.32 V)
 PD model -> pixel_4t -> COL -+-> cds_input --XP/XN------+-> fia_core --OUTP/OUTN--> 2 x 1 pF (ADC)
                col_load <----+     ^   ^                |      ^  ^                   |
                          VCAL -----'   CAL (shifted)    |   S   AZ ORST VCM            +--> comparator <-- THP/THN
 IBIAS -> bias -> VBN VBNC (hv)                          |   delay_line <-- WIN SSIG      |     CMP
                                                         |        ^ CODE[5:0], RND        v
                                                         |        '------ cal_search (SV) <-- CLK RST_N CMPCLK
```

| Block | Devices | Function |
|---|---|---|
| pixel_4t | sg13_hv | transfer gate, floating diffusion, reset, source follower, row select |
| col_load | sg13_hv | cascoded column current sink |
| bias | sg13_hv, sg13_lv | sink bias from IBIAS, with a fast start switched by RST_N |
| cds_input | sg13_hv, sg13_lv | reset and signal sample switches, calibration select, left-plate short |
| fia_core | sg13_lv, cap_cmim, rsil | coupling capacitors, inverters, window cascodes, auto-zero, floating reservoir and its refill, output reset (drawn) |
| delay_line | sg13_lv, cap_cmim | replica integrator, 6-bit binary capacitors and RND's half unit, detector, power gate |
| comparator | sg13_lv, cap_cmim | StrongARM with two input pairs (OUTP against THP, THN against OUTN), clocked only while CAL |
| cal_search | SystemVerilog | start-up search |

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| PD | VDDH | analog | photodiode node of the pixel under test (a testbench model) |
| RST, TX, SEL | VDDH | in | pixel reset, transfer and row select |
| SRST, SSIG, SX | VDDH | in | reset sample, signal sample, left-plate short |
| AZ, ORST, WIN, CMPCLK | VDD | in | auto-zero, output reset, window, comparator clock |
| CLK, RST_N | VDD | in | 10 MHz clock and reset of the search; RST_N also switches the bias block's fast start |
| VCAL | VDDH | analog in | calibration input, sampled in place of the column while CAL is high |
| VCM, THP, THN | VDD | analog in | output common mode and the comparator's thresholds |
| IBIAS | VDDH | current in | reference current |
| CAL, CODE0..CODE5, RND, DONE | VDD | out | from the search: calibration select, window code, half-step rounding, search done |
| CMP | VDD | out | comparator decision, to the search |
| OUTP, OUTN | VDD | analog out | to the ADC's sampling capacitors |
| COLT | VDDH | analog | far end of the column line, where the column's other pixels attach |
| VDD, VDDH, VSS | | supply | core supply, pixel and column supply, ground |

## Operating conditions

| Parameter | Value |
|---|---|
| VDD | 1.08 to 1.32 V (1.2 V typical) |
| VDDH | 3.0 to 3.6 V (3.3 V typical) |
| Temperature | -40 to 125 C |
| Process corners held by sign-off | typical (tt, 1.2 V, 3.3 V, 27 C), slow (ss, 1.08 V, 3.0 V, -40 C, wcs passives), fast (ff, 1.32 V, 3.6 V, 125 C, bcs passives) |
| CLK | 10 MHz, rising at the row start |
| IBIAS | 1 uA |
| VCM | 0.65 V |
| THP, THN | 0.75 V and 0.55 V (200 mV differential threshold) |
| VCAL | 50 mV step, 1.3 V to 1.25 V at the transfer |
| Load | 1 pF per side (the ADC's sampling capacitors) |
| Row | 800 ns |

## Row timing

The sensor's timing generator drives the phases below, in ns from the row start. Each edge starts at the time
given and takes 1 ns, and the benches drive every phase through 1 kOhm. The ADC samples the outputs when the
window closes and converts until 580 ns of the next row, which is why ORST cannot start earlier.

| Phase | High | What happens |
|---|---|---|
| RST | 10 to 60 | pixel reset |
| SRST | 0 to 280 | reset level sampled on the reset-side coupling capacitor |
| TX | 295 to 345 | charge transfer |
| SSIG | 300 to 580 | signal level sampled on the signal-side coupling capacitor; also powers up the delay line's replica |
| ORST | 580 to 605 | outputs reset to VCM |
| AZ | 785 to 595 of the next row | inverter gates clamped to their trip points, reservoir on VDD and ground |
| SX | 600 to 795 | coupling capacitors' plates shorted, which presents the CDS difference to the gates |
| WIN | 610 to 715 | window; the delay line closes it after T_S, WIN's fall at the latest |
| CMPCLK | 720 to 790 | comparator decision, in calibration rows only; the search samples CMP at 750 |

SSIG must be low before ORST rises. ORST's reset of the previous row's output kicks the inverters' gates, and
the kick reaches XN through its coupling capacitor, which keeps part of it while the signal sampler is still
on. In a run of the whole channel at ff, 1.32 V, 3.6 V, -40 C with bcs passives (extracted core, outside CI),
a full-scale light step moved the next row's output by 0.55% of full output with 3 ns edges on the VDDH
phases, beyond the settling limit of 0.5%. With the benches' 1 ns edges, where SSIG's fall and ORST's rise
both start at 580 ns, it moved the output by 0.03%.

## Calibration

RST_N is released at a row start. While RST_N is low and during the search, CAL is high, which points the
sampler at VCAL and lets the comparator clock. The search starts from code 100000 and takes one decision per
row at the falling CLK edge at 750 ns: the comparator answers 1 when OUTP - OUTN exceeds THP - THN, that is when
the gain is above 4.0 V/V, and the trial bit is cleared. Strobes that come fewer than seven rising CLK edges
after the release are ignored, so a release off the row start does not decide on a part row. After six
decisions DONE rises, CAL falls and RND adds half a code step. The code then holds until the next reset. A
reset asserted during normal rows must last two rows, so that the first decision again follows a whole row
with CAL high.

With the code held, the gain follows temperature. In runs of the whole channel (extracted core, outside CI),
the code found at typical moved the gain by -2.2% at 125 C and by +1.8% at -40 C. At the slow process and
1.08 V, the code found at -40 C (37, 3.995 V/V) gave 3.839 V/V at 125 C, below the 3% band. A reset of two
rows runs the search again, which the sensor's timing should do after such a change of temperature.

## Results

Each figure below names its source and the run that made it. "Extracted" means the FIA core extracted from
its layout (capacitance only) with the other blocks' schematics, which is how every bench of the readout
configuration runs. "Schematic" means schematics alone. "Model" means the Python model, with its parameters
from block runs at the same corner. The runs are:

- CI A: `.ci/run` on a fresh clone of commit 0bec7a2, and again of commit 74b1247 with the same figures. The
  circuits, benches and RTL logic have not changed since (only the search's header comment has).
- Model runs: the model's bench run through `signoff sim` at each locked corner on this revision, as `make
  model-params` runs it; its records are in `model/params/`.
- Logic runs: `signoff sim signoff/readout.toml` on the benches logic, reset and flow, on this revision.
- CI B: `.ci/run` on a fresh clone of commit d26843c, which changed only the documents. Its chain bench logs
  DONE's rise (`t_done`) beside its figures.
- Comparator runs: the comparator bench on its own, schematic, at the locked corners and 20 mismatch samples
  at typical (design notes, Comparator).

The lin bench steps the column from a source through 6 kOhm and 2 pF, with the reset level held at 1.6 V and
only the signal level stepped. Its linearity therefore covers the samplers and the core and leaves out the
pixel, whose soft reset moves the reset level with the light (from 2.002 to 1.937 V over the swing at fast, in
a run outside CI with the pixel driving the column). The channel's linearity with the pixel is not measured by
it.

The sign-off's own table and its values file label the readout configuration's rows "schematic". The netlists
that those runs simulated (`cells.spice` in each run folder) hold the FIA core as extracted by Magic, so the
sources below come from the netlists.

| Figure | Limit | Typical | Slow | Fast | Source | Run |
|---|---|---|---|---|---|---|
| Gain after calibration, V/V | 3.88 to 4.12 | 4.003 | 3.993 | 3.972 | extracted | CI A, gain |
| Gain spread over mismatch, sigma/mean | 1.5% | 0.86% (20 samples) | | | extracted | CI A, gain |
| Code found by the search | 8 to 55 (budget) | 41 | 37 | 44 | extracted | CI A, gain |
| Calibrated window, ns | 100 (budget) | 52.1 | 75.3 | 48.7 | extracted | CI A, gain |
| Settling of a light step in one row, % of full output | 0.5 | 0.276 | 0.243 | 0.115 | extracted | CI A, chain |
| Calibration time to DONE, clock cycles | 64 | 47.5 | 47.5 | 47.5 | extracted | CI B, chain log |
| Power per column, uW | 60 | 57.35 | | | extracted | CI A, chain |
| Start-up, reservoir and clamped gates, mV | 1 | 0 | 0 | 0 | extracted | CI A, startup |
| Linearity of the samplers and core, 0 to 50 mV from a source, % of full output | 1 (stretch 0.5) | 0.027 | 0.013 | 0.045 | extracted | CI A, lin |
| Input-referred noise at 27 C, uVrms (estimate) | 150 (stretch 100) | 113.3 | 106.2 | 121.8 | extracted | CI A, noise |
| Input-referred noise at 125 C, uVrms (estimate) | 150 (stretch 100) | 131.4 | 122.9 | 141.1 | extracted | CI A, noise |
| Row memory, % of full output | 0.1 | 0.129 | 0.202 | 0.228 | extracted | CI A, memory (missed) |
| Output reset residue, mV | 0.2 | 0.028 | 0.155 | 0.011 | extracted | CI A, memory |
| Comparator offset sigma, mV | 0.8 (budget) | 1.48 (20 samples) | | | schematic | comparator runs (missed) |
| Model's calibrated gain against the transistors', % | 2 | 0.51 | 0.60 | 0.74 | model and extracted | model runs |
| Gain step per code at the calibrated code, % | | 1.14 | 1.24 | 1.00 | model | model runs |
| Integrator nonlinearity over the record, % of full output | | 0.033 | 0.016 | 0.061 | model | model runs |
| Input-referred noise at the corner's temperature, uVrms (estimate) | | 115.9 | 94.9 | 145.3 | model | model runs |
| Column fixed-pattern gain before the trim, sigma/mean % | | 0.68 | 1.16 | 0.46 | model | model runs |
| Column fixed-pattern gain after the trim, sigma/mean % | | 0.63 | 0.63 | 0.63 | model | model runs |

The search always ends at its sixth decision, at 750 ns of the sixth row after a release at the row start,
so the calibration time depends on neither the code nor the corner. The chain bench's log in CI B puts DONE at
47.50 cycles at all three corners. Its `cal_cycles` reads the last change of CODE0..CODE5 instead, which is
DONE's decision for an even code (44 at fast, 47.5 in CI A) and one decision earlier, 39.5 cycles, for an odd
code (41 at typical, 37 at slow).

The search logic has no corners of its own. Its figures come from the logic runs, where the search bench's
comparator answers from the model's gain against code at each locked corner and the flow times the routed
search with the slow and the fast Liberty.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Search bench failures (20 columns at each locked corner, releases at and off a row start, resets during the search) | 0 | 0 | RTL in Icarus, the model's gains |
| Unknown outputs after reset and at every later clock edge | 0 | 0 | RTL in Icarus |
| Route violations (detailed-route DRC and antenna) | 0 | 0 | OpenROAD flow for ihp-sg13g2 |
| Setup slack at slow and at fast, 5% derate, ns | at least 0 | 9.03 and 9.61 | OpenROAD flow, OpenSTA |
| Hold slack at slow and at fast, 5% derate, ns | at least 0 | 0.44 and 0.18 | OpenROAD flow, OpenSTA |

The noise figures are estimates from `.noise` and the sampled kT/C terms, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model's noise is taken at each corner's own temperature
(-40 C at slow), and the noise bench's at 27 and 125 C, so only typical and fast compare directly.

## The model against the transistors

The model (`model/`) builds the gain from block runs at the corner and calibrates it as the search does:

- the delay line alone gives the window for code 0, each single bit, code 63 and RND, so T_S is an offset plus
  one weight for each bit, cut at WIN's fall;
- the noise bench's deck gives α·gm/C_L from its small-signal runs, and the noise spectra and capacitances;
- the core with the sampler and the comparator's load, with windows from a source, gives the gain at three
  window lengths, to which the model fits the window's start delay t_ov and the droop's time constant tau, and
  then the output at five inputs from 0 to 50 mV at the calibrated window, for the nonlinearity;
- twelve mismatch samples of small block runs give the spreads of alpha, gm and C_L of each side, of one delay
  unit and of the comparator's input pairs;
- the gain bench's deck, run inside the same bench, is the calibration on transistors that the model is
  compared with.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Code found by the model's search | 40 | 37 | 44 |
| Model's calibrated gain, V/V | 3.982 | 4.017 | 4.001 |
| Code found on transistors (the bench's gain run) | 41 | 37 | 44 |
| Calibrated gain on transistors, V/V | 4.003 | 3.993 | 3.972 |
| Model's gain at the transistors' code, V/V | 4.027 | 4.017 | 4.001 |
| Model's calibrated gain against the transistors', % (limit 2) | 0.51 | 0.60 | 0.74 |
| Window at the transistors' code, model and transistors, ns | 52.23 and 52.08 | 75.55 and 75.30 | 48.86 and 48.74 |
| alpha gm / C_L from the small-signal run, per ns | 0.0928 | 0.0615 | 0.1041 |
| Window start delay t_ov and droop time constant tau (fitted), ns | 3.29 and 216 | 3.91 and 408 | 3.72 and 152 |
| Gain step per code, % | 1.14 | 1.24 | 1.00 |
| Integrator nonlinearity, % of full output (lin bench on transistors) | 0.033 (0.027) | 0.016 (0.013) | 0.061 (0.045) |
| Input-referred noise, uVrms (noise bench at the same temperature) | 115.9 (113.3) | 94.9 (not run at -40 C) | 145.3 (141.1) |
| Sigma/mean of gm per side, of one delay unit, % | 0.34 and 0.70 | 0.56 and 0.70 | 0.24 and 0.70 |
| Comparator offset sigma from the input pairs, mV | 0.97 | 0.97 | 0.92 |
| Column fixed-pattern gain before and after the trim, % | 0.68 and 0.63 | 1.16 and 0.63 | 0.46 and 0.63 |
| Codes over 4000 columns (the mismatch record's on transistors, 20 samples) | 38 to 43 | 33 to 40 (34 to 40) | 41 to 46 (42 to 47) |

At every corner the model's gain at the transistors' code reads 0.6 to 0.75% above theirs. About 0.3% of that
is the window: the delay line on its own, with a load estimate on S, gives a window 0.12 to 0.26 ns longer
than the gain bench measures in the full circuit. The rest comes from the core's transfer, measured with a
source for S; that part was not isolated further. At slow and fast both searches stop on the same code, and at
typical the model's stops one code lower, which brings its calibrated gain to within 0.51%.

The model's comparator offset comes from the input pairs alone and leaves out the latch's share, which the
comparator bench measures in full (1.48 mV, schematic), and the decision noise is the readout's own noise at
the output. This is one reason why the spread after the trim (0.63%) is lower than the gain bench's 0.86% over
20 mismatch samples; the others were not looked for. Before the trim, the column's gain spreads with its inverters' gm and with the replica, which has a
quarter of a core inverter's area; the trim then leaves about half a code step of rounding and the comparator's
offset, so at typical and fast the trim does not narrow the spread. Its purpose is the corner spread, which at
a fixed code 32 is 3.60, 3.74 and 3.48 V/V in the model (typical, slow, fast).

## Curves

The plots are made by `scripts/datasheet_plots.py` (`make plots`) from `model/params/` and the sign-off run
named in each plot's footer.

![Gain against code](plots/gain_vs_code.png)

![Calibrated gain over temperature and supply](plots/calibrated_gain.png)

![Integrator nonlinearity](plots/inl.png)

![Noise terms](plots/noise_terms.png)

## Layout

The FIA core is drawn by `layout/fia_core.py` with the kit's PCells, from the sizes in `cells/fia_core.sp`. It
passes the kit's KLayout DRC and LVS by Magic and netgen (`signoff/fia_core.toml`, CI A).

![FIA core layout](fia_core_layout.png)

## Known limits

- The row memory is missed at every corner (0.129, 0.202 and 0.228% of full output against 0.1%), after four
  recorded attempts (design notes, Memory of an overexposed row).
- The comparator offset (1.48 mV against a budget of 0.8 mV), the output common mode at slow (-2.26 mV against
  ±2 mV), alpha at fast (0.83 against 0.88) and the noise target at fast and 125 C (141.1 uV against 140 uV)
  miss their budgets; the specification's rows that depend on them are met.
- At ss, 1.08 V, 125 C, one of the crossings of the specification's ranges, the calibrated window is 101.05 ns
  against its 100 ns budget and the longest code's window runs into WIN's fall. At two other crossings the gain
  bench stopped with a time step too small as a window closed (design notes, Crossed corners).

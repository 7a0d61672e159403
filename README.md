# bedrock-column-readout

bedrock-column-readout is a column readout channel for an automotive high-frame-rate CMOS image sensor on
IHP SG13G2. It carries one pixel column to the 1 pF-per-side differential sampling capacitors of a column ADC
in every 800 ns row. A floating inverter amplifier (FIA) integrates the CDS difference of the pixel's reset and
signal levels over a window T_S, so its gain is α·gm·T_S/C_L. The window is timed by a replica of one of the
FIA's inverter units, so T_S follows C_L/gm in part over the corners (datasheet, Calibration), and at power-up
a successive-approximation search over the 6-bit window code trims the gain to 4.0 V/V against a StrongARM
comparator.

```
            VDDH domain (3.0-3.6 V)                     |  VDD domain (1.08-1.32 V)
 PD model -> pixel_4t -> COL -+-> cds_input --XP/XN------+-> fia_core --OUTP/OUTN--> 2 x 1 pF (ADC)
                col_load <----+     ^   ^                |      ^  ^                   |
                          VCAL -----'   CAL (shifted)    |   S   AZ ORST VCM            +--> comparator <-- THP/THN
 IBIAS -> bias -> VBN VBNC (hv)                          |   delay_line <-- WIN SSIG      |     CMP
                                                         |        ^ CODE[5:0], RND        v
                                                         |        '------ cal_search (SV) <-- CLK RST_N CMPCLK
```

## Results

The datasheet (`doc/datasheet.md`) gives every figure with its source and the run that made it; this table
gives the main ones. The transistor figures come from the sign-off run of a fresh clone of commit 0bec7a2 (`.ci/run`,
which ran `signoff run` on `signoff/readout.toml` and `signoff/fia_core.toml` side by side and took 22 minutes),
repeated with the same figures on commit 74b1247; the circuits, benches and search logic have not changed since.
Every bench simulated the FIA core extracted from its layout, capacitance only, and the other blocks from their
schematics. The lin bench steps the column from a source through 6 kOhm and 2 pF with the reset level held at
1.6 V, so its linearity covers the samplers and the core and leaves out the pixel, whose soft reset moves the
reset level with the light. The channel's linearity with the pixel is not measured by it. The model's figures
come from its bench run through `signoff sim` at each locked corner on this revision (as `make model-params`
runs it), whose records are in `model/params/`. Corners are typical (tt, 1.2 V, 3.3 V, 27 C), slow (ss, 1.08 V,
3.0 V, -40 C, wcs) and fast (ff, 1.32 V, 3.6 V, 125 C, bcs).

| Figure | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| Gain after calibration, V/V | 3.88 to 4.12 | 4.003 | 3.993 | 3.972 | gain bench, extracted | met |
| Gain spread over mismatch, sigma/mean | 1.5% | 0.86% (20 samples) | | | gain bench, extracted | met |
| Code found by the search | 8 to 55 (budget) | 41 | 37 | 44 | gain bench, extracted | met |
| Calibrated window, ns | 100 (budget) | 52.1 | 75.3 | 48.7 | gain bench, extracted | met |
| Settling of a light step in one row, % of full output | 0.5 | 0.276 | 0.243 | 0.115 | chain bench, extracted | met |
| Calibration time to DONE, clock cycles | 64 | 47.5 | 47.5 | 47.5 | chain bench's log, extracted | met |
| Power per column, uW | 60 (budget 58) | 57.35 | | | chain bench, extracted | met |
| Start-up, reservoir and clamped gates, mV | 1 | 0 | 0 | 0 | startup bench, extracted | met |
| Input-referred noise at 27 C, uVrms (estimate) | 150 (stretch 100) | 113.3 | 106.2 | 121.8 | noise bench, extracted | met |
| Input-referred noise at 125 C, uVrms (estimate) | 150 (stretch 100) | 131.4 | 122.9 | 141.1 | noise bench, extracted | met |
| Linearity of the samplers and core, 0 to 50 mV from a source, % of full output | 1 (stretch 0.5) | 0.027 | 0.013 | 0.045 | lin bench, extracted | met |
| Row memory, % of full output | 0.1 | 0.129 | 0.202 | 0.228 | memory bench, extracted | missed |
| Output reset residue, mV | 0.2 | 0.028 | 0.155 | 0.011 | memory bench, extracted | met |
| Model's calibrated gain against the transistors', % | 2 | 0.51 | 0.60 | 0.74 | model bench, model and extracted | met |
| Gain step per code at the calibrated code, % | | 1.14 | 1.24 | 1.00 | model | printed |
| Integrator nonlinearity over the record, % of full output | | 0.033 | 0.016 | 0.061 | model | printed |
| Input-referred noise at the corner's temperature, uVrms | | 115.9 | 94.9 | 145.3 | model | printed |
| Column fixed-pattern gain before and after the trim, % | | 0.68 and 0.63 | 1.16 and 0.63 | 0.46 and 0.63 | model | printed |
| Search bench failures | 0 | 0 | | | logic bench, RTL in Icarus | met |
| Unknown outputs after reset | 0 | 0 | | | reset test, RTL in Icarus | met |
| Route violations of the search | 0 | 0 | | | OpenROAD flow | met |
| Setup and hold slack of the search, ns | 0 | | 9.03 and 0.44 | 9.61 and 0.18 | OpenROAD flow, 5% derate | met |

The search always ends at its sixth decision, so the calibration time depends on neither the code nor the
corner. The chain bench's log (`t_done`) in the sign-off run of a fresh clone of commit d26843c reads DONE at
47.50 cycles at all three corners. The chain bench's `cal_cycles`, the last change of CODE0..CODE5, reads 39.5
cycles for the odd codes at typical and slow, one decision before DONE.

The logic rows come from `signoff sim signoff/readout.toml` on the benches logic, reset and flow on this
revision. The planted faults were caught in both configurations, and the drawn core passed DRC and LVS, in
the sign-off run named above; the model's and the search's planted faults are new in this revision. The
mismatch record (`make mismatch`, `doc/mismatch.md`) found codes 34 to 40 at slow and 42 to 47 at fast, with
gains of 3.92 to 4.08 V/V, and four of its 40 samples stopped with a time step too small (design notes, Time
step and the window's end). The noise figures are estimates from `.noise` and the sampled kT/C terms, because
ngspice has no periodic noise analysis and its devices are silent in transient.

The crossings of the specification's ranges (`make crossings`, extracted core) held start-up, noise (at most
138.6 uV) and every comparator row. The gain bench read 4.006 to 4.030 V/V at three crossings and stopped
with a time step too small at two, and at ss, 1.08 V, 125 C the calibrated window is 101.05 ns against a
budget of 100 ns (design notes, Crossed corners). The comparator, on its own bench over the locked corners and
the crossings, moves its decision by at most 0.17 mV per mV of output common mode, loads each output with 93
to 100 fF and decides in 4 to 12 ns; its offset sigma is 1.48 mV over 20 mismatch samples at typical
(schematic), against a budget of 0.8 mV.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the co-simulated search and runs the chain bench at the typical corner, printing its figures |
| `make layout` | draws the FIA core into `build/gds/fia_core.gds` with KLayout and the kit's PCells (`make layout-image` also renews the picture in `doc/`) |
| `make check` | what CI runs: builds everything from source, runs the tests (`pytest`), runs `signoff run` on every configuration in `signoff/` side by side, and prints `signoff/pending` |
| `make crossings` | runs each block's shortest bench, and the gain bench, at the crossings of the specification's ranges (`crossings/crossings.toml`, outside CI) |
| `make mismatch` | runs the gain bench with 20 mismatch samples at slow and at fast and writes `doc/mismatch.md` (outside CI) |
| `make model-params` | runs the model's bench at the three locked corners and writes its records to `model/params/`, which the search bench reads (outside CI) |
| `make plots` | draws the datasheet's plots into `doc/plots/` from `model/params/` and the last sign-off runs |
| `make logic`, `make reset-test` | the search bench and the reset test in Icarus, in `build/logic/` |
| `make flow` | takes the search through the kit's OpenROAD flow in `build/flow/` and prints its violations and slack |

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this
repository. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, with its reason.

The other tools come with the machine image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator
(through `ngspice vlnggen`), Icarus Verilog, Yosys, KLayout with its Python module and OpenROAD-flow-scripts under `$FLOW_HOME`. `.ci/run` installs the Python packages of
`requirements.txt` into a virtual environment under `build/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `readout_column` that only wires them |
| `rtl/` | the start-up search in SystemVerilog, its d_cosim wrapper and its make rules |
| `layout/` | the script that draws the FIA core, and its make rules |
| `benches/` | the ngspice testbenches, the shared row timing (generated by `scripts/row_timing.py`), the model's block decks (`benches/model/`) and the search's Icarus benches (`benches/logic/`) |
| `measure/` | measurement code that the benches' post scripts run (linearity fit, noise estimate) |
| `model/` | the Python model (window against code, the core's transfer, noise, mismatch, the search, column fixed-pattern gain), its command bench and its records at the locked corners |
| `flow/` | the script, configuration and constraints that take the search through the kit's OpenROAD flow |
| `scripts/` | the row timing generator, the mismatch record and the datasheet's plots |
| `signoff/` | the sign-off configurations (readout channel, drawn core), the locked limits and the pending list |
| `crossings/` | the configuration for the crossings of the specification's ranges, kept out of CI |
| `tests/` | tests of the measurement code (`tests/cases/` holds their inputs) and planted faults |
| `doc/` | the datasheet and its plots, design notes, the design review table, the mismatch record and the layout picture |

## Ports

The top level `readout_column` has these ports. Row phases come from the sensor's timing generator.

| Port | Domain | Direction | Function |
|---|---|---|---|
| PD | VDDH | analog | photodiode node of the pixel under test (the photodiode is a testbench model) |
| RST, TX, SEL | VDDH | in | pixel reset, transfer and row select |
| SRST, SSIG, SX | VDDH | in | reset sample, signal sample, left-plate short |
| AZ, ORST, WIN, CMPCLK | VDD | in | auto-zero, output reset, window, comparator clock |
| VCAL | VDDH | analog in | calibration input, used in place of the column while CAL is high |
| VCM, THP, THN | VDD | analog in | output common mode (0.65 V) and comparator thresholds (0.75 V and 0.55 V) |
| IBIAS | VDDH | current in | 1 uA reference current |
| RST_N | VDD | in | reset of the search; also switches the bias block's fast start |
| CAL, CODE0..CODE5, RND | VDD | in | from the search: calibration select, window code and half-step rounding |
| CMP | VDD | out | comparator decision, to the search |
| OUTP, OUTN | VDD | analog out | to the ADC's sampling capacitors |
| COLT | VDDH | analog | far end of the column line, where the other pixels of the column attach |
| VDD, VDDH, VSS | | supply | 1.2 V core, 3.3 V pixel and column, ground |

## Row timing

Each 800 ns row runs the phases below, in ns from the row start (`scripts/row_timing.py` writes them for the
benches). Each edge starts at the time given and takes 1 ns, and the benches drive every phase through 1 kOhm.
The ADC samples the outputs when the window closes and converts until 580 ns of the next row, which is why ORST
cannot start earlier.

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

SSIG must be low before ORST rises, because ORST's kick on the inverters' gates reaches XN while the signal
sampler is still on. In a run outside CI at ff, 1.32 V, 3.6 V, -40 C with 3 ns edges on the VDDH phases, a
full-scale light step moved the next row's output by 0.55% of full output, beyond the settling limit of 0.5%
(datasheet, Row timing).

## FIA core

The core `fia_core` is drawn by `layout/fia_core.py` (`make layout`), which reads every size from
`cells/fia_core.sp`, and is checked by `signoff run signoff/fia_core.toml` (DRC, LVS, extraction and the gain
row on the extracted netlist). The readout configuration simulates the same extracted core.

| Port | Function |
|---|---|
| XP, XN | left plates of the reset-side and signal-side coupling capacitors |
| OUTP, OUTN | outputs, onto the ADC's sampling capacitors |
| VCM | output common mode, used by ORST and by the drains' precharge |
| AZ | auto-zero: gates clamped, reservoir refilled |
| ORST | output reset |
| S | window from the delay line; the core makes its own cascode drives and the drains' precharge from it |
| VDD, VSS | supplies |

![FIA core layout](doc/fia_core_layout.png)

# NUNRC

NUNRC is a hard macro for an industrial and automotive sensor-interface chip. It is a third-order, 0.5 dB-ripple Chebyshev, fully differential active-RC low-pass filter with a 1 MHz passband edge, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It sits ahead of the ADC and is powered down between conversion bursts.

A lossy integrator (A1) sets the real pole, and a fully differential Tow-Thomas biquad (A2 lossy integrator, A3 integrator, crossed feedback from A3 to A2) sets the complex pair. The three NMOS-input folded-cascode op-amps carry no common-mode feedback. Each op-amp's negative common-mode transconductance Gmc holds its output common mode through the filter's own resistors, and the resistor level is bounded by the common-mode loop-gain criterion of Stability Analysis of Fully Differential Active-RC Filters (title in translation, section 2). A3, which has no resistor from its output to its own input, gets four RC of 8 RU from each output to both of its inputs. Their currents cancel differentially and hold A3's common mode locally, which breaks the positive common-mode loop through A2 and A3. One self-feedback bias loop, a replica half-circuit with a differential-pair error amplifier, holds the outputs at mid-supply. Transmission gates short the integrating capacitors after wake-up until a SystemVerilog sequencer releases them. A BW pin selects a second, 0.5 MHz edge: a series gate on each virtual ground joins an added capacitor beside each integrating capacitor, while the resistors, and with them the common-mode criterion, stay as they are.

```
             RS 1k/side                                              ADC load
 INP ───/\/\───┐   ┌─────────┐     ┌─────────┐     ┌─────────┐     2 pF/side
               ├──▶│ A1      │────▶│ A2      │────▶│ A3      │──┬──▶ OUTP/OUTN
 INN ───/\/\───┘   │ lossy   │     │ lossy   │◀────┤ integr. │  │
                   │ integr. │     │ integr. │ R4 crossed      │◀─┘
                   └────┬────┘     └────┬────┘     └────┬────┘
                        │   INT_SHORT: switches across C1, CA, CB
                   ─────┴──────────────┴───────────────┴────  bias lines
 IBIAS 10 uA ───▶ ┌──────────────────────────────────────────┐ ◀── PD
                  │ replica half-circuit, error amplifier,   │
                  │ mid-supply divider, mirrors, PD switches │
                  └──────────────────────────────────────────┘
 CLK, PD, COUNT[4:0] ───▶ nunrc_wake (SystemVerilog) ───▶ INT_SHORT, READY
```

## 1. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure of the specification and of the project's own rows with its corner, its source run and whether it comes from the model, the schematic or the extracted layout, together with the pins, the power-down timing, the second bandwidth, the crossings, mismatch, noise and area. The summary below is from the CI run of commit 7de0e5f on 2026-12-25 (`.ci/run` in a clean clone with the locked limits beside it, 21 min 50 s on 8 cores shared with two other single-thread simulations; the same CI on commit dffe4ec, which adds these documents, passed in 17 min 16 s with every figure equal). The macro is drawn whole (736 x 640 um, 0.471 mm2), and every bench that places the filter simulates its flat extraction (capacitance only, "macro extracted"). The benches of one op-amp or the bias block take that cell's own extraction, with the macro's extracted wiring lumped on the op-amp loops' nets ("cells extracted"), and the sequencer's kit cells are simulated from their netlists. Worst is the worst value over tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 125 C, passives low). Each row is judged with BW low (1 MHz) and with BW high (0.5 MHz), where only the edge window is halved.

| Row | Limit | Worst, BW low | Worst, BW high | Source |
|---|---|---|---|---|
| passband edge (0.5 dB) | 0.7 to 1.35 MHz, 0.35 to 0.675 MHz with BW high | 0.800 MHz (1.181 MHz at fast) | 0.401 MHz (0.590 MHz at fast) | macro extracted |
| passband ripple | at most 0.9 dB | 0.689 dB | 0.620 dB | macro extracted |
| stopband attenuation at 4 MHz, and at 2 MHz with BW high | at least 30 dB | 33.9 dB | 52.1 dB, 33.8 dB at 2 MHz | macro extracted |
| THD, 0.8 Vpp differential at 200 kHz | at most -50 dB | -68.6 dB | -73.9 dB | macro extracted |
| criterion margin (largest stable R over R) | at least 1.5 | 5.16 | the same resistors | macro extracted |
| wake-up to 1 % and 20 mV, COUNT 16 | at most 6 us | 4.37 us | **6.66 us, missed at slow** | macro extracted |
| wake-up, COUNT 26 | at most 6 us | 5.37 us | **7.66 us, missed at every corner** | macro extracted |
| recovery from a BW change while running | at most 6 us | 4.29 us | | macro extracted |
| active supply current | at most 3.5 mA | 2.17 mA | 2.17 mA | macro extracted |
| power-down current | at most 2 uA | 0.082 uA | 0.075 uA | macro extracted |
| output noise, 1 kHz to 1 MHz (stretch, estimated from .noise) | at most 250 uV rms | 104.2 uV rms | 108.5 uV rms | macro extracted, from the noise bench run alone on commit 2b24261 |
| op-amp phase margin, A1, A2, A3 | at least 55 deg | 60.3 deg | 60.2 deg | cells extracted |
| output common mode under mismatch, worst of 16 samples | at most 100 mV | 61.2 mV | the same resistors | macro extracted |
| model edge against the transistors | at most 3 % | 1.49 % | 0.44 % | model against macro extracted |
| sequencer bench and reset test | 0 failures, 0 unknown | 0, 0 | | RTL and cells in Icarus |
| sequencer route, setup and hold slack (5 % derate) | 0 violations, at least 0 ns | 0, 76.92 ns, 0.165 ns | | stock OpenROAD flow |

signoff ended SIGNOFF OPEN for `signoff/nunrc.toml`, because the two wake-up rows with BW high failed and both stand in `signoff/pending`, and SIGNOFF PASS for `signoff/nunrc_filter.toml` (DRC in both decks, LVS, extraction and LEF of the drawn macro, its passband edge and its layout fault), `signoff/nunrc_core.toml` (DRC, LVS, extraction, the extracted bias loop and the layout fault), `signoff/nunrc_switch.toml` (DRC, LVS and the on-resistance of both switch cells) and `signoff/nunrc_crossings.toml` (the corner cube in both modes). All five planted faults were caught. The OpenROAD grid test of the macro's LEF passed in the pytest suite.

Every other row is met. With BW high the filter's own 1 % settling after the release takes 3.3 to 4.8 us at these corners, against the 4.2 us (COUNT 16) and 3.2 us (COUNT 26) that the sequencer leaves, and an edge high enough to settle in time would leave the mode's window at the top of the corner cube. Three recorded attempts are in `doc/attempts.rst` section 11, and both rows stay in `signoff/pending` with their figures. The third open item is the sequencer's power-up case on the RTL, which passes on the synthesised cells but not in RTL simulation, whose flip-flops see no PD edge when PD is high from time zero (`doc/notes_nunrc_wake.rst`). In the corner cube the edge ranges from 0.703 to 1.344 MHz with BW low and from 0.352 to 0.672 MHz with BW high, where 2 MHz keeps at least 30.5 dB, and every op-amp loop keeps at least 57.7 degrees. The output common mode under mismatch stays within 100 mV at three sigma for each op-amp, and the lowest common-mode stability margin of a sample is 2.73 (slow). Two test cases of the measurement code are listed misses (expected failures that do not fail CI): the reconstructed ladder of the reference paper gives a positive Gmc limit of 3.00 uA/V against the paper's 3.35 uA/V (section 2), and the nodal model gives 1.11 dB of ripple for 50 MHz op-amps against the plan's estimate of 1.3 dB.

The crossing runs are recorded in `doc/crossings.rst`, the Verilog-A model and its records in `doc/notes_model.rst`, the drawn core in `doc/notes_nunrc_core.rst`, the drawn macro in `doc/notes_nunrc_filter.rst`, the CI run time in `doc/notes_ci.rst`, the switch cells in `doc/notes_nunrc_switch.rst` and `doc/notes_nunrc_bw_switch.rst`, the common-mode sensitivity, A3's common-mode path and the decay references in `doc/notes_nunrc_ota.rst`, the sequencer, its benches and its flow in `doc/notes_nunrc_wake.rst`, the reviews of the plan in `doc/design_review.rst`, and each design failure in a `doc/failure_*.rst` note.

## 2. Pins

The drawn macro's pins are listed below with their metal and edge in its LEF abstract. Digital pins are 1.8 V CMOS on VDDA.

| Pin | Direction | Metal, place | Description |
|---|---|---|---|
| VDDA, VSSA | supply | m4, four vertical stripes each | 1.62 to 1.98 V |
| INP, INN | input | m2, left edge | common mode VDDA/2, from a 1 kOhm source per side |
| OUTP, OUTN | output | m2, right edge | into the ADC sampling network, 2 pF per side behind a closed switch |
| IBIAS | input | m3, bottom edge | 10 uA sunk by the macro |
| PD | input | m3, bottom edge | power-down, active high, asynchronous; must be high while VDDA ramps up and until IBIAS flows, because the sequencer has no power-on reset |
| INT_SHORT | input | m3, bottom edge | integrator short, from the sequencer |
| BW | input | m3, bottom edge | bandwidth: low for the 1 MHz edge, high for 0.5 MHz; static while PD is low |

The sequencer nunrc_wake is a separate block (46.53 x 46.53 um as routed by the stock flow) with these pins:

| Pin | Direction | Description |
|---|---|---|
| CLK | input | sequencer clock, 10 MHz |
| PD | input | power-down, shared with the macro |
| COUNT[4:0] | input | cycles of short after PD falls, 13 to 26 at 10 MHz, static while PD is low |
| INT_SHORT | output | to the macro's INT_SHORT |
| READY | output | high once the integrators are released |

## 3. Use

Two commands do all the set-up on a fresh machine of this kind and run the work. Each first installs the Python packages of `requirements.txt`, builds the sequencer (Icarus for the co-simulation, Yosys onto sky130_fd_sc_hd for the transistor benches), compiles the Verilog-A model with OpenVAF and draws the core layout.

| Command | What it does |
|---|---|
| `make tt` | the main job: the whole filter on transistors at tt, bench by bench, with its figures printed |
| `make test` | the tests: the pytest suite of the measurement code, then `signoff run` whole on each configuration in `signoff/` |
| `make crossings` | outside CI: the criterion, thd and wake benches at the specification's five corner crossings, recorded in `doc/crossings.rst` (the shorter benches run at the whole corner cube in `make test`) |
| `make sensitivity` | outside CI: the output common mode's gain from each injection point and each device group's share of its mismatch sigma at tt and slow, into `build/sensitivity/`, recorded in `doc/notes_nunrc_ota.rst` section 9 |
| `make layout` | draws nunrc_ota, nunrc_bias, nunrc_switch, nunrc_bw_switch and the whole macro nunrc_filter into `build/gds/` (`make plots` writes the layout PNGs of `doc/`) |
| `make lef` | writes the macro's LEF abstract `build/lef/nunrc_filter.lef` with Magic's `lef write -hide`, its metal-5 obstruction cut to the shield |
| `make grid` | places the abstract on a small die at eight offsets and runs the OpenROAD flow's sky130hd pdn.tcl, failing on any error or an unjoined supply pin (also run by `tests/test_lef_grid.py`) |
| `make sequencer` | the sequencer's Icarus testbench, power-up bench and reset test, with logs in `build/sequencer/` |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow into `build/flow/` and prints its DRC count and worst slacks, as the `flow` bench does |
| `make datasheet RUN_LABEL=...` | writes the specification table of `doc/datasheet.rst` and its curves (`doc/frequency_response.png`, `doc/wake_up.png`) from a whole run's folder (`RUN`, by default `build/signoff/nunrc`), naming the run as given |
| `make model-records` | outside CI: the model's stability map, stopband and THD records, written into `doc/notes_model.rst` and `doc/stability_map.png` (about 9 minutes on three cores) |

`.ci/run` installs what it needs and calls `make test`.

The project needs these tools on the machine, as the `chip` machine kind has them:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at the three corners and with mismatch, and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending` |
| ngspice 45 | every bench, with d_cosim for the sequencer |
| Icarus Verilog | the sequencer in the wake-up co-simulation, and its testbenches |
| Yosys | synthesis of the sequencer onto sky130_fd_sc_hd, also inside the sequencer bench |
| OpenROAD-flow-scripts with OpenROAD (under `FLOW_HOME`) | place and route of the sequencer on platform sky130hd, and its final timing at each corner |
| OpenVAF | compiles the Verilog-A model into an OSDI library for ngspice |
| KLayout (Python module under `$PYTHON_EXE`) | the drawing script and the kit's DRC deck |
| Magic and Netgen | DRC, extraction and LVS inside `signoff` |
| SKY130 (sky130A under `PDK_ROOT`) | nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1 and the sky130_fd_sc_hd cells |
| Python 3.11 with numpy, scipy, pytest, matplotlib | the measurement code in `nunrc/` and its tests |

Every package named by the specification is served, so none is replaced.

## 4. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a file: `nunrc_ota`, `nunrc_bias`, `nunrc_switch`, the bandwidth switch `nunrc_bw_switch`, and the filter top `nunrc_filter`, with the filter's resistor lengths and capacitor sides written once in `nunrc_values.spice` |
| `layout/` | `nunrc_core.py`, the klayout.db drawing of nunrc_ota and nunrc_bias with the row and well helpers, `nunrc_switches.py`, the drawing of both switch cells, `nunrc_passives.py`, the filter's resistor arrays and capacitor pairs, `nunrc_top.py`, the macro placed and strapped from these, and `plot_layout.py`, which writes the layout PNGs |
| `rtl/` | `nunrc_wake.sv`, the wake-up sequencer |
| `model/` | `nunrc_filter.va`, the Verilog-A model of the filter |
| `flow/` | the Yosys script and the generator of the sequencer's transistor-cell netlist, the sequencer's OpenROAD flow (`config.mk`, `nunrc_wake.sdc`, `nunrc_wake_flow.py` and the per-corner timing script `nunrc_wake_sta.tcl`), and the macro's LEF abstract (`nunrc_filter_lef.tcl`, `nunrc_filter_lef_obs.py`) and grid test (`nunrc_filter_grid.tcl`) |
| `benches/` | ngspice decks, one a bench, the bench fixtures (source, ADC load, IBIAS mirror, edge shaping), the sequencer's SystemVerilog testbenches, and `model.py`, the model's command bench |
| `nunrc/` | measurement code: edge and ripple, THD, settling, common-mode figures, the criterion's nodal model and the criterion bench, the sequencer bench, the model's parameters, decks and stability search, and its records |
| `signoff/` | `nunrc.toml` (the whole filter), `nunrc_filter.toml` (the drawn macro with its LEF, kind analog), `nunrc_core.toml` (the drawn core, kind analog), `nunrc_switch.toml` (both drawn switch cells, kind analog), `nunrc_crossings.toml` (the short benches at the 16 corners of the process, supply, temperature and passive cube), the copied locked limits `nunrc.limits.toml`, and `pending` |
| `tests/` | pytest tests, `cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere, `faults/` for planted faults |
| `doc/` | block notes, the design review record, design-failure notes and the attempts log |

The planted faults are listed below. Each is a patch that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/rq_unit_resistor.patch` | RQ given the unit length in `circuits/nunrc_values.spice`, which the schematic and the drawing both read | passband edge row, every corner (0.234 to 0.351 MHz in the CI run of 7de0e5f); LVS still matches |
| `tests/faults/tail_length.patch` | op-amp tail at L = 1 with its W/L kept, in schematic and drawing, while the replica's stays at L = 4 | passband edge row, every corner (0.157 to 0.234 MHz); it also moves Gmc and the model's largest stable R |
| `tests/faults/mim_top_via.patch` | no via to the MIM top plates in the drawing | LVS of `signoff/nunrc_core.toml` |
| `tests/faults/r4_uncrossed.patch` | R4 drawn uncrossed in the macro | LVS of `signoff/nunrc_filter.toml` |
| `tests/faults/short_count_off_by_one.patch` | short counter compared before its increment | sequencer bench row |

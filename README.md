# NUNRC

NUNRC is a hard macro for an industrial and automotive sensor-interface chip. It is a third-order, 0.5 dB-ripple Chebyshev, fully differential active-RC low-pass filter with a 1 MHz passband edge, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It sits ahead of the ADC and is powered down between conversion bursts.

A lossy integrator (A1) sets the real pole, and a fully differential Tow-Thomas biquad (A2 lossy integrator, A3 integrator, crossed feedback from A3 to A2) sets the complex pair. The three NMOS-input folded-cascode op-amps carry no common-mode feedback. Each op-amp's negative common-mode transconductance Gmc holds its output common mode through the filter's own resistors, and the resistor level is bounded by the common-mode loop-gain criterion of Stability Analysis of Fully Differential Active-RC Filters (title in translation, section 2). One self-feedback bias loop, a replica half-circuit with a differential-pair error amplifier, holds the outputs at mid-supply. Transmission gates short the integrating capacitors after wake-up until a SystemVerilog sequencer releases them.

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

The table below gives every row of the specification and every project row from one whole run of `signoff run signoff/nunrc.toml` (a run of `.ci/run` in a clean clone of commit f46f8ff on 2026-12-24, with the locked limits beside it, 22 min 46 s on 8 cores). In every bench the op-amps and the bias block are extracted from their drawn layout (capacitance only), while nunrc_switch, the filter's passives and wiring, and the sequencer's kit cells are simulated from their netlists with junction areas and estimated wire loads. In this table "core extracted" means exactly that mix. signoff itself prints such a row as met "on the schematic", because nunrc_switch is not drawn. The model row was not part of that run. Its figure comes from `signoff sim signoff/nunrc.toml model` at each corner on commit 9e65cea, and a whole run with the model bench has not been made yet. Worst is the worst value over the corners tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 125 C, passives low), or over the mismatch samples where the row has them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| passband edge (0.5 dB) | 0.7 to 1.35 MHz | 0.800 MHz | slow (1.186 MHz at fast) | met, core extracted |
| passband ripple | at most 0.9 dB | 0.637 dB | fast | met, core extracted |
| THD, 0.8 Vpp differential at 200 kHz | at most -50 dB | -69.1 dB | slow | met, core extracted |
| criterion margin (largest stable R over R) | at least 1.5 | 2.18 | slow | met, core extracted |
| wake-up to 1 % and 20 mV | at most 6 us | 4.30 us | slow | met, core extracted |
| active supply current | at most 3.5 mA | 2.17 mA | tt | met, core extracted |
| power-down current | at most 2 uA | 0.081 uA | tt | met, core extracted |
| output noise, 1 kHz to 1 MHz (stretch, estimated from .noise) | at most 250 uV rms | 102.3 uV rms | fast | met, core extracted |
| power-down current at fast, 125 C (stretch) | at most 10 uA | 2.46 uA | fast | met, core extracted |
| passband gain at 200 kHz | -1 to 0.5 dB | -0.56 dB | tt | met, core extracted |
| attenuation at 4 MHz | at least 30 dB | 33.8 dB | fast | met, core extracted |
| op-amp phase margin, reset configuration | at least 55 deg | 56.8 deg | slow | met, core extracted |
| bias loop phase margin | at least 45 deg | 56.2 deg | fast | met, core extracted |
| bias start-up (replica within 10 mV) | at most 1.5 us | 1.33 us | slow | met, core extracted |
| common mode held, R inside the bound | at most 100 mV | 10.8 mV | slow | met, core extracted |
| common mode at a rail, R outside the bound | at most 0.25 V | 0.239 V | fast | met, core extracted |
| common mode under mismatch, 16 samples at tt and slow | at most 100 mV | 98.1 mV | slow sample 12 | met, core extracted |
| op-amp current start-up (VDDA current within 5 %), project row | at most 1.5 us | 0.77 us | slow | met, core extracted |
| \|Gmc\| over Goc, project row | at least 3 | 16.6 | fast | met, core extracted |
| bias loop phase margin at VDDA = 1.62 V, project row | at least 45 deg | 62.6 deg | fast | met, core extracted |
| wake-up at COUNT 26, project row | at most 6 us | 5.30 us | slow | met, core extracted |
| A1 output common mode, 3 sigma of 32 samples, project row | within 100 mV | -72.5 mV | tt | met, core extracted |
| A2 output common mode, 3 sigma of 32 samples, project row | within 100 mV | -105.9 mV | tt | missed, core extracted |
| A3 output common mode, 3 sigma of 32 samples, project row | within 100 mV | -118.9 mV | slow | missed, core extracted |
| model edge agreement | at most 3 % | 0.126 % | fast | met, model against core extracted (signoff sim) |
| sequencer bench and reset test | 0 failures, 0 unknown | 0 failures, 0 unknown | tt only (logic) | met in `signoff sim signoff/nunrc.toml sequencer` on commit 6e7226f, not part of that run |
| sequencer route, setup and hold slack (5 % derate) | 0 violations, slack at least 0 | 0, 76.92 ns, 0.165 ns | slow setup, fast hold | met, routed layout; not part of that run, from `signoff sim signoff/nunrc.toml flow` on commit ed17af2 (`doc/notes_nunrc_wake.rst` section 9) |

The drawn core is checked by `signoff run signoff/nunrc_core.toml`, which runs both cells through the kit's KLayout DRC deck and Magic's rules, matches them in LVS and holds the extracted bias loop to its 45-degree row (56.2 degrees worst, at fast). In the same CI run it ended SIGNOFF PASS, and its figures are listed below.

| Cell | Area | Extracted wiring | DRC errors | LVS |
|---|---|---|---|---|
| nunrc_ota | 47,510 um2 (168.8 x 281.5 um) | 2.18 pF | 0 | match |
| nunrc_bias | 110,110 um2 (174.8 x 630.1 um) | 5.05 pF | 0 | match |

Rows that are not met, and every part not yet built, are listed in `signoff/pending`, which CI prints. The attempts on missed rows and budgets are recorded in `doc/attempts.rst`, the crossing runs in `doc/crossings.rst`, and the reviews of the plan in `doc/design_review.rst`. The layout of both cells is described in `doc/notes_nunrc_core.rst`, with its plots in `doc/nunrc_ota_layout.png` and `doc/nunrc_bias_layout.png`. Two test cases of the measurement code are listed misses (expected failures that do not fail CI): the reconstructed ladder of the reference paper gives a positive Gmc limit of 3.00 uA/V against the paper's 3.35 uA/V (section 2), and the nodal model gives 1.11 dB of ripple for 50 MHz op-amps against the plan's estimate of 1.3 dB.

The Verilog-A model of the filter (`model/nunrc_filter.va`) takes its parameters from the extracted op-amp and bias block and from the kit's passives at each corner. Its edge lies within 0.13 % of the transistor filter's, and its largest stable R within 0.015 % of the criterion code's, at tt, slow and fast. Its equations, parameters, stability method and records (stability map over R and Gmc, stopband to 20 MHz, THD against amplitude) are in `doc/notes_model.rst`, with the map in `doc/stability_map.png`.

The crossing runs (`make crossings`, outside CI, on the circuits of commit 5cb5c86) give the figures below, with the same extracted cells.

| Figure | hot_res_high | cold_res_low | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| ac.edge_mhz | 0.727 | 1.300 | 1.181 | 1.342 | 0.707 |
| ac.ripple_db | 0.604 | 0.616 | 0.638 | 0.627 | 0.580 |
| ac.atten_4mhz_db | 46.7 | 31.3 | 33.8 | 30.5 | 47.5 |
| thd.thd_db | -82.2 | -85.4 | -80.1 | -73.8 | -88.3 |
| thd.gain_db | -0.67 | -0.58 | -0.68 | -0.60 | -0.60 |
| criterion.margin | 4.08 | 5.18 | 6.37 | 2.92 | 5.61 |
| criterion.gmc_r | 0.371 | 0.296 | 0.248 | 0.500 | 0.282 |
| criterion.hold_ocm_mv | 8.7 | 3.1 | 8.9 | 9.9 | 1.9 |
| criterion.rail_ocm_v | 0.221 | 0.110 | 0.225 | 0.125 | 0.217 |
| opamp_loop.pm_deg | 58.4 | 58.0 | 61.5 | 55.9 | 62.0 |
| opamp_loop.ugf_mhz | 135 | 210 | 151 | 193 | 159 |
| bias_loop.pm_deg | 81.6 | 62.5 | 62.6 | 77.3 | 72.3 |
| wake.settle_us | 4.59 | 3.32 | 3.59 | 3.37 | 4.58 |
| wake.settle_us (COUNT 13) | 4.29 | 3.02 | 3.29 | 3.07 | 4.28 |
| wake.settle_us (COUNT 26) | 5.59 | 4.32 | 4.59 | 4.37 | 5.58 |
| wake.bias_start_us | 1.02 | 0.75 | 0.87 | 0.91 | 1.05 |
| wake.supply_start_us | 0.63 | 0.52 | 0.55 | 0.70 | 0.53 |

Every row held at every crossing. Wake-up was also run at COUNT 13 and with two mismatch draws at each crossing (at most 4.60 us).

## 2. Pins

The macro's pins are listed below. Digital pins are 1.8 V CMOS on VDDA.

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| INP, INN | input | common mode VDDA/2, from a 1 kOhm source per side |
| OUTP, OUTN | output | into the ADC sampling network, 2 pF per side behind a closed switch |
| IBIAS | input | 10 uA sunk by the macro |
| PD | input | power-down, active high, asynchronous; must be high while VDDA ramps up and until IBIAS flows, because the sequencer has no power-on reset |
| CLK | input | sequencer clock, 10 MHz |
| COUNT[4:0] | input | cycles of short after PD falls, 13 to 26 at 10 MHz, static while PD is low |
| READY | output | high once the integrators are released |

## 3. Use

Two commands do all the set-up on a fresh machine of this kind and run the work. Each first installs the Python packages of `requirements.txt`, builds the sequencer (Icarus for the co-simulation, Yosys onto sky130_fd_sc_hd for the transistor benches), compiles the Verilog-A model with OpenVAF and draws the core layout.

| Command | What it does |
|---|---|
| `make tt` | the main job: the whole filter on transistors at tt, bench by bench, with its figures printed |
| `make test` | the tests: the pytest suite of the measurement code, then `signoff run` whole on each configuration in `signoff/` |
| `make crossings` | outside CI: the short benches at the specification's corner crossings, recorded in `doc/crossings.rst` |
| `make layout` | draws nunrc_ota and nunrc_bias into `build/gds/` (`make plots` writes the layout PNGs of `doc/`) |
| `make sequencer` | the sequencer's Icarus testbench, power-up bench and reset test, with logs in `build/sequencer/` |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow into `build/flow/` and prints its DRC count and worst slacks, as the `flow` bench does |
| `make model-records` | outside CI: the model's stability map, stopband and THD records, written into `doc/notes_model.rst` and `doc/stability_map.png` (about 25 minutes on three cores) |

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
| `circuits/` | one hand-written SPICE subcircuit a file: `nunrc_ota`, `nunrc_bias`, `nunrc_switch`, and the filter top `nunrc_filter`, with the filter's resistor lengths and capacitor sides written once in `nunrc_values.spice` |
| `layout/` | `nunrc_core.py`, the klayout.db drawing of nunrc_ota and nunrc_bias, and `plot_layout.py`, which writes the layout PNGs |
| `rtl/` | `nunrc_wake.sv`, the wake-up sequencer |
| `model/` | `nunrc_filter.va`, the Verilog-A model of the filter |
| `flow/` | the Yosys script and the generator of the sequencer's transistor-cell netlist, and the sequencer's OpenROAD flow: `config.mk`, `nunrc_wake.sdc`, `nunrc_wake_flow.py` and the per-corner timing script `nunrc_wake_sta.tcl` |
| `benches/` | ngspice decks, one a bench, the bench fixtures (source, ADC load, IBIAS mirror, edge shaping), the sequencer's SystemVerilog testbenches, and `model.py`, the model's command bench |
| `nunrc/` | measurement code: edge and ripple, THD, settling, common-mode figures, the criterion's nodal model and the criterion bench, the sequencer bench, the model's parameters, decks and stability search, and its records |
| `signoff/` | `nunrc.toml` (the whole filter), `nunrc_core.toml` (the drawn core, kind analog), the copied locked limits `nunrc.limits.toml`, and `pending` |
| `tests/` | pytest tests, `cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere, `faults/` for planted faults |
| `doc/` | block notes, the design review record, design-failure notes and the attempts log |

The planted fault `tests/faults/rq_unit_resistor.patch` draws RQ as a unit resistor, and the passband edge row must fail with it at every corner. The planted fault `tests/faults/mim_top_via.patch` leaves out the via to each MIM top plate of the drawing, and LVS must fail with it. The planted fault `tests/faults/short_count_off_by_one.patch` holds INT_SHORT one cycle too long, and the sequencer bench row must fail with it.

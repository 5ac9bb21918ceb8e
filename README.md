# kimber-spread

kimber-spread is a spread-spectrum clock generator IP for SKY130. An integer-N charge-pump PLL with a
current-controlled three-stage ring multiplies a 50 MHz reference to 400 to 800 MHz in 25 MHz steps, and spreads
its output by a constant centre percentage with a 32.55 kHz triangle. The spread is a current added at the ring's
input as a fixed fraction of the control current, and every band keeps frequency proportional to that current, so
the percentage holds across bands and corners. A depth servo sets the triangle's amplitude against a replica of
its own degeneration resistor. The IP calibrates itself: the logic searches the band by frequency count, trims
the charge pump on the pulses that the loop sees in lock, and servoes the spread depth from the triangle's
comparator. Circuits are hand-written SPICE on the kit's devices, the benches are plain ngspice decks driven by
Python scripts, the logic is SystemVerilog, and the loop model is C++ around the Verilated logic.

```
                  logic (50 MHz): start-up, standby, band search, pump trim, lock, gear shift, triangle servo, registers
                    │ band, gear, trim, ratio, run, depth, balance, ramp_up, spread_on, strobes   ▲ lead, in_window, beyond, high, feedback
ref ─► ref_halver ─► pfd ─► charge_pump ─► loop_filter ─► vi_converter ─► current_summer ─► ring_oscillator ─► edge_shaper ─► output_buffer ─► clk_out
            │        ▲                                                        ▲          │ i_copy                            │
            │        │                                             mod_p, mod_n│          ▼                                   │
            │        │                                                  triangle_generator                                    │
            └────────┼─► ref_half to divider                                                                                  │
                     └──────────── feedback ◄──────────── divider (16 to 32) ◄───────────────────────────────────────────────┘
```

## Results

Figures from one `signoff run signoff/sscg.toml` of this design (the CI script's run on a clean clone of commit
239e758), on schematics with estimated wire loads; nothing is drawn or extracted yet. The verdict is SIGNOFF
OPEN: the rows below marked pending are listed with their reasons in `signoff/pending`. "Model" figures come from
the C++ loop model on parameters that the same bench measured on the schematic at that corner.

| row | limit | tt | ss | ff | source and bench |
|---|---|---|---|---|---|
| spread_400 | 0.70 to 1.00 % | 0.877 % | 0.902 % | 0.847 % | schematic, osc: servo code from transistor decisions, extremes held |
| spread_600 | 0.70 to 1.00 % | 0.858 % | 0.904 % | 0.820 % | schematic, osc |
| spread_800 | 0.70 to 1.00 % | 0.861 % | 0.890 % | 0.821 % | schematic, osc |
| tuning_coverage | ≥ 5 % | 10.43 % | 6.62 % | 12.59 % | schematic, osc |
| divider_margin | ≥ 10 % | 50 % | 50 % | 50 % | schematic, osc: highest correct point of the sweep, 1.5 times the fastest clock (wrong at 2.0 times) |
| lock_typical, lock_corners | locked | 1 | 1 | 1 | schematic, loop: 8 µs settling run and ten reference cycles of the whole transistor loop |
| static_phase_error | ≤ 100 ps | 4.54 ps | 11.20 ps | 3.54 ps | schematic, loop settling run after the pulsed trim |
| static_phase_error_mismatch | ≤ 100 ps | 30.9 ps worst of 20 | | | schematic, pump: 20 mismatch samples at tt |
| reference_spur | ≤ -35 dBc | -93.8 dBc | -91.4 dBc | -95.7 dBc | schematic, pump with Kvco from the same run |
| power | ≤ 8 mW at tt | 3.36 mW | (2.91 mW) | (3.93 mW) | schematic, loop: whole transistor loop at 800 MHz into 100 fF |
| model_agreement | ≤ 20 % | 6.29 % | 8.81 % | 7.09 % | model against the loop's settling run, on a lean characterisation in the loop bench |
| cold_lock | ≤ 40 µs | 22.3 µs | 22.0 µs | 20.5 µs | model |
| relock (125 °C) | ≤ 5 µs | 2.20 µs | 2.20 µs | 2.20 µs | model, each corner's process and supply at 125 °C |
| spread_bandwidth | ≤ 6.5 kHz | 4.77 kHz | 4.39 kHz | 5.08 kHz | model |
| spread_wander | ≤ 0.75 cycles | 0.451 | 0.507 | 0.459 | model |
| peak_reduction | ≥ 11 dB at ss | (12.40 dB) | 12.70 dB | | model; 13 dB stretch missed |
| period_jitter | ≤ 5 ps at ss | | pending | | jitter bench not built |
| logic_bench | 0 failed cases | 0 (1 listed miss) | | | model around the Verilated logic |
| logic_reset | 0 unknown outputs | 0 | | | Icarus reset test |
| logic slack and route rows | | pending | | | flow not built |
| held_band (own) | ≥ 0 % | 6.97 % | 4.62 % | 6.35 % | schematic, osc: both ways round, 400 and 800 MHz |
| spread_mismatch (own) | 0.70 to 1.00 % | 0.678 % worst of 10 | | | schematic, spread: pending |
| trimmed_static_error (own) | ≤ 30 ps | 2.52 ps | 9.24 ps | 0.96 ps | schematic, pump without mismatch |

Beside the rows, the benches print what they rest on. The servo converges to depth code 33 at tt, 43 at ss and 24 at ff,
and the ring's incremental gain beside the spreads is 0.89 to 0.96. Kvco at the settled vctrl for 800 MHz is 348, 321
and 363 MHz/V at tt, ss and ff, and the pulsed trim ends at code 21, 23 and 21. The model's peak reduction at ss
reads 6.97 dB on a 120 kHz Gaussian filter with a peak detector. The spread under mismatch misses its own row at
one of ten samples: the triangle comparator's offset moves both servo thresholds outward, and the design notes
say how we mean to remove that.

That CI run took 198 user CPU-minutes in all and the benches' own figures 176 (pump 68, loop 53, model 22, osc 22,
spread 11), against the 150 CPU-minutes that CI is budgeted (`ci_cpu` in the pending list). The pump bench's 20
mismatch samples set it, and the same decks' CPU varied by up to a quarter between runs on this machine (226
user-minutes in the run of d5dc741 before it, with the same figures).

![Band tuning at tt, schematic](doc/tuning_tt.png)
![Settling run at tt, schematic with behavioural oscillator and divider](doc/lock_tt.png)

Both plots come from the tt folders of the osc and loop benches of the same CI run.

## Set-up

```
make        # the model, the drawn oscillator and its extraction, then the typical-corner osc, loop, pump and model benches and their results tables
make test   # the logic's lint, synthesis read, sequence cases and reset test, then the unit tests
```

`make signoff` runs the whole sign-off, and `make plots` remakes the two figures above from fresh tt runs of the
osc and loop benches. `make loop-whole` runs the whole transistor loop for 8 µs at the typical
corner, which takes hours of CPU and is kept out of CI.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It judges every
row of the specification at the typical, slow and fast corners, and only SIGNOFF PASS is signed off. Rows that are
not met yet, and benches, faults and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints. The other tools are ngspice 45 with the sky130A kit under `$PDK_ROOT`, Verilator, Icarus
Verilog, Yosys, g++, Python 3 with numpy and pytest, and make. `benches/run_deck benches/DECK.sp CORNER NAME=VALUE`
runs any sign-off deck by hand, and `benches/run_bench BENCH CORNER` runs a whole bench outside the sign-off.

## Layout

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `sscg_analog.sp`, the analog macro that wires them |
| `layout/` | the drawing script of the oscillator cell, the merge of its extracted netlist's parallel fingers, and the plot script |
| `benches/` | the plain decks that the sign-off benches run; `sscg/`: the bench scripts and their measurement code; `blocks/`: development decks a block |
| `logic/` | the SystemVerilog logic, one module a file |
| `model/` | the C++ event-driven loop model around the Verilated logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the logic's tests, test cases and the planted faults |
| `doc/` | datasheet, design notes and the design review table |

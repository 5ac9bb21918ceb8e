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

Figures come from the clean-clone CI run of commit 1d17896. The oscillator with its current summer is drawn, and
every bench simulates its extracted netlist with the wiring capacitance of the layout. The other blocks are
schematics with estimated wire loads. In the source column, "extracted" marks a figure of the drawn oscillator
alone, "schematic + drawn oscillator" a bench in which the drawn oscillator works with the other blocks'
schematics, and "model" the C++ loop model on parameters that the same bench measured at that corner on those
netlists. The rows that are not met, and the review findings still open, stand in `signoff/pending`.

| row | limit | tt | ss | ff | source and bench |
|---|---|---|---|---|---|
| drawn_spread_800 | 0.70 to 1.00 % | 0.847 % | 0.879 % | 0.831 % | extracted, oscillator: the drawn block alone, extremes held at its modulation inputs |
| DRC, LVS, extraction | clean, matched | pass | | | extracted: KLayout and Magic decks, netgen; 7910 µm² |
| spread_400 | 0.70 to 1.00 % | 0.868 % | 0.903 % | 0.847 % | schematic + drawn oscillator, osc: the logic's depth and balance codes from transistor decisions, extremes held from a run at those codes |
| spread_600 | 0.70 to 1.00 % | 0.888 % | 0.917 % | 0.846 % | schematic + drawn oscillator, osc |
| spread_800 | 0.70 to 1.00 % | 0.827 % | 0.860 % | 0.830 % | schematic + drawn oscillator, osc |
| tuning_coverage | ≥ 5 % | 10.03 % | 6.92 % | 11.34 % | schematic + drawn oscillator, osc |
| divider_margin | ≥ 10 % | 100 % | 50 % | 100 % | schematic + drawn oscillator, osc: highest correct point of the sweep |
| lock_typical, lock_corners | locked | 1 | 1 | 1 | schematic + drawn oscillator, loop: 8 µs settling run, and ten reference cycles of the whole transistor loop started 100 ps either side of lock |
| static_phase_error | ≤ 100 ps | 0.86 ps | 8.73 ps | 2.93 ps | schematic + drawn oscillator, loop settling run after the pulsed trim |
| static_phase_error_mismatch | ≤ 100 ps | 20.16 ps worst of 20 | | | schematic + drawn oscillator, pump: 20 mismatch samples at tt, each at its own lock band |
| reference_spur | ≤ -35 dBc | -95.3 dBc | -92.3 dBc | -96.1 dBc | schematic + drawn oscillator, pump with Kvco from the same run |
| power | ≤ 8 mW at tt | 3.96 mW | (3.38 mW) | (4.65 mW) | schematic + drawn oscillator, loop: whole transistor loop at 800 MHz into 100 fF |
| model_agreement | ≤ 20 % | 2.04 % | 2.64 % | 3.26 % | model against the loop's settling run, on a lean characterisation in the loop bench with the pump's measured charge curve |
| cold_lock | ≤ 40 µs | 23.9 µs | 24.1 µs | 21.2 µs | model |
| relock (125 °C) | ≤ 5 µs | 2.84 µs | 2.84 µs | 2.84 µs | model, each corner's process and supply at 125 °C |
| spread_bandwidth | ≤ 6.5 kHz | 4.90 kHz | 3.67 kHz | 3.82 kHz | model |
| spread_wander | ≤ 0.75 cycles | 0.463 | 0.484 | 0.439 | model |
| peak_reduction | ≥ 11 dB at ss | | 12.64 dB | | model at the 400 MHz spread that the model bench measures on transistors at ss (0.903 %); 13 dB stretch missed |
| period_jitter | ≤ 5 ps at ss | | 3.14 ps | | estimate from the drawn ring's impulse sensitivity and device noise, jitter bench |
| logic_bench | 0 failed cases | 0 | | | model around the Verilated logic |
| logic_reset | 0 unknown outputs | 0 | | | Icarus reset test |
| logic_setup_slack | ≥ 0 ns | 1.52 ns | | | flow: routed, worst of its slow and fast corners with a 5 % derate |
| logic_hold_slack | ≥ 0 ns | 0.095 ns | | | flow |
| logic_route | 0 violations | 0 | | | flow |
| held_band (own) | ≥ 0 % | 7.43 % | 4.46 % | 5.39 % | schematic + drawn oscillator, osc: both ways round, 400 and 800 MHz, with the xhigh_po stand-in |
| spread_mismatch (own) | 0.70 to 1.00 % | 0.762 % worst of 10 | | | schematic + drawn oscillator, spread: 10 mismatch samples at tt at the logic's codes, 0.762 to 0.883 % |
| trimmed_static_error (own) | ≤ 30 ps | 1.80 ps | 6.82 ps | 0.48 ps | schematic + drawn oscillator, pump without mismatch, at the band and vctrl that the loop locks in |
| model_correction (own) | ≤ 20 % | 0.03 % | 5.21 % | 1.79 % | model against the whole transistor loop: mean correction a detector cycle from the ten cycles' paired starts, 4.110 against 4.111, 3.739 against 3.554 and 4.343 against 4.266 ps |
| servo_runs_valid (own) | 1 | 1 | 1 | 1 | schematic + drawn oscillator, osc: every servo run on a real operating point after its rerun; 1 in each of the spread bench's 10 mismatch samples too |
| depth_search_slow_cold (own) | 1 | | 1 at 1.71 V, 1 at 1.89 V | | schematic + drawn oscillator, crossing: ss at -40 °C, with the xhigh_po stand-in; depth codes 50/55 and 47/55 at 400 and 800 MHz at 1.71 V, 49/54 at 1.89 V |
| spread_slow_cold (own) | 0.70 to 1.00 % | | 0.906 and 0.830 % at 1.71 V, 0.886 and 0.841 % at 1.89 V | | schematic + drawn oscillator, crossing: 400 and 800 MHz at the logic's codes |

Beside the rows, the benches print what they rest on. In the osc bench the drawn oscillator reaches 800 MHz in band
3, 1 and 6 at tt, ss and ff, and the loop bench locks in the same bands. The ring's incremental gain beside the
spreads is 0.86 to 0.89 at 800 MHz and 0.88 to 0.93 at 400 MHz, so the spread falls with frequency: at 800 MHz it
sits under the design centre of 0.88 %, at tt and ff under 0.84 % (`spread_centre` in the pending list). Kvco at the settled vctrl for 800 MHz is 328, 302 and 375 MHz/V at tt, ss and
ff, and the pulsed trim ends at code 21, 23 and 21. The pump bench takes the band that the logic picks, band 3, 1
and 6 at 0.852, 0.717 and 0.875 V. The logic after the flow takes 24,071 µm² in 2,574 cells (fill and taps left
out) on a fixed die of 240 by 240 µm. The ten transistor cycles, at a 12.5 ps maximum step, start within 3.75,
2.50 and 2.50 ppm of the target frequency at tt, ss and ff, and correct by 4.111, 3.554 and 4.266 ps a detector
cycle, against 4.052, 3.683 and 4.528 ps in the settling deck on the same starts (1.5, 3.5 and 5.8 % apart) and
4.110, 3.739 and 4.343 ps in the model. The model takes the net charge that the detector and pump deliver per detector cycle against skew, measured
on transistors in each gear; near lock that is 13 to 14.5 µA per unit skew against the 10 µA branch currents,
because of a switching charge of about 0.3 fC at the end of each pulse pair. The spreads are judged at the depth
and balance codes that the logic's searches reach on the transistor comparator's decisions: depth 33, 44 and 25
and balance 9 at tt, ss and ff, and depth 29 to 36 and balance 4 to 12 over the mismatch samples. Every servo run
is checked on the triangle generator's strings, triangle and biases after its rerun. One run of the crossing bench
at 1.71 V started from a false operating point and was rerun, and no run of the corners did. At that crossing the
comparator contradicts its inputs by 5.8 to 16 mV in five decisions, beyond its 5 mV limit, and both searches
still end inside the range. The peak-reduction row is the largest power in a 120 kHz band. A receiver
with a 120 kHz Gaussian filter and a peak detector reads 6.82 dB at ss, because the triangle dwells at its turning
points. Period jitter is an estimate: ngspice has no periodic noise analysis, so the bench combines the ring's
impulse sensitivity from charge kicks with device noise from `.noise` at points of the cycle. Noise in the control
current gives 3.0 ps of the 3.14 ps (root sum of squares).

The clean-clone CI run of 1d17896 on eight cores took 42 minutes and 223 CPU-minutes for the whole of `.ci/run`,
and its benches printed 201 CPU-minutes (loop 69.8, pump 46.9, osc 26.3, model 21.4, spread 18.0, flow 8.3, crossing
6.7, jitter 2.2, oscillator 1.2, logic 0.2). The run of aa6c3fd, on a slower shared machine, printed 514 for the
same benches without the crossing bench, so CPU per run differs about twofold between machines. Both are over the
150 CPU-minutes that CI is budgeted (`ci_cpu` in the pending list). In the run of 1d17896 fourteen runs were taken
from other benches' identical runs, 495 CPU-s of work (the slow corner's characterisation for its 125 °C point and
the trim search at each corner). The pump bench's trim trials at its 23 runs and the loop bench's runs from lock
set most of it. No two-core run was made of these sources.
The drawn oscillator is simulated with its parallel fingers merged, which reads the same
figures as Magic's netlist at a quarter of the cost.

![Band tuning at tt, schematic with the drawn oscillator](doc/tuning_tt.png)
![Settling run at tt, schematic with behavioural oscillator and divider](doc/lock_tt.png)
![Phase noise by source at ss, estimate on the drawn oscillator](doc/phase_noise_ss.png)
![Drawn oscillator](doc/oscillator_layout.png)

The first three plots come from the tt and ss folders of the osc, loop and jitter benches of the CI run of 6f87ab1.

## Set-up

```
make        # the model, the drawn oscillator and its extraction, the osc, loop and pump benches at tt and the model bench at ss, and their results tables
make test   # the logic's lint, synthesis read, sequence cases and reset test, then the unit tests
```

`make` runs its benches side by side without the mismatch samples, which belong to the sign-off. The model bench
runs at ss, where the specification takes the peak reduction. Benches share identical ngspice runs through
`build/spice_cache`, which `make clean` empties: the model bench's 125 °C point at ss takes the slow corner's
characterisation, and the loop and pump benches run their trim search once a corner. How long each target takes:

| target | time | run |
|---|---|---|
| `make` | 37 minutes, 71 CPU-minutes on eight cores, most of it the loop bench at tt (settling run 941 CPU-s, transistor run 774 CPU-s) | clean clone of 123e280, with a flow run beside it |
| `make test` | about 2 minutes | 624 tests on 1d17896 |
| `make layout` | a few seconds | |
| `make flow` | about 8 minutes and 13 CPU-minutes | `flow/run` on aa6c3fd's flow settings, beside other runs |
| `make signoff` | about as long as CI | |
| `make plots` | the osc and loop benches at tt one after the other, 7 and 14 minutes in the two-core CI run of 1b8b41b | |
| `make loop-whole` | hours of CPU, the whole transistor loop for 8 µs at tt, kept out of CI | |

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It judges every
row of the specification at the typical, slow and fast corners, and only SIGNOFF PASS is signed off. Rows that are
not met yet, and benches, faults and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints. The other tools are ngspice 45 with the sky130A kit under `$PDK_ROOT`, Magic, Netgen and
KLayout (through the sign-off), OpenROAD with its flow scripts in `$FLOW_HOME`, Verilator, Icarus Verilog, Yosys,
g++, Python 3 with numpy, pytest and gdstk, and make. `benches/run_deck benches/DECK.sp CORNER NAME=VALUE`
runs any sign-off deck by hand, and `benches/run_bench BENCH CORNER` runs a whole bench outside the sign-off.

## Layout

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `sscg_analog.sp`, the analog macro that wires them |
| `layout/` | the drawing script of the oscillator cell, the merge of its extracted netlist's parallel fingers, and the plot script |
| `benches/` | the plain decks that the sign-off benches run; `sscg/`: the bench scripts and their measurement code; `blocks/`: development decks a block |
| `logic/` | the SystemVerilog logic, one module a file |
| `flow/` | the configuration, constraints and run script of the logic's OpenROAD flow |
| `model/` | the C++ event-driven loop model around the Verilated logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the logic's tests, test cases and the planted faults |
| `doc/` | datasheet, design notes and the design review table |

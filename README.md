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

Figures from one `signoff run signoff/sscg.toml` of this design (the CI script's run, on schematics with estimated
wire loads; nothing is drawn or extracted yet). The sign-off verdict is SIGNOFF OPEN: the specification's rows in
the table are met, the project's own held_band row is not, and everything still open is listed in `signoff/pending`.

| row | limit | tt | ss | ff | bench and run |
|---|---|---|---|---|---|
| lock_typical, lock_corners | locked | 1 | 1 | 1 | loop: settling run (8 µs, behavioural oscillator and divider fitted at the corner) and ten detector cycles of the whole transistor loop |
| static_phase_error | ≤ 100 ps | 46.2 ps | 56.4 ps | 35.2 ps | loop: settling run, mean of the last 20 detector cycles |
| power | ≤ 8 mW at tt | 2.68 mW | (2.47 mW) | (2.98 mW) | loop: whole transistor loop at 800 MHz into 100 fF, last 200 ns |
| spread_400 | 0.70 to 1.00% | 0.856% | 0.845% | 0.859% | osc: triangle extremes at the replica threshold, held as DC |
| spread_600 | 0.70 to 1.00% | 0.838% | 0.824% | 0.842% | osc |
| spread_800 | 0.70 to 1.00% | 0.733% | 0.789% | 0.817% | osc |
| tuning_coverage | ≥ 5% | 11.4% | 8.7% | 13.8% | osc: all 32 bands at vctrl 0.5 and 1.2 V |
| divider_margin | ≥ 10% | 74.2% | 51.8% | 58.4% | osc: divider limit against band 0 at vctrl = vdd |
| held_band (own row) | ≥ 0% | -3.49% | -1.94% | -5.76% | osc: band found at -40 °C and 1.89 V, measured at 125 °C and 1.71 V; unmet, pending |

Beside the rows, the benches print what they rest on. The ring's incremental gain (df/f)/(dI/I) is 0.97, 0.95 and
0.93 at 400, 600 and 800 MHz at tt (0.895 at 800 MHz at ss to 0.977 at 400 MHz at ff, against a budget of 0.9 to 1.0), and Kvco at the settled vctrl is 349 MHz/V at
tt, 339 at ss and 484 at ff. The model, pump, jitter, logic and flow benches are not built yet, so their rows
(peak reduction, cold lock, relock, spreading-gear bandwidth and wander, model agreement, static error under
mismatch, reference spur, period jitter and the logic's rows) stand open. The 8 µs run of the whole transistor
loop (`make loop-whole`) was not run: at about 1.2 s of CPU per simulated ns it needs close to three hours a
corner.

![Band tuning at tt, schematic](doc/tuning_tt.png)
![Settling run at tt, schematic with behavioural oscillator and divider](doc/lock_tt.png)

## Set-up

```
make        # typical-corner osc and loop benches, then the results table
make test   # unit tests of the bench measurements
```

`make signoff` runs the whole sign-off, and `make plots` remakes the two figures above from fresh tt runs of the
osc and loop benches. `make loop-whole` runs the whole transistor loop for 8 µs at the typical
corner, which takes hours of CPU and is kept out of CI.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It judges every
row of the specification at the typical, slow and fast corners, and only SIGNOFF PASS is signed off. Rows that are
not met yet, and benches, faults and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints. The other tools are ngspice 45 with the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and
pytest, and make.

## Layout

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and `sscg_analog.sp`, the analog macro that wires them |
| `benches/` | `sscg/`: the osc and loop benches and their measurement code; `blocks/`: development decks a block |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements |
| `doc/` | datasheet, design notes and the design review table |

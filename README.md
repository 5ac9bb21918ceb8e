# kimber-spread

kimber-spread is a spread-spectrum clock generator IP for SKY130. An integer-N charge-pump PLL with a
current-controlled three-stage ring multiplies a 50 MHz reference to 400 to 800 MHz in 25 MHz steps, and spreads
its output by a constant centre percentage with a 32.55 kHz triangle. The spread is a current added at the ring's
input as a fixed fraction of the control current, and every band keeps frequency proportional to that current, so
the percentage holds across bands and corners. A depth servo sets the triangle's amplitude against a replica of
its own degeneration resistor. Circuits are hand-written SPICE on the kit's devices, the benches are ngspice decks
driven by Python scripts, and the loop model (C++) and the logic (SystemVerilog) are still to be built.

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

RESULTS_TABLE

## Set-up

```
make        # typical-corner osc and loop benches, then the results table
make test   # unit tests of the bench measurements
```

`make signoff` runs the whole sign-off. `make loop-whole` runs the whole transistor loop for 8 µs at the typical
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

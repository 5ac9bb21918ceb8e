# kimber-spread datasheet

kimber-spread is a spread-spectrum clock generator for SKY130. An integer-N charge-pump PLL with a
current-controlled three-stage ring multiplies a 50 MHz reference to 400 to 800 MHz in 25 MHz steps and
spreads the output by a constant centre percentage with a 32.55 kHz triangle. Supply is 1.8 V ±5% and the die
runs from -40 to 125 °C.

The spread is injected as a current at the oscillator's input. Every band keeps frequency proportional to the
control current I_ctrl, so a modulation current that is a fixed fraction of I_ctrl gives the same percentage in
every band. The triangle generator integrates a copy of I_ctrl onto a MIM capacitor and a degenerated pair turns
the triangle back into a current. A depth servo closes the amplitude: at each reversal a clocked comparator
checks the peak against a copy of I_ctrl in a replica of the degeneration resistor, and the logic steps a 6-bit
mirror ratio until the peak sits on that threshold. The spread then rests on matched resistor and mirror ratios.

## Pins

| pin | direction | description |
|---|---|---|
| ref | in | 50 MHz reference, 1.8 V CMOS |
| clk_out | out | 400 to 800 MHz spread clock into up to 100 fF |
| bias_in | in | 10 µA from the die's bias generator |
| reset_n | in | asynchronous reset, released in step with ref |
| standby | in | stops the ring and holds the loop |
| psel, penable, pwrite, paddr[3:0], pwdata[15:0], prdata[15:0], pready | in, out | APB3 register port in the ref clock domain |
| locked, spreading | out | status |
| vdd, vss | | 1.8 V supply and ground |

The analog macro `sscg_analog` carries the same ref, bias_in and clk_out pins. Its other pins are the logic's
controls and status lines, listed in the block table below.

## Blocks

| block | ports besides vdd, vss | job |
|---|---|---|
| ref_halver | ref, reset, ref_half | TSPC divide-by-2; reset holds ref_half low and fixes its parity |
| pfd | ref_half, feedback, reset, up, up_b, down, down_b, lead, in_window | tri-state PFD with a reset delay against dead zone; reset holds both outputs low |
| comparator | in_p, in_n, strobe, high | clocked latch, shared by the pump and the triangle generator |
| charge_pump | up, up_b, down, down_b, vctrl, gear, trim[4:0], calibrate, strobe, high, enable, bias_pump | current steering with a unity-gain replica; 10 µA wide gear, 4 nA spreading gear; calibrate mode read by the comparator |
| loop_filter | vctrl, gear, preset, preset_level | C1 195 pF, zero resistor 14 kΩ or 400 kΩ, C2 8 pF; preset parks both capacitors |
| vi_converter | vctrl, i_vi, enable, bias_vi | degenerated NMOS with a fixed part |
| current_summer | i_vi, mod_p, mod_n, spread_on, bias_p, bias_n, i_copy, enable | I_ctrl = 5·I_vi + (mod_p - mod_n); spread_on low steers the modulation to a dummy load; i_copy = I_ctrl/8 |
| ring_oscillator | bias_p, bias_n, band[4:0], run, phase1..3 | three current-starved stages with binary MIM bands |
| edge_shaper | phase1..3, clk | rail-to-rail edges |
| divider_cell, divider | clk, ref_half, ratio[5:0], run, feedback | 2/3 chain of TSPC cells with range extension, 16 to 32 |
| output_buffer | clk, clk_out | tapered inverters into 100 fF |
| triangle_generator | i_copy, ramp_up, run, centre, depth[5:0], balance[3:0], strobe, mod_p, mod_n, beyond | integrator, degenerated pair, replica threshold and comparator |
| bias | bias_in, enable, bias_pump, bias_vi, preset_level | mirrors and the preset level |

## Sequences

The logic that runs these sequences is not built yet. The benches drive its signals, and the rules below are
the ones it must follow.

Cold start resets the halver and the PFD, parks both filter capacitors at preset_level, and runs a five-step
binary band search by counting `feedback` against the reference (64 reference cycles in the first three steps,
128 in the last two). The pump trim runs during the search with both branches on in calibrate mode. Each trial
holds the trial node at vctrl while the strobe is high, integrates the net current for about 160 ns after the
strobe falls, and is decided on the strobe's rise; `high` means the up current is the larger, and a higher trim
code means more down current. The loop then closes in the wide gear, and lock means `in_window` for 32 detector
cycles in a row.

The divider's `run` is retimed on a rising ref_half edge, and the first feedback edge comes one full count after
that edge plus the divider's latency. The PFD and the pump are released on the falling ref_half edge in between,
so the first edges that the PFD compares are the next ref_half rise and the first counted feedback edge. This
order holds at cold start and at wake-up.

Calibration is valid once the band search and the pump trim have finished. Reset and every write of the ratio
clear it, and so does standby asserted while a search runs. While it is clear, a wake-up or a ratio write runs
the whole cold start, parking the filter and searching again, instead of relocking on the held codes.

The depth servo searches with `spread_on` low, so the ring never sees the modulation in the wide gear. Each trial
starts from the centre with a 384-cycle segment and is judged at the peaks of a whole period. The gear shifts with
the triangle held at its centre, `spread_on` goes high, and the depth ramps to its code over about ten periods.

Standby stops the ring, holds the PFD in reset, opens the pump, and keeps vctrl and the codes.

## Results

See the table in the README. Each figure names the bench run that made it.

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
| pfd | ref_half, feedback, reset, calibrate, up, up_b, down, down_b, lead, in_window | tri-state PFD with a reset delay against dead zone; reset holds both outputs low; in calibrate both flops take ref_half |
| comparator | in_p, in_n, strobe, high | clocked latch, shared by the pump and the triangle generator |
| charge_pump | up, up_b, down, down_b, vctrl, gear, trim[4:0], calibrate, strobe, high, enable, bias_pump | current steering with a unity-gain replica; 10 µA wide gear, 4 nA spreading gear; in calibrate the pulses go to a 0.5 pF trial node that the comparator reads |
| loop_filter | vctrl, gear, preset, preset_level | C1 195 pF, zero resistor 14 kΩ or 400 kΩ, C2 8 pF; preset parks both capacitors |
| vi_converter | vctrl, i_vi, enable, bias_vi | degenerated NMOS with a fixed part |
| oscillator | i_vi, mod_p, mod_n, spread_on, enable, i_copy, band[4:0], run, clk, phase1..3 | the drawn block: current summer, ring and edge shaper |
| current_summer (in oscillator) | i_vi, mod_p, mod_n, spread_on, bias_p, bias_n, i_copy, enable | I_ctrl = 5·I_vi + (mod_p - mod_n); spread_on low steers the modulation to a dummy load; i_copy = I_ctrl/8 |
| ring_oscillator (in oscillator) | bias_p, bias_n, band[4:0], run, phase1..3 | three current-starved stages with binary MIM bands |
| edge_shaper (in oscillator) | phase1..3, clk | rail-to-rail edges |
| divider_cell, divider | clk, ref_half, ratio[5:0], run, feedback | 2/3 chain of TSPC cells with range extension, 16 to 32 |
| output_buffer | clk, clk_out | tapered inverters into 100 fF |
| triangle_generator | i_copy, ramp_up, run, centre, depth[5:0], balance[3:0], strobe, mod_p, mod_n, beyond | integrator, degenerated pair, replica threshold and comparator |
| bias | bias_in, enable, bias_pump, bias_vi, preset_level | mirrors and the preset level |

## Registers

The register port is APB3 in the ref clock domain, with no wait states. Addresses are word addresses on
paddr[3:0]; other addresses read 0 and ignore writes.

| paddr | name | access | bits |
|---|---|---|---|
| 0 | RATIO | rw | [5:0] divide ratio, reset 24 |
| 1 | CONTROL | rw | [0] spread enable (reset 1), [1] recalibrate (write 1, reads 0) |
| 2 | STATUS | ro, bit 4 write-1-to-clear | see below |
| 3 | BAND | ro | [4:0] band code, 0 fastest |
| 4 | TRIM | ro | [4:0] pump trim code, 16 at centre |
| 5 | DEPTH | ro | [5:0] depth driven to the triangle generator, [13:8] the servo's depth code |
| 6 | BALANCE | ro | [3:0] balance driven, [11:8] the servo's balance code |

| STATUS bit | name | meaning |
|---|---|---|
| 0 | locked | lock in the wide gear, held while spreading until loss of lock |
| 1 | spreading | spreading gear on and modulation reaching the ring |
| 2 | searching | band search or pump trim running |
| 3 | failed | a calibration that cannot succeed; cleared by recalibrate or reset |
| 4 | ratio error | the last ratio write was outside 16 to 32 and was refused |
| 5 | calibration valid | band and trim found since the last reset or ratio write |
| 6 | depth valid | the depth and balance search has finished |
| 7 | standby | standby is in force |
| 8 | lead | the detector's lead flag, synchronised |
| 11:9 | failure cause | 0 none, 1 band, 2 trim, 3 lock time-out, 4 depth or balance search at an end code, 5 depth or balance at an end code while spreading |

A ratio write outside 16 to 32 is refused. The old ratio stays and the ratio error bit is set. A good write
clears that bit and runs the whole cold start. A calibration that cannot succeed sets failed with its cause
within a bounded time, never claims lock, and waits for recalibrate or reset.

## Sequences

Times are in reference cycles of 20 ns.

Cold start holds the halver in reset for 4 cycles, parks both filter capacitors at preset_level for 64 cycles
and runs a five-step binary band search from band 0, most significant bit first. Each trial counts `feedback`
against the reference, 64 cycles in the first three steps and 128 in the last two, and keeps its bit when the
count reaches the target, since a higher band is slower. The search ends by counting the found band and its
slower neighbour on 128 cycles, and the count nearest the target wins. A band whose count is more than 9.4 %
from the target, or zero, fails the calibration.

The pump trim runs during the search. In calibrate the PFD clocks both of its flops on ref_half and leaves
reset, so each detector cycle gives both pump branches one reset-width pulse, as the loop sees them in lock, and
the pump steers them into its trial node instead of vctrl. Each of the five trials sets the code for 4 cycles,
holds `pump_strobe` low for 16 detector cycles from a falling ref_half edge, and reads `pump_high` on the third
edge after the strobe rises. `pump_high` high means the up charge is the larger and keeps the bit. An end code
(0 or 31) fails the calibration.

The divider's `run` is raised where ref_half falls and is retimed on the next ref_half rise, and the first feedback
edge comes one full count after that rise plus the divider's latency. The PFD and the pump are released on the
falling ref_half edge in between, so the first edges that the PFD compares are the next ref_half rise and the first
counted feedback edge. This order holds at cold start and at wake-up. Lock means `in_window` for 48 detector cycles
in a row, and 2 detector cycles in a row outside the window lose it in the wide gear. Lock must come within
4096 cycles of the release or the calibration fails.

Calibration is valid once the band search and the pump trim have finished. Reset and every write of the ratio
clear it, and so does standby asserted while a search runs. While it is clear, a wake-up or a ratio write runs
the whole cold start, parking the filter and searching again, instead of relocking on the held codes.

The depth servo searches with `spread_on` low, so the ring never sees the modulation in the wide gear. Each
trial holds the triangle at the centre for 32 cycles, then holds its code from the centre over a whole period, and
is judged at the upper peak that ends the first 384-cycle segment and the lower peak after it. One search keeps
each bit while the upper peak stays inside its threshold and another while the lower peak does. A trial serves
both while their candidates agree, so the search takes 6 to 12 trials, and the depth is set to the mean of the
two codes, rounded down. An offset of the comparator or of the pair moves both thresholds the same way and
parts the two codes without moving their mean. Four balance trials of 4 periods each follow at the upper
search's code, each judged on the last upper peak, and the balance is set one code above the last one that
still drifts up. The balance codes span -6.25 to +5.5 % of the falling slope around code 8, 0.764 % a code in
the typical parameters. The benches replay both searches on the transistor comparator's decisions and judge every
spread at the codes that they reach. The gear then shifts with the triangle held at its centre, `spread_on` rises 64 cycles later,
and the depth ramps from zero to its code over 20 centre crossings. While spreading, the servo steps the depth
by one at a centre crossing when both peaks or neither are beyond, and a one-sided peak gives a one-period
balance kick, which moves the triangle onto thresholds that an offset has shifted. Loss of lock while spreading
is a feedback count over a whole modulation period (1536 cycles) that leaves 768 ±2.

The oscillator is drawn (`layout/oscillator.py`, 7910 µm², about 127 by 62 µm) and every bench simulates its
extracted netlist. The current summer stands left of the ring, and the ring's three stages are one drawn cell
placed three times, each with its phase's 31 MIM units, so the phases carry equal wiring (about 54 fF each in the
extracted layout; area and capacitance from `make layout` and the sign-off's extraction in the CI run of 27c3286). The
phase ports are brought out for the jitter bench's charge kicks and are otherwise left open.

![Drawn oscillator](oscillator_layout.png)

Standby stops the ring, holds the PFD in reset, opens the pump, keeps vctrl and the codes, and holds the
triangle at its centre. Wake-up restarts the bias for 32 cycles and releases the divider, PFD and pump in the
order above, then relocks in the wide gear before the gear shift.

## Results

See the table in the README. Each figure names the bench run that made it.

The peak reduction is specified as the largest power in any 120 kHz band near the 400 MHz fundamental, against
the unspread clock in the same band: 12.64 dB at ss at a spread of 0.903 % (model on the slow corner's parameters,
with its modulation set to the spread that the model bench measured on transistors at the logic's depth and balance
codes, clean-clone CI run of 1d17896). An EMI receiver with a 120 kHz Gaussian filter and a peak detector reads
less, 6.82 dB in the same run, because the triangle dwells at its turning points.

The loop model takes the detector and pump as the net charge they put into the filter per detector cycle against
the skew of feedback to ref_half, measured on transistors in each gear. Near lock the wide gear delivers 13 to
14.5 µA per unit skew, against its 10 µA branch currents, because of a switching charge of about 0.3 fC at the end
of each pulse pair. The spreading gear's curve is not symmetric about lock: at ss it runs flat from 0 to +1 ns, and
at ff its zero sits 0.35 ns early. From 100 ps either side of lock the model corrects 4.110, 3.739 and 4.343 ps a
detector cycle at tt, ss and ff, against 4.111, 3.554 and 4.266 ps in the whole transistor loop (same CI run).

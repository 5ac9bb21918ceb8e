# Loop model

The model is an event-driven simulation of the loop around the Verilated `sscg_logic`. It runs from one parameter
file a corner, which the characterisation writes from the block benches (tests/cases/model_tt.txt is a hand-made
file of the same form). `make` builds `build/sscg_model` with Verilator, and `make analog` builds the analog part
alone, with every logic pin held at its reset level, for the unit tests.

## What it carries

Events are the reference's edges, the halver's edges, the feedback edges, the end of each detector reset pulse and
the logic's output changes. Between events the pump current is constant, and the two filter voltages follow the
exact solution of C2 at vctrl with the zero resistor and C1 behind it, plus the leakage into vctrl. The ring's
phase is the integral of its frequency, taken by four-point Gauss-Legendre quadrature of that exact vctrl over each
interval. The frequency comes from the band table through a monotone cubic in vctrl, times (1 + ring_gain times
the triangle's modulation fraction) while spread_on is high, times the bias wake-up after enable rises.

- The detector is tri-state. Both branches stay on for the reset width once both edges have arrived, and lead and
  in_window are set from that cycle's two edges. At the end of each pulse pair the filter gets the rest of the
  charge that the transistors deliver at that skew: each gear's measured curve of net charge per detector cycle
  against the skew of feedback to ref_half, less what the branch currents carry in the model's pulses at the
  curve's trim code, taken straight between the curve's points and held at its ends beyond them. The branch
  currents follow the logic's trim code, so a code other than the curve's moves the charge by its down current.
- In calibrate mode the detector takes ref_half on both flops, so every ref_half rise gives a pair of reset-width
  pulses. The pump leaves vctrl alone and adds its net charge to the trial node at each of them while pump_strobe
  is low. pfd_reset holds the detector, so no trial charge arrives while it is high. The strobe's rise decides
  pump_high.
- The divider starts or stops on a ref_half rise, counts the ratio in ring cycles and puts each feedback rise one
  latency after its last counted cycle.
- The halver toggles on every reference rise after its reset falls. Parity 1 misses the first rise.
- The triangle is an integrator: depth sets the slope, balance the down slope, centre holds it at zero, and its
  comparator decides beyond at each rise of triangle_strobe, with its offset. It clips at three times the threshold.
- Preset pulls both capacitors to preset_level_v with the time constant that the parameter file's settling time
  gives from the farther supply rail.

The logic's outputs take effect 0.5 ns after the clock edge that makes them, later than the halver's edge, so a
divider_run set on one edge is retimed on the next ref_half rise. Limits of every run are counts of reference
cycles.

## Commands

Each command takes `--parameters FILE` and prints `name = value` lines. `--trace FILE` lists the logic's pin
changes.

| command | options | prints |
|---|---|---|
| cold | --ratio, --parity | cold_lock_us from reset release to locked, band, trim, vctrl |
| relock | --ratio, --parity, --standby-cycles | relock_us from wake to locked after standby entered while spreading, with the hot leakage |
| bandwidth | --ratio, --band | bandwidth_khz, the spreading gear's closed-loop -3 dB point from reference phase tones |
| spread | --ratio, --parity, --periods, --phase-file, --edge-file, --spread-pct | the reference and feedback edges from the gear shift on, the ring's phase at each reference rise (unspread, then spread), and spread_pct, the ring's centre spread at the triangle's mean extremes |
| step | --band, --vctrl, --trim, --step, --cycles, --ratio, --start, --gear | one line `error k time error` a detector cycle after a phase step, in the wide gear unless `--gear spread`, and one line `charge k charge` with the net charge into the filter in that cycle |
| filter | --current, --gear, --start, --stop | both capacitor voltages under a constant current |
| frequency | --band, --vctrl | the band table's frequency |
| case | --name, --target-code | the logic bench's checks and a verdict |

With `--spread-pct` the spread command runs twice. The second run scales the ring's modulation gain so that the
triangle's mean extremes over the recorded periods give that centre spread, and it must repeat the first run's
reversals, since the triangle follows its own comparator alone. The model bench sets it at 400 MHz from the spread
that the oscillator bench's path measures at the slow corner.

In `step` the loop starts with both capacitors at --vctrl and the first feedback edge --step after the first
ref_half rise. With `--start settled` it starts instead at the vctrl where the model's ring runs at the target, so a
table that misplaces the frequency at the given vctrl does not add a frequency step. The loop bench reads the same
response through `model_step_response` in benches/sscg/model.py.

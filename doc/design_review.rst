Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each finding below was shown with a failing case and checked by
recomputing its numbers. A second reading of the plan against the specification added cases S1 to S3.
No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An open-loop triangle amplitude is a mirror ratio times 15.36 us over R·C. The kit's passive
       corners move 0.85 % to 0.66 % (slow) and 1.13 % (fast), and xhigh_po falls 22 % from 25 to 125 °C.
     - serious
     - Depth servo. A clocked comparator checks each peak against a copy of I_ctrl in a replica of the
       degeneration resistor, and the logic steps a 6-bit mirror ratio.
     - osc bench spread rows at every corner; its triangle run prints the peaks against the threshold.
       The servo logic is not built yet.
   * - R2
     - Static error taken to the next feedback edge reads 39.94 ns when feedback leads by 60 ps.
     - serious
     - Signed error to the nearest feedback edge, wrapped into ±20 ns; mean, then absolute value.
     - unit tests of the measurement: 50 ps early and late, 60 ps lead, 25 ns wrap, missing edge
   * - R3
     - With an 18 kΩ zero the slowest pole is 2.6 us with a -30 % residue, so the printed static error
       after 6 us is still the transient.
     - serious
     - Zero resistor about 14 kΩ; the loop run starts from 0.5 ns with both capacitors at the settled
       vctrl, runs 8 us and bounds drift over the last 20 cycles under 5 ps.
     - loop bench at every corner, with its drift figure
   * - R4
     - 5 nA, 500 kΩ and 180 pF peak 2.1 dB and reach 7.2 kHz at a band edge, over 6.5 kHz.
     - serious
     - 4 nA, about 400 kΩ, 195 pF, and the band search picks the band centre nearest the target.
     - spreading-gear branch and 400 kΩ resistor are in the transistor pump and filter; the
       spread_bandwidth row needs the model bench, not built yet
   * - R5
     - Searching the depth with the modulation on in the wide gear puts a 0.95 ns ramp error on the
       detector, and loss of lock fires mid-search.
     - serious
     - The summer's spread_on steers the modulation to a dummy load while the wide gear runs.
     - current summer with spread_on; the logic bench case is not built yet
   * - R6
     - A depth code changed at a reversal is judged from the previous extreme, so the triangle ends
       one-sided at 0.45 % or 1.08 %.
     - serious
     - Each search trial starts from the centre with a 384-cycle segment, and later steps are applied
       at centre crossings.
     - the triangle generator's centre input; the logic and model cases are not built yet
   * - R7
     - The divider never sees ref_half and the halver's parity is unknown, so half the wake-ups start
       20 ns off.
     - serious
     - ref_half goes to the divider, which retimes run on its rising edge; the halver has a reset.
     - loop bench releases the divider through the transistor halver and divider; the relock row
       needs the model bench, not built yet
   * - R8
     - A 64-cycle count leaves 3.1 % error and the pump trim follows the settling tail, so cold lock
       nears 40 us.
     - serious
     - Park both capacitors, count 128 cycles in the last two steps, and trim the pump open-loop during
       the search with the comparator reading the net current.
     - loop filter preset and pump calibrate mode; the loop bench runs the five-step trim search on
       transistors. The cold_lock row needs the model bench, not built yet
   * - R9
     - Repeated characterisation, relock runs at 125 °C and faults bring CI to about 40 minutes.
     - serious
     - Characterisation in few ngspice starts, the loop run held to 15 minutes, faults aimed at short
       benches.
     - CPU time in each bench log and the wall time printed by the CI script
   * - R10
     - Without a PFD reset, UP is set after standby and the first pulse puts 27 mV on C1.
     - minor
     - The PFD has a reset that holds both outputs low, released with the pump on the divider's
       release.
     - PFD block bench; the loop bench holds the PFD in reset until the divider runs
   * - R11
     - A lightly starved ring has f about I^0.85, so 0.85 % of current gives 0.72 % of frequency.
     - serious
     - Ring incremental gain budgeted at 0.9 to 1.0; threshold set for 0.88 % at its typical value.
     - osc bench prints the gain beside each spread: 0.895 (800 MHz, ss) to 0.977 (400 MHz, ff), with the
       spread rows met at every corner
   * - R12
     - The 13.5 dB peak-reduction budget was the flat-spectrum bound; an ideal triangle's lines give
       12.2 dB at 0.85 %.
     - serious
     - Design centre 0.88 %, stretch left to a shaped profile.
     - needs the model bench, not built yet
   * - S1
     - A band found at -40 °C and 1.89 V must hold while the die warms to 125 °C and the supply falls
       to 1.71 V. Supply alone moves a starved ring about 10 %, which can leave a ±15 % band.
     - serious
     - Budget the drift at a held band and keep tuning range for it; the band search alone does not.
     - the project's own row held_band: the osc bench finds the band at -40 °C and 1.89 V and measures its
       margin at 125 °C and 1.71 V on the same process, at 400 and 800 MHz
   * - S2
     - A ratio written after cold start, or standby held through reset, never gets a band search, so
       the loop may never lock.
     - serious
     - A calibration-valid flag, set when search and trim finish and cleared by reset or a ratio
       write. While it is clear, wake-up or a ratio write runs the whole cold start.
     - rule in the datasheet's sequences; the logic is not built yet
   * - S3
     - Divider, PFD and pump released on one ref_half edge: release delay decides whether the PFD
       takes that edge, and the wrong reading costs a 40 ns error.
     - serious
     - The first feedback edge comes one full count after the divider's release edge, and the PFD is
       released on the falling ref_half edge in between.
     - divider block bench; the loop bench uses this sequence at every corner. The divider's latency leaves
       the first counted error at 0.8 ns plus up to one clock period (2.1 ns at 800 MHz), more than the
       relock budget's 1 ns; the relock row needs the model bench, not built yet

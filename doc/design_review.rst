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
     - osc bench spread rows at every corner at the depth code that the servo converges to on transistor
       decisions; logic bench cases of the servo for low, middle and high target codes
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
     - spread_bandwidth row of the model bench at every corner, over ratios 16, 24 and 32 and the bands the
       search picks
   * - R5
     - Searching the depth with the modulation on in the wide gear puts a 0.95 ns ramp error on the
       detector, and loss of lock fires mid-search.
     - serious
     - The summer's spread_on steers the modulation to a dummy load while the wide gear runs.
     - current summer with spread_on; the logic bench's servo cases run the search with the lock monitor
       on
   * - R6
     - A depth code changed at a reversal is judged from the previous extreme, so the triangle ends
       one-sided at 0.45 % or 1.08 %.
     - serious
     - Each search trial starts from the centre with a 384-cycle segment, and later steps are applied
       at centre crossings.
     - the triangle generator's centre input; logic bench cases of the servo for low, middle and high
       target codes, and the sequence test's check that steps fall at centre crossings
   * - R7
     - The divider never sees ref_half and the halver's parity is unknown, so half the wake-ups start
       20 ns off.
     - serious
     - ref_half goes to the divider, which retimes run on its rising edge; the halver has a reset.
     - loop bench releases the divider through the transistor halver and divider; the model's relock
       and cold-lock rows run both halver parities
   * - R8
     - A 64-cycle count leaves 3.1 % error and the pump trim follows the settling tail, so cold lock
       nears 40 us.
     - serious
     - Park both capacitors, count 128 cycles in the last two steps, and trim the pump open-loop during
       the search with the comparator reading the net current.
     - cold_lock row of the model bench at every corner; the pump bench runs the five-step pulsed trim
       search on transistors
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
     - peak_reduction row of the model bench at the slow corner, with the Gaussian-filter reading beside it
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
     - logic bench cases of a ratio write while locked, standby during a search and standby held
       through reset
   * - S3
     - Divider, PFD and pump released on one ref_half edge: release delay decides whether the PFD
       takes that edge, and the wrong reading costs a 40 ns error.
     - serious
     - The first feedback edge comes one full count after the divider's release edge, and the PFD is
       released on the falling ref_half edge in between.
     - divider block bench; the loop bench uses this sequence at every corner. The divider's latency leaves
       the first counted error at 0.8 ns plus up to one clock period (2.1 ns at 800 MHz), more than the
       relock budget's 1 ns; the model's relock row carries that latency

Review of the first loop
------------------------

The first loop to land was reviewed by reading its netlists, benches, logs and plots, with a few short block
simulations to confirm a suspicion. No limit was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - i_copy from one small nfet against eight and the threshold feed from one pfet unit give a spread sigma
       near 10 %, so about a third of dice fall under 0.70 % at 800 MHz.
     - serious
     - I_ctrl summed into a diode of eight large units with the copy taken from one, a long P bank, a separate
       threshold sink reference and larger resistor units, all with the kit's ``mult``.
     - ``benches/blocks/spread_mismatch.sp``, 20 seeds at tt (sigma 0.94 % of the spread); the project's row
       spread_mismatch, 10 seeds at tt in the sign-off
   * - F2
     - The trim nulls the DC current difference while the loop sees reset-width pulses, which leaves 51 ps of
       static error at tt.
     - serious
     - Faster, matched switch drivers cut the switching charge from 0.51 to about 0.14 fC a cycle, and in
       calibrate the PFD clocks both flops on ref_half so each trial integrates 16 reset-width pulse pairs.
     - pump bench at every corner, nominal and 20 mismatch samples
   * - F3
     - Servo decisions wrong in 6 of 10 reversal checks, and a run away at ss.
     - serious
     - Comparator inputs held on equal capacitors from the strobe until the comparator has reset; decks
       force fine steps around each strobe.
     - ``benches/blocks/servo_decisions.sp`` at tt, ss and ff; the osc bench's depth search prints
       servo_decisions_right
   * - F4
     - A band found cold at high supply misses its target hot at low supply by up to 5.76 %.
     - serious
     - Native V-I input near its zero-temperature-coefficient density on high_po, band search to the
       nearest band at the park level.
     - the project's row held_band, both ways round, at every corner; ``benches/blocks/held_band.sp``
   * - F5
     - Open band plates float, so frequency depends on how the ring started (3.7 %).
     - serious
     - A minimum PMOS from each plate to its own node, gated by the band bit.
     - ``benches/blocks/ring_start.sp`` at tt, ss and ff (under 0.0002 %)
   * - F6
     - Band 0 reaches 976 MHz at ss, too little for a drawn ring's loss.
     - serious
     - More ring current: sources 1.75 and sinks 3.75 times the summer's reference.
     - ``benches/blocks/ring_oscillator.sp`` (1141 MHz at 1.2 V, 1203 MHz at vdd, ss); divider_margin row
   * - F7
     - The lock test bounds only first-to-last drift, so a ±250 ps swing passes.
     - serious
     - The last 20 errors must lie within 5 ps of one another.
     - unit tests of the lock measurement: swing, drift and excursion cases fail, both signs
   * - F8
     - A 1 ns maximum step may move the static error by up to 30 ps.
     - minor
     - The settling run's static error is shown to move by under 5 ps when the step is halved.
     - ``benches/run_bench loop tt --half-step`` (0.05 ps) and ss (0.50 ps)
   * - F9
     - Benches search the band at 0.85 V while the bias block parks the filter elsewhere.
     - minor
     - Benches search at the bias block's preset level, measured at each corner.
     - osc and loop benches at every corner
   * - F10
     - An operating point at ss converged to bias_n -0.49 V with 34 pA of i_copy.
     - serious
     - No zero-current state exists: the point is a false DC solution of the xhigh_po model. The triangle's
       centre level was found slow from power-up and now settles in 11.5 µs.
     - ``benches/blocks/power_up.sp`` at tt, ss and ff from every node at 0 V
   * - F11
     - The osc bench passed its 60-minute time-out on another machine, and CI took 291 CPU-minutes.
     - serious
     - Each group of trials in one ngspice start, simulating only the blocks a figure needs; every bench
       logs its CPU and CI prints the total.
     - the CPU figures that CI prints

Review of the landed specification
----------------------------------

The landed design, with every binding row met, was reviewed by reading the loop, spread, pump and jitter
benches, the depth servo, the spread monitor and the flow's constraints, with the ten-cycle transistor deck and
the loop's oscillator deck run at tt. No limit was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The ten transistor cycles start from the error that the divider's latency leaves (1601 falling to
       1396 ps at tt), so they show pull-in, and the lock rows pass on errors far outside the lock test.
     - serious
     - The ring is brought within 1e-5 of the target by a secant search on the preset vctrl with the PFD held.
       Two runs start 100 ps either side of the settling run's static error, and half their difference is the
       loop's response. Every error must stay inside 300 ps, every feedback period must hold 32 clock edges,
       every cycle must correct towards the static error, and the mean correction must agree with the
       settling deck's on the same two starts within 25 %. The model's correction is printed beside it.
     - loop bench at every corner (``transistor_*`` lines feed ``locked``); unit tests in
       ``tests/test_loop.py``
   * - G2
     - The spread is measured at the mean of two per-threshold codes, while the logic dropped a bit only when
       both peaks were beyond and ended on the deeper code (up to 19 % deeper in a mismatch sample).
     - serious
     - The logic searches each threshold with the bench's rule, judges the same two peaks and sets the mean.
       Its balance search runs at the upper code and judges the upper peak's drift over four periods, so a
       shift of both thresholds cannot bias it. The spread deck replays both searches on the transistor
       comparator's decisions and holds the extremes from a run at the mean code and the found balance.
       Emulated that way the balance search first failed in four of ten mismatch samples, because the slopes'
       mismatch (9.5 % sigma) exceeded the balance range; the triangle generator's feeds are now arrays of long
       units (1.96 % sigma), and no sample fails.
     - ``tests/logic/test_depth_replay.py`` (the logic's codes equal the bench's replay); ``tests/test_spread.py``
       (the bench's balance replay); sequence cases ``servo_shift_up`` and ``servo_shift_down``; logic bench
       cases ``servo_offset_low``, ``servo_offset_high`` and ``servo_offset_wide``; osc bench at every corner and
       spread bench's ten mismatch samples, which print the depth and balance codes beside each spread
   * - G3
     - The ring's incremental gain at 800 MHz is 0.87 to 0.89, so the spread there sits 7 % under the design
       centre of 0.88 %.
     - serious
     - Not fixed. A 2.6 % lift of the upper threshold, as a partial unit and as a longer last unit, put seven of
       nine spreads inside 0.84 to 0.92 %, but each form met the xhigh_po false operating point in a deck at ff.
       At the logic's own codes the nine spreads span 0.828 to 0.923 % (clean-clone CI run of 3b6d561).
     - osc bench at every corner, which prints ring_gain_400, 600 and 800 beside each spread; the pending row
       spread_centre
   * - G4
     - CI takes 246 to 275 CPU-minutes, so a two-core machine would not finish inside CI's 120 minutes.
     - serious
     - Partly fixed. The settling run leaves the stopped ring out, the runs from lock repeat no start run and end
       after their last edge, the model bench measures at each point only the figures judged there, and the
       model is built once. The pump's trim trials and the spread deck's servo runs keep their cost, because
       every cheaper form that we tried moved a decision or a figure. On two cores (``taskset -c 0,1``)
       ``.ci/run`` took 95 minutes and 187 CPU-minutes (clean-clone CI run of 1b8b41b, whose loop bench stopped at
       ss on a run tail since mended), inside CI's 120 minutes but over the 150 CPU-minutes budgeted. On six cores
       the clean-clone CI run of a33019d took 35 minutes and 178 CPU-minutes.
     - the pending row ci_cpu and the CPU totals that CI prints
   * - G5
     - Peak reduction takes the model's own ring gain and triangle instead of the bench's slow-corner spread.
     - serious
     - The model bench measures the 400 MHz spread at ss with the osc bench's band search and servo, and
       the model scales its modulation to that spread. Both spreads are printed beside the reduction.
     - model bench at ss (``peak_reduction_spread_pct``, ``peak_reduction_model_spread_pct``); unit tests in
       ``tests/test_model.py``
   * - G6
     - The spreading gear's loss-of-lock window of 768 ±4 keeps lock on a loop that slips three detector
       cycles a period.
     - minor
     - Window of ±2.
     - logic bench cases ``spread_slip_fast`` and ``spread_slip_slow`` (both keep lock with ±4),
       ``spread_locked``
   * - G7
     - The loop and pump decks load i_copy with a w 2, l 1 diode, not the triangle generator's input.
     - minor
     - Every deck in which the triangle generator does not run now loads i_copy with its input device (32
       units of w 4, l 8 with ``mult``). The whole held generator was tried in the loop, pump, path, jitter
       and characterisation decks and taken out again: it left the frequencies unchanged to five digits but
       cost four to five times the CPU, and with its tails off its strings floated into false operating
       points.
     - loop_oscillator.sp at tt (vctrl 0.85166 V before and after); the decks' input device carries the
       generator's geometry, and its other mirrors share that gate without DC current
   * - G8
     - The flow constrains ``feedback`` at 20 ns, while a band search can divide the fastest band by 16.
     - minor
     - ``feedback`` is timed at 10.9 ns, 16 periods of band 0 at the top of the control range at ff (1459.4 MHz,
       the osc bench's ``fastest_mhz`` at ff). The routed logic keeps 1.593 ns of setup and 0.081 ns of hold
       slack at its slow and fast corners (clean-clone CI run of a33019d), and the feedback counter's worst setup
       path had about 6 ns in a development run of the flow bench.
     - flow bench (setup_slack_ns, hold_slack_ns, route_violations)
   * - G9
     - ngspice drops xhigh_po's temperature coefficient, so the bias, triangle generator and filter
       resistors do not move with temperature.
     - minor
     - A stand-in scales the kit's sheet resistance by the body's own coefficient at the bench's temperature
       in the decks that held band, relock and the spreading gear's bandwidth rest on.
     - ``tests/test_spice.py`` (one-resistor deck at -40, 27 and 125 °C); osc bench's held_band and the
       model bench's characterisation at every corner
   * - G10
     - A receiver with a 120 kHz Gaussian filter and a peak detector reads about 6 dB less reduction than
       the row's band power.
     - minor
     - The receiver's reading stays printed beside the row and is given in the datasheet.
     - model bench at ss (``peak_reduction_gaussian_db``)

Review after the repairs and the CPU cuts
-----------------------------------------

The design after the repairs of G1 to G10 and the CPU cuts was reviewed by reading the loop, pump, spread and
characterisation decks and scripts, the triangle generator, the xhigh_po stand-in and the pending list, and by
rerunning the loop bench, the pump's charge deck and the power-up deck at tt. No limit was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The model's wide-gear loop gain is 30 to 44 % under the transistors'. From 100 ps off lock the whole
       transistor loop corrects 4.73 ps a detector cycle at tt and the model 3.29 ps, because the model takes
       the pump's DC current (10.08 µA) where the detector and pump deliver 13 to 14.5 µA of charge per unit
       skew near lock. ``model_agreement`` takes the largest difference over a 500 ps step, so the model against
       itself with its pump scaled by 0.7 or 1.44 still reads under 20 %.
     - serious
     - The net charge per detector cycle against skew is measured on transistors in both gears, at the trim
       code that the pulsed trim reaches and at the loop's vctrl (the parked level in the model bench), and the
       model adds what its branch currents do not carry at each pulse pair. A row of our own holds the model's
       correction within 20 % of the ten transistor cycles'. The settling run keeps trtol 1 through every cycle
       that ``model_agreement`` compares. The lock detector waits 48 cycles, since the faster loop met the
       window for 32 cycles while still 0.12 % off a stepped reference.
     - loop bench ``model_correction_pct`` at every corner (12.35, 1.92 and 4.12 % at tt, ss and ff in
       development runs of d8003f4); ``benches/run_bench loop tt --half-step``; model tests of a curve of known
       slope in both gears and signs, a curve 1.4 times steeper, and missing or garbled curves; the logic bench's
       ``reference_step`` case
   * - H2
     - The pump bench measures in band 2 at 0.710 V at tt, where the logic and the loop take band 3 at
       0.852 V. The zero-charge skew moves from +6.88 to -2.53 ps between the two, so the trimmed static error,
       the mismatch samples and the spur's Kvco are taken 142 mV from the lock point.
     - minor
     - The pump's oscillator deck sets the band found against its neighbour across the target, as the logic
       does, and the script checks its choice against the trials.
     - pump bench at every corner (band and ``vctrl_settled`` printed beside the figures); ``tests/test_pump.py``
       band choice cases
   * - H3
     - Beside three decks that load i_vi or bias_vi with a resistor, eleven more load the bias block's
       ``bias_pump`` with 50 kΩ in place of the pump's reference diode.
     - minor
     - Shared next stages, the pump's reference diode with its clamp and the summer's input devices, in every
       deck, and the V-I converter on bias_vi in the pump charge deck.
     - ``tests/test_next_stages.py`` (devices against their source blocks, no resistor load on these nodes in
       any deck)
   * - H4
     - The spread deck reruns a run that starts on the xhigh_po false point once and never checks the rerun,
       and reads only source_p, source_n and threshold_low above the supply; ``servo_runs_valid`` is judged by
       no row.
     - minor
     - Every run is checked after its rerun on eight nodes of the triangle generator, above the supply and
       below ground, and a run that stays false or runs away leaves its spread unmeasured. ``servo_runs_valid``
       is a row of our own at every corner and every mismatch sample.
     - osc and spread benches (``servo_runs_valid``, ``servo_runs_valid_mismatch``); ``tests/test_spread.py``
       and ``tests/test_osc.py`` node-span cases
   * - H5
     - Slow and cold at 1.71 V, mod_p leaves the pair 20 mV at its upper peak, so the upper depth search
       ends at 63.
     - serious
     - Lower-overdrive mod_p mirror units, wider cascodes.
     - crossing bench rows ``depth_search_slow_cold``, ``spread_slow_cold``

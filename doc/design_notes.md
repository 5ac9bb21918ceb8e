# Design notes

Each entry is a design failure met while building the first cut, with its cause and fix. Block figures come from
the block decks in `benches/blocks/` at the corner named, on schematics with estimated wire loads.

## Behavioural loop

- **Pump ran 39 ns before the first reference edge.** The behavioural divider's output started high, so the
  detector took its start as a feedback edge and pulled vctrl down by 49 mV before the first reference edge.
  The detector is now held in reset until the falling ref_half edge before the first counted edges, which is
  also the release order of the transistor loop.

## Reference halver and divider

- **Wrong counts at every speed.** A 16 divided as 19 then 11. In the TSPC first stage the clocked PMOS sat on
  the vdd side, and its stack node shared charge onto the sampling node while the clock was high, flipping
  `count_b`. The clocked PMOS now sits next to the output node in every TSPC stage, the halver's included.
- **No hold state gave a first count of N.** No state of the 2/3 chain with feedback low gave a first count of
  exactly N for every ratio. The hold now forces every modulus output high, and feedback comes from a copy flop
  that is forced low.
- **Late modulus at ss.** At 1.6 GHz the second cell's modulus reached the first cell a cycle late, because
  `clock_out` was a 0.84/0.42 inverter driving the next cell's clock. It is now 2.0/1.0.
- **Late enable at ss.** Minimum synchroniser clock inverters drove 14 transmission gates, and the enable reached
  the clock gate several cycles late. They are now 1.68/0.84. The release path still sets the limit (1.6 GHz at
  ss): at 1.8 GHz the enable latch opens late and a short pulse reaches the gated clock.
- **Bench.** Inside `.control`, `vdd` is the node vector, so the supply enters through `.csparam`; vectors made
  after a `tran` are deleted by `destroy all`, so kept results are declared first.

## Detector, comparator and bias

- **Comparator input range.** No single input pair covered 0.4 to 1.3 V at ss and ff. An NMOS and a PMOS dynamic
  integrator now feed one StrongARM latch, and whichever pair conducts decides.
- **Comparator offset.** The first sizing gave a sigma of 4.3 and 4.6 mV at the ends of the common-mode range,
  because at 1.3 V the NMOS pair collapses its nodes fast and the flip-stage mismatch arrives almost undivided.
  A wider NMOS pair (40/0.25) and a 16 µm² flip stage bring it to 1.6 to 3.4 mV. Limiting the tail current
  helped further but slowed decisions to 4.6 ns.
- **PFD reset pulse.** A five-inverter delay gave 640 ps, because the flop's clear path is already slow. One
  AND-OR-invert clear gate, detector flops at twice the size and the flags moved onto the buffered outputs give
  282 ps at tt; gate loads on up_b and down_b hold the complements within 15 ps.
- **in_window threshold.** It was about 1.9 ns with a 5 µm resistor; 2.6 µm brings it to about 1.1 ns at tt, but
  it still spreads from about 0.7 ns (ff) to 1.5 ns (ss), which is not explained yet.
- **Bias input switch.** An NMOS pass device lost about 0.6 V to body effect and left bias_in at 1.53 V. It is a
  transmission gate now, at 0.94 V.
- **Preset follower.** A w=3 l=1 follower was 290 mV short after 1 µs. Wide subthreshold followers at five times a
  0.4 µA string park 200 pF within 40 mV in 2 µs; 1 µs would need about 5 µA per follower.
- **Bench.** Inside `.control`, `>` and `<` in `let` and `if` are file redirections; `gt`, `lt` and `le` are used.

## Triangle generator

- **Discharge 7% above charge.** The mirrors' drains sat at different voltages (reference diode at 0.5 V, outputs
  near 1.2 V). The discharge reference is a diode lifted by a follower so its drain sits near the centre level;
  the mismatch is now 0.4%.
- **Lifted diode oscillated.** It is a two-pole loop; a 2 pF MIM on `discharge_top` and a follower sink of i_copy/8
  keep one pole dominant.
- **Discharge switch.** An NMOS-only switch dropped 0.3 V near 1.3 V; it is a transmission gate.
- **Comparator kickback.** The comparator kicks its inputs by 30 to 100 mV, and the low-impedance pair source and
  the 160 kΩ threshold string recover differently, which flipped decisions. Larger input capacitors load the pair
  source with C·dV/dt (8% of the modulation at 4 pF), so 0.3 pF stays on each input with ramp-driven select gates.
  With the first comparator two lower-peak decisions at ss were wrong; the comparator has since been redrawn.
- **Bench ringing.** Trapezoidal steps rang undamped in capacitors held by ideal bench sources; `xmu=0.49` damps it.
- **Wrong servo decisions with the real summer.** In the osc bench's period runs, with the V-I converter and the
  summer around the triangle generator, 6 of the 10 reversal checks of valid runs came out wrong: at tt the lower
  check at depths 30 and 34, at ss both checks at depth 44, at ff both at depth 27. At ss the run at depth 40 ran
  away and printed peaks of tens of volts. The summer now holds mod_n at 0.87 V instead of the 1.0 V of the
  triangle's own bench, where the decisions at tt and ff were right. The cause is not found yet; the item is open
  and the bench prints a validity flag for each period run.
- **Servo extremes, second crossing.** At 800 MHz the pair clips at the low end of the forced range and gave a
  second rising crossing there, which read as an upper extreme below the lower one and a spread of -1.04%. The
  bench takes the crossing nearest the centre level and fails if the two extremes do not straddle it.
- **Servo extremes by DC sweep.** A 2,200-point DC sweep of the whole oscillator path with the integrator forced ran
  over 10 minutes. The osc bench now takes nine operating points with the ring stopped and interpolates.

## Charge pump and loop filter

- **Comparator kickback.** Read straight off a 100 fF trial node, the comparator's kickback gave about 70 mV
  of offset and the trim search landed one code off. The trial node now has a 0.5 pF MIM and the comparator's
  other input is an identical sampled twin of vctrl.
- **Standby clamps leaked.** Short pfet pull-ups (l = 0.15) leaked nA into the 4 nA down stack at 125 °C, so the
  spreading-gear down current ran from 1.35 to 3.3 nA over vctrl. Every clamp is now l = 0.5.
- **pfet_lvt off-current.** About 20 nA/µm at Vgs = 0 and 125 °C. In standby the up common nodes go to vss and
  the down ones to vdd, so every switch on vctrl sees a reversed gate drive.
- **Preset from above.** NMOS-only preset switches lost their drive to body effect and left vctrl at 1.4 V after
  1.5 µs from 1.8 V. They are now transmission gates with pfet_lvt.
- **Filter junction leakage.** nfet drains leak about 4.5 pA/µm of perimeter at the slow corner, which pulled
  150 pA out of the filter. The gear-switch nfets were narrowed and an idle pfet diffusion on C1's plate balances
  the rest (+26 pA at ss, 125 °C, where the balance is set).
- **Trim centre.** With 88 main units the balance sat near code 13; 85 units put it at code 16.

## Oscillator path

- **Model bins.** i_copy/I_ctrl read 0.92 because mirror devices of different widths fell into different model
  bins, about 8% apart. Every mirror now uses one unit width with `m=`, and the ratio is 0.999 at all corners.
- **i_copy at a low node.** The copy lost up to 20% with its node near 0.45 V. A long-L bias and cascodes hold the
  reference and copy drains near 0.3 V.
- **Ring not current-proportional.** The first ring had 2 fF band units and a 5 fF fixed capacitor against large
  device parasitics, and large starving devices whose junctions shared charge at each edge. Its incremental gain
  (df/f)/(dI/I) was 0.02 to 0.46 against 0.9 to 1.0, code 0 tuned only 954 to 991 MHz over vctrl 0.5 to 1.2 V at
  tt, and its speed followed process by 1.9 times between ss and ff.
- **Starved inverter on MIM.** The usual starved inverter reached a gain of 0.74. Wider switches gave 0.95 at tt,
  but the gate capacitance swamped the node and the gain split to 0.72 at ss and 1.24 at ff, because rising and
  falling edges trigger on two thresholds that both move with current. Each stage is now an always-on P source
  and one NMOS switch over a sink of twice the source current, so the node slews at +I and -I and one device sets
  the threshold of both edges.
- **Sharp switch drive.** Inverter chains driving the switches added a fixed delay and a current-limiting P switch,
  and reached only 0.5 to 0.8. That approach was dropped.
- **Charge sharing at switch-on.** The sink's junction cut the gain at 800 MHz to 0.84 to 0.92. A shorter sink unit
  (w=0.7 l=0.35, same W/L) brings it to 0.93. The sink's triode level then lifted the swing with current and
  pushed the gain at 400 MHz to 1.05; a sink ratio of 3.25 brings it under 1.
- **Modulation gain.** The summer's (mod_p - mod_n) to I_ctrl gain was 0.78 to 0.90. The output conductance of the
  lvt mirrors at mod_p and mod_n, with only 0.37 V across them, took 12%, and the k·I_vi mirror 3%. mod_n now
  enters the reference directly, mod_p through a unit P mirror with low-voltage cascodes, and k·I_vi is cascoded;
  the gain is 0.984 to 0.997. Raising bias_n turned the old steering switches into followers (gain 0.07), so
  they are lvt, w=2; a cascode bias made from a P mirror of i_vi latched i_vi at 0 V, so it comes from an NMOS
  sink feeding a P diode; with spread off, the mod_n sink and the mod_p copy met in one dummy diode and pulled
  mod_n to 0.4 V, so a P feed supplies the dummy.
- **Shaper duty.** Threshold inverters with an lvt P moved the wrong way across corners. A regular P (w=2) over an
  lvt N (w=1) tracks, and the duty stays within 48 to 52% over all bands and corners.
- **Frequency depends on how the ring starts.** At band 2 and the same vctrl, the ring ran at 800 MHz when started
  from rest (run low, then high) and at 771 MHz when started from the DC operating point, and the loop then began
  3.7% off. The plates of open bands float and keep the level the start leaves them. A long PMOS from each plate to
  vdd let the plate swing above vdd into the pull-up's junction, and one from the plate to its node hung 35 fF of
  gate on the plate; both made the open bands count and were removed. Every bench now starts the ring from rest,
  as the logic does after start-up. A plate bias that needs no history is still open.

## Loop

- **Loop values from the measured gain.** The loop bench measures Kvco at the settled vctrl of the chosen band as
  349 MHz/V at tt, 339 at ss and 484 at ff, so Kvco/N is 10.9, 10.6 and 15.1 MHz/V against the planned 11 MHz/V.
  With 10 µA, C1 195 pF and the zero resistor as measured in the filter bench (14.7 kΩ at tt with its gear
  switch), the natural frequency is about 119 kHz and the damping about 1.1 at tt (1.3 at ff), so the planned
  values stand.
- **The first ring's low gain left the loop unsettled.** With the first ring, Kvco was 77 MHz/V and the damping
  about 0.48; the settling run from 0.5 ns still held -130 ps and drifted 19 ps over its last 20 cycles after 8 µs.
- **Whole transistor loop too slow for CI.** With every block in transistors, the loop runs at about 1.2 s of CPU
  per ns of simulated time (140 ns start run at tt, 165 s), so 8 µs would take about 2.7 hours a corner against
  the 15 minutes planned. The loop bench therefore uses the two runs that the specification allows: a settling run
  of 8 µs with a behavioural oscillator and divider fitted at that corner around transistor halver, PFD, pump,
  filter, bias and V-I converter, and ten detector cycles of the whole transistor loop from the release sequence.
  The 8 µs transistor run is kept as `make loop-whole`.
- **Slow tail after settling.** At tt the settling run crosses zero near 1 µs, reaches -110 ps near 2 µs, and then
  creeps to -46 ps by 8 µs with a step near 4.5 µs. The last 20 cycles drift by 0.24 ps, so the run counts as
  locked, but the slow part is not explained yet (the pump's net current moves with vctrl by about 6% of I over
  0.5 to 1.2 V, and the replica's settling is one candidate).
- **Settling-run time step.** With a 1 ns maximum step the behavioural divider's edge could fall inside one step,
  and the error came down in irregular pairs of cycles. The settling run keeps 1 ns for CI time; a 50 ps run of the
  first 1.2 µs differed by up to 30 ps during the transient.

## Spread path, second pass

Figures from the block decks `benches/blocks/servo_decisions.sp`, `spread_mismatch.sp` and `power_up.sp` on
schematics with estimated wire loads.

- **Wrong servo decisions.** The comparator kicks its inputs by 60 to 70 mV at the strobe. The pair side is a
  slewing follower and the threshold side is a 150 kΩ string, so they recovered differently and left about 8 mV
  of differential error during the decision, against margins of 2 to 5 mV. The select gates now hold both inputs
  on their equal 0.3 pF capacitors from the strobe until the comparator has reset, and the comparator's strobe
  comes two slow inverter stages after the gates open. At tt, ss and ff the decisions 2 codes below and above
  the threshold code (31, 40 and 23) are all right, the smallest margin decided correctly being 0.15 mV at ss.
  The summer's mod_n level was not the cause.
- **Latch left balanced in simulation.** With a 10 ns maximum step, ngspice held the regenerating latch balanced
  until the strobe fell, and the decision was set by the kick at its end. Decks force 50 ps steps around each
  strobe with a breakpoint grid.
- **Spread sigma near 10 to 14 %.** i_copy came from one 0.245 µm² ring unit, the threshold feed and sink were
  single weakly inverted units, and `m=` hid the true sigma. I_ctrl is now summed into a diode of eight large
  nfet units (w=6 l=3, `mult`), with i_copy from one unit and the ring's P reference from eight. The P bank unit
  is w=4 l=8, the threshold sink has its own reference, the mod_p mirror is four lvt units a side and the
  resistor units doubled in both dimensions, all with `mult`. Twenty seeds at tt give a spread of 0.879 % with a
  sigma of 0.94 % of its value (13.5 % before), 0.89 % at ss and 1.03 % at ff. The comparator's offset adds
  about 1.7 % of the spread per mV and is budgeted apart.
- **Copy gain set by drain voltage.** The large mirror units sat at the edge of saturation and gave 5 % of
  incremental gain error. A smaller overdrive (w=6 l=3) and wide cascodes leave 0.43 V across them.
- **Centre level slow from power-up.** 1.5 µA charging the 20 pF integrator took 25 to 29 µs to reach the
  centre, later than the 24 µs cold-lock budget. The centre diode is now four pair units at i_copy/2, and the
  centre settles in 11.5 µs.
- **False operating point (F10).** The bias_n -0.49 V and source_p 2.93 V point at ss is a DC solution that the
  xhigh_po model admits with the pair's sources above the supply, not a zero-current state. A power-up transient
  from 0 V at tt, ss and ff reaches every bias point (i_copy 12.13 µA at ss, within 1 % by 3.2 to 5.3 µs).
  Benches that need the operating point start from a transient or a `.nodeset`.

## Characterisation for the model

- **False operating point of the PFD under gmin stepping.** At ss the PFD's window ramp sat at 13 V with its top
  at -103 V and 3 mA flowing, so in_window never rose. The characterisation decks use source stepping
  (`.option gminsteps=0`).
- **Default gmin put false leakage on vctrl.** At 1e-12 S it put 10 to 25 pA on vctrl at tt, where the real figure
  is 0.03 pA (4.5 pA at 125 °C). The filter deck uses gmin 1e-15 S. The leakage figures of the first cut's
  filter and pump block decks still carry this gmin leakage.
- **Bent first ramp of the triangle.** After the centre is released, the pair's cascode bias recovers over about
  5 µs and bends the first rising ramp by a few percent. The triangle's figures come from the falling half period,
  and the balance slopes are taken after 5 µs.
- **Ringing behind the pump ammeter.** Trapezoidal integration showed ±21 µA of alternating current and misread
  the charge by 0.07 fC. The net-charge deck uses `xmu=0.49` and `trtol=1`.
- **Trim change disturbs the pump.** A trim-code change puts -0.15 fC on vctrl, and the next pulse is 0.21 fC off
  35 ns later. Each net-charge trial therefore starts from the operating point at its code.
- **Divider left out of the tuning table.** With the held divider as the shaper's load each ring trial costs about
  3.5 times the CPU and moves the frequency by under 0.01 %. The tuning and ring-gain decks leave it out, and
  every characterisation checks that against the whole divider in its own deck (`characterise_divider_load.sp`,
  within 1000 ppm; -138 ppm at tt and -122 ppm at ff in the runs below).
- **Retried tuning trials at a coarser step.** A trial that missed its edges was retried at 2.5 times the step,
  and in the last sign-off at ss two such retries read bands 1 and 2 at 1.2 V 0.53 % and 0.62 % low. A retry now
  keeps its step, and each band's run stops 15 % past the time the band before took to its sixth edge, which also
  removes most retries and cuts the tuning table's CPU by about a sixth with identical frequencies at tt and ff.
- **Ring gain at 50 steps a period.** The incremental gain carried up to 1.5 % of numerical spread (ff 0.8252
  against 0.8369 at 200 to 300 steps a period). It is now taken at 100 steps a period, within 0.1 % of the fine
  run: 0.887 at tt and 0.836 at ff.
- **Node sets and the detector deck's initial conditions.** Node sets from one operating point made every trial
  after the first start with C1 at 2 mV instead of its parked level, and the net charge read 22 fC instead of
  0.6 fC. Node sets serve only the offset deck, whose trials share one state.
- **The tuning table reads low at 50 steps a period.** Ring frequencies read about 0.15 % below a run at 200 steps
  a period (594.9 against 595.8 MHz near 600 MHz at tt). Left as it is: the band search and the model take the
  same table, and a finer step doubles the table's cost.

The characterisation's CPU fell from 221 to 172 s at tt and from 394 to 333 s at ff, run side by side with the
previous deck on the same machine (shorter tuning runs, ring gain without the divider, a narrower step grid and
node sets in the offset deck, the window trials at the default truncation tolerance).

## Ring and V-I converter, second pass

Figures from the block decks `benches/blocks/ring_oscillator.sp`, `ring_start.sp`, `held_band.sp` and
`vi_converter.sp` on schematics with estimated wire loads.

- **Speed headroom.** Band 0 reached 976 MHz at ss at vctrl 1.2 V, because the ring's current was low against
  its parasitics. The ring now sources 1.75 times and sinks 3.75 times the summer's reference, and the V-I
  converter gives more current at the top of its range. Band 0 reaches 1141 MHz at 1.2 V and 1203 MHz at vdd at
  ss. The ring's gain is 0.95 to 0.997 at 400, 600 and 800 MHz over the corners, and the shaper's duty 47 to 48 %.
- **Frequency depended on how the ring started.** Open band plates took their level from junction clamping and
  leakage history (2.07 % at band 2). A minimum PMOS from each plate to its own node, gated by the band bit, now
  holds an open plate at its node's level. Started from the operating point or from rest, bands 2 and 16 now
  agree within 0.0002 % at tt, ss and ff. The tie costs band 0 about 6 % of its speed.
- **Ring never left its operating point at ss.** A noiseless simulation sat on the balanced point. The start deck
  gives both starts the same 1 fC kick.
- **V-I drift of +5 to +7 % from cold to hot.** The low-Vt input ran in weak inversion and lost about 100 mV of
  Vgs. The input is now one native device near its zero-temperature-coefficient density on high_po, and the drift
  at 0.85 V is -0.6 % (tt). A series native pair left only 0.21 V across it at ss, so it is a single device with a
  wider enable switch. The native device needs its implant and thick oxide in the layout.
- **Slowest band above 400 MHz at the ff park level.** The native converter spreads ±8 % over process against
  ±2.4 % before, so the band unit grew to 5.6 fF.
- **Held band.** A band found at one end of temperature and supply and held at the other, both ways round,
  at 400 and 800 MHz now keeps at least 3.80 % (tt), 6.00 % (ss) and 0.83 % (ff) of margin in `held_band.sp`.
  The drift from cold at 1.89 V to hot at 1.71 V splits at tt into ring +5.9 %, V-I input +0.3 %, its fixed
  current +0.9 % and summer +3.4 % (input +6.9 % before). The ring's part is mostly supply, because the node
  ceiling is vdd less about 0.18 V. The summer's k ratio moves 4.2 % at tt and 7 to 9 % at ff, since its input
  cascode nears triode at 1.71 V.
- **xhigh_po has no temperature coefficient in ngspice.** ngspice turns the resistor's voltage dependence into a
  behavioural source and drops tc1 and tc2. An operating point of a 10 µm xhigh_po resistor at 1 V at tt gave
  31.73, 31.73 and 31.76 µA at -40, 27 and 125 °C, where the kit's figure is a fall of about 22 % in resistance
  from 25 to 125 °C; a high_po resistor in the same deck moved from 94.1 to 86.7 µA. high_po keeps its coefficient, which is one reason the V-I converter now
  uses it. Every other xhigh_po user (bias lift and preset string, triangle generator, loop filter zero) is
  simulated without its coefficient, so the held-band and spread figures over temperature miss that part.

## Loop bench, second pass

- **Reference edges moved by the simulator.** At default tolerances the settling run's ref_half edges moved by 1 to
  3 ps with the step pattern, at the same times in several runs, and the lock spread at ff read 5.62 ps against
  the 5 ps of the lock test. The settling deck runs at `trtol=1` with `reltol=1e-4` (ff spread 1.20 ps).
- **Creep of the settling run.** The first cut's creep from -110 to -46 ps between 2 and 8 µs is the loop's own
  slow pole. From 3 µs the error fits -33.5 ps plus an exponential with a time constant of 2.2 to 2.45 µs (0.4 ps
  rms residual), against poles of 2.0, 0.73 and 0.14 µs computed from 353 MHz/V, 10 µA, 14.7 kΩ, 195 pF and
  8 pF. C1's plate sits 297, 180, 75 and 30 µV above vctrl at 2, 4, 6 and 8 µs, which drives up to 20 nA through
  the zero resistor that the pump must cancel. Mean vctrl holds within 0.05 mV after 2 µs and the replica's dummy
  node sits 1.31 to 1.38 mV above vctrl throughout, so neither the replica nor the pump's slope causes it. The
  static error printed at 8 µs still holds about 7 ps of this tail at tt. The first cut's step near 4.5 µs was
  numerical and is gone at `trtol=1`.
- **Step size.** On the first cut's pump and trim, halving the settling run's maximum step from 1 ns to 0.5 ns
  moved the static error by 0.05 ps at tt (40.31 to 40.36 ps, `benches/run_bench loop tt --half-step`) and by
  0.50 ps at ss (53.09 to 53.59 ps, with `trtol=1` alone). It was not run again on the repaired pump.

## Oscillator bench, second pass

Figures from `benches/run_bench osc CORNER` and `benches/run_bench spread tt` on schematics with estimated wire
loads, after the repaired triangle generator, ring and V-I converter were merged.

- **Comparator latch balanced at an operating point.** With its strobe low, the comparator's output latch solved
  to its balanced point, `beyond` near half the supply, until the first strobe, and the search's first decision
  depended on the order of the targets. Every period run now starts with `beyond` low from an `.ic`, and the bench
  fails if it is not low before the first strobe. The logic reads `beyond` only after a strobe.
- **False operating points in period runs.** A seeded run at code 31 started from a DC point with the summer's
  sum at -0.59 V and source_p at 3.48 V, the F10 class of the xhigh_po model. The decks carry node sets on the
  pair, thresholds, triangle and summer, and each held trial must show both pair sources between 0 and the
  forced level.
- **Servo one code under the threshold.** At tt, ss and ff every target converges to 30, 39 and 22, one below the
  codes at which the peaks sit on the threshold, because there the peak lies 1.1 to 2.0 mV beyond it and the
  comparator says beyond. The spread is 0.75 to 0.82 % against a design centre of 0.88 %.
- **Comparator offset against the spread's margin.** With mismatch at seed 1 the comparator's offset of about
  2 mV moves the servo from code 30 to 26, and the spread at 800 MHz falls from 0.785 % to 0.718 %.
- **Held band at ff.** A band found at -40 °C and 1.89 V misses 400 and 800 MHz ±0.5 % at 125 °C and 1.71 V on
  the ff process by 1.57 % and 0.53 % (bands 27 and 8); the other direction and the other corners hold.
- **Divider held still is costly.** Keeping the whole divider as the shaper's load made each ring trial cost
  3.5 times as much and moved the frequency by under 0.01 %. Its clock-facing devices stand in for it, and every
  run checks the stand-in against the whole divider (0.0000 % at tt, 0.0012 % at ff).

## Logic around the model

Figures from the logic bench (`python3 -m benches.sscg.logic_bench`) on the characterised parameters at tt in
`tests/cases/model_tt.txt`.

- **Balance tracking ran away.** Stepping the balance code on every one-sided peak drove it to 0 in the
  mismatched servo case, because the triangle's centre integrates the balance steps twice. The servo now searches
  the balance from the centre before the gear shift, and while spreading it gives one-period kicks and moves the
  code only after 8 kicks the same way.
- **Stale count after an abort.** A count window started soon after an aborted one could read a stale
  acknowledge. The counter rests 16 cycles after an abort or time-out and starts only when it reports ready.
- **Trim against a detector held in reset.** The pump's trial pulses come from the detector in calibrate, while
  the first logic held the detector in reset through the whole search, so every trim ran to an end code in the
  model. The detector now leaves reset while `calibrate` is high, and each trial lasts 16 detector cycles.
- **Lock declared during the overshoot (listed miss).** After a 1 % reference step while spreading, the loop loses
  lock, relocks in the wide gear, and at the moment of lock the feedback runs 1.149 % fast over the last 32
  detector cycles against 1.0 ±0.1 %. The check stays in the bench as a listed miss.
  On the typical parameters regenerated with the threshold lift and the xhigh_po stand-in the feedback runs
  0.971 % fast at lock and the check passes, so its listing was removed (logic bench, tests/cases/model_tt.txt).

## Charge pump and detector, second pass

Figures from the pump bench (`benches/run_bench pump CORNER`) on schematics with estimated wire loads.

- **Switching charge.** At trim 16 with aligned edges the pump put 0.513 fC of net up charge a cycle (51 ps of
  static error), mostly switching charge. The four steering gate drivers are three times wider (about 50 ps
  edges) and the down switches 2 µm wide, which brings it to about 0.14 fC.
- **Trim on the charge the loop sees.** In calibrate the PFD clocks both flops on ref_half, through the same
  two-level select as in lock, so both branches give one reset-width pulse each detector cycle. Trial switches
  copied from the vctrl switches steer the pulses into a 0.5 pF trial node for 16 detector cycles. After trim the
  static error is 4.6 ps at tt, 10.9 ps at ss and 1.8 ps at ff, and the spur is -93 dBc at tt.
- **Trial node off vctrl.** Each pulse moved charge equal to the source node's capacitance (about 80 fF on the
  down side) times the trial-to-dummy voltage, about -1 fC a cycle. The trial node resets to vctrl while the
  strobe is high and is released 10 ns after it falls.
- **Comparator reset kick.** The strobe's fall kicks both comparator inputs by about 30 mV, and a 3 ns hold
  released them before they settled. The release follows a 60 kΩ and 0.25 pF delay.
- **Select charge sharing.** An input on the top device of a gate that was held off shared charge onto its output
  and moved one flop's clock by 12 ps in calibrate. The select inputs enter at the gate foot.
- **Ramp operating point.** With the in_window ramp resistor's top end undriven, ngspice found an operating point
  with it at -100 V. Both ends are pulled low between edges.
- **Leakage of the trial node.** Resting on vctrl, the trial node raised standby leakage at ss to 97 pA. It rests
  on the dummy node outside calibrate, for 52 pA (17.7 pA in the first cut, 250 pA budgeted).
- **Tolerance.** The default tolerance misread the net charge by 0.18 fC a cycle, which also showed as a false
  5 mV comparator offset. The decks run at `reltol=1e-4` on their `.option` line, because `reset` drops an option
  set inside `.control`. A run at `reltol=1e-5` gave 3.88 ps at tt, within 1 ps of the bench's figure.
- **Charge from the ammeter.** `meas integ` of the ammeter current read -2.5 fC for +0.19 fC because of
  trapezoidal ringing. A current-copy integrator on 1 pF, started at zero, replaced it.
- **Comparator offset sets the trim under mismatch.** Samples 1 and 2 at tt decide at about +4 and +2 mV, codes 13
  and 20, for 22.1 and 8.4 ps, while one trim step is about 0.6 mV over 16 pulses.
- **KLU under mismatch.** KLU's operating point moved the park level by 53 mV in one sample and overflowed the
  filter resistor's model in another. The pump decks use the default solver.
- **CPU.** A pump run costs 150 to 250 CPU-s, most of it Newton iterations on the pulse edges at the tighter
  tolerance; the 20 mismatch samples alone need about an hour of CPU.

## Spread centre and held band, third pass

Figures from `benches/blocks/current_summer.sp`, `held_band.sp`, `spread_mismatch.sp` and `benches/run_bench osc`
at tt and ff, on schematics with estimated wire loads.

- **Summer k rose 4 to 9 % hot at 1.71 V.** The k mirror's input cascode shared its bias with the modulation
  mirror and fell into triode at 1.71 V, so top_k sat 35 to 68 mV below top_i. Doubling the devices could not
  help, since the headroom is set by the bias diode alone. The k cascodes now have their own bias (a sink copied
  from the summer's bias and a w=4 l=1.25 diode) and are w=16 l=2, while the modulation mirror keeps the old bias.
  k now moves 0.13 % (tt), 0.08 % (ss) and 0.36 % (ff) from cold at 1.89 V to hot at 1.71 V, and the held-band
  margins at ff went from -1.70 and -0.66 % to +6.35 % and more in the osc bench.
- **Spread centred low.** With 16 to 9 threshold strings and the servo one code under the threshold, the spread
  sat at 0.75 to 0.82 %. Each threshold string is now ten units, and the osc bench gives 0.875, 0.858 and
  0.861 % at tt (code 33) and 0.841, 0.820 and 0.821 % at ff (code 24) for 400, 600 and 800 MHz.
- **False operating point with a narrow cascode diode.** With the new diode at w=3 one held trial at 600 MHz, tt,
  landed on the xhigh_po false point (source_p 3.48 V, i_copy 0). At w=4 it does not. The bench's node sets do not
  yet cover the new k cascode bias, and a trial that lands there fails the bench rather than being retried.
- **Spread sigma.** Twenty seeds at tt give a sigma of 1.35 % of the spread with the ten-unit strings, against
  0.94 % before; still under the 3 % budget, and not explained yet.

## Model at the corners

Figures from the model bench of the sign-off run on the characterised parameters of each corner.

- **Balance at its end code at ff.** At ff (-40 °C) the balance search ran to code 15, which the logic takes as a
  servo that cannot succeed, so the spreading gear was never reached. The characterisation had read the falling
  slope at balance 12 as 1727 µA/s against 180000 at codes 8 and 4, a step of -0.121 a code. Each balance trial
  took its own operating point by source stepping, and at ff the one for code 12 landed on a false point of the
  xhigh_po model (segments at ±3e9 V, the copy current at 9 pA). The measure did not check the copy current, so
  the dead generator's flat line passed as a slope. The three falls now run in one transient from one operating
  point, with the code stepped while the triangle is held at its centre for 10 µs, and each fall must hold the
  period trial's copy current within 1 %. The step reads 0.758 % a code at ff, 0.764 % at tt and 0.768 % at ss.
  The model bench at ff then gives cold lock 20.5 µs, relock 2.2 µs at 125 °C, bandwidth 5.08 kHz, wander
  0.453 cycles and peak reduction 12.41 dB (model, `signoff sim` at ff). The offset deck still takes an operating
  point for each bisection trial; its held-margin check stops the bench if one lands on a false point.
- **Cycle slips while spreading at ss.** With the ss parameters the spread runs at N = 16 and 32 had 3 to 5
  detector cycles without a feedback edge within half a cycle, and the bench took that as a failed wander. The
  loop did not slip. The measure paired each ref_half edge with the nearest feedback edge within half a cycle, so
  it could not read an error between half a cycle and the detector's range of one. The model now writes both
  edge lists and the bench pairs them by count from the first edge after the gear shift. On the same ss
  parameters the wander reads 0.505 cycles at N = 16 and 32 and the peak reduction 12.68 dB, and tt is unchanged
  at 0.449 cycles and 12.38 dB (model bench on the parameter files of the last sign-off run).

- **A failed model run hid the others.** With the wide up source's park device left out (the relock fault), the
  spreading gear's bandwidth could not be bracketed at ff and 125 °C, and the bench's exit hid its relock figure
  of 7.6 µs, so the fault was not caught. The bench now lists each failed run as not measured and goes on; the
  sign-off reports a row without a figure as not measured, and the rows that have one are judged.

## CPU of the loop bench

The settling run costs 13 to 15 CPU-minutes a corner and the ten-cycle transistor run 6 to 7, so the loop bench
takes 26 to 30 CPU-minutes a corner in the sign-off run. Its 3005 equations spend 78 % of the time loading the
matrix, about 2 ms a Newton iteration, and the whole run's cost follows its iteration count. Attempts made at 8 µs:

- `trtol=1` alone at ff: half the CPU, but two ref_half edges among the last 20 cycles land 3 ps off, and the lock
  spread reads 5.62 ps against 5 ps.
- Default tolerances at ff: the 140 ns start run and the 8 µs run disagree by about 130 ps, so the start error
  reads 630 ps instead of 500 ps.
- A tanh-of-sine reference with no breakpoints: its edges wander by tens of ps and the loop loses lock, also with
  unconnected pulse sources added for breakpoints.
- `trtol=1` with `reltol=3e-4`: no cheaper than the deck as it stands (`trtol=1`, `reltol=1e-4`).

Halving the maximum step changed nothing in CPU. The transistor run is held by its 25 ps maximum step; releasing
the sequence one detector period earlier would save about 13 % and was not tried.

Fifth attempt, kept. The settling run now changes its tolerances by phase: tight (`trtol=1 reltol=1e-4`) to
0.2 µs, the defaults to 2.5 µs, `trtol=1` alone to 6.4 µs and tight again to 8 µs, and the ten-cycle transistor
run releases one detector period earlier. The settling run takes about half its former time points and Newton
iterations, and the transistor run 13 % fewer steps. Static errors move from 4.38, 11.15 and 3.72 ps to 4.54,
11.20 and 3.54 ps at tt, ss and ff, lock holds at all three, and a corner costs 1003 to 1316 CPU-s against 1555
to 1868 (`signoff sim` runs on a loaded machine).

- **Option changes ignored under the tran command.** An `option` between `stop` and `resume` never reaches a run
  started with `tran`, which keeps the options it began with. The deck carries a `.tran` card started with `run`,
  prints the time at which each phase began, and the bench checks each against its plan.
- **Default tolerances through the middle.** Run to 5.5 µs they biased the error by up to 20 ps, and the 2.2 µs
  pole carried 1.1 ps of it into the tail. They stop at 2.5 µs.
- **Return to tight tolerances.** The change steps the error by up to 2.3 ps at ff, which decays in about
  0.45 µs; with the tail from 7.0 µs ff's static error moved by 0.67 ps, so the tail starts at 6.4 µs.
- **bypass on the transistor run** moved its last error from 1150 to 753 ps. Not taken.

## Model agreement

The loop bench measures a lean parameter file around its own band, trim code and settled vctrl (the band's
tuning at three points, the pump and filter, the detector's net charge at the trim code; about 12 CPU-s), and
runs the model's wide-gear step from the settling run's first error at the model's own settled vctrl. The
largest difference over the 198 detector cycles is 5.7 % of the step at tt, 28 ps near cycle 74, where the model
undershoots to -64 ps against -35 ps (the loop bench's functions on the last sign-off run's tt settling run).

## Pump bench, third pass

- **Detector state at the operating point.** The pump deck's operating point left the detector's flops to the
  solver, which at five of the 20 mismatch samples of the last sign-off picked a set down flop. Its current
  parked vctrl 55 mV low, and all five trims ended at code 31. In the skew runs a flop set at the start moved
  vctrl by 10 mV with its first pulse, and at nine samples the net charge a cycle was still drifting through the
  measured cycles. The detector is now held in reset for the park level, and `.ic` clears its flops for the
  transients. Sample 17, the worst of the last sign-off at 57.0 ps with code 31, now trims to code 24 and reads
  13.4 ps; sample 3 goes from code 31 and 25.7 ps to code 14 and -23.6 ps; unaffected samples move by under 1 ps.
- **KLU on the trim trials.** It took about 15 % off the trials but moved a trial node by 5 µV, which flipped a
  decision that sat at the comparator's threshold at one mismatch sample (code 19 to 20). The trials keep the
  default solver.
- **Tolerances of the trim trials.** Each trial's step count and its trial-node accuracy are both set by the
  truncation error of the small nodes: trtol 14 moved the node by 79 µV, chgtol 1e-13 by 1.9 mV, bypass by 5 mV
  at a mismatch sample, reltol 1e-3 by 1.5 mV. None is taken. The oscillator deck's band and gain runs now stop
  at 20 ns, past the last edge they measure (identical figures, about 10 CPU-s less a run), and the loop bench's
  trim search leaves out the deck's skew search.
- **A first skew point at zero charge.** In a clean-clone CI run, mismatch sample 13 trimmed so well that the net
  charge at zero skew was 0.003 fC a cycle. The search put its second point 0.55 ps away, and over that distance
  the solver's noise of about 0.01 fC read as a slope of 71.5 µA, so the measure refused it and the row had no
  value. The second point now lies at least 20 ps from the first, and the slope is checked over the line through
  all the points, while the zero is still taken between the two points that bracket it. Sample 13 then reads
  -0.61 ps (the deck of that run with the new search).

## Oscillator and spread benches, fourth pass

- **Strobe grids.** In the spread deck's period runs 72 % of the points sat in the two strobe grids. The fine grid
  now runs from 0.3 ns before each strobe to 4.5 ns after it, from pulse trains that follow the timer's
  parameters, the period runs take a 200 ns maximum step and reltol 3e-3, and the held runs keep the default.
  Decisions, bands and depth codes are unchanged at every corner and at the ten spread samples, and the spreads
  move by under 0.006 points (run side by side with the previous decks; the spread bench fell from 1012 to 507
  CPU-s and the osc bench by about 30 %).
- **reltol 1e-2 in the period runs.** At mismatch sample 5 the triangle comparator's offset is about 4 mV, and a
  0.6 mV level shift flipped a depth decision (code 32 to 33, spread 0.924 to 0.951 %). Reverted to 3e-3.
- **KLU on the oscillator path.** A search trial at 600 MHz at tt ran at 251 MHz, a period of 4.0 ns instead of
  1.66 ns. The path decks keep the default solver; only the divider deck uses KLU.
- **Edge resolution of the slow bands.** Edges are interpolated from about 50 samples a period, about 10 ps at the
  slowest bands, so a 0.9 mV shift of vctrl or another counting window moves the 400 and 600 MHz spreads by up to
  0.02 points. The searches and held runs therefore keep their run lengths and step sizes. Not mended.
- **Fast bands after release.** Band 0's period settles over about 8 ns (1153 to 1018 ps), so the fastest
  entries and the held-band ends depend on the run's length by 0.1 to 0.3 %. Not mended; the coverage margin at
  ss (6.62 %) carries it.

## Spread under mismatch

The spread's own mismatch row misses at one sample of ten (0.678 % at sample 8; the ten read 0.678 to 0.982 %).
The ratios of the copy, threshold and replica strings alone give a sigma of 1.35 % of the spread, but the triangle
comparator's offset, up to about 4 mV in a sample, moves the servo's code by several steps, about 1.7 % of the
spread per mV. The comparator takes the pair's source on its positive input at the upper peak and on its negative
input at the lower one, so that its output means "beyond" at both, and an offset then moves both thresholds
outward together and changes the depth. We mean to keep the inputs in one order at both peaks and invert the
decision at the lower peak in the block's logic, so that an offset moves both thresholds the same way. The depth
then no longer sees it, and the balance servo and the loop take up the small shift of the centre. Not built yet.

## Spread under mismatch, second pass

The triangle comparator now keeps the pair's source on its positive input at both peaks, with threshold_high on
its negative input at the upper peak and threshold_low at the lower one. A latch takes ramp_up while the strobe is
high (and while the triangle is held) and keeps it past the reversal, and a transmission-gate selector inverts
the comparator's output at the lower peak, so beyond means what it meant before and holds from the strobe to the
next one. An offset of the comparator now moves both thresholds the same way.

The spread deck's servo emulation follows. A shift of both thresholds the same way (the comparator's offset, but
also the pair's own offset, which in some samples is larger) is taken up in the logic by the balance kicks, and
the depth settles where the period fits between the thresholds. The deck therefore searches the deepest code
whose upper peak stays inside (its own bisection on the upper check) and the deepest whose lower peak does,
sharing runs while the two agree, and takes their mean rounded down. That costs 7 to 12 period runs instead of 6.
The bench also prints the range of comparator offsets that its decisions imply. The characterisation now gives
triangle_comparator_offset_fraction as the shift of both thresholds, upward positive, and the model applies it
that way.

| sample | before: code | before: spread % | after: codes upper, lower, mean | after: spread % | ring gain | offset from decisions, mV |
|---|---|---|---|---|---|---|
| 1 | 34 | 1.0032 | 34, 43, 38 | 1.0933 | 1.125 | -1.73 to -0.55 |
| 2 | 36 | 0.8079 | 40, 35, 37 | 0.8327 | 0.879 | 1.08 to 2.77 |
| 3 | 33 | 0.7835 | 34, 34, 34 | 0.8028 | 0.843 | -3.07 to -0.90 |
| 4 | 38 | 1.0977 | 38, 43, 40 | 1.1417 | 1.197 | 0.39 to 1.26 |
| 5 | 32 | 1.0785 | 36, 31, 33 | 1.1058 | 1.129 | 3.00 to 5.24 |
| 6 | 29 | 0.8190 | 29, 32, 30 | 0.8407 | 0.877 | -3.40 to -1.54 |
| 7 | 31 | 0.6919 | 31, 44, 37 | 0.8434 | 0.863 | -0.46 to 1.37 |
| 8 | 31 | 0.6912 | 31, 41, 36 | 0.8466 | 0.859 | -2.20 to -0.13 |
| 9 | 35 | 0.7842 | 35, 38, 36 | 0.8087 | 0.856 | -0.72 to 1.09 |
| 10 | 31 | 0.8227 | 33, 33, 33 | 0.8958 | 0.913 | none (0.36 mV apart) |

Both columns come from the spread bench at tt with the drawn oscillator's extracted netlist, the previous circuit
and deck run from the previous commit on the same machine. The nominal run gives code 33 (33 and 34) and 0.8089 %
in both. On the schematic oscillator the previous circuit's ten samples had read 0.678 to 0.982 %. The ratio of spread to ring gain now lies within 0.945 to 0.986 over the ten samples, where it spread
from 0.80 to 0.97 before, so the depth no longer sees the offsets.

Without mismatch the circuit gives these figures (osc bench, servo decisions right and runs valid at each corner;
the characterisation at tt finds the decisions turning 0.02 and 0.04 mV inside the upper and lower thresholds,
within its 1 mV bracket).

| corner | codes upper, lower, mean | spread 400 MHz % | spread 600 MHz % | spread 800 MHz % |
|---|---|---|---|---|
| tt | 33, 34, 33 | 0.8395 | 0.8318 | 0.8089 |
| ss | 43, 44, 43 | 0.9013 | 0.8649 | 0.8092 |
| ff | 24, 26, 25 | 0.8290 | 0.8416 | 0.7943 |

The model bench at tt gives spread_bandwidth 4.60 kHz, spread_wander 0.435 cycles and peak_reduction 12.24 dB.

- **Ring gain of the drawn oscillator under mismatch.** The ten samples' ring gain at 800 MHz runs from 0.843 to
  1.197 (0.864 nominal), and the spread follows it. Samples 1, 4 and 5 read 1.09 to 1.14 %, above the row's
  1.00 %, with the previous circuit as well (1.00 to 1.10 %). Twenty seeds on the schematic oscillator gave a
  spread sigma under 1 %, so the drawn ring's mismatch needs a look. Not mended here.
- **Centre 1.6 % fast at tt.** The held extremes at tt run about 812.5 MHz in the nominal run and 810 to 817 MHz
  in the samples (836 MHz at ss in the osc bench), where the band search put 800 MHz, so the spread bench stops on its 1 % centre check before
  printing the row's figure. The previous circuit reads the same 812.50 MHz. Not mended here.
- **Servo dynamics with a same-way offset.** In the model's servo case an offset of 4 % of the threshold either
  way leaves the depth within one code of its target, but 10 % moves it up by one to two codes, since the kicks
  recentre the triangle only slowly.
- **Residual outward offset.** At sample 10 no single offset explains both checks' decisions, which stand 0.36 mV
  apart; the comparator's offset differs a little between the two thresholds' common modes.

## Drawn oscillator

The oscillator cell (current summer, ring and edge shaper) is drawn by `layout/oscillator.py`. The summer stands
left of the ring with its bias outputs on the ring's channel tracks. The three ring stages are one drawn cell placed
three times, each with its phase's 31 MIM units above its devices, and the phases run on met2 tracks between vss
shields below the ring. The summer's matched mirrors are interdigitated in rows with dummies at the ends.

- **Speed of the drawn ring.** Extracted, each phase node carries about 50 fF of wiring against the 10 fF that the
  schematic estimated, and at ss band 0 reached only 638 MHz at the park current, where the schematic's band 3 gave
  800 MHz (about 0.64 of the schematic). The ring's intrinsic capacitance rose from about 8 to about 13 band units.
  The stage sources and sinks are scaled by 1.57 (m=7 to 11, m=30 to 47), with the top sink row mirrored onto the
  middle row's gate bar to keep the stage short, and the phase tracks no longer run past the first stage's input.
  The extracted ring then gives 800 MHz in band 3 at 22.8 µA at ss, as the schematic did (oscillator bench, ss).
- **Metal notches.** 0.4 µm met3 columns under 0.5 µm via2 pads left notches narrower than the met3 spacing (m3.2).
  The columns are now as wide as the pads.
- **Latch-up spacing.** The middle of the summer's w=16 cascode row lay more than 15 µm from an n tap (Magic's
  LU.3). An n-tap strip now runs between the unit mirror and the cascodes.
- **Supplies through the wells.** The summer first reached vss only through the substrate, and the ring's n-tap
  strips were joined only through the n-well, which LVS refuses. Both are joined in met1.
- **Poly contact beside a p tap.** A poly contact must stand 0.235 µm from a p tap, more than from n diffusion, so
  the tap strips between the ring's rows moved up by 0.02 to 0.04 µm.
- **Band range of the drawn ring.** The drawn ring's own capacitance is about 13 band units of the old 1.5 µm
  unit at tt and 18 at ff, against 8 in the schematic, which narrowed the band range. At ff a band found for
  400 MHz cold (band 31, the slowest) reached only down to about 423 MHz hot, so the held band missed by 5.27 %,
  and the model at ff found no band for N = 16 (the first CI run on the drawn block). The band unit is now 1.8 µm
  (about 7.9 fF, 1.4 times), with the same binary counts. The stage grew 2.1 µm taller at the same width, and
  each phase's wiring rose from about 50 to 54 fF, all of it coupling to its own band plates.
- **Release of the drawn ring.** On release, gate_p (the sources' gate line of stages 1 and 3, about 250 fF drawn)
  came down from the supply to bias_p through a w=1 transmission gate. At ss the period then settled over about
  20 ns (1570 ps at 5 ns, 1202 ps at 12 ns, 1172.7 ps from 20 ns on), so the search and held runs, which measure
  from 6 ns after release, read up to 6 % slow and the held spread's centre landed at 836 MHz. gate_p also rode
  18 mV off bias_p on the phases' coupling. XMRG and XMRH are now two fingers of w=2 each. In a trial on the
  extracted netlist the period settled within 0.1 % by about 10 ns. The jitter bench's reference cycles now start
  24 ns after release.
- **Simulation cost of the extraction.** Magic writes each finger and unit as a device: 533 devices against the
  schematic's 109, which made the osc bench's tuning run eight times as costly (434 against 54 CPU-s at ss).
  `make layout` now merges parallel fingers of the same nets and size into one instance with m=N and mult=N (the
  junctions summed at each net, shorted dummies left out), and the sign-off simulates that netlist through its
  `extracted` key after matching it against the schematic. On the oscillator bench at tt both netlists gave the
  same figures to every printed digit (band 4, 23.2430 µA, 0.8838 %) at 31 against 129 CPU-s.

## Jitter

- **Control-current noise sets the jitter.** On the schematic at ss the estimate was 3.53 ps, of which 3.3 ps comes
  from noise in the ring's control current: the V-I converter's fixed 13.75 µA, about 80 % of I_vi at 0.70 V,
  carries the bias mirror's and its own mirrors' noise into the ring at full weight. An RC filter on the V-I's
  bias gate would remove about 1.9 ps. Not built, since the row is met.
- **Gain from a short secant pair.** The search's nearest secant pair gave a ring gain 30 % high (426 against
  323 MHz/V), because its short trials carry about 0.1 % frequency error. The bench takes df/dvctrl from its own
  long runs 10 mV either side.
- **Operating point after a transient.** The release source is 0 at t = 0, so `.op` and `.noise` saw a stopped
  ring. A DC source in series brings it to the supply before the noise analyses.

## Logic through the flow

- **Setup at the slow corner on the first run.** The 5 ns bound from clk into the feedback domain also covered
  reset_n on its way into the feedback side's reset synchroniser, a path that already spends 6 ns of input budget
  and 1.2 ns of reference latency. The flow's first run read -1.95 ns. The bound into the feedback side is now
  10 ns, since that side reads the count two reference cycles after the acknowledge falls. The worst path is
  still this one, with 1.60 ns of slack, and every path within one clock domain keeps at least 8.45 ns.
- **One RC corner.** The flow extracts with its own nominal rules, so the slacks carry no spread of the wires'
  resistance and capacitance.

## Lock on transistors, started in lock

The ten transistor cycles used to start from the error that the divider's latency leaves (1601 ps at tt), so they
showed pull-in rather than lock. We now start them in lock.

- **Frequency first.** A start 1e-3 off frequency drifts the phase by 40 ps a detector cycle, which swamps a
  correction of a few ps. The transistor deck holds the PFD in reset and runs short trials of 100 ns, each timing
  the ring over 64 periods, and a secant search on the preset vctrl (all three filter nodes) brings the ring within
  1e-5 of the target in at most four steps. At tt it started 3.75 ppm off, at ss -1.25 ppm (CI run of 071bfaa).
- **Paired starts.** The transistor loop's own static error is not known and differs from the settling run's, so
  a single +100 ps step mixed it into the correction and read 19 % apart from the settling deck at tt. Two runs now
  start 100 ps either side of the settling run's static error, and half their difference is the loop's response,
  free of its static error and of any residual frequency offset. The settling deck repeats both starts for the
  same cycles in one start.
- **Judgement.** Every error of both runs inside 300 ps, 32 clock edges in every feedback period, each cycle
  moving towards the static error without crossing it with vctrl moving the right way, and a mean correction
  within 25 % of the settling deck's. A correction half or twice as large reads 50 % or 100 %, and a reversed sign
  200 %. In the clean-clone CI run of 071bfaa the transistor loop corrected -4.72 ps a cycle at tt against -4.06 ps
  in the settling deck (16.2 %) and -3.29 ps in the model, and -3.66 against -3.70 ps at ss (1.2 %) with -2.98 ps
  in the model, every error inside 300 ps and 32 clock edges in every feedback period.
- **Start at ff.** In the same run the loop bench at ff stopped on its start check: the upper run's first error
  fell 7.0 ps short of the intended 102.9 ps (the lower run's 1.0 ps), and both runs shared a first-cycle move of
  about +0.7 ps after the release, which turned the upper run's first cycle 0.3 ps the wrong way. Both came from
  the deck's maximum step (Ten transistor cycles at ff, below). The bench now judges each cycle's sign on the
  paired response, which takes out what the two runs share, and allows 10 ps at the start. On that run's saved
  waveforms these checks pass at ff, with a correction of 4.22 against 4.50 ps a cycle in the settling deck
  (6.1 %). The bench itself was not rerun at ff.
- **Cost.** The transistor deck now takes about 2.4 times its old CPU (487 to about 1165 s at tt), and the loop
  bench took 3028 and 2907 CPU-s at tt and ss in that run.

## Depth servo on the bench's search

- **Search ended on the deeper code.** The logic dropped a bit only when both peaks were beyond, while the osc and
  spread benches take the mean of two per-threshold searches. Under a shift of both thresholds it ended at the
  larger code: 36 against 34 at +5.2 mV and 41 against 34 at -14.2 mV (logic bench on shifted parameter files).
  Each threshold now has its own search, one trial serves both while their candidates agree, and the depth is set
  to the mean rounded down. A unit test replays the logic's printed decisions with the bench's own rule and gets
  the logic's codes.
- **Judged at the bench's peaks.** Each trial holds its code for a whole period from the centre and is judged at
  the upper peak that ends the first segment and the lower peak after it, as the spread deck's period runs are.
  A trial takes 1568 cycles instead of 1954.
- **Balance search biased by the depth.** Balance trials centred on the shifted thresholds ended at balance 5
  against a null of 3.1 in the mismatched sequence case, because the depth search runs at balance 8 and carries
  that slope imbalance into the mean. Each balance trial now runs at the upper code and is judged on its last
  upper peak after four periods, and the code is set one above the last one that drifts up. That case now ends at
  balance 3. The soft start restarts the triangle from the centre, and tracking's one-period kicks then move it
  onto the shifted thresholds: with 24 periods of spreading the centre sits within a code of a shift of 6.5 codes.
- **Bench emulation of the balance search, first attempt.** The spread deck's depth search already followed the
  logic's rule and peaks. We also emulated the logic's balance search in the deck on the transistor comparator's
  decisions, with the extremes held from a run at the mean code and the found balance. At tt this gave balance 6
  at all three targets, 7 at ss and 5 at ff. In the clean-clone CI run of 071bfaa mismatch samples 1, 5, 9 and 10
  of ten at tt failed: every balance trial left the upper peak inside its threshold, so the search kept 0, which
  the logic reports as a failed search. The emulation was taken out again until the cause was found. A first
  version of the emulation held the balance runs at the last depth trial's code and read spreads 5 to 8 % high.
- **Cause: the slopes' mismatch, not the search.** The balance trials of those samples drifted down at every code:
  in sample 1 the ninth peak moved from 49 to 20 mV inside its threshold between balance 8 and 1, about 4 mV a
  code, so its null lay near code -3, outside the range of 0 to 15. A DC deck of the generator alone, outside the
  benches (triangle forced at its centre, depth 34, balance 8, 40 seeds at tt), gave a charge to discharge ratio
  of 0.972 with a sigma of 9.5 %, against a balance range of -6.25 to +5.5 %. Two causes: the charge and discharge
  feeds were single w 2, l 2 pfets, and the arrays of the discharge mirror had `m` without `mult`, so each drew
  one unit's mismatch for the whole array (the kit's mismatch falls as 1/sqrt(l w mult), and `m` does not enter
  it). Mending the feeds alone left 6.8 %, and the mirror's `mult` alone 6.9 %.
- **Fix.** The DAC's summing diode is now 32 units of w 2, l 16 and each feed four of them, all with `mult`, and
  the discharge mirror's arrays carry `mult`. The same deck gives 0.995 with a sigma of 1.96 %, so the range holds
  about three sigma. Without mismatch the ratio moves by 0.55 % at most at the three corners, depth codes 8, 34
  and 63 and the triangle at 1.0, 1.17 and 1.35 V, and a depth step settles with 1 % overshoot in the charge
  current and none in the discharge (w 4, l 16 units on the nfet side as well rang by 63 % in the lifted diode's
  loop). The typical parameters were regenerated: the threshold fraction moved by 0.9 % and the balance step by
  0.02 %.
- **Bench on the logic's codes.** The spread deck again replays the logic's balance search on the transistor
  comparator's decisions and holds the extremes from a run at the mean depth code and the found balance, so the
  osc and spread benches judge every spread at both of the logic's codes. In the clean-clone CI run of 3b6d561 the
  search ends at balance 9 at all three corners (depth 33, 44 and 25 at tt, ss and ff) and at 6 to 12 in the ten
  mismatch samples, none failing. The spreads move up by at most 0.03 points against the previous feeds at balance
  8: 0.878, 0.866 and 0.828 % at tt, 0.923, 0.921 and 0.862 % at ss and 0.861, 0.843 and 0.839 % at ff (400, 600
  and 800 MHz), and 0.786 to 0.903 % under mismatch, sigma 4.1 % of the spread, which also carries the servo's
  code steps and the comparator's decisions as well as the ratios.
- **False operating point in a period run.** With the new feeds, mismatch sample 7 found the xhigh_po false point
  (source_n at 52.8 V) at its first period run, code 32 and balance 8, twice, and the bench flagged those runs as
  runaways and wrong decisions and still printed a spread of 0.7429 % from codes that they had set. Gmin stepping
  lands there, source stepping does not (the sample's deck run outside the bench). The deck now checks each period, balance and final run
  for pair sources or a lower threshold above the supply and reruns such a run once with source stepping; it
  reports each rerun, and the bench prints how many there were. Sample 7 then converges to code 34 and balance 11
  with 0.857 %.
- **Clamp diodes on the strings (not landed).** Before the rerun, we tried kit pd2nw diodes from both pair sources
  and both thresholds to the supply, so that no operating point could hold them above it. Sample 7's first period
  run then passed 15 CPU-minutes without finishing, against 16 s for the whole first run without them, so the
  diodes were taken out and the false point is handled in the deck.
- **Search time.** 714 µs with agreeing codes, 870 µs with parted ones (about 902 µs at worst), against 760 µs.

## Spread centred on the ring's gain (not landed)

The drawn ring's incremental gain at 800 MHz is 0.87 to 0.89, so the spread falls with frequency and sits under the
design centre of 0.88 % at 800 MHz. We tried to lift the upper threshold by 2.6 %, which moves the servo's mean code
by about half a step, a finer step than a whole code. The same lift on both strings took the servo one code deeper
at ss and put ss at 400 and 600 MHz near 0.93 %. No ratio puts all nine spreads (three frequencies at three
corners) inside 0.84 to 0.92 %, because the measured band-to-band change is about 9 % of the spread and the code
step about 3 %. The ring's fixed delay was left alone, since a ring change means a new layout. Both attempts at the
lift met the xhigh_po false operating point at ff, so the strings are back at ten equal units.

- **Attempt 1, a separate partial unit of l 2.89 µm** (0.260 of a unit with its heads in the kit's model). The
  clean-clone CI run of 071bfaa gave 0.8826, 0.8759 and 0.8453 % at tt, 0.9111, 0.9177 and 0.8592 % at ss, and
  0.8466, 0.8334 and 0.8283 % at ff (400, 600 and 800 MHz, osc bench, schematic with the drawn oscillator's
  extraction), so seven of nine points sat inside 0.84 to 0.92 %. In the same run the model bench's offset deck at
  ff came to an operating point with the upper string at 380 to 420 V and the pair's sources below ground, and the
  bench stopped on its check of the held margin. Node sets on every string node did not help, because Newton from
  them failed and source stepping found the same point. Whether gmin stepping finds the real point changed with
  its step count (one step did, zero, two and three did not).
- **Attempt 2, the last unit 2.92 µm longer**, the same ratio to 0.001 %. The offset deck at ff then found the
  real point, but the triangle characterisation deck at ff fell into a false point with a ramp stuck at 2.9 V
  (model bench at ff, run by hand).
- A lift needs an operating point that does not depend on which homotopy ngspice takes, for instance a start-up
  path that holds the strings near their level. The pending row spread_centre keeps this open.

## i_copy's load

The loop and pump decks loaded i_copy with a w 2, l 1 diode. Every deck in which the triangle generator does not run
now loads it with the generator's own input device, 32 units of w 4, l 8 with `mult`. We also tried the whole held
generator there and took it out again.

- **CPU.** Its 46 xhigh_po resistors are voltage-dependent expressions, and each solver iteration cost about four
  times as much: the loop's oscillator deck went from 33 to 192 CPU-s at tt, the settling run passed its 30-minute
  time-out, the characterisation's tuning deck took 5.2 times as long and the jitter bench four times.
- **False operating points.** With run low the tails are off, and the strings hang on off devices. The pump's
  oscillator deck overflowed in the kit's resistor expression, and at ss a ring deck ran with source_n at 156 V.
  With run high and node sets the path decks still hit the xhigh_po false point at ff.
- **What it moved.** Nothing beyond noise: the loop's vctrl 0.85166 V and kvco stayed, tuning frequencies agreed to
  six digits and the period jitter read 3.136 against 3.134 ps. With the input device in place of the w 2, l 1
  diode the loop's oscillator deck gives the same vctrl at tt. The generator's input is that device: its other
  mirrors share its gate and draw no DC current from i_copy, so the decks carry the input device and not the
  whole block.

## xhigh_po over temperature

ngspice drops the body's temperature coefficient, and a plain `.param` override of the kit's sheet resistance is
ignored too: ngspice sets every `.param` that holds a random function after the plain ones, so the kit's value won.
The override line therefore carries a zero `GAUSS` term and follows the kit's include. It takes the corner's value
times 1 + tc1 (T - 25) + tc2 (T - 25)², with tc1 = -1.47e-3 - 5e-7 rs, which is -2.47e-3 per °C at 2 kΩ/sq. A
single resistor then draws 0.850 times its 27 °C current at -40 °C and 1.275 times at 125 °C, where it drew the
same current before. The stand-in goes into the osc bench's held-band starts and every deck of the model bench's
characterisation.

- At ss (125 °C) both zero resistors fall by 19 to 23 %, so the spreading gear's bandwidth went from 4.19 to
  3.76 kHz and relock from 2.20 to 2.36 µs (model bench at ss, development run). The in_window threshold fell
  17.5 %. The triangle's fraction per code rose 28 % and the characterised servo code fell from 46 to 36, while the
  threshold moved only -1.4 %, so the replica takes up the drift.
- At ff (-40 °C) the resistors rise 14 to 16 % and the bandwidth went from 5.01 to 5.33 kHz.
- Held band moved by at most 0.27 points: 7.43, 4.44 and 5.40 % at tt, ss and ff (osc bench's held band alone).

## Peak reduction at the bench's spread

The model bench now measures the 400 MHz spread at ss itself, with the osc bench's band search and servo on
transistor decisions, and the model scales its modulation gain so that the triangle's mean extremes give that
spread. At ss the bench measured 0.894 % and the model spread by 0.894 %, and the peak reduction read 12.58 dB
against 12.67 dB on the model's own 0.924 % (development run on the previous threshold). A receiver with a
120 kHz Gaussian filter and a peak detector reads 6.79 dB (model bench at ss, development run on the ten-unit
strings). A failed spread measurement leaves the row unmeasured. With the balance search replayed as well, the
bench measures 0.923 % at depth code 44 and balance 9, and the reduction reads 12.71 dB, 6.91 dB on the receiver
(clean-clone CI run of 3b6d561).

## Loss of lock while spreading

A window of 768 ±4 kept lock on a loop slipping three detector cycles a period, 0.39 % off frequency. The window is
now ±2. Cases slipping three cycles either way lose lock 31.7 µs after the slip starts, and a locked spreading
case holds lock over 32 periods (logic bench).

## Flow with the larger servo

With 40 % utilisation the larger logic's die came out 232.9 µm wide. The last met4 strap then sat at the right edge,
and its via stacks' met3 pads stood 0.2 µm from the pins, which left 18 spacing violations after detailed routing.
The die is now fixed at 240 by 240 µm (about 41 %), and the route is clean with 1.592 ns of setup and 0.075 ns of
hold slack (flow bench, development run).

## CPU of the pump bench

A pump run costs 191 CPU-s at tt, 160 at ss, and 184 and 208 at mismatch samples 3 and 17 (`benches/run_bench pump
tt` and `ss`, and the same bench on a tt_mm header with `.option seed=N`, the form of the sign-off's sample header,
one run at a time on a shared machine). The three corners and 20 samples then come to about 75 CPU-minutes, against
the 147 that the last CI run printed with eight benches running at once. We changed nothing in the bench, because
every cut we found moves a figure.

- **Where the time goes.** The oscillator deck takes 17 to 23 CPU-s of a run and the charge deck the rest, about
  150 CPU-s of it in the five trim trials. Each trial is 680 ns of 2958 equations and about 3570 time points, 153 in
  every detector cycle and most of them within 2 ns of a reference edge, and three quarters of its time goes into
  loading the matrix. The three skew points take 5 to 9 CPU-s each, and parsing, the park level and the two resets
  a few.
- **Trial steps.** With `itl4=25` a trial at code 16 kept its 14055 iterations and 825 rejected points, so its steps
  are held by truncation error at `reltol=1e-4`, not by Newton failures. `reltol=2e-4` takes 18 % off the
  iterations and moves the trial node from 2.949 to 3.029 mV, and the default tolerance halves the points and moves
  it to 4.84 mV. The decisions sit close to the comparator's threshold (code 21 at tt is kept at +0.05 mV, code 23
  at ss at +0.33 mV), so the trials keep their tolerance, cycles and count.
- **A fixed or lean vctrl for the samples.** Without the oscillator deck a sample would save under 10 % of its CPU,
  and its figure would move by more than 2 ps. At sample 3 (code 14) the skew search alone reads -22.05, -21.39,
  -25.78 and -31.40 ps at vctrl 0.7225, 0.7572, 0.7725 and 0.8225 V, and -25.35 ps, as in the bench, at the
  oscillator deck's 0.7725144 V. Those 4 µV move the net charge at zero skew by 1.3 % and the figure by 0.43 ps.
  Over 15 mV it moves by about 4 ps, where the third skew point falls on the other side of zero and the
  interpolation spans 23 ps of a curved charge instead of 36 ps. At tt (code 21) it reads 7.27, 6.88 and 6.66 ps
  at 0.660, 0.710 and 0.760 V. A sample's static error therefore holds only at the oscillator deck's own vctrl.

## CPU of the model bench

The relock row is judged at 125 °C alone, and the sign-off runs the model bench again at that temperature at
every corner, the slow corner included although it already sits at 125 °C. Each of these runs characterised the
whole model, built the model, ran every model scenario and, at ss, the oscillator bench's spread path for the peak
reduction (159 CPU-s of the 408 of a run at ss). The other rows are judged only at the corners' own temperatures.

- **Each run measures what its point judges.** The bench reads its point from the models header's title line,
  which the sign-off writes as the corner's name followed by the changed conditions (`tt temp=125`), and reads
  the rows of the sign-off configuration. It runs only the model scenarios of the figures that the rows judge
  there, relock alone at 125 °C, and at the plain corners cold lock, bandwidth, wander and, at ss, the peak
  reduction. A header that names another corner, a temperature or supply in the environment that is neither
  the corner's nor the point's, or a row on a figure that the bench does not print stops the bench. A point
  that no row names, such as a design run at another temperature, measures every figure, while a design run at
  125 °C gets relock alone, as the sign-off does. Should the bench take a plain corner for a 125 °C point, or
  the reverse, the rows judged there get no figure and fail. `signoff sim signoff/sscg.toml model --corner tt
  --at temp=125` wrote the title line `tt temp=125.0`, and the bench ran relock alone, 2.2 µs in 157 CPU-s.
- **The characterisation stays whole at 125 °C.** The relock scenario runs the band search, the trim, the depth
  servo and the spreading gear before its standby, so it reads every key of the parameter file. Relock hardly
  depends on them: at tt, with any one group's 27 °C values in place of its 125 °C ones, it still reads 2.16 and
  2.20 µs in the two parities at N = 16 (model relock runs on the parameter files of the tt runs below). A lean
  file for relock would need a relock scenario in the model that starts from a locked, spreading state.
- **The model built once.** Each run built the Verilated model in its own folder, 21 CPU-s, against 7 CPU-s for
  all its model scenarios. The bench now takes the binary of `make model` while make finds it up to date with
  the model's and the logic's sources, and builds its own copy otherwise. The logic bench, which builds through
  the same function, takes it too (4.8 CPU-s for its cases, logic bench by hand).
- The tuning deck spends about 0.1 s of a 1.2 s trial at tt on its operating point, so the transients hold its
  cost. At 125 °C points the hot-leakage deck repeats the filter deck's leakage trial at the same temperature
  (1.4 CPU-s). Folding it into the filter deck would move the leakage at the plain corners, so it stays.

Model bench by hand (`benches/run_bench`, and for 125 °C a header with the sign-off's title line and `.temp 125`),
on a shared machine, so CPU times scatter by about 15 %:

| run | before | after |
|---|---|---|
| tt | 258 CPU-s (characterisation 234) | 271 CPU-s (characterisation 244), before the build change |
| tt at 125 °C | 209 CPU-s (characterisation 181) | 177 CPU-s (characterisation 175) |
| ss | not run | 408 CPU-s (characterisation 220, spread path 159), before the build change |
| ss at 125 °C | not run, the decks and spread path of ss | 224 CPU-s (characterisation 203), before the build change |
| ff | not run | 352 CPU-s (characterisation 346) |
| ff at 125 °C | not run | 191 CPU-s (characterisation 170), before the build change |

Relock at 125 °C reads 2.20, 2.36 and 2.20 µs at tt, ss and ff. Cold lock, bandwidth and wander read 23.22 µs,
4.721 kHz and 0.4607 cycles at tt (identical parameter file to the run before), 23.42 µs, 3.759 kHz and 0.4992
cycles at ss, and 20.54 µs, 5.328 kHz and 0.4390 cycles at ff. The peak reduction at ss reads 12.708 dB at a
spread of 0.9233 %. With the wide up source's park device left out, relock at tt and 125 °C reads 5.92 µs
(standby droop 8.8 mV), and the row fails. The fault's own note, older than the xhigh_po stand-in, gives 6.7 to
7.0 µs. This change leaves the relock runs and their parameter file as they were.

## CPU of the oscillator and spread benches

Figures from `benches/run_bench osc tt`, the spread bench at tt on mismatch sample 5, and the spread deck alone at
tt (800 MHz) and ff (three targets) with a CPU count after each run, all development runs on one core of this
machine, on the drawn oscillator's extraction. The machine was shared, and the same run read 118 and 147 CPU-s
an hour apart, so runs are compared by their time points and iterations. We found no large cut at the same
figures. The work left is the logic's own search, and each cheaper way of running its steps that we tried moved
a decision or a level.

- **Where the CPU goes.** The osc bench took 672 CPU-s at tt, 399 of them in the spread deck. The spread deck
  took 644 CPU-s at ff: 308 in the twelve balance runs, 156 in the 24 depth runs and runs at the found codes, 81
  in the six held runs and about 98 in operating points and loading. Each operating point at ff takes 870 to 1000
  iterations against 300 to 410 at tt, 14 % of the deck's iterations there. The spread bench took 151 CPU-s at
  sample 5 (search 18, spread deck 132).
- **Points of a period run.** A 24 µs depth run at tt takes about 600 time points: 360 in the two strobe
  windows (about 150 in each grid), 57 around the start and the release, and only about 115 on the ramps at the
  200 ns step. A 132 µs balance run takes about 1730: 660 at the 200 ns step, 300 in the grids, and about 90 at
  each of the seven reversals that it does not judge, where the step grows back after the strobe's and the
  ramp's edges. The timer strobes the comparator at every reversal, so those strobes stay.
- **No duplicated run.** A code is a depth candidate only at its lowest set bit, so the two searches never run a
  code twice, and each balance trial is a step of the logic's search. The runs stop 0.2 µs after the last
  decision they read. We found no run that the deck does twice.
- **Run block written once.** The depth, balance and found-code runs now pass through one block in a loop over
  the three stages, with one false-point check and rerun. Its log is the same as the previous deck's to every
  printed digit at tt (800 MHz, 16 records), at ff (three targets, 48 records, spreads 0.8606, 0.8425 and
  0.8393 %, codes 25 and balance 9), at mismatch sample 5 (17 records, 0.8346 %) and at sample 7, whose first
  depth run started on the false point and was rerun (21 records, 0.8570 %), and so are the time points
  and iterations of every run. The whole osc bench at tt printed the same figures and deck records again (424
  CPU-s against 672 before, from the machine's load alone). We first tried a sourced control file, but ngspice
  45 reads a sourced file, or a script called by name, as a new circuit and runs its commands on that, so the
  block is a loop instead.
- **Direct Newton skipped (not landed).** Every operating point in the deck fell back to dynamic gmin stepping
  (42 of 42 at tt and at ff, 15 of 15 at sample 5), which clears the solution before it starts. `option
  noopiter` cut each operating point at tt from 300 to 410 iterations to 200 to 270, 3 % of the deck's
  iterations, and left the depth runs the same, but two of four balance runs' levels moved by up to 8 µV, since
  the sparse matrix's pivot order is then set on another first matrix. Not worth a decision near its threshold.
- **Larger step in the long runs (not landed).** With a 0.5 µs maximum step a balance run at tt (code 32,
  balance 8) read both decisions inverted, the upper peak 2.5 mV beyond read inside and the lower 11.8 mV inside
  read beyond. With 1 µs both read right again. The larger steps saved 21 and 28 % of its points, but the step
  of the long runs is not a safe knob.
- **Coarser strobe grid (not landed).** Breakpoints 300 ps apart instead of 150 ps cut a depth run from about 600
  to 475 points and a balance run by 7 %, but at tt (800 MHz) the run at code 36 read its lower peak, 0.46 mV
  beyond, as inside. The lower search then ended at 36, the depth at 34 and the spread at 0.8534 % against
  0.8277 %. The grid keeps 150 ps.

## CPU of the loop bench, second pass

Before this pass the loop bench took 1617 CPU-s at tt and 1734 at ff on this machine (`benches/run_bench loop`,
extracted oscillator). The settling run cost 601 and 688 s, the ten transistor cycles 718 and 703, the settling
deck's ten cycles 106 and 123, the pump's trim search 153 and 172 and the oscillator search 20 and 29. We cut
simulated work only. No tolerance, solver option or maximum step changed. The CPU of one deck moved by up to 40 %
with the machine's load (the old transistor deck at tt took 718 CPU-s, and 434 when rerun later), so we compared
decks run side by side.

- **Settling run without the stopped ring.** The V-I converter now drives only the current summer's input
  devices: the cascoded input diode with its cascode bias, and the gates of the k, cascode and dummy mirrors,
  each into its own diode. The stopped ring, shaper, output buffer and copy diode are gone. The run takes the
  same time points (50786 against 50794) with i_vi at the same 1.01486 V. Run side by side at tt, it took 469
  against 601 CPU-s. That is a fifth, not the 40 % estimated, because the pump and its trim bank carry most of the
  rest.
- **No second start run.** The settling deck's runs from lock repeated the settling run's 140 ns start run on
  the same parameters, so they now take the start error that the settling run measured.
- **Runs from lock end 5 ns after their last counted edge.** Before, they ran one detector period and 10 ns
  longer. The transistor runs now last 215 ns instead of 260, and the settling deck's 255 ns instead of 280. The
  transistor run reads power over its last four detector periods instead of five.
- **Shorter frequency trials, not taken.** Start trials that timed 32 periods and stopped at 60 ns read the ring
  37.5 ppm slower than 64 periods did at ff (-215 against -177.5 ppm at the same vctrl), so the search took a
  third trial and started the loop about 20 ppm faster. The trials keep 64 periods in 100 ns.
- **The oscillator search was left alone.** It costs 20 to 30 CPU-s, about 10 s of it the kit's load. Its five
  binary trials and two or three secant trials take about 2 s each.

After the pass the bench took 958 CPU-s at tt and 1089 at ff, run side by side under a lighter load than the
runs before. The settling run took 305 and 376 s, the settling deck's ten cycles 41 and 42, and the transistor
run 485 and 518. The figures did not move beyond their tolerances:

- Static error 0.80 and 0.81 ps at tt, 2.94 and 2.98 ps at ff, lock held at both.
- Model error 6.02 and 6.04 % at tt, 8.47 and 8.12 % at ff.
- Power 3.966 mW at tt and 4.653 mW at ff, unchanged.
- Corrections a cycle at tt: transistor loop -4.723 and -4.726 ps, settling deck -4.063 and -4.061, model -3.288
  both times, so the agreements read 16.2 and 16.4 %, and 19.1 % both times.
- At ff: transistor loop -4.222 and -4.192 ps, settling deck -4.496 and -4.544, model -3.468 both times, so the
  agreements read 6.1 and 7.8 %, and 22.9 and 23.7 %. The settling deck's first errors moved by up to 0.4 ps
  without the stopped ring.

- **Run tail at ss.** In the two-core CI run of 1b8b41b the loop bench stopped at ss: the transistor run's lower
  start needed a reference shift of 2.24 ns, so its last ref_half edge fell past the cut 2.5 ns before a run that
  ended 5 ns after the unshifted edge, and only four detector cycles were counted. Both runs from lock now end
  the shift limit of 9 ns plus 5 ns after the last unshifted edge.

## Main job and bench tools

- **Main job ended in an error.** `make` ran the model bench at tt, where the peak-reduction row, which the
  specification takes at ss, cannot be measured, so `signoff sim` ended with a failure even when every bench
  passed. The main job now runs the model bench at ss beside the osc, loop and pump benches at tt.
- **Mismatch samples run by hand were nominal.** `benches/corner_header` always wrote the kit's mismatch switch
  off, so `SIGNOFF_SEED=N benches/run_bench` ran the nominal corner. It now takes the seed and writes the
  switch on and the seed, as the sign-off's sample header does.


## Pump charge against skew in the model

- **Cause.** The model took the pump as its DC branch currents times the pulse widths, 10.09 µA at tt, while
  the detector and pump put 13 to 14.5 µA of charge per unit skew into the filter within 100 ps of lock. The
  excess is a switching charge of about 0.3 fC at the end of each pulse pair, so the loop's gain near lock was
  about 1.35 times the model's. From 100 ps off lock the whole transistor loop corrected 4.73 ps a detector
  cycle at tt and the model 3.29 ps (ss 3.66 and 2.98, ff 4.19 and 3.47). `model_agreement` takes the largest
  difference over a 500 ps step, which averages the excess out, so it read 6 to 8 % and could not see a pump
  0.7 or 1.44 times off.
- **Fix.** `characterise_charge.sp` measures the net charge into the filter per detector cycle against the
  skew of feedback to ref_half, 9 points from -2 to +2 ns in the wide gear and 9 from -19 to +19 ns in the
  spreading gear, in one ngspice start. The loop bench takes the wide gear at its own band, trim code and vctrl,
  and the model bench's characterisation takes both gears at the parked level and at the code that the logic's
  binary search reaches on the measured net charges. At the end of each pulse pair the model adds the measured
  charge at that skew less what its branch currents carried, straight between points and held beyond the ends.
  The curve takes the skew at the detector's inputs, which lies up to 3.1 ps off the sources' at ss, since the
  two inputs load their paths differently.
- **Deck accuracy.** Against a run at reltol 1e-6 and 0.25 ns steps, reltol 1e-3 put a wide-gear point up to
  0.022 fC off and a spreading-gear point 0.0045 fC off, about a third of the charge at 4 ns. The wide gear runs
  at 1e-3 (4 % of the charge at 20 ps, 1.5 % at 100 ps) and the spreading gear at 3e-4 (within 0.0014 fC), both
  at trtol 1 with xmu 0.49. Each point measures one cycle after one settling cycle. Straight from the operating
  point a wide-gear cycle lay 0.012 fC off at 20 ps and 0.08 fC at 2 ns, and a spreading-gear cycle at +19 ns
  read 0.39 fC at ss against 0.06 fC settled. After the settling cycle a wide-gear cycle lies within 0.003 fC of
  the mean of four up to 100 ps and 0.046 fC (0.2 %) at 2 ns.
- **Curves at tt** (trim 21, 0.852 V, loop bench): -21.50, -5.760, -1.295, -0.259, +0.032, +0.333, +1.339,
  +5.303 and +20.03 fC at -2, -0.5, -0.1, -0.02, 0, +0.02, +0.1, +0.5 and +2 ns. The spreading gear is not
  symmetric about lock: at ss it is flat from 0 to +1 ns (the up branch delivers next to nothing in its first
  nanosecond), and at ff its zero sits 0.35 ns early with 4.3 nA per unit skew below it and 1.0 nA above. Its
  offset moves with vctrl (+0.0107 fC at zero skew at 0.85 V and +0.0015 fC at 0.887 V at ff).
- **Loop bench** (`benches/run_bench loop` at each corner on d8003f4, development runs side by side):

  | corner | transistor loop | settling deck | model | model_correction | model_error |
  |---|---|---|---|---|---|
  | tt | -4.743 ps | -4.082 ps | -4.157 ps | 12.35 % | 1.93 % (was 6.04) |
  | ss | -3.670 ps | -3.718 ps | -3.740 ps | 1.92 % | 2.53 % (was 7.97) |
  | ff | -4.157 ps | -4.576 ps | -4.329 ps | 4.12 % | 3.34 % (was 8.12) |

  The corrections are per detector cycle from the paired starts 100 ps either side of lock. The model now sits
  within 2 % of the settling deck at every corner. What is left at tt is the gap between the whole transistor
  loop and the settling deck's fitted ring and divider (16 %), which the ten-cycle agreement already carried.
- **Model bench** on the curves, with lock after 48 cycles (below): cold lock 23.90, 24.06 and 21.06 µs at tt,
  ss and ff (was 23.2, 23.4 and 20.5), spreading-gear bandwidth 4.91, 3.68 and 3.82 kHz (was 4.72, 3.76 and
  5.33), wander 0.467, 0.486 and 0.437 cycles (was 0.461, 0.499 and 0.439), peak reduction 12.74 dB at ss (was
  12.71). The tt figures come from the model bench on the regenerated `tests/cases/model_tt.txt`, ss and ff from
  `benches/run_bench model`. The bandwidth at ff fell because the tones of 1 ns meet the curve's flat side above
  its zero. No row moved past its limit, so the spreading gear was left as it is.
- **Settling run's tolerances.** `model_error` compares every cycle of the settling run, but the run eased to
  trtol 7 from 200 ns to 2.5 µs. Against a run at reltol 1e-4 and trtol 1 throughout (tt, trim 21, 0.852 V), the
  errors of cycles 3 to 15 moved by up to 25 ps, 5 points of the 500 ps step. trtol now stays at 1 all through,
  with reltol 1e-4 for the first 1.3 µs and 1e-3 until the tail: every error lies within 2.2 ps of the all-tight
  run, and halving the maximum step moves them by 2.1 ps (0.42 point). trtol 1 from 200 ns alone left 3.1 ps
  against the all-tight run and 4.3 ps between the two steps. Side by side the chosen form took 599 CPU-s and
  trtol 1 from 200 ns 535, and an earlier pair gave 589 for the old phases against 1015 for all tight. The
  loop bench's half-step check (`benches/run_bench loop tt --half-step` on 97b0d46) read `model_error` 1.93 %
  at the 1 ns step and 2.11 % at 0.5 ns, 0.17 point apart, and static errors 0.88 and 0.79 ps.

## Lock count

The logic bench's `reference_step` case failed on the model with the measured charge curves: after a 1 %
reference step while spreading, the loop relocked in the wide gear with the ring 0.1120 % off the stepped
reference over the last 32 detector cycles, against the case's 0.1 % (the old model read 0.0971 %). With the
curves the loop pulls its phase in faster and meets the 1.05 ns window for 32 cycles while it is still slewing.
The branch currents alone gave 0.1152 %, so the fixed switching charge of the old model had hidden it. The lock
detector now waits for 48 cycles in the window: the case reads 0.1021 %, and cold lock and relock grow by
0.64 µs (relock 3.08 µs at tt and 27 °C in the model, against 5 µs).

## Pump bench at the lock band

- **Cause.** The pump's oscillator deck kept the slowest band that reaches 800 MHz at the park level, while the
  logic and the loop bench keep the nearer of that band and its neighbour across the target. At tt the park level
  (0.8203 V) puts band 2 at 838.26 MHz (+4.8 %) and band 3 at 789.58 MHz (-1.3 %), so the pump bench worked in
  band 2 at about 0.710 V and the loop in band 3 at 0.852 V.
- **Fix.** The deck sets the found band against its neighbour in the same start and prints its trials, and the
  script checks the choice with the loop bench's own search functions. The neighbour is always among the binary
  steps' trials except after a search that kept no bit, so no trial is added.
- **Runs** (`benches/run_bench pump`): tt band 3, 0.85192 V, 327.65 MHz/V, static error 3.31 ps (was 6.88 in
  band 2), spur -95.34 dBc (was -91.6). ss band 1, 0.71726 V, 6.81 ps, -92.30 dBc. ff band 6, 0.87476 V, 0.49 ps,
  -96.09 dBc. At ss and ff the band was already the nearest.
- **Skew interpolation.** At tt the third skew point fell 0.0102 fC short of the zero, so the zero comes from
  the bracket between -20 and -2.56 ps over a curved charge. The figure moves by a few tenths of a picosecond
  with where that point lands.

## Next stages in every deck

- **Change.** `benches/next_stages.sp` holds the charge pump's reference diode with its standby clamp and wire
  (`pump_reference`), and the current summer's devices on i_vi (`summer_input`), and every deck's corner.spice
  includes it. bias_pump loads into the pump reference in place of 50 kΩ in the osc, jitter, pump oscillator and
  five characterisation decks, and in the loop's oscillator deck in place of a bare copy of the diode. i_vi loads
  into the summer input in place of 20 kΩ in the filter and detector characterisation decks, and the settling
  run uses the same subcircuit in place of its hand copy. The pump charge deck loads bias_vi with the V-I
  converter itself, whose input hangs on vctrl as in the loop. `tests/test_next_stages.py` holds each device to
  its source block and fails a deck that loads these nodes through a resistor.
- **Effects.** bias_wake_s rose from 58.77 to 67.41 ns at ss, since the bias block now charges the pump
  reference that its clamp held at vdd, and that alone moved cold lock by up to 80 ns. Everything else moved
  within the solver's noise: the model bench's judged figures at ss were unchanged to five digits, and the osc
  bench at ff read 0.8602, 0.8485 and 0.8395 % against 0.861, 0.843 and 0.839 %, at the same codes. At 600 MHz at
  ff the old and new decks read 0.8544 and 0.8486 % at the same band, vctrl and codes; one low-side clock edge
  lands 1.5 ps earlier over a 23 ns count. The held divider's load check at ss moved from +320 to -236 ppm, and
  an unconnected spare net alone moves it by 442 ppm, so that check carries about 500 ppm of solver noise against
  its 1000 ppm limit.
- **Mismatch samples are new dies.** The kit draws each device's mismatch in netlist order, so a device put in
  ahead of others changes their draws, and a device put in last still moved the bias block's xhigh_po resistor
  by 3.2 % in a small deck at seed 7. No placement keeps a sample's die, so every mismatch figure is a new draw:
  pump sample 1 went from 29.50 ps in band 3 at 0.630 V to 2.62 ps in band 2, and spread sample 7 no longer starts
  on the false point (0.8132 % at code 29, balance 9).

## False points checked after every rerun

- **Cause.** The spread deck reran a period, balance or final run once with source stepping when source_p,
  source_n or threshold_low rose above the supply, and did not check the rerun. threshold_high, the triangle and
  the tail biases were not read, nor anything below ground, although one false point had the upper string at
  380 to 420 V with the sources below ground.
- **Fix.** Every run's record carries the lowest and highest level of source_p, source_n, threshold_high,
  threshold_low, triangle, centre_level, bias_n and cascode after its rerun. A target whose run stays outside the
  supply, or runs away, is printed as not measured with its reasons and no spread, and `servo_runs_valid` reads 0.
  It is now a row of our own at every corner and every mismatch sample.
- **Known answer.** With the old 50 kΩ load, sample 7's first depth run started on the false point with
  source_n at 52.81 V, source_p 2.72 V, threshold_high 2.71 V and threshold_low 3.99 V, was rerun, read every node
  inside, and gave 0.8570 % at code 34 and balance 11, as the old deck does.

## Charge curves in CI

- **Model bench stopped at ff and 125 °C.** In the clean-clone CI run of 97b0d46 the spreading gear's curve
  fell from +0.0076 to +0.0051 fC between 0 and +1 ns at ff and 125 °C, more than the 0.002 fC that the curve's
  check let neighbouring points fall, so relock went unmeasured there and the park fault could catch nothing.
  Near zero skew that gear's branches carry almost nothing and its switching charge sets the curve, so
  neighbours may now fall by 0.005 fC, a third of the charge at 4 ns; a curve of the wrong sign still fails on
  its ends and slopes. Relock at ff and 125 °C then read 2.84 µs (`signoff sim` of the model bench on 57f9171's
  sources), and the CI run of 57f9171 passed.
- **CPU.** In the CI run of 57f9171 the charge deck took 108 to 221 CPU-s in each of the model bench's six
  characterisations and 61 to 89 CPU-s in each loop bench, and the settling run 414 to 523 CPU-s, with eight
  benches side by side.
- **Spread at 400 MHz at tt.** The same run read 0.866 % at depth 33 and balance 9, against 0.878 % at the same
  codes in the CI run of a33019d. The osc decks changed only in the pump reference on bias_pump, and the held runs
  carry about 0.006 points of numerical noise (600 MHz at ff, above); this move was not traced further.


## Shared runs

Benches of one sign-off ran some decks twice on identical inputs. The model bench runs again at the slow
corner's 125 °C point for relock, at the temperature and supply of the slow corner itself, and characterised the
whole model both times. The loop bench ran the pump bench's trim search at every corner, whose pulsed trials start
from the park level and do not depend on the settled vctrl. Neither repeat gives anything new.

- **Run cache.** Each ngspice run is now kept in `build/spice_cache` under a hash of its deck, of every file that
  the deck includes (followed by content, with comment lines left out, because each bench gets its own copy of the
  models header whose title line names its point), of the other files in its folder, of the ngspice binary and
  its start-up files and of the SPICE environment variables. A second run with the same hash waits on a lock
  for the first, then takes its log and the files it wrote. A failed or timed-out run is not kept.
- **Trim search on its own.** The pump deck's trim search now runs in a start of its own without the settled
  vctrl, and the skew search in a second start at the code found. At tt the pump bench reads the same trials,
  code 21, net charges +0.0332, -0.2262 and +0.0102 fC, -3.31 ps, 2.611 µV and -95.34 dBc as before
  (`benches/run_bench pump tt`). The second start adds about 2 CPU-s for its parse and operating point.
- **Same netlist.** The sign-off gives each bench a netlist of its own cells, so the pump bench now declares the
  loop bench's cells. Its decks do not instantiate the two extra ones.

In `signoff sim` of the model bench at ss the two points shared the characterisation between them (250 and 211
CPU-s, each taking the decks that the other ran first) and read the figures of the CI run of 57f9171 (12.737 dB,
24.055 µs, 2.84 µs, 3.6791 kHz and 0.4855 cycles). In `make` on a clean clone the loop bench ran the trim search
(223 CPU-s at tt) and the pump bench took it at no cost.

- **Pin access once in the flow.** Global routing computes the pin access points and keeps them in the database,
  and detailed routing computed them again on the same placement. With `-no_pin_access` added to the flow's own
  detailed-routing arguments the flow took 775 against 1299 CPU-s and 7.7 against 12.5 minutes (`flow/run` with
  two threads, one run after the other on a machine shared with other runs). The routed database is not
  byte-identical, but setup and hold slack (1.523 and 0.095 ns), route violations (0), area (24,071 µm²) and
  cell count (2,574) read the same. With one thread in place of two the flow's figures were identical and it
  saved 9 % of the CPU at 1.6 times the wall time, so the flow keeps two.

In the clean-clone CI run of aa6c3fd on eight cores, 14 runs were taken from identical runs of other benches
(the slow corner's whole characterisation at its 125 °C point, and the pump bench's trim search at tt, ss and ff
from the loop bench's), work that had cost 1578 CPU-s in the runs that made it. The flow bench took 18.5
CPU-minutes. Every row read the same as in the CI run of 57f9171. The whole of `.ci/run` still took 557
CPU-minutes on that slower, shared machine, where each run cost about twice as much as in the run of
57f9171, so the budget of 150 CPU-minutes is not met and `ci_cpu` stays pending.

## Spread slow and cold

The osc and spread benches run the slow corner only at 125 °C, and the triangle generator's benches did not reach
the slow process and passives cold. There the depth servo never found its code.

- **Upper peak short of its threshold.** At ss, -40 °C and 1.71 V, with xhigh_po's coefficient standing in, the
  upper depth search kept every bit and ended at code 63 at 400 and 800 MHz, with the pair source still 21 and
  31 mV inside the upper threshold there, while the lower searches ended at 56 and 53 (crossing bench on b7090bb,
  development run). The logic reports a search that ends at 63 as failed and never spreads.
- **Cause.** mod_p, the drain of the pair's mod_p device, is the gate of the summer's lvt diode. It sat at 0.73 V,
  against a pair source of 0.63 V at a centre level of 1.30 V. In a DC sweep of the forced triangle the device
  had 96 mV at the centre and 20 mV at the upper threshold, and its source followed the gate by 0.85 V/V on the
  lower side, 0.47 at +80 mV and 0.26 at +120 mV, so the peak stopped about 20 mV short. At tt and 27 °C the
  same sweep leaves 0.28 V at the threshold. tt at -40 °C and ss at 27 °C, both at 1.71 V, also compressed
  (0.78 and 0.83 V/V at the threshold).
- **Fix.** The mod_p diode and its copy are now eight w 3, l 3 units a side in place of four w 3, l 6, the same
  72 µm² with four times the W/L. mod_p rises by 0.16 V slow and cold, and the device keeps 0.15 V at the
  threshold. The raised mod_p pushed the input cascode into triode when hot (the mirror's incremental gain read
  1.10 at ff, 125 °C, 1.71 V), so both cascodes are two fingers of w 4, l 1 in place of one w 2, l 1. Over ten
  points of process, temperature and supply that gain now stays within 0.1 % of 1 at the three corners and reads
  1.014 at ff, 125 °C, 1.71 V, where it read 1.025 before. A wider cascode bias diode made it worse, because its
  lower Vsg left the input diode too little drain, and nine times the W/L lifted mod_p by 0.21 V but put the gain
  at 1.035 hot.
- **Layout.** The unit rows carry eight l 3 fingers each in the same common-centroid order, the cascodes two
  fingers in the small-pfet row, and the enable and spread_on columns move right to clear that longer row. The
  cell keeps its 7910 µm².
- **Mismatch.** A lower overdrive raises the mirror's current sigma, 1.36 % of the copy ratio against 0.75 % over
  30 seeds at tt (DC deck of the path outside the benches), about 0.7 % of the spread. The spread bench's ten
  samples at tt read 0.762 to 0.883 %, sigma 4.6 % of their mean, against 0.804 to 0.873 % and 2.8 % on the
  previous summer in a run of the same day. The extracted netlist lists its devices in another order, so each
  seed draws another die and the samples do not compare one to one.
- **Result.** In the clean-clone CI run of 1d17896 the crossing bench's searches end at 50 and 55 (400 MHz) and 47
  and 55 (800 MHz) at 1.71 V and at 49 and 54 at both frequencies at 1.89 V, with spreads of 0.906 and 0.830 % and
  0.886 and 0.841 %. At the corners the depth codes stay at 33, 44 and 25 with balance 9, and the spreads at 400,
  600 and 800 MHz read 0.868, 0.888 and 0.827 % at tt, 0.903, 0.917 and 0.860 % at ss and 0.847, 0.846 and
  0.830 % at ff, against 0.866, 0.866 and 0.828 %, 0.924, 0.921 and 0.862 % and 0.860, 0.849 and 0.840 % in the run
  of 57f9171. The peak reduction at ss reads 12.64 dB at 0.903 % (12.74 dB at 0.924 % before).
- **Decisions slow and cold.** At 1.71 V the comparator contradicts its inputs by 5.8 to 16 mV in four decisions at
  400 MHz and one at 800 MHz, beyond its 5 mV limit, and none at 1.89 V. Both searches still end inside the range.
  This is left open.

## Ten transistor cycles at ff

- **Lumpy correction.** In the clean-clone CI run of 35fad00 the loop bench at ff read `locked = 0`. The ten
  transistor cycles' paired response moved +0.15 ps in its first cycle, the wrong way, then -6.0, -3.1 and
  -8.0 ps, against -2.7, -4.1, -5.5 and -5.8 ps in the settling deck. The same bench on the previous summer
  (b7090bb, `signoff sim` at ff) moved -0.8, -5.3, -2.9 and -7.7 ps, so the first cycle had passed by 0.8 ps.
  Both runs also started 7 ps short of the intended 102.9 ps, as in the run of 071bfaa.
- **Cause: the deck's maximum step.** The same transistor deck by hand at ff with a 12.5 ps maximum step in place
  of 25 ps started within 0.3 ps of the intended errors and moved -2.49, -4.04, -4.52 and -6.02 ps, on both
  summers within 0.1 ps of each other. The alternating lumps and the short start were numerical.
- **Fix.** The transistor deck runs at 12.5 ps. In the clean-clone CI run of 1d17896 the ten cycles start at
  102.72 and -97.22 ps at ff, and every cycle of every corner moves the right way. The transistor loop's mean
  correction lies 1.5, 3.5 and 5.8 % from the settling deck's at tt, ss and ff, against 16.7, 0.6 and 6.2 % in the
  run of 35fad00. The deck took 724, 693 and 866 CPU-s there, against 539, 466 and 752 CPU-s.

# Design notes

Each entry is a design failure met while building the first cut, with its cause and fix. Block figures come from
the block decks in `benches/blocks/` at the corner named, on schematics with estimated wire loads.

## Behavioural loop

- **Pump ran 39 ns before the first reference edge.** The behavioural divider's output started high, so the
  detector took its start as a feedback edge and pulled vctrl down by 49 mV before the first reference edge.
  The detector is now held in reset until the falling ref_half edge before the first counted edges, which is
  also the release order of the transistor loop.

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
  tt, and its speed followed process by 1.9 times between ss and ff. The ring is being redrawn so that a starved
  current slews a node capacitance dominated by MIM.
- **Modulation gain.** The summer's (mod_p - mod_n) to I_ctrl gain was 0.78 to 0.90 instead of 1, from a
  drain-voltage mismatch in the return mirror.

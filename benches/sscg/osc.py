import time

import numpy as np

from . import measure, path, spice
from .stimulus import bits, clock, edge_train, levels, steps

BANDS = 32
RATIOS = range(16, 33)
DETECTOR_FREQUENCY = 25e6
TARGET_TOLERANCE = 0.005
SPREAD_TARGETS = (400e6, 600e6, 800e6)
DIVIDER_RATIOS = (16, 32)
DIVIDER_SEARCH_STEPS = 5
MODULATION_HALF_PERIOD = 768 * 20e-9
STROBE_LEAD = 40e-9
HELD_TARGETS = (400e6, 800e6)
FORCED_LEVELS = (0.9, 1.0, 1.1, 1.15, 1.2, 1.25, 1.3, 1.4, 1.5)
COLD_HIGH_SUPPLY = (-40, 1.89)
HOT_LOW_SUPPLY = (125, 1.71)


# TUNING TABLE

def tuning_table(corner):
    """Frequency of every band at both ends of the vctrl range."""
    table = np.zeros((BANDS, 2))
    expected = (1.6e9, 1.6e9)
    for band in range(BANDS):
        for column, vctrl in enumerate((path.VCTRL_LOW, path.VCTRL_HIGH)):
            table[band, column] = path.frequency(corner, f"tune_{band}_{column}", band, vctrl, lean=True,
                                                 expected=0.9 * expected[column])
        expected = table[band]
        print(f"band {band}: {table[band, 0] / 1e6:.1f} to {table[band, 1] / 1e6:.1f} MHz")
    return table


def band_margin(table, target):
    """Margin in % of each band's tuning range around target +-0.5%."""
    low = target * (1 - TARGET_TOLERANCE)
    high = target * (1 + TARGET_TOLERANCE)
    return 100 * np.minimum(table[:, 1] / high - 1, 1 - table[:, 0] / low)


def coverage_margin(table):
    """The best band's margin for each ratio, and the smallest of those over all ratios."""
    margins = {ratio: float(np.max(band_margin(table, ratio * DETECTOR_FREQUENCY))) for ratio in RATIOS}
    return min(margins.values()), margins


def nearest_band(table, target):
    """The band whose centre (geometric mean of its ends) is nearest the target, as the plan's search is to pick it;
    the loop bench's search, like the first cut's logic, takes the slowest band still above the target."""
    centres = np.sqrt(table[:, 0] * table[:, 1])
    return int(np.argmin(np.abs(np.log(centres / target))))


def find_vctrl(corner, band, target, table, count=5):
    """vctrl for the target in one band, by the secant method from the band's two ends."""
    points = [(path.VCTRL_LOW, table[band, 0]), (path.VCTRL_HIGH, table[band, 1])]
    for step in range(count):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        vctrl = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        vctrl = min(max(vctrl, 0.3), corner.vdd - 0.3)
        f = path.frequency(corner, f"find_{target / 1e6:.0f}_{step}", band, vctrl, expected=target)
        points.append((vctrl, f))
        if abs(f / target - 1) < 5e-4:
            break
    return min(points, key=lambda point: abs(point[1] - target))


# SPREAD

TRIANGLE_RUNNING = [("ramp_up", 1), ("triangle_run", 1), ("centre", 0), ("triangle_strobe", 0)]
TRIANGLE_RUNNING += bits("depth", 0, 6) + bits("balance", path.BALANCE_CENTRE, 4)


def servo_extremes(corner, band, vctrl):
    """Integrator voltages at which the pair's source difference meets the replica thresholds.

    The integrator is forced by the bench with the depth code at zero, so its own currents are off, and the
    ring is stopped, which leaves I_ctrl as it is. Operating points at FORCED_LEVELS are interpolated.
    """
    triangle = levels(TRIANGLE_RUNNING) + "\nVforce xtriangle.triangle 0 1.2"
    lines = [".control"]
    names = []
    for index, level in enumerate(FORCED_LEVELS):
        lines += [f"alter vforce dc = {level}", "op",
                  f"let above_{index} = v(xtriangle.source_p) - v(xtriangle.threshold_high)",
                  f"let below_{index} = v(xtriangle.source_p) - v(xtriangle.threshold_low)",
                  f"print above_{index} below_{index}"]
        names += [f"above_{index}", f"below_{index}"]
    lines += ["let centre = v(xtriangle.centre_level)", "print centre", ".endc"]
    names.append("centre")
    figures, _ = spice.run(f"extremes_{band}", f"servo extremes, band {band}", corner,
                           path.oscillator_deck(band, vctrl, spread_on=1, triangle=triangle,
                                                analysis="\n".join(lines), ring_run=0),
                           names, minutes=10)
    above = [figures[f"above_{index}"] for index in range(len(FORCED_LEVELS))]
    below = [figures[f"below_{index}"] for index in range(len(FORCED_LEVELS))]
    upper = crossing(FORCED_LEVELS, above, figures["centre"])
    lower = crossing(FORCED_LEVELS, below, figures["centre"])
    if not lower < figures["centre"] < upper:
        raise measure.MeasurementError(f"servo extremes {lower:.4f} and {upper:.4f} V do not straddle the centre "
                                       f"{figures['centre']:.4f} V")
    return upper, lower


def crossing(levels_forced, differences, near):
    """Where a rising difference crosses zero, interpolated between the two points around it; of several
    crossings, the one nearest the triangle's centre level, since the pair clips far from it."""
    found = []
    for (x0, d0), (x1, d1) in zip(zip(levels_forced, differences), zip(levels_forced[1:], differences[1:])):
        if d0 <= 0 < d1:
            found.append(x0 - d0 * (x1 - x0) / (d1 - d0))
    if not found:
        raise measure.MeasurementError("the pair's source never crosses the threshold over the forced range")
    return min(found, key=lambda level: abs(level - near))


def held_extreme(corner, name, band, vctrl, level, stop=50e-9):
    """Frequency, i_copy and modulation current with the integrator held at one extreme."""
    triangle = levels(TRIANGLE_RUNNING) + f"\nVforce xtriangle.triangle 0 {level:.5f}"
    analysis = f"""
.tran 10p {stop:.4e} 0 10p
.control
run
wrdata clk.txt v(clk)
meas tran supply avg i(vdd) from={stop / 2:.4e} to={stop:.4e}
meas tran copy avg i(vcopy_probe) from={stop / 2:.4e} to={stop:.4e}
meas tran mod_p avg i(vmod_p_probe) from={stop / 2:.4e} to={stop:.4e}
meas tran mod_n avg i(vmod_n_probe) from={stop / 2:.4e} to={stop:.4e}
print supply copy mod_p mod_n
.endc"""
    f, values = path.frequency(corner, name, band, vctrl, figures=("copy", "mod_p", "mod_n"), spread_on=1,
                               triangle=triangle, analysis=analysis, probes=True, stop=stop)
    return f, values


def spread(corner, table, target):
    band = nearest_band(table, target)
    vctrl, f_centre = find_vctrl(corner, band, target, table)
    upper, lower = servo_extremes(corner, band, vctrl)
    f_high, high = held_extreme(corner, f"high_{target / 1e6:.0f}", band, vctrl, upper)
    f_low, low = held_extreme(corner, f"low_{target / 1e6:.0f}", band, vctrl, lower)
    control = 8 * (high["copy"] + low["copy"]) / 2
    gain = measure.incremental_gain(f_high, f_low, control + high["mod_p"] - high["mod_n"],
                                    control + low["mod_p"] - low["mod_n"])
    return {"band": band, "vctrl": vctrl, "f_centre": f_centre, "upper": upper, "lower": lower,
            "spread": measure.centre_spread_pct(f_high, f_low), "gain": gain, "copy": control / 8}


# TRIANGLE OVER ONE PERIOD

def triangle_deck(band, vctrl, code, release=1e-6):
    """The triangle generator over one modulation period after a centre phase, with its V-I converter
    and summer at the band's vctrl and the ring stopped; ramp_up and strobe come from bench clocks
    through kit inverters, with the strobe 40 ns ahead of each reversal."""
    half = MODULATION_HALF_PERIOD
    first_reversal = release + half / 2
    reversals = [first_reversal, first_reversal + half, first_reversal + 2 * half]
    stop = release + 2 * half + half / 2 + 0.2e-6
    strobe_edges = [edge - STROBE_LEAD for edge in reversals]
    codes = [("triangle_run", 1)] + bits("depth", code, 6) + bits("balance", path.BALANCE_CENTRE, 4)
    triangle = "\n".join([levels(codes), steps("ramp_up", reversals, 1), steps("centre", [release], 1),
                          edge_train("triangle_strobe", strobe_edges, 10e-9),
                          "Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1"])
    analysis = f"""
.tran 2n {stop:.4e} 0 10n
.control
run
let difference = v(xtriangle.source_p) - v(xtriangle.source_n)
let above = v(xtriangle.threshold_high) - v(xtriangle.source_n)
let below = v(xtriangle.source_n) - v(xtriangle.threshold_low)
meas tran upper_peak find difference at={reversals[0]:.5e}
meas tran upper_threshold find above at={reversals[0]:.5e}
meas tran lower_peak find difference at={reversals[1]:.5e}
meas tran lower_threshold find below at={reversals[1]:.5e}
meas tran decision_high find v(beyond) at={reversals[0] + 20e-9:.5e}
meas tran decision_low find v(beyond) at={reversals[1] + 20e-9:.5e}
print upper_peak upper_threshold lower_peak lower_threshold decision_high decision_low
.endc"""
    return path.oscillator_deck(band, vctrl, triangle=triangle, analysis=analysis, ring_run=0)


def triangle_valid(figures, limit=0.5):
    """A period run is taken as valid when every peak and threshold lies within limit volts of the centre."""
    return all(abs(figures[name]) < limit for name in
               ("upper_peak", "upper_threshold", "lower_peak", "lower_threshold"))


def triangle_period(corner, band, vctrl, code):
    figures, _ = spice.run(f"triangle_{code}", f"triangle generator, depth {code}", corner,
                           triangle_deck(band, vctrl, code),
                           ["upper_peak", "upper_threshold", "lower_peak", "lower_threshold",
                            "decision_high", "decision_low"], minutes=10)
    figures["lower_peak"] = -figures["lower_peak"]
    return figures


# DIVIDER MARGIN

def divider_deck(frequency, ratio, stop):
    codes = bits("ratio", ratio, 6)
    return f"""
.option method=trap
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
{levels(codes)}
{clock("clk", 1 / frequency, 0.2e-9, edge=min(60e-12, 0.15 / frequency))}
{clock("ref_half", 40e-9, 5e-9)}
{steps("divider_run_request", [15e-9], 0)}
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run_request feedback vdd 0 divider
Xfeedback_load feedback 0 0 vbench vbench feedback_b sky130_fd_sc_hd__inv_1
.tran 5p {stop:.4e} 0 {0.03 / frequency:.3e}
.control
run
wrdata divider.txt v(clk) v(feedback)
meas tran supply avg i(vdd) from=0 to={stop:.4e}
print supply
.endc
"""


def divides(corner, frequency, ratio, periods=2):
    """True when periods feedback periods after release each hold ratio clock edges."""
    stop = 45e-9 + (periods + 1.2) * ratio / frequency
    name = f"divider_{ratio}_{frequency / 1e6:.0f}"
    _, folder = spice.run(name, f"divider at {frequency / 1e6:.0f} MHz, N = {ratio}", corner,
                          divider_deck(frequency, ratio, stop), ["supply"], minutes=5)
    data = measure.read_columns(folder / "divider.txt", 4)
    clocks = measure.rising_edges(data[:, 0], data[:, 1], corner.vdd / 2)
    feedback = measure.rising_edges(data[:, 0], data[:, 3], corner.vdd / 2)
    return correct_division(clocks, feedback, ratio, periods)


def correct_division(clocks, feedback, ratio, periods=3):
    """True when at least periods feedback periods were seen and each spans ratio clock edges."""
    if feedback.size < periods + 1:
        return False
    counts = [np.sum((clocks > first) & (clocks <= second)) for first, second in zip(feedback[:-1], feedback[1:])]
    return all(count == ratio for count in counts)


def divider_limit(corner, start):
    """Highest input frequency at which the divider divides correctly: searched at the shortest ratio
    from start, by steps of 20% up or down and then halving, and confirmed at the longest ratio."""
    good, bad = None, None
    frequency = start
    for step in range(DIVIDER_SEARCH_STEPS):
        ok = divides(corner, frequency, DIVIDER_RATIOS[0])
        print(f"divider at {frequency / 1e6:.0f} MHz, N = {DIVIDER_RATIOS[0]}: {'correct' if ok else 'wrong'}")
        if ok:
            good = frequency
        else:
            bad = frequency
        if bad is None:
            frequency *= 1.2
        elif good is None:
            frequency /= 1.2
        else:
            frequency = (good + bad) / 2
    if good is None:
        raise measure.MeasurementError(f"the divider never divided correctly from {start / 1e6:.0f} MHz down")
    for ratio in DIVIDER_RATIOS[1:]:
        while not divides(corner, good, ratio):
            print(f"divider at {good / 1e6:.0f} MHz, N = {ratio}: wrong")
            good /= 1.05
            if good < start / 2:
                raise measure.MeasurementError(f"the divider fails at N = {ratio} far below the N = 16 limit")
        print(f"divider at {good / 1e6:.0f} MHz, N = {ratio}: correct")
    return good, bad


# BAND HELD OVER TEMPERATURE AND SUPPLY

def held_band_margin(corner, target):
    """Margin of the band found cold at high supply, once the die is hot at low supply; same process."""
    cold = corner.at(*COLD_HIGH_SUPPLY)
    hot = corner.at(*HOT_LOW_SUPPLY)
    band = path.band_search(cold, target)
    label = f"held_{target / 1e6:.0f}_{band}"
    ends = [path.frequency(hot, f"{label}_{index}", band, vctrl, lean=True, expected=target)
            for index, vctrl in enumerate((path.VCTRL_LOW, path.VCTRL_HIGH))]
    return band, float(band_margin(np.array([ends]), target)[0])


# MAIN

def main():
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    print(f"osc bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C")

    table = tuning_table(corner)
    np.savetxt(corner.folder / "tuning.txt", table, header="band, f at vctrl 0.5 V (Hz), f at 1.2 V (Hz)")
    coverage, margins = coverage_margin(table)
    worst_ratio = min(margins, key=margins.get)
    print(f"coverage_worst_ratio = {worst_ratio}")
    print(f"coverage_margin_pct = {coverage:.2f}")

    fastest = path.frequency(corner, "fastest", 0, corner.vdd, lean=True, expected=1.5e9)
    good, bad = divider_limit(corner, 1.1 * fastest)
    print(f"fastest_mhz = {fastest / 1e6:.1f}")
    print(f"divider_limit_mhz = {good / 1e6:.1f}")
    print(f"divider_margin_pct = {100 * (good / fastest - 1):.2f}")

    held = []
    for target in HELD_TARGETS:
        band, margin = held_band_margin(corner, target)
        print(f"held_band_{target / 1e6:.0f} = {band}")
        print(f"held_band_{target / 1e6:.0f}_margin_pct = {margin:.2f}")
        held.append(margin)
    print(f"held_band_margin_pct = {min(held):.2f}")

    for target in SPREAD_TARGETS:
        result = spread(corner, table, target)
        label = f"{target / 1e6:.0f}"
        print(f"band_{label} = {result['band']}")
        print(f"vctrl_{label} = {result['vctrl']:.4f}")
        print(f"spread_{label}_pct = {result['spread']:.4f}")
        print(f"ring_gain_{label} = {result['gain']:.3f}")
        if target == SPREAD_TARGETS[1]:
            middle = result

    # Triangle over one period, at the depth code that puts its peaks on the threshold
    first = triangle_period(corner, middle["band"], middle["vctrl"], 32)
    swing = (first["upper_peak"] + first["lower_peak"]) / 2
    threshold = (first["upper_threshold"] + first["lower_threshold"]) / 2
    code = int(round(32 * threshold / swing))
    if not 1 <= code <= 63:
        raise measure.MeasurementError(f"the depth code at the threshold would be {code}, outside 1 to 63")
    print(f"depth_code_at_threshold = {code}")
    for trial in (code - 2, code + 2):
        figures = triangle_period(corner, middle["band"], middle["vctrl"], trial)
        tag = "below" if trial < code else "above"
        print(f"triangle_{tag}_upper_peak_mv = {figures['upper_peak'] * 1e3:.2f}")
        print(f"triangle_{tag}_upper_threshold_mv = {figures['upper_threshold'] * 1e3:.2f}")
        print(f"triangle_{tag}_lower_peak_mv = {figures['lower_peak'] * 1e3:.2f}")
        print(f"triangle_{tag}_lower_threshold_mv = {figures['lower_threshold'] * 1e3:.2f}")
        print(f"decision_{tag}_high = {int(figures['decision_high'] > corner.vdd / 2)}")
        print(f"decision_{tag}_low = {int(figures['decision_low'] > corner.vdd / 2)}")
        print(f"triangle_{tag}_valid = {int(triangle_valid(figures))}")

    spice.close("osc", corner, start)


if __name__ == "__main__":
    spice.guarded("osc", main)

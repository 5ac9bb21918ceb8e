import sys
import time

import numpy as np

from . import measure, path, spice
from .stimulus import bits, edge_train, levels, steps

RATIO = 32
REFERENCE_PERIOD = 20e-9
DETECTOR_PERIOD = 2 * REFERENCE_PERIOD
INITIAL_ERROR = 0.5e-9
RUN_TIME = 8e-6
FIRST_REFERENCE_EDGE = 10e-9
HALVER_RELEASE = 5e-9
DIVIDER_RELEASE = 35e-9       # between ref_half edges; retimed on the ref_half rise at 50 ns
DIVIDER_START_EDGE = 50e-9
PFD_RELEASE = 70e-9           # falling ref_half edge between the divider's start and its first count
SHIFT_AFTER = 75e-9
FIRST_COUNT = DIVIDER_START_EDGE + DETECTOR_PERIOD
TRANSISTOR_CYCLES = 10


# BAND AND VCTRL

def settle_vctrl(corner, band, target, count=6):
    """vctrl at which the band runs at the target, by the secant method."""
    points = []
    for vctrl in (path.VCTRL_PRESET - 0.1, path.VCTRL_PRESET + 0.1):
        points.append((vctrl, path.frequency(corner, f"vctrl_{len(points)}", band, vctrl, lean=True, expected=target)))
    for step in range(count):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        vctrl = min(max(vctrl, 0.3), corner.vdd - 0.3)
        f = path.frequency(corner, f"vctrl_{len(points)}", band, vctrl, lean=True, expected=target)
        points.append((vctrl, f))
        print(f"vctrl trial {vctrl:.4f} V: {f / 1e6:.3f} MHz")
        if abs(f / target - 1) < 2e-4:
            break
    vctrl, f = min(points, key=lambda point: abs(point[1] - target))
    gain = settled_frequency_fit(points, vctrl)[1] if len(points) >= 3 else \
        (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    return vctrl, f, gain, points


# PUMP TRIM

def trim_deck(code, vctrl):
    """One calibration trial of the pump at a trim code: the hold is released at 20 ns,
    the net current integrates for 160 ns and the comparator decides at 180 ns."""
    codes = [("enable", 1), ("gear", 1), ("calibrate", 1), ("pump_enable", 1), ("preset", 0),
             ("up", 0), ("up_b", 1), ("down", 0), ("down_b", 1)] + bits("trim", code, 5)
    return f"""
.option method=trap
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Ibias vbench bias_in {path.BIAS_CURRENT}
{levels(codes)}
{steps("strobe", [20e-9, 180e-9], 1)}

Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Rvi_load vdd bias_vi 50k
Xpump up up_b down down_b vctrl gear trim4 trim3 trim2 trim1 trim0 calibrate strobe high pump_enable
+ bias_pump vdd 0 charge_pump
Xfilter vctrl gear preset preset_level vdd 0 loop_filter
Chigh high 0 5f
.ic v(vctrl)={vctrl:.5f} v(xfilter.c1_top)={vctrl:.5f} v(xfilter.zero_mid)={vctrl:.5f}

.tran 0.1n 200n
.control
run
meas tran decision find v(high) at=195n
print decision
.endc
"""


def trim_search(corner, vctrl):
    """Five-step binary search on trim; a decision high means up exceeds down, so the bit stays."""
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        figures, _ = spice.run(f"trim_{trial}", f"pump trim trial {trial}", corner,
                               trim_deck(trial, vctrl), ["decision"], minutes=5)
        high = figures["decision"] > corner.vdd / 2
        print(f"trim trial {trial}: {'up above down' if high else 'down above up'}")
        if high:
            code = trial
    return code


# LOOP DECKS

def logic_levels(band, trim):
    codes = [("gear", 1), ("calibrate", 0), ("pump_strobe", 0), ("pump_enable", 1), ("preset", 0),
             ("enable", 1), ("spread_on", 0), ("ramp_up", 0), ("triangle_run", 0),
             ("centre", 1), ("triangle_strobe", 0)]
    codes += bits("trim", trim, 5) + bits("band", band, 5) + bits("ratio", RATIO, 6)
    codes += bits("depth", 0, 6) + bits("balance", path.BALANCE_CENTRE, 4)
    return levels(codes)


def sequence(stop, shift):
    """Reference and release sequence. The divider is released on the ref_half rise at 50 ns, so its
    first count ends one full count later; the PFD leaves reset on the falling ref_half edge at 70 ns.
    Reference edges after 75 ns move by shift, which sets the phase error that the loop starts from."""
    edges = [FIRST_REFERENCE_EDGE + k * REFERENCE_PERIOD for k in range(int(stop / REFERENCE_PERIOD) + 2)]
    edges = [edge + (shift if edge > SHIFT_AFTER else 0.0) for edge in edges]
    return "\n".join([edge_train("ref", edges, REFERENCE_PERIOD / 2),
                      steps("halver_reset", [HALVER_RELEASE], 1),
                      steps("divider_run", [DIVIDER_RELEASE], 0),
                      steps("pfd_reset", [PFD_RELEASE], 1)])


def supplies():
    return f"""Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Ibias vbench bias_in {path.BIAS_CURRENT}"""


def filter_ic(vctrl, prefix):
    return (f".ic v({prefix}vctrl)={vctrl:.5f} v({prefix}xfilter.c1_top)={vctrl:.5f} "
            f"v({prefix}xfilter.zero_mid)={vctrl:.5f}")


def transistor_deck(band, trim, vctrl, stop, shift, step=25e-12, save_clock=False):
    """The whole transistor loop: every block, the triangle generator included. The ring starts from rest,
    as after the logic's start-up, because its open band plates keep the level that the start leaves."""
    waves = "v(ref_half) v(feedback) v(xdut.vctrl)" + (" v(xdut.clk)" if save_clock else "")
    return f"""
.option method=trap
{supplies()}
{logic_levels(band, trim)}
{steps("run", [path.RUN_RELEASE], 0)}
{sequence(stop, shift)}

Xdut ref bias_in clk_out halver_reset pfd_reset lead in_window
+ gear trim4 trim3 trim2 trim1 trim0 calibrate pump_strobe pump_high pump_enable preset
+ enable spread_on band4 band3 band2 band1 band0 run
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback ref_half
+ ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 triangle_strobe beyond
+ vdd 0 sscg_analog
Cload clk_out 0 {path.LOAD_FARADS}
Xlead_load lead 0 0 vbench vbench lead_b sky130_fd_sc_hd__inv_1
Xwindow_load in_window 0 0 vbench vbench in_window_b sky130_fd_sc_hd__inv_1
Xhigh_load pump_high 0 0 vbench vbench pump_high_b sky130_fd_sc_hd__inv_1
Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1
Xfeedback_load feedback 0 0 vbench vbench feedback_b sky130_fd_sc_hd__inv_1
Xhalf_load ref_half 0 0 vbench vbench ref_half_b sky130_fd_sc_hd__inv_1
{filter_ic(vctrl, "xdut.")}

.tran 20p {stop:.4e} 0 {step:.3e}
.control
run
wrdata edges.txt {waves}
meas tran supply avg i(vdd) from={stop - 200e-9:.4e} to={stop:.4e}
print supply
.endc
"""


def settling_deck(band, trim, vctrl, fit, stop, shift):
    """The loop with a behavioural oscillator and divider fitted at this corner; the halver, PFD, pump,
    filter and bias are transistors. The behavioural divider's rising edges fall where (f t + deviation)/N
    is whole, and it drives the PFD through kit inverters."""
    f0, gain, curvature = fit
    return f"""
.option method=trap
{supplies()}
{logic_levels(band, trim)}
{sequence(stop, shift)}

Xhalver ref halver_reset ref_half vdd 0 ref_halver
Xpfd ref_half feedback pfd_reset up up_b down down_b lead in_window vdd 0 pfd
Xpump up up_b down down_b vctrl gear trim4 trim3 trim2 trim1 trim0 calibrate pump_strobe pump_high
+ pump_enable bias_pump vdd 0 charge_pump
Xfilter vctrl gear preset preset_level vdd 0 loop_filter
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Rvi_load vdd i_vi 20k
Xlead_load lead 0 0 vbench vbench lead_b sky130_fd_sc_hd__inv_1
Xwindow_load in_window 0 0 vbench vbench in_window_b sky130_fd_sc_hd__inv_1
Xhigh_load pump_high 0 0 vbench vbench pump_high_b sky130_fd_sc_hd__inv_1
{filter_ic(vctrl, "")}

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* Only the deviation from the settled frequency is integrated, so the phase node keeps its precision.
Bdeviation 0 deviation i = {gain:.6e} * (v(vctrl) - {vctrl:.5f}) + {curvature:.6e} * (v(vctrl) - {vctrl:.5f})^2
Cdeviation deviation 0 1
.ic v(deviation)=0
Bdivided divided 0 v = {{vdd}} / 2 * (1 + tanh(250 * sin(6.283185307 * ({f0:.9e} * (time - {FIRST_COUNT:.4e}) + v(deviation)) / {RATIO})))
Xdivided_first divided 0 0 vbench vbench divided_b sky130_fd_sc_hd__inv_2
Xdivided_second divided_b 0 0 vbench vbench feedback sky130_fd_sc_hd__inv_2

.tran 20p {stop:.4e} 0 1n
.control
run
wrdata edges.txt v(ref_half) v(feedback) v(vctrl)
meas tran supply avg i(vdd) from={stop - 1e-6:.4e} to={stop:.4e}
print supply
.endc
"""


def detector_errors(corner, folder, columns=6):
    data = measure.read_columns(folder / "edges.txt", columns)
    time = data[:, 0]
    reference = measure.rising_edges(time, data[:, 1], corner.vdd / 2)
    feedback = measure.rising_edges(time, data[:, 3], corner.vdd / 2)
    counted = reference[reference > DIVIDER_START_EDGE + DETECTOR_PERIOD / 2]
    counted = counted[counted < time[-1] - DETECTOR_PERIOD / 2]
    return counted, measure.phase_errors(counted, feedback), data


def settled_frequency_fit(points, vctrl):
    """f, df/dv and d2f/dv2 / 2 at vctrl from the three measured points nearest it."""
    nearest = sorted(points, key=lambda point: abs(point[0] - vctrl))[:3]
    volts = np.array([point[0] for point in nearest]) - vctrl
    freqs = np.array([point[1] for point in nearest])
    curvature, gain, f0 = np.polyfit(volts, freqs, 2)
    return f0, gain, curvature


def clock_counts(corner, data):
    """Clock edges between successive feedback edges, from a saved transistor run."""
    clocks = measure.rising_edges(data[:, 0], data[:, 7], corner.vdd / 2)
    feedback = measure.rising_edges(data[:, 0], data[:, 3], corner.vdd / 2)
    return [int(np.sum((clocks > first) & (clocks <= second))) for first, second in zip(feedback[:-1], feedback[1:])]


def correction_right_sign(errors, vctrl_change):
    """True when a late feedback raised vctrl and shrank the error, or an early one lowered vctrl and raised it."""
    if errors[0] > 0:
        return bool(errors[-1] < errors[0] and vctrl_change > 0)
    if errors[0] < 0:
        return bool(errors[-1] > errors[0] and vctrl_change < 0)
    return False


# RUNS

def characterise(corner, target):
    band = path.band_search(corner, target)
    vctrl, f_settled, gain, points = settle_vctrl(corner, band, target)
    trim = trim_search(corner, vctrl)
    print(f"band = {band}")
    print(f"vctrl_settled = {vctrl:.5f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"trim = {trim}")
    return band, vctrl, trim, points


def settling_run(corner, band, trim, vctrl, points, target):
    fit = settled_frequency_fit(points, vctrl)
    fit = (target, fit[1], fit[2])
    _, folder = spice.run("settling_start", "settling run, start", corner,
                          settling_deck(band, trim, vctrl, fit, 140e-9, 0.0), ["supply"], minutes=10)
    _, errors, _ = detector_errors(corner, folder)
    shift = errors[0] - INITIAL_ERROR
    _, folder = spice.run("settling", "settling run", corner, settling_deck(band, trim, vctrl, fit, RUN_TIME, shift),
                          ["supply"], minutes=30)
    counted, errors, data = detector_errors(corner, folder)
    np.savetxt(folder / "phase_errors.txt", np.column_stack([counted, errors]), header="ref_half edge (s), error (s)")
    lock = measure.lock_figures(errors)
    print(f"settling_initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settling_drift_ps = {lock['drift'] * 1e12:.2f}")
    print(f"settling_worst_error_ps = {lock['worst'] * 1e12:.1f}")
    print(f"settling_vctrl_final = {data[-1, 5]:.5f}")
    print(f"settling_locked = {int(lock['locked'])}")
    print(f"settling_static_phase_error_ps = {lock['static_phase_error'] * 1e12:.2f}")
    return lock


def transistor_run(corner, band, trim, vctrl):
    """Ten detector cycles of the whole transistor loop after the release sequence: each feedback period
    must hold RATIO clock edges, and the error that the divider's latency leaves must shrink."""
    stop = FIRST_COUNT + TRANSISTOR_CYCLES * DETECTOR_PERIOD + 10e-9
    figures, folder = spice.run("transistor", "whole transistor loop, ten detector cycles", corner,
                                transistor_deck(band, trim, vctrl, stop, 0.0, save_clock=True), ["supply"], minutes=40)
    counted, errors, data = detector_errors(corner, folder, columns=8)
    counts = clock_counts(corner, data)
    count_ok = len(counts) >= TRANSISTOR_CYCLES - 1 and all(count == RATIO for count in counts)
    vctrl_rise = data[-1, 5] - vctrl
    right_sign = correction_right_sign(errors, vctrl_rise)
    power = -figures["supply"] * corner.vdd
    print(f"transistor_counts = {min(counts)} to {max(counts)} over {len(counts)} periods")
    print(f"transistor_first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"transistor_last_error_ps = {errors[-1] * 1e12:.1f}")
    print(f"transistor_vctrl_change_mv = {vctrl_rise * 1e3:.3f}")
    print(f"transistor_count_ok = {int(count_ok)}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"power_mw = {power * 1e3:.3f}")
    return count_ok and right_sign


def whole_run(corner, band, trim, vctrl):
    """The whole transistor loop for 8 us from a 0.5 ns error; hours of CPU a corner, so a make target."""
    _, folder = spice.run("whole_start", "whole transistor loop, start", corner,
                          transistor_deck(band, trim, vctrl, 140e-9, 0.0), ["supply"], minutes=30)
    _, errors, _ = detector_errors(corner, folder)
    shift = errors[0] - INITIAL_ERROR
    figures, folder = spice.run("whole", "whole transistor loop, 8 us", corner,
                                transistor_deck(band, trim, vctrl, RUN_TIME, shift), ["supply"], minutes=600)
    counted, errors, data = detector_errors(corner, folder)
    np.savetxt(folder / "phase_errors.txt", np.column_stack([counted, errors]), header="ref_half edge (s), error (s)")
    lock = measure.lock_figures(errors)
    print(f"whole_initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"whole_drift_ps = {lock['drift'] * 1e12:.2f}")
    print(f"whole_locked = {int(lock['locked'])}")
    print(f"whole_static_phase_error_ps = {lock['static_phase_error'] * 1e12:.2f}")
    print(f"whole_power_mw = {-figures['supply'] * corner.vdd * 1e3:.3f}")


def main():
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    target = RATIO / DETECTOR_PERIOD
    print(f"loop bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C, N = {RATIO}, target {target / 1e6:.1f} MHz")

    band, vctrl, trim, points = characterise(corner, target)
    if "--whole" in sys.argv:
        whole_run(corner, band, trim, vctrl)
    else:
        lock = settling_run(corner, band, trim, vctrl, points, target)
        transistor_ok = transistor_run(corner, band, trim, vctrl)
        print(f"locked = {int(lock['locked'] and transistor_ok)}")
        print(f"static_phase_error_ps = {lock['static_phase_error'] * 1e12:.2f}")

    spice.close("loop", corner, start)


if __name__ == "__main__":
    spice.guarded("loop", main)

import os
import time

from . import measure, osc, path, spice

TARGET = 800e6
CENTRE_TOLERANCE = 0.01


def check_centre(result, target=TARGET, tolerance=CENTRE_TOLERANCE):
    """The held extremes' mean frequency must lie within tolerance of the target."""
    centre = (result["f_high"] + result["f_low"]) / 2
    if abs(centre / target - 1) > tolerance:
        raise measure.MeasurementError(f"the spread ran at {centre / 1e6:.1f} MHz, more than "
                                       f"{100 * tolerance:.0f}% from {target / 1e6:.0f} MHz")
    return centre


def main():
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    groups = osc.Groups()
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"spread bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C, seed {seed or 'none'}")

    # The band and vctrl come from a start of their own with the triangle generator's input diode alone. The decks
    # list the shared path first, so a sample draws the same path in both, and the spread's start checks its centre.
    # Its search steps run each band at the park level once and are sized from those bands. Over ten samples that
    # left band, vctrl and depth code as they were and moved the spread by 0.0002 points at most.
    groups.start("search")
    (search,) = path.band_searches(corner, "search", [TARGET])
    groups.stop()
    groups.start("servo_and_spread")
    (result,) = osc.servo_and_spread(corner, [search], keep_invalid=True)
    groups.stop()

    osc.report_spread(corner, search, result)
    if osc.measured(result):
        check_centre(result)
    osc.report_decisions([result])
    if osc.measured(result):
        print(f"spread_800_mismatch_pct = {result['spread']:.4f}")
    groups.report()
    spice.close("spread", corner, start)


if __name__ == "__main__":
    spice.guarded("spread", main)

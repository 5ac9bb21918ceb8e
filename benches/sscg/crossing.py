import time

from . import osc, path, spice

TARGETS = (400e6, 800e6)


def searches_inside(results):
    """1 when every target's depth searches ended inside the code range on valid period runs, else 0."""
    return int(bool(results) and all(osc.measured(result) for result in results))


def main():
    # xhigh_po carries its temperature coefficient, which ngspice drops, so the strings and the degeneration
    # read their resistance at the crossing's own temperature.
    corner = spice.Corner.from_environment().with_xhigh_po_coefficient()
    start = time.monotonic()
    groups = osc.Groups()
    print(f"crossing bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C, xhigh_po with its coefficient")

    groups.start("search")
    searches = path.band_searches(corner, "search", TARGETS, park_sizing=False)
    groups.stop()
    groups.start("servo_and_spread")
    results = osc.servo_and_spread(corner, searches, keep_invalid=True)
    groups.stop()

    for search, result in zip(searches, results):
        osc.report_spread(corner, search, result)
    osc.report_decisions(results)
    print(f"depth_searches_inside = {searches_inside(results)}")
    for result in results:
        if osc.measured(result):
            print(f"spread_pct = {result['spread']:.4f}")

    groups.report()
    spice.close("crossing", corner, start)


if __name__ == "__main__":
    spice.guarded("crossing", main)

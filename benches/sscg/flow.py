import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
MINUTES = 90
CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "sscg_logic" / "base"

CORNER_LINE = re.compile(r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$")


def read(path):
    if not path.is_file():
        raise MeasurementError(f"the flow left no {path}")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number: {text!r}")
    # OpenSTA gives an unconstrained corner a slack near 1e30.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise MeasurementError(f"{what} is {text}: no constrained path")
    return value


def parse_corner_slacks(text):
    """Worst setup and hold slack of each corner from the flow's corner report, as {corner: (setup, hold)}."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = CORNER_LINE.match(line.strip())
        if not found:
            raise MeasurementError(f"corner report line not understood: {line!r}")
        corner, setup, hold = found.groups()
        if corner in slacks:
            raise MeasurementError(f"corner {corner} reported twice")
        slacks[corner] = (number(setup, f"{corner} setup slack"), number(hold, f"{corner} hold slack"))
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise MeasurementError(f"corner report lacks {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """The least setup and the least hold slack over the corners, each with its corner."""
    setup = min(slacks, key=lambda corner: slacks[corner][0])
    hold = min(slacks, key=lambda corner: slacks[corner][1])
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


def metric(text, key, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as problem:
        raise MeasurementError(f"{what}: not JSON ({problem})")
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasurementError(f"{what}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{what}: {key} is {value!r}")
    return value


def parse_route_violations(text):
    """Violations left after detailed routing, from the router's metrics."""
    value = metric(text, "detailedroute__route__drc_errors", "route metrics")
    if value < 0 or value != int(value):
        raise MeasurementError(f"route metrics: violation count {value!r}")
    return int(value)


def parse_size(text):
    """Area (um2) and count of the logic's cells in the finished layout, without fill and tap cells."""
    area = metric(text, "finish__design__instance__area__stdcell", "final metrics")
    cells = metric(text, "finish__design__instance__count__stdcell", "final metrics")
    area -= metric(text, "finish__design__instance__area__class:tap_cell", "final metrics")
    cells -= metric(text, "finish__design__instance__count__class:tap_cell", "final metrics")
    if area <= 0 or cells <= 0 or cells != int(cells):
        raise MeasurementError(f"final metrics: area {area!r}, cells {cells!r}")
    return area, int(cells)


def run_flow(folder):
    if shutil.which("make") is None or not os.environ.get("FLOW_HOME"):
        raise MeasurementError("make or FLOW_HOME is missing")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        with open(folder / "flow.log", "w") as log:
            result = subprocess.run([str(ROOT / "flow" / "run")], stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, FLOW_FOLDER=str(folder)), timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"the flow ran over {MINUTES} minutes")
    if result.returncode != 0:
        raise MeasurementError(f"the flow exited with {result.returncode}; see {folder / 'flow.log'}")


def main():
    start = time.monotonic()
    signoff_folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_folder) / "flow" if signoff_folder else ROOT / "build" / "flow"
    print(f"flow: stock flow on sscg_logic in {folder}")
    run_flow(folder)
    wall = time.monotonic() - start

    reports, logs = folder / "reports" / DESIGN, folder / "logs" / DESIGN
    slacks = parse_corner_slacks(read(reports / "6_corners.rpt"))
    for corner, (setup, hold) in sorted(slacks.items()):
        print(f"  {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    (setup, setup_corner), (hold, hold_corner) = worst_slacks(slacks)
    violations = parse_route_violations(read(logs / "5_2_route.json"))
    area, cells = parse_size(read(logs / "6_report.json"))

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"logic_area_um2 = {area:.0f}")
    print(f"logic_cells = {cells}")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"flow done in {wall:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"flow bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

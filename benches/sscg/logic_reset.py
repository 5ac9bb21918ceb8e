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
TESTBENCH = ROOT / "tests" / "logic" / "reset_test.sv"
MINUTES = 10

FIGURE = re.compile(r"^unknown_outputs = (.*)$", re.MULTILINE)


def parse_unknown_outputs(text):
    """The count printed by the testbench. A missing, repeated or garbled line fails."""
    lines = FIGURE.findall(text)
    if not lines:
        raise MeasurementError("the reset test printed no unknown_outputs line")
    if len(lines) > 1:
        raise MeasurementError(f"the reset test printed {len(lines)} unknown_outputs lines")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise MeasurementError(f"unknown_outputs is not a count: {value!r}")
    return int(value)


def sources(root=ROOT):
    found = sorted((root / "logic").glob("*.sv"))
    if not found:
        raise MeasurementError(f"no logic sources in {root / 'logic'}")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on the path")
    return path


def run_step(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{command[0]} ran over {MINUTES} minutes")
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{Path(command[0]).name} exited with {result.returncode}; see {folder / log_name}")
    return log


def run(folder, root=ROOT):
    """Compile and run the reset test in folder and return the count of unknown output bits."""
    folder.mkdir(parents=True, exist_ok=True)
    compiler, simulator = tool("iverilog"), tool("vvp")
    image = folder / "reset_test.vvp"
    run_step([compiler, "-g2012", "-o", str(image), str(root / "tests" / "logic" / "reset_test.sv")]
             + [str(path) for path in sources(root)], folder, "compile.log")
    log = run_step([simulator, "-n", str(image)], folder, "run.log")
    return parse_unknown_outputs(log)


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "benches" / "logic_reset"))
    print(f"logic reset test in {folder}")
    unknown = run(folder)
    print(f"unknown_outputs = {unknown}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"logic reset test done in {time.monotonic() - start:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"logic reset test failed: {problem}", file=sys.stderr)
        sys.exit(1)

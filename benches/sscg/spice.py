import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import run_cache
from .measure import MeasurementError, read_figures

ROOT = Path(__file__).resolve().parents[2]

# Levels above the leaf cells, which the sign-off netlist does not carry
PARENTS = ["charge_pump", "triangle_generator", "divider", "sscg_analog"]
# Next stages that load a block's output where a deck leaves the following block out
NEXT_STAGES = ROOT / "benches" / "next_stages.sp"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Runs kept for a second bench that runs the same deck on the same models and cells
CACHE = ROOT / "build" / "spice_cache"

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            corner = cls(name=os.environ["SIGNOFF_CORNER"],
                         vdd=float(os.environ["SIGNOFF_VDD"]),
                         temp=float(os.environ["SIGNOFF_TEMP"]),
                         header=Path(os.environ["SIGNOFF_HEADER"]),
                         netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                         folder=Path(os.environ["SIGNOFF_DIR"]))
        except (KeyError, ValueError) as problem:
            raise SystemExit(f"bench: sign-off environment incomplete ({problem})")
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SystemExit(f"bench: {path} is missing")
        corner.folder.mkdir(parents=True, exist_ok=True)
        return corner

    def at(self, temp, vdd, name=None):
        """The same process and passives at another temperature and supply, from a copy of the header. A header
        that carries xhigh_po's temperature coefficient gets it again at the new temperature."""
        lines = self.header.read_text().splitlines()
        standing_in = any(line.lower().replace(" ", "").startswith(f".param{XHIGH_PO_SHEET}=") for line in lines)
        changed = []
        for line in lines:
            compact = line.lower().replace(" ", "")
            if compact.startswith(".temp"):
                line = f".temp {temp}"
            elif compact.startswith(".paramvdd="):
                line = f".param vdd={vdd}"
            elif line in STAND_IN_COMMENT or compact.startswith(f".param{XHIGH_PO_SHEET}="):
                continue
            changed.append(line)
        if sum(line.startswith((".temp", ".param vdd=")) for line in changed) != 2:
            raise SystemExit(f"bench: {self.header} has no single .temp and .param vdd line to change")
        if standing_in:
            changed += STAND_IN_COMMENT + [xhigh_po_line(xhigh_po_sheet("\n".join(lines)), temp)]
        header = self.folder / f"header_{temp:g}C_{vdd:g}V.spice"
        header.write_text("\n".join(changed) + "\n")
        return Corner(name=name or f"{self.name}_{temp:g}C_{vdd:g}V", vdd=vdd, temp=temp, header=header,
                      netlist=self.netlist, folder=self.folder)

    def with_xhigh_po_coefficient(self):
        """The corner itself, its header carrying xhigh_po's temperature coefficient; at() keeps it."""
        text = self.header.read_text()
        header = self.folder / f"header_{self.temp:g}C_{self.vdd:g}V_xhigh_po.spice"
        header.write_text(text.rstrip("\n") + "\n" + xhigh_po_line(xhigh_po_sheet(text), self.temp) + "\n")
        base = Corner(name=self.name, vdd=self.vdd, temp=self.temp, header=header, netlist=self.netlist,
                      folder=self.folder)
        return base.at(self.temp, self.vdd, name=self.name)


# XHIGH_PO STAND-IN

XHIGH_PO_SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
# The body's card in the kit's models_resistors.spice: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25
XHIGH_PO_TC1 = (-1.47e-3, -5e-7)
XHIGH_PO_TC2 = 2.7e-6
XHIGH_PO_TNOM = 25.0
STAND_IN_COMMENT = [
    "* ngspice drops the temperature coefficient of xhigh_po's body, so its sheet resistance carries it here.",
    "* The line holds a zero random term because ngspice sets every .param with one after the plain ones,",
    "* and a plain line would leave the kit's own value in place.",
]


def xhigh_po_sheet(header):
    """The kit's xhigh_po sheet resistance at the passive corner that a models header includes, without
    process variation."""
    included = re.findall(r"^\.include\s+\"?(\S*/parameters_res_\w+\.spice)\"?\s*$", header, re.MULTILINE)
    factor = re.findall(r"^\.param\s+corner_factor\s*=\s*(\S+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    switch = re.findall(r"^\.param\s+mc_pr_switch\s*=\s*(\S+)\s*$", header, re.MULTILINE | re.IGNORECASE)
    if len(included) != 1 or len(factor) != 1 or switch != ["0"]:
        raise MeasurementError("the models header names no single passive corner without process variation")
    try:
        text = Path(included[0]).read_text()
        factor = float(factor[0])
    except (OSError, ValueError) as problem:
        raise MeasurementError(f"cannot read the passive corner's parameters: {problem}") from None
    found = re.findall(rf"^\.param\s+{XHIGH_PO_SHEET}\s*=\s*\{{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}}",
                       text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"{included[0]} holds no single {XHIGH_PO_SHEET} of the expected form")
    try:
        nominal, step = (float(value) for value in found[0])
    except ValueError:
        raise MeasurementError(f"{included[0]}: {XHIGH_PO_SHEET} is not a number") from None
    return nominal + factor * step


def xhigh_po_line(sheet, temp):
    """The .param line that sets xhigh_po's sheet resistance to the corner's value moved by the body's
    temperature coefficient at temp."""
    if not (isinstance(sheet, (int, float)) and math.isfinite(sheet) and sheet > 0):
        raise MeasurementError(f"xhigh_po sheet resistance {sheet!r} is not a positive number")
    if not (isinstance(temp, (int, float)) and math.isfinite(temp)):
        raise MeasurementError(f"temperature {temp!r} is not a number")
    delta = temp - XHIGH_PO_TNOM
    tc1 = XHIGH_PO_TC1[0] + XHIGH_PO_TC1[1] * sheet
    value = sheet * (1 + tc1 * delta + XHIGH_PO_TC2 * delta ** 2)
    return f".param {XHIGH_PO_SHEET} = {{{value:.6g}}} + 0*GAUSS(0,0.04,1)"


def standard_cells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not path.is_file():
        raise SystemExit(f"bench: kit standard cells not found at {path}")
    return path


def deck_text(title, corner, body, cells=True):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    for parent in PARENTS:
        lines.append(f".include {ROOT / 'analog' / (parent + '.sp')}")
    lines.append(f".include {NEXT_STAGES}")
    if cells:
        lines.append(f".include {standard_cells()}")
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def corner_include(corner, cells=True):
    """The models, the leaf cells, the levels above them and the kit's standard cells, for corner.spice."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'analog' / (parent + '.sp')}" for parent in PARENTS]
    lines.append(f".include {NEXT_STAGES}")
    if cells:
        lines.append(f".include {standard_cells()}")
    return "\n".join(lines) + "\n"


def set_parameters(text, parameters):
    """The deck with each named .param line set to the script's value; each must appear exactly once."""
    for name, value in parameters.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.IGNORECASE | re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise MeasurementError(f"the deck has no single '.param {name} =' line")
        number = value if isinstance(value, str) else f"{value:.10g}"
        text = pattern.sub(lambda _: f".param {name} = {number}", text)
    return text


def mismatch_seed():
    """The sample's seed from SIGNOFF_SEED, 0 at the nominal run."""
    text = os.environ.get("SIGNOFF_SEED", "0").strip() or "0"
    if not text.isdigit():
        raise MeasurementError(f"SIGNOFF_SEED is {text!r}, not a whole number")
    return int(text)


def run_deck(name, deck, corner, parameters, figures, minutes=30, log_filter=None):
    """Run a plain deck of benches/ in its own folder of the corner's run, with the script's .param values.

    The deck includes corner.spice, which is written here from the sign-off's header and netlist. The kit draws
    its mismatch when ngspice reads the netlist, so a deck that includes seed.spice, also written here, gets the
    sample's seed as an option, which fixes the draw. log_filter, where given, takes out of the log the lines
    that a deck's own planned events print before the log is checked.
    """
    text = (ROOT / "benches" / deck).read_text()
    if not re.search(r"^\.include\s+corner\.spice\s*$", text, re.MULTILINE):
        raise MeasurementError(f"{deck} does not include corner.spice")
    folder = deck_folder(corner, name)
    return simulate(name, folder, set_parameters(text, parameters), figures, minutes, log_filter)


def deck_folder(corner, name):
    """The run folder of a plain deck, with the corner.spice and seed.spice that the deck includes."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_include(corner))
    seed = mismatch_seed()
    (folder / "seed.spice").write_text(f".option seed={seed}\n" if seed else "* nominal run, no mismatch draw\n")
    return folder


def run(name, title, corner, body, figures, minutes=30):
    """Run one deck in its own folder of the corner's run and return its named figures."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return simulate(name, folder, deck_text(title, corner, body), figures, minutes)


def simulate(name, folder, text, figures, minutes, log_filter=None):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    cache = run_cache.Cache(CACHE)
    try:
        key = run_cache.run_key(folder, "deck.sp", os.environ)
    except (run_cache.Unkeyed, OSError) as problem:
        print(f"run {name}: not cached ({problem})")
        key = None
    lock = cache.lock(key) if key else None
    try:
        kept = cache.load(key, folder) if key else None
        if kept:
            log, record = kept
            (folder / "run.log").write_text(log)
            print(f"run {name}: 0.0 s CPU, the same deck, models and cells as {record['folder']} "
                  f"({record['cpu']:.1f} s CPU there), whose log and files it takes, folder {folder}")
        else:
            log = ngspice(name, folder, minutes, cache, key)
    finally:
        if lock:
            lock.close()
    return read_figures(log_filter(log) if log_filter else log, figures), folder


def ngspice(name, folder, minutes, cache, key):
    """Run deck.sp in folder and keep a finished run under key."""
    before = run_cache.snapshot(folder)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran over {minutes} minutes")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    cpu = (after.ru_utime - usage.ru_utime) + (after.ru_stime - usage.ru_stime)
    print(f"run {name}: {cpu:.1f} s CPU, {time.monotonic() - start:.1f} s wall, folder {folder}")
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    if key:
        try:
            cache.store(key, folder, before, log, {"folder": str(folder), "cpu": cpu})
        except OSError as problem:
            print(f"run {name}: not kept for other benches ({problem})")
    return log


def close(bench, corner, start):
    """The bench's CPU time over all its ngspice runs, and its wall time."""
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"{bench} bench at corner {corner.name} done in {time.monotonic() - start:.0f} s wall")


def guarded(bench, main):
    """Run a bench's main; a failed measurement ends it with a non-zero exit."""
    try:
        main()
    except MeasurementError as problem:
        print(f"{bench} bench failed: {problem}", file=sys.stderr)
        sys.exit(1)


def main(arguments):
    """Run one plain deck by hand at the corner that the environment names: DECK [NAME=VALUE ...]."""
    if not arguments:
        raise SystemExit("usage: benches/run_deck DECK CORNER [NAME=VALUE ...]")
    deck = Path(arguments[0]).resolve().relative_to(ROOT / "benches")
    parameters = dict(argument.split("=", 1) for argument in arguments[1:])
    corner = Corner.from_environment()
    figures, folder = run_deck(deck.stem, str(deck), corner, parameters, [])
    print(f"deck {deck} at {corner.name}: log in {folder / 'run.log'}")


if __name__ == "__main__":
    guarded("deck", lambda: main(sys.argv[1:]))

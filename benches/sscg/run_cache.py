import fcntl
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

# Benches of one sign-off can run the same deck on the same models and cells: the model bench at the slow corner
# and at that corner's 125 C point, which is the same temperature, and the loop bench's trim search and the pump
# bench's at the same corner. A run is kept under the hash of what ngspice reads, so the second gets the first's
# log and files without simulating again. A paths-only difference (each bench has its own header file) or a
# comment line in an included file does not split the key; any other byte does.

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)
ABSOLUTE_PATH = re.compile(r"(?<![\w.])(/[\w./+-]+)")
KEPT_OUTPUTS = 64 * 1024 * 1024
# Digests of files by path, size and modification time, kept for the bench's life
DIGESTS = {}


class Unkeyed(Exception):
    """An input that the key cannot follow, such as an include that is not found; the run is not cached."""


def _file_digest(path, memo):
    path = Path(path).resolve()
    stat = path.stat()
    mark = (str(path), stat.st_size, stat.st_mtime_ns)
    if mark not in memo:
        memo[mark] = hashlib.sha256(path.read_bytes()).hexdigest()
    return memo[mark]


def _canonical(path, folder, memo, seen, depth=0):
    """Digest of a SPICE file with each include replaced by the digest of what it includes, and its comment lines
    and blank lines left out."""
    path = Path(path).resolve()
    mark = ("text", str(path), path.stat().st_size, path.stat().st_mtime_ns)
    if mark in memo:
        return memo[mark]
    if depth > 20 or str(path) in seen:
        raise Unkeyed(f"{path} includes itself")
    lines = path.read_text(errors="replace").splitlines()
    digest = hashlib.sha256()
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        digest.update(_line_key(line, path.parent, folder, memo, seen | {str(path)}, depth).encode() + b"\n")
    memo[mark] = digest.hexdigest()
    return memo[mark]


def _resolve(name, base, folder):
    name = os.path.expandvars(os.path.expanduser(name.strip("\"'")))
    for directory in (base, folder):
        candidate = Path(directory) / name
        if candidate.is_file():
            return candidate
    raise Unkeyed(f"include {name} not found from {base}")


def _line_key(line, base, folder, memo, seen, depth):
    match = INCLUDE.match(line)
    if match:
        included = _resolve(match.group(2), base, folder)
        return f".{match.group(1).lower()} {_canonical(included, folder, memo, seen, depth + 1)}{match.group(3)}"
    # Any other existing file named by an absolute path, such as a data file of a control block
    for name in set(ABSOLUTE_PATH.findall(line)):
        if Path(name).is_file():
            line = line.replace(name, _file_digest(name, memo))
    return line


def run_key(folder, deck_name, environment, memo=None):
    """The key of an ngspice run in folder: the deck with its includes followed, every other file of the folder
    (those that the deck includes are in its text), the ngspice binary and its start-up files, and the
    environment's SPICE variables."""
    memo = DIGESTS if memo is None else memo
    folder = Path(folder).resolve()
    digest = hashlib.sha256(b"sscg run cache 1\n")
    deck = folder / deck_name
    lines = deck.read_text(errors="replace").splitlines()

    # The deck's title line counts, its other comment lines do not
    digest.update((lines[0] if lines else "").encode() + b"\n")
    included = set()
    for line in lines[1:]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            included.add(_resolve(match.group(2), folder, folder).resolve())
        digest.update(_line_key(line, folder, folder, memo, set(), 0).encode() + b"\n")

    # The rest of the folder as it stands before the run
    for path in sorted(p for p in folder.rglob("*") if p.is_file()):
        if path.resolve() in included or path.name == deck_name:
            continue
        digest.update(f"file {path.relative_to(folder)} {_file_digest(path, memo)}\n".encode())

    # ngspice and what it reads at start
    binary = shutil.which("ngspice", path=environment.get("PATH"))
    if not binary:
        raise Unkeyed("ngspice is not on the path")
    digest.update(f"ngspice {_file_digest(binary, memo)}\n".encode())
    home = environment.get("HOME")
    startup = [Path(binary).resolve().parents[1] / "share" / "ngspice" / "scripts" / "spinit"]
    if home:
        startup.append(Path(home) / ".spiceinit")
    for path in startup:
        if path.is_file():
            digest.update(f"startup {path} {_file_digest(path, memo)}\n".encode())
    for name in sorted(environment):
        if name.upper().startswith(("SPICE", "NGSPICE")):
            digest.update(f"env {name}={environment[name]}\n".encode())
    return digest.hexdigest()


def snapshot(folder):
    """Size and modification time of every file in folder."""
    folder = Path(folder)
    return {str(p.relative_to(folder)): (p.stat().st_size, p.stat().st_mtime_ns)
            for p in folder.rglob("*") if p.is_file()}


class Cache:
    def __init__(self, root):
        self.root = Path(root)

    def entry(self, key):
        return self.root / key[:2] / key

    def lock(self, key):
        """An exclusive lock on the key, so a second run of the same deck waits for the first."""
        path = self.entry(key).with_suffix(".lock")
        path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(path, "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
        return handle

    def load(self, key, folder):
        """The log and the recorded run of an entry, with its output files written into folder; None when the
        entry is missing or incomplete."""
        entry = self.entry(key)
        try:
            record = json.loads((entry / "record.json").read_text())
            log = (entry / "run.log").read_text()
            outputs = record["outputs"]
            for name in outputs:
                if not (entry / "outputs" / name).is_file():
                    return None
        except (OSError, ValueError, KeyError, TypeError):
            return None
        for name in outputs:
            target = Path(folder) / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(entry / "outputs" / name, target)
        return log, record

    def store(self, key, folder, before, log, record):
        """Keep a finished run: its log and every file of folder that it made or changed. A run whose outputs
        exceed KEPT_OUTPUTS is not kept."""
        folder = Path(folder)
        after = snapshot(folder)
        outputs = sorted(name for name, mark in after.items()
                         if before.get(name) != mark and name not in ("run.log", "deck.sp"))
        if sum(after[name][0] for name in outputs) > KEPT_OUTPUTS:
            return False
        self.root.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix="staging-", dir=self.root))
        for name in outputs:
            target = staging / "outputs" / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / name, target)
        (staging / "run.log").write_text(log)
        (staging / "record.json").write_text(json.dumps(dict(record, outputs=outputs)))
        entry = self.entry(key)
        entry.parent.mkdir(parents=True, exist_ok=True)
        if entry.exists():
            shutil.rmtree(entry)
        os.rename(staging, entry)
        return True

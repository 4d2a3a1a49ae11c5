"""Running ngspice in batch for the command benches: the deck's head, the run, and its failures."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# for a bench that writes its own start-up file: one thread, and the kit's models read as HSPICE writes them
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """ngspice did not finish a deck, or left no readable figure."""


def head(name, cells=(), environ=None):
    """The first lines of a bench deck: its title, the corner's header, the cells under test and the project's own cells.

    The corner's header and the netlist of the cells under test come from signoff
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); cells names the project's cells that the
    bench adds from circuit/.
    """
    environ = os.environ if environ is None else environ
    lines = [f"* {name}"]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(key):
            raise SpiceError(f"{key} is not set")
        lines.append(f".include {environ[key]}")
    lines += [f".include {ROOT / 'circuit' / (cell + '.spice')}" for cell in cells]
    return lines


def deck(name, folder, cells, body, lines=()):
    """Write NAME.sp in folder: the head, the extra lines, then the bench file body, and return its path."""
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(head(name, cells) + list(lines) + [f".include {body}"]) + "\n.end\n")
    return path


def log_path(path, folder):
    """Where run() and start() keep the log of a deck."""
    return Path(folder) / f"{Path(path).stem}.log"


def failures(log):
    """The lines of an ngspice log that say a run failed.

    A transient that gives up ('timestep too small') ends with exit status zero, so the
    log is read as well as the status.
    """
    bad = []
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith(("error", "fatal")) or "aborted" in text or "timestep too small" in text:
            bad.append(line.strip())
    return bad


def check(path, code, log):
    """Raise SpiceError when a finished run failed, naming its first failure lines."""
    bad = failures(log)
    if code != 0 or bad:
        raise SpiceError(f"ngspice failed on {Path(path).name}: {bad[:2] or f'exit status {code}'}")


def run(path, folder):
    """Run one deck in folder, keep its log beside it as NAME.log and return ngspice's standard output."""
    path = Path(path)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path(path, folder).write_text(log)
    check(path, done.returncode, log)
    return done.stdout


def start(path, folder):
    """Start one deck in folder without waiting; its log goes where log_path() says. Judge it with check()."""
    path = Path(path)
    log = open(log_path(path, folder), "w")
    try:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    finally:
        log.close()


def printed(text, names):
    """The values that ngspice's print left in its output, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SpiceError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unreadable {match.group(1)}: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SpiceError(f"no value for {', '.join(missing)}")
    return found

"""ngspice runs for the command benches, and how they report figures."""

from __future__ import annotations

import math
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .rawfile import RawFileError, read_raw

PROJECT_ROOT = Path(__file__).resolve().parent.parent

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

_ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# A .meas line is skipped in batch mode with a raw file, so it counts as a failure
# and an operating point for which every method failed is no operating point
_FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|singular matrix|"
                      r"no such vector|no \.measure possible|source stepping failed", re.IGNORECASE)

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed, with the tail of its log."""


@dataclass(frozen=True)
class Corner:
    """The corner and files that signoff hands to a command bench."""

    name: str
    vdd: float
    temp: float
    directory: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in _ENVIRONMENT if not environ.get(key)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set: run this bench through "
                                  f"signoff, which sets the corner's variables")
        values = {}
        for key in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
            try:
                values[key] = float(environ[key])
            except ValueError:
                raise SimulationError(f"{key} is '{environ[key]}', not a number") from None
        corner = cls(name=environ["SIGNOFF_CORNER"], vdd=values["SIGNOFF_VDD"],
                     temp=values["SIGNOFF_TEMP"], directory=Path(environ["SIGNOFF_DIR"]),
                     header=Path(environ["SIGNOFF_HEADER"]),
                     netlist=Path(environ["SIGNOFF_NETLIST"]))
        for key, path in (("SIGNOFF_HEADER", corner.header), ("SIGNOFF_NETLIST", corner.netlist)):
            if not path.is_file():
                raise SimulationError(f"{key} names {path}, which does not exist")
        if not corner.directory.is_dir():
            raise SimulationError(f"SIGNOFF_DIR names {corner.directory}, which is not a folder")
        return corner


def log(*parts):
    """Diagnostics, kept off stdout where signoff reads figures."""
    print(*parts, file=sys.stderr, flush=True)


def print_figure(name, value):
    """Print one figure as 'name = value' for signoff."""
    if not _NAME.match(name):
        raise ValueError(f"'{name}' is not a figure name")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}, not a number")
    print(f"{name} = {value:.6g}", flush=True)


def spiceinit_text(environ=None, models=()):
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT not set: the kit's OSDI models cannot be found")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["* written by aarlogtune.runner", "set num_threads=1"]
    for model in OSDI_MODELS:
        path = osdi / model
        if not path.is_file():
            raise SimulationError(f"OSDI model {path} does not exist")
        lines.append(f"osdi '{path}'")
    for path in models:
        path = Path(path).resolve()
        if not path.is_file():
            raise SimulationError(f"OSDI model {path} does not exist: build it with make")
        lines.append(f"osdi '{path}'")
    lines.append(f"setcs sourcepath = ( $sourcepath {PROJECT_ROOT} )")
    return "\n".join(lines) + "\n"


def deck_text(title, body, corner, includes=()):
    if not title.strip() or "\n" in title.strip():
        raise ValueError("a deck needs a one-line title")
    lines = [title.strip(),
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"']
    lines += [f'.include "{Path(include).resolve()}"' for include in includes]
    lines += [body.strip("\n"), ".end"]
    return "\n".join(lines) + "\n"


def run_deck(name, title, body, timeout, includes=(), corner=None, tail_lines=30, osdi=()):
    """Write NAME.sp into the corner's folder, run ngspice on it and read its raw file.

    The deck is the title, the signoff header and netlist, the extra includes and
    body, which holds the analyses as dot commands so that ngspice writes each
    of them as one plot of NAME.raw (no .meas, which batch mode skips), or a
    .control section that writes NAME.raw itself (see run_session). A .spiceinit,
    which also loads the OSDI files in osdi, is written beside the deck.
    timeout is in seconds. Raises SimulationError with the log's tail when ngspice
    fails, reports an error, times out or leaves no readable raw file.
    """
    if not _NAME.match(name):
        raise ValueError(f"'{name}' is not a usable deck name")
    corner = Corner.from_environment() if corner is None else corner
    directory = corner.directory
    deck = directory / f"{name}.sp"
    raw = directory / f"{name}.raw"
    log_path = directory / f"{name}.log"

    (directory / ".spiceinit").write_text(spiceinit_text(models=osdi))
    deck.write_text(deck_text(title, body, corner, includes))
    raw.unlink(missing_ok=True)

    # a .control section writes the raw file itself, and -r would overwrite it at the end
    if re.search(r"^\.control\b", body, re.IGNORECASE | re.MULTILINE):
        command = ["ngspice", "-b", deck.name]
    else:
        command = ["ngspice", "-b", "-r", raw.name, deck.name]
    with open(log_path, "w") as output:
        process = subprocess.Popen(command, cwd=directory, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SimulationError(f"{deck}: ngspice ran past {timeout} s\n"
                                  f"{_tail(log_path, tail_lines)}") from None

    text = log_path.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if _FAILURE.search(line)]
    if status != 0 or failures:
        reason = f"exited with status {status}" if status != 0 else "reported an error"
        first = f": '{failures[0]}'" if failures else ""
        raise SimulationError(f"{deck}: ngspice {reason}{first}\n{_tail(log_path, tail_lines)}")
    if not raw.is_file():
        raise SimulationError(f"{deck}: ngspice wrote no raw file\n{_tail(log_path, tail_lines)}")
    try:
        return read_raw(raw)
    except RawFileError as error:
        raise SimulationError(f"{error}\n{_tail(log_path, tail_lines)}") from None


def run_session(name, title, circuit, commands, timeout, plots, includes=(), corner=None, osdi=()):
    """One ngspice session that runs several analyses on one circuit, with alter between them.

    commands are .control lines; each analysis whose result is wanted is followed by a line
    'write' or 'write VECTORS', which writes the current plot's vectors into NAME.raw.
    The session must leave exactly `plots` plots, since a failed analysis can leave the previous
    plot current and write it again.
    """
    lines = ["set appendwrite"]
    for command in commands:
        words = command.split()
        if words and words[0] == "write":
            command = " ".join(["write", f"{name}.raw", *words[1:]])
        lines.append(command)
    body = "\n".join([circuit.strip("\n"), ".control", *lines, ".endc"])
    raw = run_deck(name, title, body, timeout, includes=includes, corner=corner, osdi=osdi)
    if len(raw) != plots:
        raise SimulationError(f"{raw.path}: {len(raw)} plots, not the {plots} that the session runs")
    return raw


def _tail(path, count):
    """The last lines of a log, less ngspice's closing statistics."""
    lines = Path(path).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        if line.startswith(("Total analysis time", "Total elapsed time")):
            lines = lines[:index]
            break
    while lines and not lines[-1].strip():
        lines.pop()
    return "\n".join(f"  | {line}" for line in lines[-count:])

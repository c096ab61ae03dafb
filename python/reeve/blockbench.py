"""Runs the model's block decks on the corner netlists that signoff gives a command bench."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from reeve.measure import MeasurementError

CELL_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# ngspice reports a failed measure or analysis on lines like these, and still exits 0
FAILURES = ("error", "failed", "no such vector", "aborted", "timestep too small", "singular matrix")
TIMEOUT_S = 1800


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    cap: str
    seed: str
    header: Path
    netlist: Path
    directory: Path

    @property
    def mismatch(self):
        return self.seed != ""

    @classmethod
    def from_environment(cls, environ=os.environ):
        try:
            return cls(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                       float(environ["SIGNOFF_TEMP"]), environ.get("SIGNOFF_CAP", "typ"),
                       environ.get("SIGNOFF_SEED", ""), Path(environ["SIGNOFF_HEADER"]),
                       Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise MeasurementError(f"signoff did not set {missing.args[0]}") from None
        except ValueError as error:
            raise MeasurementError(f"unreadable corner setting: {error}") from None


def cell_library():
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK", "sky130A")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    path = Path(root) / kit / CELL_LIBRARY
    if not path.is_file():
        raise MeasurementError(f"no standard-cell netlist at {path}")
    return path


def deck_text(corner, title, body):
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise MeasurementError(f"no file {path}")
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {cell_library()}",
        "",
        body.rstrip(),
        "",
    ]) + ("" if body.rstrip().endswith(".end") else ".end\n")


def run(corner, name, title, body, timeout_s=TIMEOUT_S):
    """Runs one deck in its own folder under the bench's folder and returns its output."""
    folder = corner.directory / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text(corner, title, body))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name} ran past {timeout_s} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {done.returncode}, see {folder / (name + '.log')}")
    for line in output.lower().splitlines():
        if any(word in line for word in FAILURES) and not line.startswith("note"):
            raise MeasurementError(f"{name}: {line.strip()}")
    return output


def figures(output, names):
    """The figures printed as 'name = number', each required exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasurementError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{match.group(1)} reads {match.group(2)!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found

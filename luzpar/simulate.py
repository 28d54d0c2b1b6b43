# ----------------------------------------------------------------------------
# simulate.py   ngspice runs of the command testbenches
# ----------------------------------------------------------------------------
"""Decks of the command testbenches, written and run in the sign-off run folder."""

import dataclasses
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Dynamic gmin stepping may fail before source stepping converges, so only
# its final outcome counts
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|could not find|singular matrix|source stepping failed|no convergence", re.I | re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable record."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path


def corner_from_environment():
    """The corner and files that signoff hands a command bench."""
    try:
        environment = os.environ
        return Corner(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                      pathlib.Path(environment["SIGNOFF_DIR"]), pathlib.Path(environment["SIGNOFF_HEADER"]),
                      pathlib.Path(environment["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run this bench through signoff") from None


def preamble(corner, temp=None, vdd=None):
    """Models, cells and the channel's top netlist, with an optional other temperature and supply."""
    lines = [f'.include "{corner.header}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines += [f'.include "{corner.netlist}"', f'.include "{ROOT / "spice" / "luzpar.spice"}"']
    return "\n".join(lines) + "\n"


def channel_transient(stop, record, save):
    """Control block of a whole-channel transient that writes the saved vectors to record."""
    return f""".option klu
.control
save {save}
tran 0.5u {stop:.9g} 0 5u
set wr_singlescale
set wr_vecnames
wrdata {record} {save}
.endc"""


def run(corner, name, body, minutes=30):
    """Write name.sp in the run folder, run ngspice on it there, and return the log."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    failures = FAILURE.findall(log)
    if done.returncode != 0 or failures:
        found = [line.strip() for line in log.splitlines() if FAILURE.search(line)][:3]
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(found) or 'no message'}")
    return log

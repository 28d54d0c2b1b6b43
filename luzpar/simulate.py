# ----------------------------------------------------------------------------
# simulate.py   ngspice runs of the command testbenches
# ----------------------------------------------------------------------------
"""Decks of the command testbenches, written and run in the sign-off run folder."""

import dataclasses
import os
import pathlib
import re
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Dynamic gmin stepping may fail before source stepping converges, so only
# its final outcome counts
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|could not find|singular matrix|source stepping failed|no convergence", re.I | re.M)
SIMULATOR = ["ngspice", "-b"]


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


def write_deck(corner, name, body):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{body}\n.end\n")
    return deck


def check_log(corner, name, returncode, log):
    """Keep name.log in the run folder and fail on a non-zero exit or any failure line."""
    (corner.folder / f"{name}.log").write_text(log)
    if returncode != 0 or FAILURE.search(log):
        found = [line.strip() for line in log.splitlines() if FAILURE.search(line)][:3]
        raise SimulationError(f"{name}: ngspice failed (exit {returncode}): {'; '.join(found) or 'no message'}")
    return log


def run(corner, name, body, minutes=30):
    """Write name.sp in the run folder, run ngspice on it there, and return the log."""
    deck = write_deck(corner, name, body)
    try:
        done = subprocess.run([*SIMULATOR, deck.name], cwd=corner.folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    return check_log(corner, name, done.returncode, done.stdout + done.stderr)


def run_together(corner, decks, minutes=30):
    """Run several decks as separate ngspice processes at once and wait for all of them.

    decks maps each run's name to its deck body. Every run writes its own
    deck, log and record in the run folder. Returns the logs by name, and
    fails if any run fails, after every process has ended.
    """
    if len(set(decks)) != len(decks) or not decks:
        raise SimulationError("runs started together need distinct names")
    started = {}
    try:
        for name, body in decks.items():
            deck = write_deck(corner, name, body)
            output = open(corner.folder / f"{name}.out", "w+")
            process = subprocess.Popen([*SIMULATOR, deck.name], cwd=corner.folder, stdout=output,
                                       stderr=subprocess.STDOUT, text=True)
            started[name] = (process, output)
        deadline = time.monotonic() + minutes * 60
        for name, (process, _) in started.items():
            try:
                process.wait(timeout=max(deadline - time.monotonic(), 1))
            except subprocess.TimeoutExpired:
                pass
    finally:
        # a run past the time limit, or left by an error above, is ended here
        for process, _ in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()

    failures, logs = [], {}
    for name, (process, output) in started.items():
        output.seek(0)
        log = output.read()
        output.close()
        (corner.folder / f"{name}.out").unlink()
        try:
            if process.returncode < 0:
                (corner.folder / f"{name}.log").write_text(log)
                raise SimulationError(f"{name}: ngspice ended by signal {-process.returncode} (time limit {minutes} minutes)")
            logs[name] = check_log(corner, name, process.returncode, log)
        except SimulationError as error:
            failures.append(str(error))
    if failures:
        raise SimulationError("; ".join(failures))
    return logs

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

# Phases of the channel core held by DC sources: chopper in ch1, varactors A1
# and B1 tracking (p2 high), settle low
HELD_PHASES = {"ch1": 1, "ch1_b": 0, "ch2": 0, "ch2_b": 1, "p2": 1, "p2_b": 0, "p4": 0, "p4_b": 1, "settle": 0, "settle_b": 1}
# A held-phase run that starts as the channel does: settle high for
# SETTLE_END, then the phases above until SETTLED, by when the cmfb's slow
# path has reached its level (within 1 uV at ss_cold and code 15)
SETTLE_END = 200e-6
SETTLED = 2e-3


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


def held_phases(settling=False):
    """Sources that hold each phase at its level; with settling, settle starts high and falls at SETTLE_END."""
    lines = []
    for name, level in HELD_PHASES.items():
        if settling and name in ("settle", "settle_b"):
            start, end = ("{vdd}", "0") if name == "settle" else ("0", "{vdd}")
            lines.append(f"vphase_{name} {name} 0 pwl(0 {start} {SETTLE_END:g} {start} {SETTLE_END + 1e-6:g} {end})")
        else:
            lines.append(f"vphase_{name} {name} 0 {{vdd*{level}}}")
    return "\n".join(lines)


def last_levels(path):
    """Node voltages at the last point of an ascii ngspice raw file, by node name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such raw file")
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    match = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    if not found or not match or "\nVariables:\n" not in head:
        raise SimulationError(f"{path}: not an ascii raw file")
    count = int(match.group(1))
    variables = [line.split() for line in head.partition("\nVariables:\n")[2].splitlines() if line.strip()]
    if len(variables) != count or any(len(words) < 3 for words in variables):
        raise SimulationError(f"{path}: {len(variables)} variables listed against {count} declared")
    words = values.split()
    if not words or len(words) % (count + 1):
        raise SimulationError(f"{path}: values do not fill whole points of {count} variables")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    return {name: value for (_, name, kind, *_), value in zip(variables, last) if kind == "voltage" and "#" not in name}


def settled_nodesets(corner, name, circuit):
    """.nodeset lines from a held-phase transient of circuit that starts in settle.

    circuit is a deck without a control block, whose settle sources come from
    held_phases(settling=True). The channel reaches its operating point
    through the settle phase, and the cmfb's slow path then leaves a node of
    very high DC gain, where Newton from the default start fails at ss_cold.
    The levels at the end of the run are the start that an .op, .ac or
    .noise of the same circuit with its phases held then takes, and that op
    must still converge by itself.
    """
    raw = f"{name}.raw"
    run(corner, name, f"""{circuit}
.control
tran 1u {SETTLED:g} {SETTLED - 10e-6:g} 10u
set filetype=ascii
write {raw}
.endc""")
    levels = last_levels(corner.folder / raw)
    if not levels:
        raise SimulationError(f"{name}: no node voltage in {raw}")
    return "\n".join(f".nodeset {node}={value:.9g}" for node, value in levels.items())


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

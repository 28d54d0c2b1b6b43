# ----------------------------------------------------------------------------
# bench_flow.py   Stock OpenROAD flow of the clock generator
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd") / "clockgen" / "base"

CONFIG = """\
export DESIGN_NAME           = clockgen
export PLATFORM              = sky130hd
export VERILOG_FILES         = {root}/rtl/clockgen.sv
export SDC_FILE              = {root}/flow/clockgen.sdc
export CORNERS               = slow fast
export SLOW_LIB_FILES        = {liberty}/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = {liberty}/sky130_fd_sc_hd__ff_n40C_1v95.lib
export DIE_AREA              = 0 0 70 70
export CORE_AREA             = 10 10 60 60
export HOLD_SLACK_MARGIN     = 0.1
export POST_PDN_TCL          = {root}/flow/keep_cells.tcl
export POST_FINAL_REPORT_TCL = {root}/flow/corner_slack.tcl
"""

CORNER_LINE = re.compile(r"Corner: (\S+)$")
GROUP_LINE = re.compile(r"(max|min)_delay/(setup|hold) group \S+$")
ENDPOINT_LINE = re.compile(r"\S.*\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
PLAIN_LINE = re.compile(r"$|-+$|Required\s+Actual$|Endpoint\s+Delay\s+Delay\s+Slack$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run_flow(folder):
    """Write the run's config.mk and run the flow to the end in folder."""
    flow_home = environment("FLOW_HOME")
    liberty = environment("PDK_ROOT") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # The flow's make tracks no change of configuration, so each run starts clean.
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)

    config = folder / "config.mk"
    config.write_text(CONFIG.format(root=ROOT, liberty=liberty))

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={folder}", "NUM_CORES=1"]
    log = folder / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow stopped with code {result.returncode}, see {log}")


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

def read_corner_slacks(path):
    """Worst setup and hold slack in ns for each corner of the corner report."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")

    slacks = {}
    corner = check = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if match := CORNER_LINE.match(line):
            corner, check = match.group(1), None
        elif match := GROUP_LINE.match(line):
            check = match.group(2)
        elif (match := ENDPOINT_LINE.match(line)) and corner and check:
            key = (corner, check)
            slacks[key] = min(slacks.get(key, float("inf")), float(match.group(3)))
        elif not PLAIN_LINE.match(line):
            raise FlowError(f"{path}:{number}: unparsed line: {line}")
    return slacks


def worst_slacks(path):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slacks = read_corner_slacks(path)
    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (corner, check) not in slacks]
        if missing:
            raise FlowError(f"{path}: no {check} path at {', '.join(missing)}")
        worst[check] = min(slacks[corner, check] for corner in CORNERS)
    return worst["setup"], worst["hold"]


def route_violations(path):
    """Violations left after detailed routing, from the route step's metrics."""
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    try:
        count = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"{path}: no violation count ({error})") from None
    if not isinstance(count, int) or isinstance(count, bool):
        raise FlowError(f"{path}: violation count is not a number: {count!r}")
    return count


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    try:
        folder = Path(arguments[0]) if arguments else environment("SIGNOFF_DIR")
        folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        run_flow(folder)

        setup, hold = worst_slacks(folder / "reports" / STAGE / "6_finish_corners.rpt")
        violations = route_violations(folder / "logs" / STAGE / "5_2_route.json")
    except FlowError as error:
        print(f"bench_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

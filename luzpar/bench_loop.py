# ----------------------------------------------------------------------------
# bench_loop.py   OTA differential loop gain from a settled operating point
# ----------------------------------------------------------------------------
"""Run benches/loop.sp from the levels at the end of a run that starts in settle.

The deck holds the OTA, the cmfb with its slow path, sf_in, the chopper and
the array with settle low. Newton from ngspice's default start found no
operating point there at ss_cold, and ngspice's transient fallback then left
the OTA at 23 uA with its outputs near 0.34 V, where the loop's AC means
nothing. So the deck's circuit is first run for a while with settle high at
the start, as the channel starts, and the deck then runs as written from
the node levels at the end of that run. Its op must still converge on its
own: a fallback fails the bench. The figures are printed as the deck prints
them.
"""

import re
import sys

from luzpar import simulate
from luzpar.simulate import SimulationError

DECK = simulate.ROOT / "benches" / "loop.sp"
FIGURES = ("ota_idd_ua", "ota_out_cm", "ugf", "phase_at_ugf", "phase_margin_deg", "loop_ugf_khz", "loop_gain_4k_db")
SETTLE_SOURCES = {"vset": ("settle", "{vdd}", "0"), "vsetb": ("settle_b", "0", "{vdd}")}


def split(text):
    """The deck's circuit and its control block, without .end."""
    head, found, control = text.partition("\n.control\n")
    if not found or ".endc" not in control:
        raise SimulationError(f"{DECK}: no control block")
    control = ".control\n" + control[:control.index(".endc")] + ".endc"
    return head, control


def settling(circuit):
    """The circuit with its settle sources high until SETTLE_END, then low."""
    lines = circuit.splitlines()
    for name, (node, start, end) in SETTLE_SOURCES.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1:
            raise SimulationError(f"{DECK}: expected one source {name}, found {len(found)}")
        lines[found[0]] = (f"{name} {node} 0 pwl(0 {start} {simulate.SETTLE_END:g} {start} "
                           f"{simulate.SETTLE_END + 1e-6:g} {end})")
    return "\n".join(lines)


def printed(log):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise SimulationError(f"loop: the deck printed no {name}")
        values[name] = float(found[-1])
    return values


def main():
    try:
        corner = simulate.corner_from_environment()
        circuit, control = split(DECK.read_text())
        preamble = simulate.preamble(corner)
        nodesets = simulate.settled_nodesets(corner, "loop_settle", preamble + settling(circuit))
        log = simulate.run(corner, "loop", f"{preamble}{circuit}\n{nodesets}\n{control}")
        values = printed(log)
    except (SimulationError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

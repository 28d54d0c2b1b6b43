# ----------------------------------------------------------------------------
# blocks.py   Block runs that give the model its parameters
# ----------------------------------------------------------------------------
"""Block runs of the channel at one corner, and the model parameters read from them.

Each run is a short ngspice deck on the corner's models and the netlists that
signoff hands the bench, so the demodulator core is the extracted one. The
parameters are written to parameters.json in the run folder, for the records
that are made outside CI.
"""

import dataclasses
import json
import math
import re

import numpy as np

from luzpar import bench_noise, measure, simulate

CODES = range(16)
CHOP_FREQUENCY = 4e3
RAMP = 500e-6              # quasi-static gate ramp, 0 to vdd
SIDES = ("a1", "a2", "b1", "b2")
GATES = {"a1": "ga1", "a2": "ga2", "b1": "gb1", "b2": "gb2"}


class BlockError(RuntimeError):
    """A block run or netlist that gives no parameter."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class ChargeCurve:
    """Gate charge of one varactor side, tracking (source and drain low) and boosted (high)."""
    voltage: list
    track: list
    boost: list


@dataclasses.dataclass
class Parameters:
    corner: str
    temperature: float
    vdd: float
    cin: float                 # F, one side
    cf: float                  # F, one side
    gate_parasitic: dict       # F to fixed nets on each floating gate, by side
    charge: dict               # ChargeCurve by side, varactor alone
    vcm: list                  # V, ladder output at each code
    track_level: list          # V, sf_in output common mode at each code, set by cmfb
    loop_frequency: list       # Hz
    ota_gain: list             # |out / gate|, differential, in the loop
    sfin_gain: float
    sfin_bandwidth: float      # Hz, -3 dB into the tracking varactors
    sfout_input: list          # V, hold node level
    sfout_output: list         # V, follower output
    hold_capacitance: float    # F, one hold node
    noise_frequency: list = dataclasses.field(default_factory=list)
    noise_density: list = dataclasses.field(default_factory=list)

    def save(self, path):
        path.write_text(json.dumps(dataclasses.asdict(self), indent=1))


def load(path):
    """Parameters from a parameters.json; a missing or garbled file fails."""
    try:
        data = json.loads(path.read_text())
        data["charge"] = {side: ChargeCurve(**curve) for side, curve in data["charge"].items()}
        parameters = Parameters(**data)
    except FileNotFoundError:
        raise BlockError(f"{path}: no block-run record") from None
    except (ValueError, TypeError, KeyError, AttributeError) as error:
        raise BlockError(f"{path}: garbled block-run record ({error})") from None
    check(parameters)
    return parameters


def check(parameters):
    """Fail on a parameter set that no block run could have given."""
    positive = {"cin": parameters.cin, "cf": parameters.cf, "sfin_gain": parameters.sfin_gain,
                "sfin_bandwidth": parameters.sfin_bandwidth, "hold_capacitance": parameters.hold_capacitance}
    for name, value in positive.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BlockError(f"parameter {name} is {value!r}")
    if len(parameters.vcm) != len(CODES) or len(parameters.track_level) != len(CODES):
        raise BlockError(f"{len(parameters.vcm)} ladder and {len(parameters.track_level)} track levels for {len(CODES)} codes")
    if sorted(parameters.charge) != sorted(SIDES) or sorted(parameters.gate_parasitic) != sorted(SIDES):
        raise BlockError("charge curves or gate parasitics are missing for some varactor sides")
    for side, curve in parameters.charge.items():
        voltage = np.asarray(curve.voltage, dtype=float)
        if voltage.size < 10 or not (len(curve.track) == len(curve.boost) == voltage.size):
            raise BlockError(f"charge curve of {side} has too few or unequal points")
        if np.any(np.diff(voltage) <= 0):
            raise BlockError(f"charge curve of {side} is not on a rising voltage grid")
    if len(parameters.loop_frequency) != len(parameters.ota_gain) or len(parameters.ota_gain) < 10:
        raise BlockError("the OTA gain record is short or unequal")
    if len(parameters.sfout_input) != len(parameters.sfout_output) or len(parameters.sfout_input) < 3:
        raise BlockError("the sf_out transfer record is short or unequal")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

BIAS = """vdd      vdd   0     {vdd}
iibias   vdd   ibias 100n"""


def core_deck(corner, track_phase):
    """One pair of varactors tracks a slow ramp, is boosted at the top, and ramps back down.

    track_phase "p2" holds A1 and B1 on in_p and in_m (boosted by ch2), "p4"
    holds A2 and B2 (boosted by ch1). The other pair's gates sit on the hold
    nodes through their read switches, which are driven.
    """
    first = track_phase == "p2"
    gates = "v(xcore.ga1) v(xcore.gb1)" if first else "v(xcore.gb2) v(xcore.ga2)"
    p2, p4 = (1, 0) if first else (0, 1)
    boost = "ch2_b" if first else "ch1_b"
    held = "ch1_b" if first else "ch2_b"
    flip = RAMP + 20e-6
    stop = flip + 20e-6 + RAMP
    return f"""{simulate.preamble(corner)}
vdd      vdd   0     {{vdd}}
vramp    ramp  0     pwl(0 0 10u 0 {10e-6 + RAMP:.6g} {{vdd}} {stop + 10e-6:.6g} {{vdd}})
vback    back  ramp  pwl(0 0 {flip + 20e-6:.6g} 0 {stop:.6g} {{-vdd}})
vin_p    back  in_p  0
vin_m    back  in_m  0
vp2      p2    0     {{vdd*{p2}}}
vp2b     p2_b  0     {{vdd*{1 - p2}}}
vp4      p4    0     {{vdd*{p4}}}
vp4b     p4_b  0     {{vdd*{1 - p4}}}
vheld    {held} 0    {{vdd}}
vboost   {boost} 0   pwl(0 {{vdd}} {flip:.6g} {{vdd}} {flip + 10e-6:.6g} 0)
vout_p   out_p 0     {{vdd/2}}
vout_m   out_m 0     {{vdd/2}}
xcore in_p in_m out_p out_m p2 p2_b p4 p4_b ch1_b ch2_b vdd 0 demod_core
.control
save back i(vin_p) i(vin_m) {gates}
tran 0.2u {stop:.6g} 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata charge_{track_phase}.dat back i(vin_p) i(vin_m) {gates}
.endc"""


def caps_deck(corner, mim_sizes):
    """Cin and Cf of the p side from cap_array, and the gate MIM capacitors, at 100 Hz.

    Each gate node sits on a 0 V source, an ideal virtual ground, so only the
    capacitance between the driven node and the gates is read.
    """
    mims = "\n".join(f"vm{index} drive nm{index} dc 0\nxm{index} nm{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"
                     for index, (w, l) in enumerate(mim_sizes))
    names = " ".join(f"cm{index}" for index in range(len(mim_sizes)))
    lets = "\n".join(f"let cm{index} = mag(i(vm{index})) / (2*pi*100)" for index in range(len(mim_sizes)))
    return f"""{simulate.preamble(corner)}
vdrive   drive 0     dc 0 ac 1
vgin_n   gin_n 0     dc 0
vgin_p   gin_p 0     dc 0
vgf_n    gf_n  0     dc 0
vgf_p    gf_p  0     dc 0
xin      drive 0 gin_n gin_p 0 0 0 0 0 cap_array
xf       0 0 gf_n gf_p 0 0 0 drive 0 cap_array
{mims}
.control
ac lin 1 100 100
let cin = mag(i(vgin_n) + i(vgin_p)) / (2*pi*100)
let cf = mag(i(vgf_n) + i(vgf_p)) / (2*pi*100)
{lets}
print cin cf {names}
.endc"""


def loop_circuit(corner, code, settling=False):
    """Channel core at the code with its phases held (p2 tracking), without a control block."""
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.param code = {code}
{BIAS}
{simulate.held_phases(settling)}
vin      drive 0     dc 0 ac 1
ecm      cm    0     vdd 0 0.5
ein_p    src_p cm    drive 0 0.5
ein_m    src_m cm    drive 0 -0.5
rsrc_p   src_p in_p  100k
rsrc_m   src_m in_m  100k
xcore in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b trim0 trim1 trim2 trim3 ibias vdd 0 luzpar_core
cload_p  out_p 0     2p
cload_m  out_m 0     2p"""


def levels_deck(corner):
    """Ladder output and track level at every code, at the end of a held-phase run that starts in settle.

    The run at each code starts as the channel does, so no operating point
    is sought with settle low, where the cmfb's slow path leaves a node of
    very high DC gain.
    """
    return f"""{loop_circuit(corner, 0, settling=True)}
.control
let index = 0
while index < {len(CODES)}
  alterparam code = $&index
  reset
  tran 1u {simulate.SETTLED:g} {simulate.SETTLED - 10e-6:g} 10u
  let last = length(time) - 1
  let level = v(xcore.vcm)[last]
  let track = (v(xcore.sf_p)[last] + v(xcore.sf_m)[last]) / 2
  echo "vcm_code$&index = $&level"
  echo "track_code$&index = $&track"
  destroy all
  let index = index + 1
end
.endc"""


def loop_deck(corner):
    """Loop and follower AC at code 8, from the levels at the end of a settling run."""
    nodesets = simulate.settled_nodesets(corner, "block_loop_settle", loop_circuit(corner, 8, settling=True))
    return f"""{loop_circuit(corner, 8)}
{nodesets}
.control
ac dec 20 10 1meg
let out = v(xcore.ota_p) - v(xcore.ota_m)
let gate = (v(xcore.gn_p) - v(xcore.gn_m) + v(xcore.gp_p) - v(xcore.gp_m)) / 2
let follower = v(xcore.sf_p) - v(xcore.sf_m)
let ota = mag(out) / mag(gate)
let sfin = mag(follower) / mag(out)
set wr_singlescale
set wr_vecnames
wrdata loop.dat ota sfin
.endc"""


def sfout_deck(corner):
    """sf_out on its own bias: DC transfer from the hold node, and its input capacitance.

    The sweep runs past vdd, because the boosted level of the top codes
    reaches it at the slow corner.
    """
    return f"""{simulate.preamble(corner)}
{BIAS}
vin_p    hold_p 0    dc 0.9 ac 1
vin_m    hold_m 0    dc 0.9
xbias    ibias ib_sfin ib_sfout ib_lad vbn vbp vbc vdd 0 bias
vsfin    ib_sfin 0   0.9
vlad     ib_lad  0   0.9
xsfo     hold_p hold_m out_p out_m ib_sfout vdd 0 sf_out
cload_p  out_p 0     2p
cload_m  out_m 0     2p
.control
ac lin 1 100 100
let cin_sfout = mag(i(vin_p)) / (2*pi*100)
print cin_sfout
dc vin_p 0 {corner.vdd + 0.4:g} 0.02
set wr_singlescale
set wr_vecnames
wrdata sfout.dat v(out_p)
.endc"""


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def core_netlist(path):
    """Lines of the demod_core subcircuit in the netlist that signoff hands the bench."""
    text = path.read_text()
    found = re.search(r"^\.subckt\s+demod_core\b.*?^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise BlockError(f"{path}: no demod_core subcircuit")
    lines, joined = [], ""
    for line in found.group(0).splitlines():
        if line.startswith("+"):
            joined += " " + line[1:]
            continue
        if joined:
            lines.append(joined)
        joined = line
    lines.append(joined)
    return [line for line in lines if line.strip() and not line.startswith("*")]


CAPACITANCE = re.compile(r"^([0-9.eE+-]+)([fpnu]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def wiring_on(lines, net):
    """Sum of the extracted capacitors (F) that touch net."""
    total = 0.0
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c") or net not in (word.lower() for word in words[1:3]):
            continue
        number = CAPACITANCE.match(words[3]) if len(words) >= 4 else None
        if not number:
            raise BlockError(f"unreadable capacitor: {line}")
        total += float(number.group(1)) * SCALE[number.group(2).lower()]
    return total


def gate_loads(lines):
    """Wiring capacitance (F) and MIM sizes (w, l) on each floating gate, from the core's netlist."""
    wiring = {side: wiring_on(lines, gate) for side, gate in GATES.items()}
    mims = {side: [] for side in SIDES}
    for line in lines:
        nets = [word.lower() for word in line.split()[1:3]]
        for side, gate in GATES.items():
            if gate in nets and "cap_mim" in line.lower():
                sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
                if set(sizes) != {"w", "l"}:
                    raise BlockError(f"MIM without its size: {line}")
                mims[side].append((float(sizes["w"]), float(sizes["l"])))
    return wiring, mims


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def printed(log, name):
    """The value that ngspice printed as 'name = value'; it must be there exactly once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BlockError(f"ngspice printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"ngspice printed {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise BlockError(f"ngspice printed {name} = {found[0]}")
    return value


def charge_curves(record, pair, gate_parasitic):
    """Varactor charge against gate voltage, tracking and boosted, for the two sides of one run.

    The source current is integrated into the gate charge. The rise gives the
    tracking curve and the fall, after the boost at the top, the boosted one,
    which carries the charge step of the boost itself. The gate's fixed
    parasitic is then taken out, so the curve is the varactor's alone.
    """
    time = record["time"]
    top = float(record["back"].max())
    rise = np.flatnonzero(time <= 10e-6 + RAMP)
    fall = np.flatnonzero(time >= RAMP + 40e-6)
    grid = np.linspace(0.02 * top, 0.98 * top, 97)
    curves = {}
    for name, side in pair.items():
        # the gate's own level, because the track switch lags the ramp by
        # tens of millivolts near mid-supply at the slow corner
        voltage = record[f"v(xcore.{GATES[side]})"]
        current = record[f"i(vin_{name})"]
        charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
        order = np.argsort(voltage[rise])
        track = np.interp(grid, voltage[rise][order], charge[rise][order])
        order = np.argsort(voltage[fall])
        boost = np.interp(grid, voltage[fall][order], charge[fall][order])
        parasitic = gate_parasitic[side]
        curves[side] = ChargeCurve(list(grid), list(track - parasitic * grid), list(boost - parasitic * grid))
    return curves


def run(corner):
    """All block runs at the corner; returns Parameters."""
    lines = core_netlist(corner.netlist)
    wiring, mim_sizes = gate_loads(lines)
    sizes = [size for side in SIDES for size in mim_sizes[side]]
    if not sizes:
        raise BlockError("no MIM capacitor on any floating gate of demod_core")

    log = simulate.run(corner, "block_caps", caps_deck(corner, sizes))
    cin, cf = printed(log, "cin"), printed(log, "cf")
    mim_values = iter(printed(log, f"cm{index}") for index in range(len(sizes)))
    gate_parasitic = {side: wiring[side] + sum(next(mim_values) for _ in mim_sizes[side]) for side in SIDES}

    charge = {}
    for phase, pair in (("p2", {"p": "a1", "m": "b1"}), ("p4", {"p": "b2", "m": "a2"})):
        simulate.run(corner, f"block_core_{phase}", core_deck(corner, phase))
        gates = [f"v(xcore.{GATES[side]})" for side in pair.values()]
        record = measure.read_record(corner.folder / f"charge_{phase}.dat", ["back", "i(vin_p)", "i(vin_m)"] + gates)
        charge.update(charge_curves(record, pair, gate_parasitic))

    log = simulate.run(corner, "block_levels", levels_deck(corner))
    vcm = [printed(log, f"vcm_code{code}") for code in CODES]
    track_level = [printed(log, f"track_code{code}") for code in CODES]
    simulate.run(corner, "block_loop", loop_deck(corner))
    loop = measure.read_record(corner.folder / "loop.dat", ["ota", "sfin"])
    frequency = loop["frequency"]
    sfin_gain = float(np.interp(CHOP_FREQUENCY, frequency, loop["sfin"]))
    below = np.flatnonzero((loop["sfin"] < sfin_gain / math.sqrt(2)) & (frequency > CHOP_FREQUENCY))
    if below.size == 0:
        raise BlockError("sf_in's gain never falls 3 dB")

    log = simulate.run(corner, "block_sfout", sfout_deck(corner))
    sfout = measure.read_record(corner.folder / "sfout.dat", ["v-sweep", "v(out_p)"])
    hold = printed(log, "cin_sfout") + wiring_on(lines, "out_p")

    # one-phase .noise at the mid code, as the noise bench makes it
    simulate.run(corner, "block_noise", bench_noise.deck(corner, 8, "block_noise_settle"))
    density = measure.read_record(corner.folder / "density.dat", ["inoise_spectrum"])

    return Parameters(
        corner=corner.name, temperature=corner.temp, vdd=corner.vdd, cin=cin, cf=cf,
        gate_parasitic=gate_parasitic, charge=charge, vcm=vcm, track_level=track_level,
        loop_frequency=list(frequency), ota_gain=list(loop["ota"]),
        sfin_gain=sfin_gain, sfin_bandwidth=float(frequency[below[0]]),
        sfout_input=list(sfout["v-sweep"]),
        sfout_output=list(sfout["v(out_p)"]), hold_capacitance=hold,
        noise_frequency=list(density["frequency"]), noise_density=list(density["inoise_spectrum"]))

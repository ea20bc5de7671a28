"""Mismatch sensitivities of the cell margins, from varied copies of arbos_bitcell in one deck.

Each deck reproduces the rsnm, hold or nwrite bench on the same sources with
the nominal cell and, for each device and each mismatch parameter that the
kit varies (threshold, mobility factor, width and length), one copy with
that parameter raised by its step and one with it lowered. In the hold and
nwrite decks the devices of arbos_colsw are varied too, each varied switch
setting the collapse level of a nominal cell of its own, because the
200-sample benches draw the switch's mismatch as well.

The threshold is moved by feeding the device's gate through a DC source,
width and length by the instance's w and l, and the mobility factor by
altering factuo of the kit's PSP instance. Each copy is forced through its
own resistor and measured through its own 0 V source, so the copies share
the swept source and still give their own node current.

Run by signoff as a command bench from the project root, at SIGNOFF_VDD or
at the supplies given:
    python3 model/cellruns.py [SUPPLY ...]
"""

import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.arbos_model import sensitivity  # noqa: E402
from model.decks import run_deck  # noqa: E402
from model.ncurve import valley  # noqa: E402
from model.snm import butterfly, read_wrdata  # noqa: E402

CELL = "arbos_bitcell"
SWITCH = "arbos_colsw"
PORTS = {CELL: ("BL", "BLB", "WL", "VDDC", "VDD", "VSS"), SWITCH: ("VDDC", "WA", "WA_N", "VDD", "VSS")}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# device type, gate net and channel nets of each role
ROLES = {
    "pg_q": ("nmos", "wl", {"bl", "q"}),
    "pg_qb": ("nmos", "wl", {"blb", "qb"}),
    "pd_q": ("nmos", "qb", {"vss", "q"}),
    "pd_qb": ("nmos", "q", {"vss", "qb"}),
    "pu_q": ("pmos", "qb", {"vddc", "q"}),
    "pu_qb": ("pmos", "q", {"vddc", "qb"}),
}
SWITCH_ROLES = {
    "mph": ("pmos", "wa", {"vddc", "vdd"}),
    "mpc": ("pmos", "wa_n", {"vss", "vddc"}),
    "mpk": ("pmos", "vss", {"vddc", "vdd"}),
}
SUBCIRCUIT_ROLES = {CELL: ROLES, SWITCH: SWITCH_ROLES}

# the terms of the kit's mismatch model and the step of each copy: V, factor, um, um
PARAMETERS = ("vth", "mobility", "width", "length")
STEPS = {"vth": 0.01, "mobility": 0.02, "width": 0.01, "length": 0.005}

QUANTITIES = ("rsnm_upper", "rsnm_lower", "hold_upper", "hold_lower", "iw_q", "iw_qb")
FIGURES = ("rsnm", "hold", "nwrite")
FORCE = "1e-3"
FREE = "1e15"
SHIFT_NODE = "gate_shift"
SHIFT_SOURCE = "vgate_shift"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
LOG_FAILURES = re.compile(r"error|abort|too small|singular|not converge|fail", re.I)


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    body: tuple
    devices: dict


@dataclass(frozen=True)
class Copy:
    label: str
    role: str | None
    parameter: str | None
    shift: float
    cell: str
    switch: str

    @property
    def term(self):
        return f"{self.role}.{self.parameter}"

    @property
    def own_switch(self):
        return self.role in SWITCH_ROLES


@dataclass(frozen=True)
class SupplyRuns:
    supply: float
    v_col: float
    nominal: dict
    plus: dict
    minus: dict
    sensitivity: dict


@dataclass(frozen=True)
class CellRuns:
    """Nominal margins and their mismatch sensitivities at each supply.

    steps maps each parameter (vth, mobility, width, length) to its step, in
    V, as a factor, in um and in um. devices maps each role (pg_q, pg_qb,
    pd_q, pd_qb, pu_q, pu_qb of the cell, mph, mpc, mpk of the switch) to
    its Device. supplies holds one SupplyRuns for each supply, in the order
    asked for, with
      supply       V
      v_col        collapse level solved by arbos_colsw in its write state, V
      nominal      quantity -> value of the nominal cell
      plus, minus  quantity -> term -> value with that term raised or
                   lowered by its step
      sensitivity  quantity -> term -> (plus - minus) / (2 step)
    A term is "role.parameter", for example "pd_q.vth". The quantities are
    rsnm_upper and rsnm_lower (read SNM lobes, V), hold_upper and hold_lower
    (hold SNM lobes at v_col, V) and iw_q and iw_qb (N-curve valley current
    at v_col when q or qb is written to 0, A). A raised threshold weakens
    the device; the other parameters are raised as numbers. The read SNM
    has no switch, so its switch terms are zero.
    """
    steps: dict
    devices: dict
    supplies: tuple


# netlist

def spice_number(text):
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    value, suffix = float(found.group(1)), found.group(2)
    if not suffix:
        return value
    scale = "meg" if suffix.startswith("meg") else suffix[0]
    if scale not in SCALES:
        raise ValueError(f"{text!r}: unknown scale factor {suffix!r}")
    return value * SCALES[scale]


def _statements(text):
    statements = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not statements:
                raise ValueError("continuation line at the start of the netlist")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def _body(path, name):
    statements = _statements(Path(path).read_text())
    found = []
    current = None
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: .subckt {words[1]} inside .subckt {name}")
            if len(words) > 1 and words[1].lower() == name:
                current = [words]
        elif keyword == ".ends":
            if current is not None:
                found.append(current)
                current = None
        elif current is not None:
            current.append(words)
    if current is not None:
        raise ValueError(f"{path}: .subckt {name} has no .ends")
    if not found:
        raise ValueError(f"{path}: no .subckt {name}")
    if len(found) > 1:
        raise ValueError(f"{path}: .subckt {name} is defined {len(found)} times")
    return found[0]


def _device(words, path, roles, subcircuit):
    name = words[0]
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise ValueError(f"{path}: {name} is not a four-terminal MOS instance")
    model = words[5].lower()
    if model not in MODELS:
        raise ValueError(f"{path}: {name} is a {words[5]}, not one of {', '.join(MODELS)}")

    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"{path}: {name}: {word!r} is not a parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{path}: {name} has no {key}=")
    for key in ("m", "ng", "nf"):
        if key in parameters and spice_number(parameters[key]) != 1:
            raise ValueError(f"{path}: {name} has {key}={parameters[key]}, and a mismatch sigma needs one device")
    width = float(f"{spice_number(parameters['w']) * 1e6:.12g}")
    length = float(f"{spice_number(parameters['l']) * 1e6:.12g}")
    if not (width > 0 and length > 0):
        raise ValueError(f"{path}: {name} is {width} um by {length} um")

    kind = MODELS[model]
    drain, gate, source, bulk = words[1:5]
    channel = {drain.lower(), source.lower()}
    found = [role for role, (want, net, nets) in roles.items()
             if want == kind and net == gate.lower() and nets == channel]
    if not found:
        raise ValueError(f"{path}: {name} ({kind}, gate {gate}, channel {drain} to {source}) fits no role of {subcircuit}")
    return Device(name, found[0], kind, drain, gate, source, bulk, width, length)


def parse_subcircuit(path, name):
    """A subcircuit of a netlist (arbos_bitcell or arbos_colsw), with its devices named by role."""
    roles = SUBCIRCUIT_ROLES[name]
    header, *elements = _body(path, name)
    ports = tuple(word for word in header[2:] if "=" not in word)
    if tuple(port.upper() for port in ports) != PORTS[name]:
        raise ValueError(f"{path}: {name} has ports {' '.join(ports)}, expected {' '.join(PORTS[name])}")

    found = []
    for words in elements:
        letter = words[0][0].lower()
        if letter in "cr":
            continue
        if letter != "x":
            raise ValueError(f"{path}: {words[0]} is neither a MOS device, a capacitor nor a resistor")
        found.append(_device(words, path, roles, name))
    if len(found) != len(roles):
        raise ValueError(f"{path}: {len(found)} MOS devices in {name}, expected {len(roles)}")

    devices = {}
    for device in found:
        if device.role in devices:
            raise ValueError(f"{path}: {device.role} found twice ({devices[device.role].name} and {device.name})")
        devices[device.role] = device
    return Subcircuit(name, ports, tuple(" ".join(words) for words in elements),
                      {role: devices[role] for role in roles})


def parse_bitcell(path):
    return parse_subcircuit(path, CELL)


def parse_switch(path):
    return parse_subcircuit(path, SWITCH)


# copies

def _gate_shifted(subcircuit, device, shift):
    nets = {word.lower() for line in subcircuit.body for word in line.split()[1:] if "=" not in word}
    names = {line.split()[0].lower() for line in subcircuit.body}
    if SHIFT_NODE in nets or SHIFT_SOURCE in names:
        raise ValueError(f"{subcircuit.name} already has a {SHIFT_NODE} net or a {SHIFT_SOURCE} element")

    lines = []
    for line in subcircuit.body:
        words = line.split()
        if words[0] == device.name:
            words[2] = SHIFT_NODE
        lines.append(" ".join(words))
    if device.kind == "nmos":
        lines.append(f"{SHIFT_SOURCE} {device.gate} {SHIFT_NODE} {shift:.9g}")
    else:
        lines.append(f"{SHIFT_SOURCE} {SHIFT_NODE} {device.gate} {shift:.9g}")
    return lines


def _resized(subcircuit, device, key, size_um):
    if not size_um > 0:
        raise ValueError(f"{device.name} would be {size_um} um")
    lines = []
    for line in subcircuit.body:
        words = line.split()
        if words[0] == device.name:
            words = [f"{key}={size_um:.9g}u" if word.lower().startswith(f"{key}=") else word for word in words]
        lines.append(" ".join(words))
    return lines


def varied_subcircuit(subcircuit, role, parameter, shift, name):
    """Copy of a subcircuit, named name, with one parameter of one device raised by shift.

    For vth the device's gate is fed through a DC source: an NMOS gate sees
    its net minus shift and a PMOS gate its net plus shift, so a positive
    shift always weakens the device. For width and length shift is in um and
    is added to w or l. The mobility factor has no instance parameter in the
    kit's subcircuit and is set by the deck instead.
    """
    device = subcircuit.devices[role]
    if parameter == "vth":
        body = _gate_shifted(subcircuit, device, shift)
    elif parameter == "width":
        body = _resized(subcircuit, device, "w", device.width_um + shift)
    elif parameter == "length":
        body = _resized(subcircuit, device, "l", device.length_um + shift)
    else:
        raise ValueError(f"{parameter} is not varied in the netlist")
    return "\n".join([f".subckt {name} {' '.join(subcircuit.ports)}", *body, f".ends {name}"])


def shifted_subcircuit(subcircuit, role, shift, name):
    """Copy with the threshold of one device raised by shift in V."""
    return varied_subcircuit(subcircuit, role, "vth", shift, name)


def copies(steps=STEPS, switch=False):
    """The nominal copy, then two for each term; the switch's terms only with switch."""
    if set(steps) != set(PARAMETERS):
        raise ValueError(f"steps for {sorted(steps)}, expected {sorted(PARAMETERS)}")
    for parameter, step in steps.items():
        if not (math.isfinite(step) and step > 0):
            raise ValueError(f"{parameter} step {step} is not a positive number")

    result = [Copy("nominal", None, None, 0.0, CELL, SWITCH)]
    roles = list(ROLES) + (list(SWITCH_ROLES) if switch else [])
    for role in roles:
        for parameter in PARAMETERS:
            for sign, direction in ((1, "plus"), (-1, "minus")):
                label = f"{role}_{parameter}_{direction}"
                cell, own = CELL, SWITCH
                if parameter != "mobility":
                    if role in ROLES:
                        cell = f"{CELL}_{label}"
                    else:
                        own = f"{SWITCH}_{label}"
                result.append(Copy(label, role, parameter, sign * steps[parameter], cell, own))
    return result


# decks

def _number(value):
    return f"{value:.9g}"


def _path(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    if re.search(r"\s", str(path)):
        raise ValueError(f"{path}: ngspice cannot include a path with white space")
    return path


def check_header(path):
    path = _path(path)
    for line in path.read_text().splitlines():
        words = line.split()
        # every copy would draw a mismatch of its own and the differences would be noise
        if words and words[0].lower() == ".lib" and words[-1].lower().endswith("_mismatch"):
            raise ValueError(f"{path}: loads mismatch models ({words[-1]}); cell runs must be nominal")
    return path


def _preamble(title, cell, switch, header, netlist, runs):
    lines = [title, f".include {header}", f".include {netlist}", ""]
    for copy in runs:
        if copy.cell != CELL:
            lines += [varied_subcircuit(cell, copy.role, copy.parameter, copy.shift, copy.cell), ""]
        if copy.switch != SWITCH:
            lines += [varied_subcircuit(switch, copy.role, copy.parameter, copy.shift, copy.switch), ""]
    return lines


def _supply_net(copy, collapsed):
    if not collapsed:
        return "vdd"
    return f"vddc_{copy.label}" if copy.own_switch else "vddc"


def _cells(runs, collapsed):
    return [f"x{copy.label} bl blb wl {_supply_net(copy, collapsed)} vdd 0 {copy.cell}" for copy in runs]


def _forcing(runs):
    lines = ["vq qforce 0 0", "vqb qbforce 0 0"]
    for copy in runs:
        for node in ("q", "qb"):
            lines.append(f"vm{node}_{copy.label} {node}force {node}meter_{copy.label} 0")
            lines.append(f"r{node}_{copy.label} {node}meter_{copy.label} x{copy.label}.{node} {FREE}")
    return lines


def _collapse_switches(runs, supply):
    lines = [f"vwa wa 0 {supply}", "vwan wa_n 0 0", f"xswitch vcol wa wa_n vdd 0 {SWITCH}", f"vcell vddc 0 {supply}"]
    for copy in runs:
        if copy.own_switch:
            lines += [f"xswitch_{copy.label} vcol_{copy.label} wa wa_n vdd 0 {copy.switch}",
                      f"vcell_{copy.label} vddc_{copy.label} 0 {supply}"]
    return lines


def _instance(copy, device):
    # the kit's subcircuit names its PSP instance "n" and the model's name, and
    # ngspice reports an instance it cannot find as an error, which stops the run
    model = next(name for name, kind in MODELS.items() if kind == device.kind)
    owner = f"xswitch_{copy.label}" if copy.own_switch else f"x{copy.label}"
    return f"@n.{owner}.{device.name}.n{model}".lower()


def _mobility(runs, devices):
    return [f"alter {_instance(copy, devices[copy.role])}[factuo] = {_number(1 + copy.shift)}"
            for copy in runs if copy.parameter == "mobility"]


def _force(runs, node, value):
    return [f"alter r{node}_{copy.label} = {value}" for copy in runs]


def _collapse_levels(runs):
    lines = ["op", "let level = v(vcol)", "alter vcell dc = level", "print level > v_col.txt"]
    for copy in runs:
        if copy.own_switch:
            lines += [f"let level_{copy.label} = v(vcol_{copy.label})",
                      f"alter vcell_{copy.label} dc = level_{copy.label}"]
    return lines


def _butterfly_control(runs, stem):
    lines = ["", "* curve a: qb against forced q", *_force(runs, "q", FORCE), "dc vq 0 $&supply $&step"]
    lines += [f"wrdata {stem}_a_{copy.label}.dat v(x{copy.label}.q) v(x{copy.label}.qb)" for copy in runs]
    lines += ["", "* curve b: q against forced qb", *_force(runs, "q", FREE), *_force(runs, "qb", FORCE),
              "dc vqb 0 $&supply $&step"]
    lines += [f"wrdata {stem}_b_{copy.label}.dat v(x{copy.label}.qb) v(x{copy.label}.q)" for copy in runs]
    return lines


def _control(supply, body):
    return [f".csparam supply = {supply}", ".control", "set num_threads=1", "let step = supply / 200",
            *body, ".endc", ".end"]


def _devices(cell, switch):
    return {**cell.devices, **(switch.devices if switch is not None else {})}


def rsnm_deck(cell, header, netlist, supply, steps=STEPS):
    runs = copies(steps)
    level = _number(supply)
    lines = _preamble(f"cellruns rsnm: read SNM of {CELL} and its mismatch copies at {level} V",
                      cell, None, header, netlist, runs)
    lines += [f"vsup vdd 0 {level}", f"vwl wl 0 {level}", f"vbl bl 0 {level}", f"vblb blb 0 {level}"]
    lines += _cells(runs, False) + [""] + _forcing(runs) + [""]
    lines += _control(level, _mobility(runs, cell.devices) + _butterfly_control(runs, "rsnm"))
    return "\n".join(lines) + "\n"


def hold_deck(cell, switch, header, netlist, supply, steps=STEPS):
    runs = copies(steps, switch=True)
    level = _number(supply)
    lines = _preamble(f"cellruns hold: hold SNM of {CELL} and its mismatch copies at the collapse level, "
                      f"{level} V", cell, switch, header, netlist, runs)
    lines += [f"vsup vdd 0 {level}", *_collapse_switches(runs, level), "vwl wl 0 0", "vbl bl 0 0",
              f"vblb blb 0 {level}"]
    lines += _cells(runs, True) + [""] + _forcing(runs) + [""]
    body = _mobility(runs, _devices(cell, switch)) + _collapse_levels(runs) + _butterfly_control(runs, "hold")
    lines += _control(level, body)
    return "\n".join(lines) + "\n"


def nwrite_deck(cell, switch, header, netlist, supply, steps=STEPS):
    runs = copies(steps, switch=True)
    level = _number(supply)
    lines = _preamble(f"cellruns nwrite: N-curves of {CELL} and its mismatch copies at the collapse level, "
                      f"{level} V", cell, switch, header, netlist, runs)
    lines += [f"vsup vdd 0 {level}", *_collapse_switches(runs, level), f"vwl wl 0 {level}", "vbl bl 0 0",
              f"vblb blb 0 {level}"]
    lines += _cells(runs, True) + [""] + _forcing(runs) + [""]

    body = _mobility(runs, _devices(cell, switch)) + _collapse_levels(runs)
    body += ["", "* write q to 0: bl low, sweep q, current into the node", *_force(runs, "q", FORCE),
             "dc vq 0 $&supply $&step"]
    for copy in runs:
        body += [f"let iq_{copy.label} = i(vmq_{copy.label})",
                 f"wrdata nwrite_q_{copy.label}.dat v(x{copy.label}.q) iq_{copy.label} v(x{copy.label}.qb)"]
    body += ["", "* write qb to 0: blb low, sweep qb", *_force(runs, "q", FREE), *_force(runs, "qb", FORCE),
             "alter vbl dc = supply", "alter vblb dc = 0", "dc vqb 0 $&supply $&step"]
    for copy in runs:
        body += [f"let iqb_{copy.label} = i(vmqb_{copy.label})",
                 f"wrdata nwrite_qb_{copy.label}.dat v(x{copy.label}.qb) iqb_{copy.label} v(x{copy.label}.q)"]
    lines += _control(level, body)
    return "\n".join(lines) + "\n"


def deck(figure, cell, switch, header, netlist, supply, steps=STEPS):
    if figure == "rsnm":
        return rsnm_deck(cell, header, netlist, supply, steps)
    if figure == "hold":
        return hold_deck(cell, switch, header, netlist, supply, steps)
    if figure == "nwrite":
        return nwrite_deck(cell, switch, header, netlist, supply, steps)
    raise ValueError(f"unknown figure {figure!r}")


# results

def read_curve(path, columns, supply):
    """A wrdata table of one copy, checked to run from 0 to the supply."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: ngspice wrote no curve")
    table = read_wrdata(path, columns)
    sweep = table[:, 0]
    if sweep[0] != 0 or abs(sweep[-1] - supply) > 1e-3 * supply:
        raise ValueError(f"{path}: sweep from {sweep[0]:.6g} to {sweep[-1]:.6g} V, expected 0 to {supply:.6g} V")
    return table


def read_level(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: ngspice wrote no collapse level")
    text = path.read_text()
    found = re.fullmatch(r"\s*level\s*=\s*(\S+)\s*", text)
    try:
        value = float(found.group(1))
    except (AttributeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{path}: expected 'level = number', got {text[:80]!r}")
    return value


def snm_lobes(folder, stem, label, supply):
    curve_a = read_curve(Path(folder) / f"{stem}_a_{label}.dat", 4, supply)
    curve_b = read_curve(Path(folder) / f"{stem}_b_{label}.dat", 4, supply)
    result = butterfly(curve_a[:, 1], curve_a[:, 3], curve_b[:, 1], curve_b[:, 3])
    return result.lobe_upper, result.lobe_lower


def write_currents(folder, label, supply):
    currents = []
    for side in ("q", "qb"):
        curve = read_curve(Path(folder) / f"nwrite_{side}_{label}.dat", 6, supply)
        currents.append(valley(curve[:, 1], curve[:, 3], curve[:, 5]).valley_i)
    return tuple(currents)


def figure_values(figure, folder, supply, runs):
    """Quantities of every copy from a deck's run folder: label -> quantity -> value."""
    values = {}
    for copy in runs:
        if figure == "nwrite":
            values[copy.label] = dict(zip(("iw_q", "iw_qb"), write_currents(folder, copy.label, supply)))
        elif figure in ("rsnm", "hold"):
            upper, lower = snm_lobes(folder, figure, copy.label, supply)
            values[copy.label] = {f"{figure}_upper": upper, f"{figure}_lower": lower}
        else:
            raise ValueError(f"unknown figure {figure!r}")
    return values


def sensitivities(values, runs):
    """Nominal, plus, minus and central differences by term, from label -> quantity -> value."""
    labels = {copy.label for copy in runs}
    if set(values) != labels:
        raise ValueError(f"copies {sorted(set(values) ^ labels)} missing or unexpected")
    quantities = list(values["nominal"])
    for label, found in values.items():
        if set(found) != set(quantities):
            raise ValueError(f"{label} has quantities {sorted(found)}, nominal has {sorted(quantities)}")
        for quantity, value in found.items():
            if not math.isfinite(value):
                raise ValueError(f"{label}: {quantity} = {value}")

    nominal = dict(values["nominal"])
    plus = {q: {} for q in quantities}
    minus = {q: {} for q in quantities}
    steps = {}
    for copy in runs:
        if copy.role is None:
            continue
        side = plus if copy.shift > 0 else minus
        for quantity in quantities:
            side[quantity][copy.term] = values[copy.label][quantity]
        steps[copy.term] = abs(copy.shift)
    slope = {q: {term: sensitivity(plus[q][term], minus[q][term], steps[term]) for term in steps}
             for q in quantities}
    return nominal, plus, minus, slope


# runs

def run_ngspice(folder, deck):
    log = run_deck(folder, "deck", deck)
    failures = [line for line in log.splitlines() if LOG_FAILURES.search(line)]
    if failures:
        raise RuntimeError(f"ngspice reported a failure in {folder}: {failures[0].strip()}")


def cell_runs(netlist, header, supplies, folder, steps=STEPS):
    """Runs the three decks at each supply, one after another, and returns a CellRuns.

    netlist holds arbos_bitcell and arbos_colsw, header the corner's model
    libraries and temperature. The decks set the supply themselves. Each
    deck runs in its own subfolder of folder, named after the figure and
    the supply.
    """
    netlist = _path(netlist)
    header = check_header(header)
    cell, switch = parse_bitcell(netlist), parse_switch(netlist)
    supplies = [float(supply) for supply in supplies]
    if not supplies:
        raise ValueError("no supply to run")
    for supply in supplies:
        if not (math.isfinite(supply) and supply > 0):
            raise ValueError(f"supply {supply} is not a positive number")
    if len(set(supplies)) != len(supplies):
        raise ValueError(f"supplies {supplies} repeat")

    results = []
    for supply in supplies:
        nominal, plus, minus, slope = {}, {}, {}, {}
        levels = []
        for figure in FIGURES:
            run = Path(folder) / f"{figure}_{supply:g}"
            runs = copies(steps, switch=figure != "rsnm")
            run_ngspice(run, deck(figure, cell, switch, header, netlist, supply, steps))
            found = sensitivities(figure_values(figure, run, supply, runs), runs)
            for whole, part in zip((nominal, plus, minus, slope), found):
                whole.update(part)
            if figure != "rsnm":
                levels.append(read_level(run / "v_col.txt"))

        # the read deck's cell sits on VDD, so no switch term moves its lobes
        for quantity in ("rsnm_upper", "rsnm_lower"):
            for role in SWITCH_ROLES:
                for parameter in PARAMETERS:
                    term = f"{role}.{parameter}"
                    plus[quantity][term] = minus[quantity][term] = nominal[quantity]
                    slope[quantity][term] = 0.0

        # both decks solve the same switch, so a difference means a broken run
        if abs(levels[0] - levels[1]) > 1e-5:
            raise RuntimeError(f"collapse level {levels[0]:.6g} V in hold, {levels[1]:.6g} V in nwrite at {supply:g} V")
        results.append(SupplyRuns(supply, levels[0], nominal, plus, minus, slope))
    return CellRuns(dict(steps), _devices(cell, switch), tuple(results))


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; cellruns.py runs as a signoff command bench")
    return value


def main(argv):
    folder = Path(_environment("SIGNOFF_DIR"))
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    vdd = float(_environment("SIGNOFF_VDD"))
    supplies = [float(word) for word in argv[1:]] or [vdd]
    if vdd not in supplies:
        raise ValueError(f"SIGNOFF_VDD={vdd} is not among the supplies {supplies}")

    runs = cell_runs(netlist, header, supplies, folder)
    (folder / "cellruns.json").write_text(json.dumps(asdict(runs), indent=1) + "\n")

    # the bench figures at SIGNOFF_VDD, to compare with rsnm, hold and nwrite
    here = next(result for result in runs.supplies if result.supply == vdd)
    nominal = here.nominal
    figures = {
        "v_col_v": here.v_col,
        "rsnm_mv": 1e3 * min(nominal["rsnm_upper"], nominal["rsnm_lower"]),
        "hold_snm_mv": 1e3 * min(nominal["hold_upper"], nominal["hold_lower"]),
        "iw_ua": 1e6 * min(nominal["iw_q"], nominal["iw_qb"]),
    }
    for quantity in QUANTITIES:
        scale, unit = (1e6, "ua") if quantity.startswith("iw") else (1e3, "mv")
        figures[f"{quantity}_{unit}"] = scale * nominal[quantity]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

"""Threshold sensitivities of the cell margins, from copies of arbos_bitcell in one deck.

Each deck reproduces the rsnm, hold or nwrite bench with 13 cells on the same
sources: the nominal cell, and for each of its six devices one copy with the
threshold raised by the step and one with it lowered. The threshold is moved
by feeding the device's gate through a DC source, so a copy needs no model
parameter of its own. Each copy is forced through its own resistor and
measured through its own 0 V source, so the copies share the swept source
and still give their own node current.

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
PORTS = ("BL", "BLB", "WL", "VDDC", "VDD", "VSS")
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

QUANTITIES = ("rsnm_upper", "rsnm_lower", "hold_upper", "hold_lower", "iw_q", "iw_qb")
FIGURES = ("rsnm", "hold", "nwrite")
STEP = 0.01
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
class Bitcell:
    ports: tuple
    body: tuple
    devices: dict


@dataclass(frozen=True)
class Copy:
    label: str
    role: str | None
    shift: float
    subcircuit: str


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
    """Nominal margins and their threshold sensitivities at each supply.

    step is the threshold shift in V and devices maps each role (pg_q,
    pg_qb, pd_q, pd_qb, pu_q, pu_qb) to its Device, with width_um and
    length_um. supplies holds one SupplyRuns for each supply, in the order
    asked for, with
      supply       V
      v_col        collapse level solved by arbos_colsw in its write state, V
      nominal      quantity -> value of the nominal cell
      plus, minus  quantity -> role -> value with that threshold raised or
                   lowered by step
      sensitivity  quantity -> role -> (plus - minus) / (2 step), per V
    The quantities are rsnm_upper and rsnm_lower (read SNM lobes, V),
    hold_upper and hold_lower (hold SNM lobes at v_col, V) and iw_q and
    iw_qb (N-curve valley current at v_col when q or qb is written to 0, A).
    A raised threshold always weakens the device.
    """
    step: float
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


def _cell_body(path):
    statements = _statements(Path(path).read_text())
    found = []
    current = None
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: .subckt {words[1]} inside .subckt {CELL}")
            if len(words) > 1 and words[1].lower() == CELL:
                current = [words]
        elif keyword == ".ends":
            if current is not None:
                found.append(current)
                current = None
        elif current is not None:
            current.append(words)
    if current is not None:
        raise ValueError(f"{path}: .subckt {CELL} has no .ends")
    if not found:
        raise ValueError(f"{path}: no .subckt {CELL}")
    if len(found) > 1:
        raise ValueError(f"{path}: .subckt {CELL} is defined {len(found)} times")
    return found[0]


def _device(words, path):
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
            raise ValueError(f"{path}: {name} has {key}={parameters[key]}, and a threshold sigma needs one device")
    width = float(f"{spice_number(parameters['w']) * 1e6:.12g}")
    length = float(f"{spice_number(parameters['l']) * 1e6:.12g}")
    if not (width > 0 and length > 0):
        raise ValueError(f"{path}: {name} is {width} um by {length} um")

    kind = MODELS[model]
    drain, gate, source, bulk = words[1:5]
    channel = {drain.lower(), source.lower()}
    roles = [role for role, (want, net, nets) in ROLES.items()
             if want == kind and net == gate.lower() and nets == channel]
    if not roles:
        raise ValueError(f"{path}: {name} ({kind}, gate {gate}, channel {drain} to {source}) fits no role of a 6T cell")
    return Device(name, roles[0], kind, drain, gate, source, bulk, width, length)


def parse_bitcell(path):
    """The arbos_bitcell subcircuit of a netlist, with its six devices named by role."""
    header, *elements = _cell_body(path)
    ports = tuple(word for word in header[2:] if "=" not in word)
    if tuple(port.upper() for port in ports) != PORTS:
        raise ValueError(f"{path}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    found = []
    for words in elements:
        letter = words[0][0].lower()
        if letter in "cr":
            continue
        if letter != "x":
            raise ValueError(f"{path}: {words[0]} is neither a MOS device, a capacitor nor a resistor")
        found.append(_device(words, path))
    if len(found) != len(ROLES):
        raise ValueError(f"{path}: {len(found)} MOS devices in {CELL}, expected {len(ROLES)}")

    devices = {}
    for device in found:
        if device.role in devices:
            raise ValueError(f"{path}: {device.role} found twice ({devices[device.role].name} and {device.name})")
        devices[device.role] = device
    return Bitcell(ports, tuple(" ".join(words) for words in elements), {role: devices[role] for role in ROLES})


# copies

def shifted_subcircuit(cell, role, shift, name):
    """Copy of the cell, named name, with the threshold of one device raised by shift in V.

    The device's gate is fed through a DC source: an NMOS gate sees its net
    minus shift and a PMOS gate its net plus shift, so a positive shift
    always weakens the device.
    """
    device = cell.devices[role]
    nets = {word.lower() for line in cell.body for word in line.split()[1:] if "=" not in word}
    names = {line.split()[0].lower() for line in cell.body}
    if SHIFT_NODE in nets or SHIFT_SOURCE in names:
        raise ValueError(f"{CELL} already has a {SHIFT_NODE} net or a {SHIFT_SOURCE} element")

    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    for line in cell.body:
        words = line.split()
        if words[0] == device.name:
            words[2] = SHIFT_NODE
        lines.append(" ".join(words))
    if device.kind == "nmos":
        lines.append(f"{SHIFT_SOURCE} {device.gate} {SHIFT_NODE} {shift:.9g}")
    else:
        lines.append(f"{SHIFT_SOURCE} {SHIFT_NODE} {device.gate} {shift:.9g}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def copies(step):
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"threshold step {step} is not a positive number")
    result = [Copy("nominal", None, 0.0, CELL)]
    for role in ROLES:
        for sign, direction in ((1, "plus"), (-1, "minus")):
            label = f"{role}_{direction}"
            result.append(Copy(label, role, sign * step, f"{CELL}_{label}"))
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
        # every copy would draw thresholds of its own and the differences would be noise
        if words and words[0].lower() == ".lib" and words[-1].lower().endswith("_mismatch"):
            raise ValueError(f"{path}: loads mismatch models ({words[-1]}); cell runs must be nominal")
    return path


def _preamble(title, cell, header, netlist, runs):
    lines = [title, f".include {header}", f".include {netlist}", ""]
    for copy in runs:
        if copy.role is not None:
            lines += [shifted_subcircuit(cell, copy.role, copy.shift, copy.subcircuit), ""]
    return lines


def _cells(runs, supply_net):
    return [f"x{copy.label} bl blb wl {supply_net} vdd 0 {copy.subcircuit}" for copy in runs]


def _forcing(runs):
    lines = ["vq qforce 0 0", "vqb qbforce 0 0"]
    for copy in runs:
        for node in ("q", "qb"):
            lines.append(f"vm{node}_{copy.label} {node}force {node}meter_{copy.label} 0")
            lines.append(f"r{node}_{copy.label} {node}meter_{copy.label} x{copy.label}.{node} {FREE}")
    return lines


def _collapse_switch(supply):
    return [f"vwa wa 0 {supply}", "vwan wa_n 0 0", "xswitch vcol wa wa_n vdd 0 arbos_colsw", "",
            f"vcell vddc 0 {supply}"]


def _force(runs, node, value):
    return [f"alter r{node}_{copy.label} = {value}" for copy in runs]


def _collapse_level():
    return ["op", "let level = v(vcol)", "alter vcell dc = level", "print level > v_col.txt"]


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


def rsnm_deck(cell, header, netlist, supply, step=STEP):
    runs = copies(step)
    level = _number(supply)
    lines = _preamble(f"cellruns rsnm: read SNM of {CELL} and its threshold copies at {level} V",
                      cell, header, netlist, runs)
    lines += [f"vsup vdd 0 {level}", f"vwl wl 0 {level}", f"vbl bl 0 {level}", f"vblb blb 0 {level}"]
    lines += _cells(runs, "vdd") + [""] + _forcing(runs) + [""]
    lines += _control(level, _butterfly_control(runs, "rsnm"))
    return "\n".join(lines) + "\n"


def hold_deck(cell, header, netlist, supply, step=STEP):
    runs = copies(step)
    level = _number(supply)
    lines = _preamble(f"cellruns hold: hold SNM of {CELL} and its threshold copies at the collapse level, "
                      f"{level} V", cell, header, netlist, runs)
    lines += [f"vsup vdd 0 {level}", *_collapse_switch(level), "vwl wl 0 0", "vbl bl 0 0", f"vblb blb 0 {level}"]
    lines += _cells(runs, "vddc") + [""] + _forcing(runs) + [""]
    lines += _control(level, _collapse_level() + _butterfly_control(runs, "hold"))
    return "\n".join(lines) + "\n"


def nwrite_deck(cell, header, netlist, supply, step=STEP):
    runs = copies(step)
    level = _number(supply)
    lines = _preamble(f"cellruns nwrite: N-curves of {CELL} and its threshold copies at the collapse level, "
                      f"{level} V", cell, header, netlist, runs)
    lines += [f"vsup vdd 0 {level}", *_collapse_switch(level), f"vwl wl 0 {level}", "vbl bl 0 0",
              f"vblb blb 0 {level}"]
    lines += _cells(runs, "vddc") + [""] + _forcing(runs) + [""]

    body = _collapse_level()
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


DECKS = {"rsnm": rsnm_deck, "hold": hold_deck, "nwrite": nwrite_deck}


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


def figure_values(figure, folder, supply, step=STEP):
    """Quantities of every copy from a deck's run folder: label -> quantity -> value."""
    values = {}
    for copy in copies(step):
        if figure == "nwrite":
            values[copy.label] = dict(zip(("iw_q", "iw_qb"), write_currents(folder, copy.label, supply)))
        elif figure in ("rsnm", "hold"):
            upper, lower = snm_lobes(folder, figure, copy.label, supply)
            values[copy.label] = {f"{figure}_upper": upper, f"{figure}_lower": lower}
        else:
            raise ValueError(f"unknown figure {figure!r}")
    return values


def sensitivities(values, step):
    """Nominal, plus, minus and central differences from label -> quantity -> value."""
    labels = {copy.label for copy in copies(step)}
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
    plus = {q: {role: values[f"{role}_plus"][q] for role in ROLES} for q in quantities}
    minus = {q: {role: values[f"{role}_minus"][q] for role in ROLES} for q in quantities}
    slope = {q: {role: sensitivity(plus[q][role], minus[q][role], step) for role in ROLES} for q in quantities}
    return nominal, plus, minus, slope


# runs

def run_ngspice(folder, deck):
    log = run_deck(folder, "deck", deck)
    failures = [line for line in log.splitlines() if LOG_FAILURES.search(line)]
    if failures:
        raise RuntimeError(f"ngspice reported a failure in {folder}: {failures[0].strip()}")


def cell_runs(netlist, header, supplies, folder, step=STEP):
    """Runs the three decks at each supply, one after another, and returns a CellRuns.

    netlist holds arbos_bitcell and arbos_colsw, header the corner's model
    libraries and temperature. The decks set the supply themselves. Each
    deck runs in its own subfolder of folder, named after the figure and
    the supply.
    """
    netlist = _path(netlist)
    header = check_header(header)
    cell = parse_bitcell(netlist)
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
        values = {copy.label: {} for copy in copies(step)}
        levels = []
        for figure in FIGURES:
            run = Path(folder) / f"{figure}_{supply:g}"
            run_ngspice(run, DECKS[figure](cell, header, netlist, supply, step))
            for label, found in figure_values(figure, run, supply, step).items():
                values[label].update(found)
            if figure != "rsnm":
                levels.append(read_level(run / "v_col.txt"))
        # both decks solve the same switch, so a difference means a broken run
        if abs(levels[0] - levels[1]) > 1e-5:
            raise RuntimeError(f"collapse level {levels[0]:.6g} V in hold, {levels[1]:.6g} V in nwrite at {supply:g} V")
        nominal, plus, minus, slope = sensitivities(values, step)
        results.append(SupplyRuns(supply, levels[0], nominal, plus, minus, slope))
    return CellRuns(step, cell.devices, tuple(results))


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
        for role in ROLES:
            figures[f"{quantity}_{role}_{unit}_per_v"] = scale * here.sensitivity[quantity][role]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

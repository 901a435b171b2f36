# Second simulation of the Liberty figures that sign-off compares only roughly

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "gecas16__c2lat_1"
CORNER = "tt_027C_1v80"
VDD = 1.8
TEMP = 27
# Table point of every check: 150 ps edges, the rated load for delays and
# energy, the least load for hold and max_capacitance for setup, as
# characterised
SLEW = 0.15
LOAD = 0.005
LIGHT_FF = 0.5
# Setup: the far run's data lead, and when the stored level is read after
# the closing edge
FAR_SETUP = 8e-9
READ_AFTER = 1e-9

# Clock arc whose slew depends on which input moved while the cell held:
# X falling as the drive-2 XOR opens at the slow corner, at the points of
# sign-off's arcs check (clock edge in ns, load in pF, related pin)
XOR = "gecas16__c2xor2_2"
SLOW = "ss_125C_1v60"
SLOW_MODEL, SLOW_TEMP, SLOW_VDD = "ss", 125, 1.6
ARC_POINTS = [(0.05, 0.005, "C"), (0.3, 0.002, "CB")]
# Edges that close the cell and move its data, and the least time that a
# state stands, as in gecas liberty
SET_UP_SLEW = 0.05
LEAST_HOLD = 2e-9

# Static cells: the inverter's input against the gate capacitance of its
# devices, and the clock inverter at its rated load and at the row's clock
# net of about 60 C2MOS clock pins and wire, which lies between grid points
INVERTER = "gecas16__inv_1"
CLOCK_INVERTER = "gecas16__clkinv_16"
RATED_CLOCK_LOAD = 0.080
ROW_CLOCK_LOAD = 0.150

# Gate stack of the kit's tt cards (first bin): electrical oxide thickness
# (toxe), overlap capacitance per side and width (cgso, cgdo) and the
# length offset for capacitance (dlc), in SI units
EPSILON_OX = 3.9 * 8.854e-12
GATE_STACKS = {
    "sky130_fd_pr__nfet_01v8": (4.148e-9, 2.449068e-10, 9.87908e-9),
    "sky130_fd_pr__pfet_01v8": (4.23e-9, 5.248925e-11, -3e-9),
}

# Ways from a held X of 1 to a falling X: inputs before and after the move
WAYS = [
    ("B falls with A low", (0, 1), (0, 0)),
    ("A falls with B low", (1, 0), (0, 0)),
    ("B rises with A high", (1, 0), (1, 1)),
    ("A rises with B high", (0, 1), (1, 1)),
]


class Failure(Exception):
    pass


# Liberty reading

def block(text, head, start=0):
    """The text inside the braces of the first group whose head matches, from start."""
    match = re.compile(head).search(text, start)
    if not match:
        raise Failure(f"no group matching {head!r}")
    opening = text.index("{", match.end() - 1)
    depth = 0
    for at in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[opening + 1:at]
    raise Failure(f"group {head!r} is not closed")


def groups(text, kind):
    """Every top-level group of one kind inside a block's text."""
    found, at = [], 0
    pattern = re.compile(rf"\b{kind}\s*\(([^)]*)\)\s*\{{")
    while match := pattern.search(text, at):
        body = block(text, re.escape(match.group(0)), match.start())
        found.append((match.group(1).strip().strip('"'), body))
        at = match.start() + len(match.group(0)) + len(body) + 1
    return found


def attribute(text, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", text)
    if not match:
        raise Failure(f"no attribute {name}")
    return match.group(1).strip()


def numbers(text, name):
    match = re.search(rf"\b{name}\s*\(\s*((?:\"[^\"]*\"[\s,\\]*)+)\)\s*;", text)
    if not match:
        raise Failure(f"no {name}")
    try:
        return [[float(word) for word in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", match.group(1))]
    except ValueError as error:
        raise Failure(f"{name} is not numbers: {error}") from error


def entry(table, first, second=None):
    """A table's value at a grid point of its own index."""
    index_1 = numbers(table, "index_1")[0]
    values = numbers(table, "values")
    index_2 = numbers(table, "index_2")[0] if second is not None else [None]
    try:
        row = next(k for k, value in enumerate(index_1) if math.isclose(value, first, abs_tol=1e-9))
        column = next(k for k, value in enumerate(index_2) if second is None or math.isclose(value, second, abs_tol=1e-9))
    except StopIteration:
        raise Failure(f"({first}, {second}) is not a point of the table") from None
    return values[row][column]


def pin_group(library, cell, pin):
    body = block(library, rf"cell\s*\(\s*\"{cell}\"\s*\)\s*\{{")
    for name, text in groups(body, "pin"):
        if name == pin:
            return body, text
    raise Failure(f"{cell} has no pin {pin}")


def stated(library, cell, pin, group, related, table, first, second=None, kind=None):
    """A table entry of an internal_power or timing group, by its related pin."""
    _, text = pin_group(library, cell, pin)
    for _, body in groups(text, group):
        if attribute(body, "related_pin") != related:
            continue
        if kind and attribute(body, "timing_type") != kind:
            continue
        return entry(block(body, rf"\b{table}\s*\(\"[^\"]*\"\)\s*\{{"), first, second)
    raise Failure(f"{cell} {pin} has no {group} from {related} with {table}")


def load_limits(library):
    """Each output's max_capacitance and the last load of its delay tables, as
    (name, limit, last load), and the names of the constant outputs, which have
    neither tables nor a limit."""
    found, constants = [], []
    for cell, body in groups(block(library, r"library\s*\([^)]*\)\s*\{"), "cell"):
        for pin, text in groups(body, "pin"):
            if attribute(text, "direction") != "output":
                continue
            if not groups(text, "timing"):
                function = attribute(text, "function")
                if function not in ("0", "1"):
                    raise Failure(f"{cell} {pin}: an output of function {function!r} without a timing group")
                if re.search(r"\bmax_capacitance\s*:", text):
                    raise Failure(f"{cell} {pin}: a constant output rated without tables")
                constants.append(f"{cell} {pin}")
                continue
            limit = float(attribute(text, "max_capacitance"))
            loads = {numbers(block(timing, r"\bcell_rise\s*\(\"[^\"]*\"\)\s*\{"), "index_2")[0][-1]
                     for _, timing in groups(text, "timing")}
            if len(loads) != 1:
                raise Failure(f"{cell} {pin}: its delay tables end at {sorted(loads)} pF")
            found.append((f"{cell} {pin}", limit, loads.pop()))
    if not found:
        raise Failure("no output pin")
    return found, constants


def table_of(library, cell, pin, group, related, table):
    """The text of a table of an internal_power or timing group, by its related pin."""
    _, text = pin_group(library, cell, pin)
    for _, body in groups(text, group):
        if attribute(body, "related_pin") == related:
            return block(body, rf"\b{table}\s*\(\"[^\"]*\"\)\s*\{{")
    raise Failure(f"{cell} {pin} has no {group} from {related} with {table}")


def interpolated(table, first, second):
    """A two-axis table's value between its grid points, bilinear as STA reads it;
    a point outside the grid is refused, because nothing is extrapolated."""
    index_1, index_2 = numbers(table, "index_1")[0], numbers(table, "index_2")[0]
    values = numbers(table, "values")

    def bracket(axis, point):
        for k in range(len(axis) - 1):
            if axis[k] <= point <= axis[k + 1]:
                return k, (point - axis[k]) / (axis[k + 1] - axis[k])
        raise Failure(f"{point} lies outside the axis {axis[0]} to {axis[-1]}")

    (i, u), (j, v) = bracket(index_1, first), bracket(index_2, second)
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


def subcircuit(netlist_text, cell):
    """The split lines of one subcircuit's body."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if not inside or words[0].lower() == ".ends":
            inside = False
            continue
        yield words


def gate_capacitance(netlist_text, cell, pin):
    """Closed-form estimate of a pin's capacitance over a full edge in farads, from the
    devices whose gate it is: the gate over the channel once, the source overlap
    once, and the drain overlap twice, because an inverting output moves the
    other way. Returns the estimate and the devices counted."""
    estimate, devices = 0.0, 0
    for words in subcircuit(netlist_text, cell):
        if words[0][0].upper() not in "XM" or len(words) < 6 or words[2] != pin:
            continue
        model = words[5]
        if model not in GATE_STACKS:
            raise Failure(f"{cell}: device {words[0]} is a {model}, which the estimate has no gate stack for")
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
        except (KeyError, ValueError):
            raise Failure(f"{cell}: device {words[0]} has no readable w and l") from None
        oxide, overlap, offset = GATE_STACKS[model]
        estimate += EPSILON_OX / oxide * width * (length - 2 * offset) + 3 * overlap * width
        devices += 1
    if not devices:
        raise Failure(f"{cell}: no device has its gate on {pin}")
    return estimate, devices


def wiring_capacitance(netlist_text, cell, pin, opposite):
    """The extracted capacitors on a pin in farads, each once, and twice where
    its other end is a net in opposite, which moves the other way over the edge.
    Returns the sum and the capacitors counted."""
    total, count = 0.0, 0
    for words in subcircuit(netlist_text, cell):
        if words[0][0].upper() != "C" or pin not in words[1:3]:
            continue
        if len(words) < 4:
            raise Failure(f"{cell}: capacitor {words[0]} has no value")
        try:
            value = float(words[3])
        except ValueError:
            raise Failure(f"{cell}: capacitor {words[0]} has the value '{words[3]}'") from None
        other = words[2] if words[1] == pin else words[1]
        total += value * (2 if other in opposite else 1)
        count += 1
    return total, count


def rated_within(limit, last):
    """Whether an output's max_capacitance lies within its tables."""
    return 0 < limit <= last * (1 + 1e-6)


def leakage(library, cell, when):
    body = block(library, rf"cell\s*\(\s*\"{cell}\"\s*\)\s*\{{")
    for _, text in groups(body, "leakage_power"):
        if attribute(text, "when") == when:
            return float(attribute(text, "value"))
    raise Failure(f"{cell} has no leakage state {when}")


# Simulation

def header(netlist, cell=CELL, corner="tt", temp=TEMP, vdd=VDD):
    ports = None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word.lower() for word in words[2:]]
    if not ports:
        raise Failure(f"{netlist}: no .subckt {cell}")
    kit = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
    return "\n".join([
        f"* {cell} at {corner}, {vdd} V, {temp} C, second simulation",
        f".lib \"{kit}\" {corner}",
        f".temp {temp}",
        f".include \"{netlist}\"",
        f"vpwr vpwr 0 {vdd}", f"vpb vpb 0 {vdd}", "vgnd vgnd 0 0", "vnb vnb 0 0",
        f"xdut {' '.join(ports)} {cell}",
    ])


def ramp(slew):
    """A straight ramp's full length for a 20 to 80 % slew"""
    return slew / 0.6


def run(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)|timestep too small|failed", log):
        raise Failure(f"ngspice failed on {name}; see {path.with_suffix('.log')}")
    return log


def measured(log, name):
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise Failure(f"ngspice printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise Failure(f"ngspice printed {name} as {found[0]!r}") from None
    if not math.isfinite(value):
        raise Failure(f"ngspice printed {name} as {value}")
    return value


def energy_run(head, folder, rising):
    """Supply energy of one D edge with the cell open, less leakage and the load's CV2 on a rise."""
    start, end = 1e-9, 11e-9
    low, high = (VDD, 0.0) if rising else (0.0, VDD)
    deck = "\n".join([
        head, "vc c 0 0", "vcb cb 0 1.8",
        f"vd d 0 pwl(0 {low} {start} {low} {start + ramp(SLEW) * 1e-9} {high})",
        f"cload y 0 {LOAD * 1e-12}",
        ".tran 1p 11n",
        f".meas tran qpwr integ i(vpwr) from={start - 1e-11} to={end}",
        f".meas tran qpb integ i(vpb) from={start - 1e-11} to={end}",
        f".meas tran ipwr find i(vpwr) at={end}",
        f".meas tran ipb find i(vpb) at={end}",
    ])
    log = run(deck, folder, "energy_rise" if rising else "energy_fall")
    charge = measured(log, "qpwr") + measured(log, "qpb") - (measured(log, "ipwr") + measured(log, "ipb")) * (end - start + 1e-11)
    joules = -VDD * charge - (LOAD * 1e-12 * VDD * VDD if rising else 0.0)
    return joules / 1e-12


def leakage_run(head, folder):
    """Power of every source with D high and the cell open."""
    deck = "\n".join([head, "vc c 0 0", "vcb cb 0 1.8", "vd d 0 1.8", ".op",
                      ".control", "op", "print i(vpwr) i(vpb) i(vd) i(vcb)", ".endc"])
    log = run(deck, folder, "leakage")
    amperes = sum(measured(log, f"i({source})") for source in ("vpwr", "vpb", "vd", "vcb"))
    return -VDD * amperes / 1e-9


def near_and_far(head):
    """The deck's head with the latch twice: xnear on dn and yn, xfar on df and yf."""
    lines = [head.replace("xdut ", "xnear "), head.split("\n")[-1].replace("xdut ", "xfar ")]
    lines[0] = lines[0].replace(" d c cb ", " dn c cb ").replace(" y gecas", " yn gecas")
    lines[1] = lines[1].replace(" d c cb ", " df c cb ").replace(" y gecas", " yf gecas")
    return lines


def setup_run(head, folder, rising, gap, load):
    """D moving a gap before C rises, and 8 ns before, with a load in pF on
    Y: the delays from D to Y's last crossing of half the supply, and Y
    1 ns after the close."""
    edge = ramp(SLEW) * 1e-9
    half = edge / 2
    lines = near_and_far(head)
    clock = FAR_SETUP + 1e-9
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    trig, targ = ("rise", "fall") if rising else ("fall", "rise")
    read = clock + READ_AFTER
    deck = "\n".join(lines + [
        f"vc c 0 pwl(0 0 {clock - half} 0 {clock + half} {VDD})",
        f"vcb cb 0 pwl(0 {VDD} {clock - half} {VDD} {clock + half} 0)",
    ] + [f"vd{name} d{name} 0 pwl(0 {low} {at - half} {low} {at + half} {high})" for name, at in (("n", clock - gap), ("f", clock - FAR_SETUP))] + [
        f"cn yn 0 {load}p", f"cf yf 0 {load}p",
        f".tran 1p {read + 0.1e-9}",
        f".meas tran dnear trig v(dn) val={VDD / 2} {trig}=1 targ v(yn) val={VDD / 2} {targ}=last",
        f".meas tran dfar trig v(df) val={VDD / 2} {trig}=1 targ v(yf) val={VDD / 2} {targ}=last",
        f".meas tran ystored find v(yn) at={read}",
    ])
    log = run(deck, folder, f"setup_{'rise' if rising else 'fall'}")
    return measured(log, "dnear"), measured(log, "dfar"), measured(log, "ystored")


def setup_criteria(near, far, stored, rising):
    """Push-out of the delay, and the stored Y's distance from its rail as a
    share of VDD; Y = !D, so a rising D stores 0."""
    if far <= 0:
        raise Failure(f"the far run's delay is {far}")
    return near / far - 1, abs(stored - (0.0 if rising else VDD)) / VDD


def hold_run(head, folder, gap):
    """D rising a gap after C rises, and 2 ns after: the held output's
    lowest levels."""
    clock_edge = ramp(SLEW) * 1e-9
    lines = near_and_far(head)
    clock = 3e-9
    near = clock + gap
    far = clock + 2e-9
    half = clock_edge / 2
    deck = "\n".join(lines + [
        f"vc c 0 pwl(0 0 {clock - half} 0 {clock + half} 1.8)",
        f"vcb cb 0 pwl(0 1.8 {clock - half} 1.8 {clock + half} 0)",
        f"vdn dn 0 pwl(0 0 {near - half} 0 {near + half} 1.8)",
        f"vdf df 0 pwl(0 0 {far - half} 0 {far + half} 1.8)",
        f"cn yn 0 {LIGHT_FF}f", f"cf yf 0 {LIGHT_FF}f",
        ".tran 1p 8n",
        f".meas tran ynear min v(yn) from={min(near, clock) - half} to=8n",
        f".meas tran yfar min v(yf) from={min(far, clock) - half} to=8n",
    ])
    log = run(deck, folder, "hold")
    return (VDD - measured(log, "ynear")) / VDD, (VDD - measured(log, "yfar")) / VDD


def edge_run(head, folder, name, load, input_rising):
    """One edge of A through an inverter at 150 ps and a load in pF: the delay
    to the output's last crossing of half the supply in ps, and the supply
    energy less leakage and, on a rising output, the load's CV2, in pJ."""
    start, end = 1e-9, 11e-9
    low, high = (0.0, VDD) if input_rising else (VDD, 0.0)
    edge = ramp(SLEW) * 1e-9
    trig, targ = ("rise", "fall") if input_rising else ("fall", "rise")
    deck = "\n".join([
        head,
        f"va a 0 pwl(0 {low} {start} {low} {start + edge} {high})",
        f"cload y 0 {load * 1e-12}",
        ".tran 1p 11n",
        f".meas tran delay trig v(a) val={VDD / 2} {trig}=1 targ v(y) val={VDD / 2} {targ}=last",
        f".meas tran qpwr integ i(vpwr) from={start - 1e-11} to={end}",
        f".meas tran qpb integ i(vpb) from={start - 1e-11} to={end}",
        f".meas tran ipwr find i(vpwr) at={end}",
        f".meas tran ipb find i(vpb) at={end}",
    ])
    log = run(deck, folder, name)
    charge = measured(log, "qpwr") + measured(log, "qpb") - (measured(log, "ipwr") + measured(log, "ipb")) * (end - start + 1e-11)
    joules = -VDD * charge - (0.0 if input_rising else load * 1e-12 * VDD * VDD)
    return measured(log, "delay") * 1e12, joules / 1e-12


def static_checks(library, extracted, folder):
    """The inverter's input capacitance against a closed-form estimate, and the clock inverter's energy
    at its rated load and its delay at the row's clock net, simulated again."""
    results = []

    # Input capacitance of the inverter against the gate capacitance of its devices
    netlist = extracted / f"{INVERTER}.spice"
    gates, devices = gate_capacitance(netlist.read_text(), INVERTER, "A")
    wiring, capacitors = wiring_capacitance(netlist.read_text(), INVERTER, "A", {"Y"})
    estimate = gates + wiring
    _, text = pin_group(library, INVERTER, "A")
    stated_cap = float(attribute(text, "capacitance"))
    print(f"liberty_checks {INVERTER} A: {devices} gates {gates * 1e15:.3f} fF, {capacitors} extracted capacitors "
          f"{wiring * 1e15:.3f} fF, estimate {estimate * 1e15:.3f} fF")
    results.append(near(f"{INVERTER} A capacitance (fF)", stated_cap * 1e3, estimate * 1e15, 0.25, labels=("Liberty", "estimate")))

    # Energy of both edges at the rated load, and delay at the row's clock net
    head = header((extracted / f"{CLOCK_INVERTER}.spice").resolve(), CLOCK_INVERTER)
    for input_rising, output in ((True, "fall"), (False, "rise")):
        _, energy = edge_run(head, folder, f"clock_inverter_{output}_rated", RATED_CLOCK_LOAD, input_rising)
        stated_energy = stated(library, CLOCK_INVERTER, "Y", "internal_power", "A", f"{output}_power", SLEW, RATED_CLOCK_LOAD)
        results.append(near(f"{CLOCK_INVERTER} Y {output} energy from A at {RATED_CLOCK_LOAD * 1e3:.0f} fF (pJ)", energy, stated_energy, 0.10, 0.001))
        delay, _ = edge_run(head, folder, f"clock_inverter_{output}_row", ROW_CLOCK_LOAD, input_rising)
        table = table_of(library, CLOCK_INVERTER, "Y", "timing", "A", f"cell_{output}")
        between = interpolated(table, SLEW, ROW_CLOCK_LOAD) * 1e3
        results.append(near(f"{CLOCK_INVERTER} A to Y {output} at {ROW_CLOCK_LOAD * 1e3:.0f} fF, between grid points (ps)", delay, between, 0.05, 2.0))
    return all(results)


def hold_time(library, cell, load):
    """How long each state stands before the cell opens, in seconds: four
    delays and five transitions of the slowest data arc at 20 ps and the
    load, and no less than 2 ns."""
    found = LEAST_HOLD
    body = block(library, rf"cell\s*\(\s*\"{cell}\"\s*\)\s*\{{")
    arcs = 0
    for _, pin in groups(body, "pin"):
        for _, timing in groups(pin, "timing"):
            if attribute(timing, "timing_type") != "combinational":
                continue
            arcs += 1
            for edge in ("rise", "fall"):
                delay = interpolated(block(timing, rf"\bcell_{edge}\s*\(\"[^\"]*\"\)\s*\{{"), 0.02, load)
                slew = interpolated(block(timing, rf"\b{edge}_transition\s*\(\"[^\"]*\"\)\s*\{{"), 0.02, load)
                found = max(found, (4 * delay + 5 * slew) * 1e-9)
    if not arcs:
        raise Failure(f"{cell} has no data arc")
    return found


def ways_run(head, folder, slew, load, hold):
    """Delay and 20 to 80 % slew of X falling as C opens with an edge of
    slew ns onto load pF, after each way of moving one input while the cell
    held X high: (way, delay, slew) in ps. The cell closes and its data
    moves with 50 ps edges, and each state stands for hold seconds."""
    vdd = SLOW_VDD
    quick = ramp(SET_UP_SLEW) * 1e-9
    edge = ramp(slew) * 1e-9
    close = 1e-9
    move = close + hold
    opening = move + hold + edge
    end = opening + edge / 2 + 6e-9
    dut = head.split("\n")[-1]

    def clock(start_high):
        low, high = (vdd, 0.0) if start_high else (0.0, vdd)
        return (f"pwl(0 {low} {close - quick / 2} {low} {close + quick / 2} {high} "
                f"{opening - edge / 2} {high} {opening + edge / 2} {low})")

    lines = head.split("\n")[:-1] + [f"vc c 0 {clock(False)}", f"vcb cb 0 {clock(True)}"]
    for k, (_, before, after) in enumerate(WAYS):
        nets = {port: f"{port}{k}" for port in ("a", "a_n", "b", "b_n", "x", "x_n")}
        lines.append(" ".join(nets.get(word, word) if i > 0 else f"xway{k}" for i, word in enumerate(dut.split())))
        for port, old, new in (("a", before[0], after[0]), ("b", before[1], after[1])):
            for net, low, high in ((nets[port], old, new), (nets[port + "_n"], 1 - old, 1 - new)):
                lines.append(f"v{net} {net} 0 pwl(0 {low * vdd} {move - quick / 2} {low * vdd} {move + quick / 2} {high * vdd})")
        lines += [f"cx{k} {nets['x']} 0 {load * 1e-12}", f"cxn{k} {nets['x_n']} 0 {load * 1e-12}"]
        start = opening - edge / 2 - 1e-11
        lines += [
            f".meas tran delay{k} trig v(c) val={vdd / 2} fall=1 targ v(x{k}) val={vdd / 2} fall=1 td={start}",
            f".meas tran high{k} when v(x{k})={0.8 * vdd} fall=1 td={start}",
            f".meas tran low{k} when v(x{k})={0.2 * vdd} fall=1 td={start}",
        ]
    lines.append(f".tran 1p {end}")
    log = run("\n".join(lines), folder, f"clock_ways_{slew * 1e3:.0f}ps_{load * 1e3:g}fF")
    return [(name, measured(log, f"delay{k}") * 1e12, (measured(log, f"low{k}") - measured(log, f"high{k}")) * 1e12)
            for k, (name, _, _) in enumerate(WAYS)]


def slowest(ways):
    """The way with the longest delay."""
    if not ways:
        raise Failure("no way was simulated")
    return max(ways, key=lambda way: way[1])


# Comparison

def near(name, found, expected, relative, absolute=0.0, labels=("second simulation", "Liberty")):
    """Whether a figure lies within a share of the stated one, or an absolute amount."""
    allowed = max(relative * abs(expected), absolute)
    ok = abs(found - expected) <= allowed
    print(f"liberty_checks {name}: {labels[0]} {found:.6g}, {labels[1]} {expected:.6g}, allowed {allowed:.3g}: {'ok' if ok else 'FAILED'}")
    return ok


def listed(pending_text, key):
    """Whether the pending list holds a row under this key."""
    for line in pending_text.splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and words[0] == key:
            return True
    return False


def verdict(test, key, failures, total, is_listed, failing):
    """Exit status and closing line of a test whose failures stand under a
    pending row: `failing` says what the failed cases do."""
    if total == 0:
        return 1, f"{test} FAILED: no case was run"
    if failures and is_listed:
        return 0, f"{test}: {failures} of {total} cases {failing}; listed miss under {key} in signoff/pending"
    if failures:
        return 1, f"{test} failed: {failures} of {total} cases {failing}"
    if is_listed:
        return 1, f"{test} FAILED: every case passes, so the row {key} must come off signoff/pending"
    return 0, f"{test} passed: {total} cases"


class Expect:
    """Self-test lines that compare a result with the one wanted; `passed`
    stays true only while every comparison holds."""

    def __init__(self):
        self.passed = True

    def __call__(self, name, result, wanted):
        if result != wanted:
            self.passed = False
        print(f"self-test {name}: {'ok' if result == wanted else 'WRONG'}")


def refuses(name, attempt):
    """Whether an attempt raises Failure, printed as a self-test line."""
    try:
        attempt()
    except Failure as error:
        print(f"self-test {name}: refused ({error})")
        return True
    print(f"self-test {name}: NOT refused")
    return False


def within(name, found, low, high):
    ok = low <= found <= high
    print(f"liberty_checks {name}: {found:.4g}, expected {low:g} to {high:g}: {'ok' if ok else 'FAILED'}")
    return ok


def checks(library, netlist, folder):
    head = header(netlist)
    results = []

    # Check that no output is rated past its tables' last load
    limits, constants = load_limits(library)
    wrong = [name for name, limit, last in limits if not rated_within(limit, last)]
    print(f"liberty_checks max_capacitance of {len(limits)} outputs within their tables' last load: {'ok' if not wrong else 'FAILED ' + ', '.join(wrong)}")
    print(f"liberty_checks {len(constants)} constant outputs without tables or limit: {', '.join(constants) or 'none'}")
    results.append(not wrong)

    # Internal energy of Y from D, both edges; the rise is large, the fall small
    rise = stated(library, CELL, "Y", "internal_power", "D", "rise_power", SLEW, LOAD)
    fall = stated(library, CELL, "Y", "internal_power", "D", "fall_power", SLEW, LOAD)
    results.append(near("energy Y rise from D (pJ)", energy_run(head, folder, True), rise, 0.10))
    results.append(near("energy Y fall from D (pJ)", energy_run(head, folder, False), fall, 0.10, 0.0001))

    # Leakage of the open cell with D high
    results.append(near("leakage !C&D (nW)", leakage_run(head, folder), leakage(library, CELL, "!C&D"), 0.05))

    # Setup at max_capacitance: the delay has grown by a tenth, or Y is
    # stored a tenth of VDD from its rail, whichever is reached first
    _, output = pin_group(library, CELL, "Y")
    rated = float(attribute(output, "max_capacitance"))
    for rising in (True, False):
        table = "rise_constraint" if rising else "fall_constraint"
        setup = stated(library, CELL, "D", "timing", "C", table, SLEW, SLEW, "setup_rising")
        near_delay, far_delay, stored = setup_run(head, folder, rising, setup * 1e-9, rated)
        pushed, distance = setup_criteria(near_delay, far_delay, stored, rising)
        edge = "rise" if rising else "fall"
        print(f"liberty_checks setup of D {edge} {setup * 1e3:.1f} ps at {rated * 1e3:g} fF: push-out {pushed:.4f}, "
              f"stored Y {stored:.3f} V, {distance:.4f} VDD from its rail")
        results.append(within(f"setup of D {edge}: the larger of push-out and stored distance", max(pushed, distance), 0.05, 0.15))

    # Hold: the held output moves by the stated share more than with data far away
    hold = stated(library, CELL, "D", "timing", "C", "rise_constraint", SLEW, SLEW, "hold_rising")
    moved, still = hold_run(head, folder, hold * 1e-9)
    results.append(within(f"hold of D rise {hold * 1e3:.1f} ps: extra movement of the held Y", moved - still, 0.05, 0.15))
    return all(results)


def clock_way_checks(library, netlist, folder):
    """X falling as the drive-2 XOR opens, taken from the slowest way of
    moving an input while the cell held, as the slow library states it."""
    head = header(netlist, XOR, SLOW_MODEL, SLOW_TEMP, SLOW_VDD)
    results = []
    for slew, load, related in ARC_POINTS:
        hold = hold_time(library, XOR, load)
        point = f"{slew * 1e3:.0f} ps and {load * 1e3:g} fF"
        print(f"liberty_checks {XOR} {related} to X fall at {SLOW}, {point}: each state stands {hold * 1e9:.3f} ns")
        ways = ways_run(head, folder, slew, load, hold)
        for name, delay, edge in ways:
            print(f"liberty_checks {XOR} {related} to X fall at {point} after {name}: delay {delay:.1f} ps, slew {edge:.1f} ps")
        name, delay, edge = slowest(ways)
        stated_delay = stated(library, XOR, "X", "timing", related, "cell_fall", slew, load) * 1e3
        stated_slew = stated(library, XOR, "X", "timing", related, "fall_transition", slew, load) * 1e3
        results += [
            near(f"{XOR} {related} to X fall delay at {SLOW}, {point}, slowest way ({name}) (ps)", delay, stated_delay, 0.05, 2.0),
            near(f"{XOR} {related} to X fall slew at {SLOW}, {point}, same way (ps)", edge, stated_slew, 0.05, 2.0),
        ]
    return all(results)


def self_test():
    """The comparisons and readers refuse what they must."""
    cases = [
        ("a value just inside its share passes", near("self", 1.099, 1.0, 0.10), True),
        ("a value just past its share fails", near("self", 1.101, 1.0, 0.10), False),
        ("a value just below its share fails", near("self", 0.899, 1.0, 0.10), False),
        ("an absolute allowance covers a small value", near("self", 0.0005, 0.0003, 0.10, 0.0003), True),
        ("a window's edges hold", within("self", 0.15, 0.05, 0.15), True),
        ("just past a window's edge fails", within("self", 0.1501, 0.05, 0.15), False),
    ]
    passed = all(result == wanted for _, result, wanted in cases)
    library = 'library ("x") { cell ("c") { pin ("Y") { timing () { related_pin : "D"; cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.5"); values ("1", "2"); } } } } }'
    refusals = [
        ("a point off the grid", lambda: stated(library, "c", "Y", "timing", "D", "cell_rise", 0.15, 0.5)),
        ("a missing pin", lambda: stated(library, "c", "X", "timing", "D", "cell_rise", 0.1, 0.5)),
        ("a missing cell", lambda: stated(library, "d", "Y", "timing", "D", "cell_rise", 0.1, 0.5)),
        ("an unclosed group", lambda: block('cell ("c") { pin ("Y") {', r'cell\s*\("c"\)\s*\{')),
        ("garbled values", lambda: numbers('values ("1, x");', "values")),
        ("a measure printed twice", lambda: measured("e = 1\ne = 2\n", "e")),
        ("a measure that failed", lambda: measured("e = failed\n", "e")),
        ("a missing measure", lambda: measured("f = 1\n", "e")),
    ]
    timing = 'timing () { related_pin : "D"; cell_rise ("t") { index_1 ("0.1"); index_2 ("0.5, 40"); values ("1, 2"); } }'
    outputs = [f'library ("x") {{ cell ("c") {{ pin ("Y") {{ direction : "output"; max_capacitance : {limit}; {timing} }} }} }}'
               for limit in (40, 40.0001)]
    outputs.append(outputs[0].replace("max_capacitance : 40;", "max_capacitance : 10;"))
    if [rated_within(limit, last) for _, limit, last in (load_limits(text)[0][0] for text in outputs)] != [True, False, True]:
        print("self-test max_capacitance: a limit past the last load NOT refused, or one below it refused")
        passed = False
    else:
        print("self-test max_capacitance: a limit past the last load refused, the last load and one below it taken")

    # Constant outputs go without tables; any other output without them fails
    rated = f'pin ("Y") {{ direction : "output"; max_capacitance : 40; {timing} }}'
    tie = f'library ("x") {{ cell ("t") {{ pin ("HI") {{ direction : "output"; function : "1"; }} {rated} }} }}'
    found, constants = load_limits(tie)
    if constants != ["t HI"] or len(found) != 1:
        print(f"self-test constant output: read as {found} and {constants}")
        passed = False
    else:
        print("self-test constant output: taken without tables")
    more = []
    for name, pin in [("an output of a function without tables", 'pin ("X") { direction : "output"; function : "A"; }'),
                      ("a constant output with a limit", 'pin ("X") { direction : "output"; function : "0"; max_capacitance : 1; }'),
                      ("an output without function or tables", 'pin ("X") { direction : "output"; }')]:
        more.append((name, lambda pin=pin: load_limits(f'library ("x") {{ cell ("t") {{ {pin} {rated} }} }}')))

    # Interpolation between grid points, and nothing past them
    grid = 'cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.08, 0.16"); values ("1, 3", "5, 11"); }'
    for point, wanted in [((0.1, 0.08), 1.0), ((0.2, 0.16), 11.0), ((0.15, 0.12), 5.0), ((0.1, 0.14), 2.5)]:
        value = interpolated(grid, *point)
        if not math.isclose(value, wanted):
            print(f"self-test interpolation at {point}: {value}, expected {wanted}")
            passed = False
    print("self-test interpolation: grid points and points between them")
    more += [
        ("a load just past the last", lambda: interpolated(grid, 0.15, 0.1601)),
        ("a load just under the first", lambda: interpolated(grid, 0.15, 0.0799)),
        ("a slew just past the last", lambda: interpolated(grid, 0.2001, 0.1)),
    ]

    # Estimate of gate capacitance: 1 um of nfet and 2 um of pfet on A
    netlist = "\n".join([
        ".subckt inv A VGND VNB VPB VPWR Y",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=1 l=0.15",
        "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        "X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=5 l=0.15",
        ".ends",
    ])
    nfet = EPSILON_OX / 4.148e-9 * 1e-6 * (0.15e-6 - 2 * 9.87908e-9) + 3 * 2.449068e-10 * 1e-6
    pfet = EPSILON_OX / 4.23e-9 * 2e-6 * (0.15e-6 + 2 * 3e-9) + 3 * 5.248925e-11 * 2e-6
    estimate, devices = gate_capacitance(netlist, "inv", "A")
    if devices != 2 or not math.isclose(estimate, nfet + pfet, rel_tol=1e-9):
        print(f"self-test gate capacitance: {devices} devices, {estimate:e} F against {nfet + pfet:e} F")
        passed = False
    else:
        print(f"self-test gate capacitance: {estimate * 1e15:.3f} fF from the two gates on A")
    wired = netlist.replace(".ends", "C0 A VGND 1e-16\nC1 Y A 2e-16\nC2 VPB VGND 5e-16\n.ends")
    wiring, capacitors = wiring_capacitance(wired, "inv", "A", {"Y"})
    if capacitors != 2 or not math.isclose(wiring, 5e-16, rel_tol=1e-9):
        print(f"self-test wiring capacitance: {capacitors} capacitors, {wiring:e} F against 5e-16 F")
        passed = False
    else:
        print(f"self-test wiring capacitance: {wiring * 1e15:.3f} fF, the capacitor to Y counted twice")
    more += [
        ("a capacitor without a value", lambda: wiring_capacitance(wired.replace("C0 A VGND 1e-16", "C0 A VGND"), "inv", "A", {"Y"})),
        ("a garbled capacitor value", lambda: wiring_capacitance(wired.replace("1e-16", "1e-16f"), "inv", "A", {"Y"})),
        ("a pin that no gate takes", lambda: gate_capacitance(netlist, "inv", "C")),
        ("a cell that is not in the netlist", lambda: gate_capacitance(netlist, "buf", "A")),
        ("a device of another model", lambda: gate_capacitance(netlist.replace("pfet_01v8 w=2", "pfet_01v8_hvt w=2"), "inv", "A")),
        ("a device without a width", lambda: gate_capacitance(netlist.replace("w=1 ", ""), "inv", "A")),
        ("a garbled width", lambda: gate_capacitance(netlist.replace("w=1 ", "w=1u0 "), "inv", "A")),
    ]
    for name, attempt in refusals + more:
        try:
            attempt()
            print(f"self-test {name}: NOT refused")
            passed = False
        except Failure as error:
            print(f"self-test {name}: refused ({error})")

    ways = [("first", 190.0, 550.0), ("second", 191.0, 500.0)]
    picked = [slowest(order)[0] for order in (ways, ways[::-1])]
    if picked != ["second", "second"]:
        print(f"self-test slowest way: picked {picked}")
        passed = False
    else:
        print("self-test slowest way: the longer delay picked in both orders")
    try:
        slowest([])
        print("self-test no way: NOT refused")
        passed = False
    except Failure as error:
        print(f"self-test no way: refused ({error})")
    # Hold time: the slower data arc sets it in either order, and 2 ns at least
    def arc(pin, delay):
        tables = "".join(f'{name} ("t") {{ index_1 ("0.02, 0.05"); index_2 ("0.001, 0.01"); values ("{delay}, {delay}", "9, 9"); }} '
                         for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
        return f'timing () {{ related_pin : "{pin}"; timing_type : "combinational"; {tables}}}'
    clock_arc = 'timing () { related_pin : "C"; timing_type : "falling_edge"; cell_rise ("t") { index_1 ("0.02"); index_2 ("0.001"); values ("99"); } }'
    for first, second in ((0.5, 0.3), (0.3, 0.5)):
        cell = f'library ("x") {{ cell ("c") {{ pin ("X") {{ {arc("A", first)} {arc("B", second)} {clock_arc} }} }} }}'
        if not math.isclose(hold_time(cell, "c", 0.005), 4.5e-9):
            print(f"self-test hold time of arcs {first} and {second}: {hold_time(cell, 'c', 0.005)}")
            passed = False
    fast = f'library ("x") {{ cell ("c") {{ pin ("X") {{ {arc("A", 0.1)} }} }} }}'
    if hold_time(fast, "c", 0.005) != 2e-9:
        print("self-test hold time of a fast arc: not 2 ns")
        passed = False
    print("self-test hold time: the slower arc in either order, the clock arc left out, 2 ns at least")
    passed = refuses("a cell without a data arc", lambda: hold_time(f'library ("x") {{ cell ("c") {{ pin ("X") {{ {clock_arc} }} }} }}', "c", 0.005)) and passed

    # Setup criteria: Y stores 0 after D rises and VDD after D falls
    for near_delay, stored, rising, wanted in [(110.0, 0.0, True, (0.1, 0.0)), (100.0, 1.62, False, (0.0, 0.1)),
                                               (100.0, 0.18, True, (0.0, 0.1))]:
        found = setup_criteria(near_delay, 100.0, stored, rising)
        if not all(math.isclose(a, b, abs_tol=1e-12) for a, b in zip(found, wanted)):
            print(f"self-test setup criteria of {near_delay} and {stored} V: {found}, expected {wanted}")
            passed = False
    print("self-test setup criteria: push-out and stored distance of both edges")
    passed = refuses("a far run without delay", lambda: setup_criteria(100.0, 0.0, 0.0, True)) and passed
    if stated(library, "c", "Y", "timing", "D", "cell_rise", 0.2, 0.5) != 2.0:
        print("self-test a grid point: wrong entry")
        passed = False
    return passed


def main():
    parser = argparse.ArgumentParser(description="Simulate energy, leakage, setup, hold, one clock arc and the clock inverter again, apart from gecas liberty")
    parser.add_argument("--build", default="build", help="folder of lib/ (default: build)")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--self-test", action="store_true", help="show that the comparisons refuse what they must")
    args = parser.parse_args()
    if args.self_test:
        passed = self_test()
        print("self-test passed" if passed else "self-test failed")
        return 0 if passed else 1
    try:
        library = (ROOT / args.build / "lib" / f"gecas16__{CORNER}.lib").read_text()
        netlist = (ROOT / args.extracted / f"{CELL}.spice").resolve()
        folder = ROOT / args.build / "liberty_checks"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        passed = checks(library, netlist, folder)
        passed = static_checks(library, (ROOT / args.extracted).resolve(), folder) and passed
        slow = (ROOT / args.build / "lib" / f"gecas16__{SLOW}.lib").read_text()
        xor = (ROOT / args.extracted / f"{XOR}.spice").resolve()
        passed = clock_way_checks(slow, xor, folder) and passed
    except (Failure, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"liberty_checks FAILED: {error}")
        return 1
    print("liberty_checks passed" if passed else "liberty_checks failed")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

# Stored level of the clocked cells with the data at the Liberty setup

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty_checks as lc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PENDING_KEY = "library:liberty:setup_load"

# Corners that carry Liberty: process section, temperature, supply
CORNERS = {
    "tt_027C_1v80": ("tt", 27, 1.8),
    "ss_125C_1v60": ("ss", 125, 1.6),
}
CELLS = [f"gecas16__{name}" for name in
         ("c2lat_1", "c2lat_2", "c2nand2_1", "c2nand2_2", "c2nor2_1", "c2nor2_2", "c2xor2_1", "c2xor2_2")]

# Every edge is a straight ramp of 150 ps from 20 to 80 %, and the stored
# output is read 1 ns after the closing edge's midpoint
SLEW = 0.15
READ_AFTER = 1e-9
# Noise margin of a held output, as a share of VDD
MARGIN = 0.10
# Least load of the tables and the rated load per unit of drive, in pF
LEAST_LOAD = 0.0005
RATED_LOAD = 0.005
# Two-latch chain: wire on the net between the cells, load on the second
CHAIN_WIRE = 0.003
CHAIN_PERIOD = 5e-9


# Cells and their cases

def kind_of(cell):
    for kind in ("c2lat", "c2nand2", "c2nor2", "c2xor2"):
        if cell.startswith(f"gecas16__{kind}_"):
            return kind
    raise lc.Failure(f"{cell} is not a clocked cell")


def drive_of(cell):
    match = re.search(r"_(\d+)$", cell)
    if not match:
        raise lc.Failure(f"{cell} has no drive")
    return int(match.group(1))


def outputs_for(kind, data, side):
    """Right levels of the outputs for a data level and a side state."""
    if kind == "c2lat":
        return {"y": not data}
    if kind == "c2nand2":
        return {"y": not (data and side)}
    if kind == "c2nor2":
        return {"y": not (data or side)}
    return {"x": data != side, "x_n": data == side}


def side_states(kind):
    """Levels of the second input that let the first one decide the output."""
    return {"c2lat": [None], "c2nand2": [True], "c2nor2": [False], "c2xor2": [False, True]}[kind]


def setup_of(library, cell, pin, rising):
    """The setup of a data edge to C rising at 150 ps edges, in seconds."""
    table = "rise_constraint" if rising else "fall_constraint"
    value = lc.stated(library, cell, pin, "timing", "C", table, SLEW, SLEW, "setup_rising")
    if not math.isfinite(value) or value <= -1.0 or value > 50.0:
        raise lc.Failure(f"{cell} {pin}: setup of {value} ns")
    return value * 1e-9


def output_limit(library, cell, pin):
    _, text = lc.pin_group(library, cell, pin)
    return float(lc.attribute(text, "max_capacitance"))


def loads_of(library, cell, output):
    """The least load, the rated load and max_capacitance, in pF, each once."""
    found = []
    for name, load in (("least", LEAST_LOAD), ("rated", RATED_LOAD * drive_of(cell)),
                       ("max_capacitance", output_limit(library, cell, output))):
        same = next((k for k, (_, old) in enumerate(found) if math.isclose(old, load, rel_tol=1e-6)), None)
        if same is None:
            found.append((name, load))
        else:
            found[same] = (f"{found[same][0]} and {name}", load)
    return found


def cases_of(library, cell):
    """Every case of a cell: (data rising, side state, load name, load in pF, setup in s)."""
    kind = kind_of(cell)
    pin = "D" if kind == "c2lat" else "A"
    output = "X" if kind == "c2xor2" else "Y"
    found = []
    for rising in (True, False):
        setup = setup_of(library, cell, pin, rising)
        for side in side_states(kind):
            for name, load in loads_of(library, cell, output):
                found.append((rising, side, name, load, setup))
    return found


# Decks

def head_and_ports(netlist, cell, corner):
    """The deck's head without the instance, and the cell's ports."""
    process, temp, vdd = CORNERS[corner]
    lines = lc.header(netlist, cell, process, temp, vdd).split("\n")
    return lines[:-1], lines[-1].split()[1:-1]


def step(name, node, start_high, at, vdd):
    """A source that holds a level, then ramps to the other one centred on at."""
    half = lc.ramp(SLEW) * 1e-9 / 2
    low, high = (vdd, 0.0) if start_high else (0.0, vdd)
    return f"v{name} {node} 0 pwl(0 {low} {at - half:.6e} {low} {at + half:.6e} {high})"


def level(name, node, high, vdd):
    return f"v{name} {node} 0 {vdd if high else 0}"


def cell_deck(netlist, cell, corner, cases):
    """One deck with an instance per case, all closed by one C edge: the
    deck's text, the closing time and, per case, its measures as
    (measure, output, right level)."""
    kind = kind_of(cell)
    vdd = CORNERS[corner][2]
    lines, ports = head_and_ports(netlist, cell, corner)
    pin = "d" if kind == "c2lat" else "a"
    edge = lc.ramp(SLEW) * 1e-9
    close = 1e-9 + edge + max(max(setup for *_, setup in cases), 0.0)
    lines += [step("c", "c", False, close, vdd), step("cb", "cb", True, close, vdd)]
    measures = []
    for k, (rising, side, _, load, setup) in enumerate(cases):
        nets = {port: port if port in ("c", "cb", "vpwr", "vgnd", "vpb", "vnb") else f"{port}{k}" for port in ports}
        lines.append(f"xcase{k} {' '.join(nets[port] for port in ports)} {cell}")
        lines.append(step(f"{pin}{k}", nets[pin], not rising, close - setup, vdd))
        if kind == "c2xor2":
            lines.append(step(f"{pin}_n{k}", nets[f"{pin}_n"], rising, close - setup, vdd))
            lines += [level(f"b{k}", nets["b"], side, vdd), level(f"b_n{k}", nets["b_n"], not side, vdd)]
        elif kind != "c2lat":
            lines.append(level(f"b{k}", nets["b"], side, vdd))
        right = outputs_for(kind, rising, side)
        for output, high in right.items():
            lines.append(f"cload_{output}{k} {nets[output]} 0 {load * 1e-12:.6e}")
            lines.append(f".meas tran stored_{output}{k} find v({nets[output]}) at={close + READ_AFTER:.6e}")
            measures.append((k, f"stored_{output}{k}", output.upper(), high))
    lines.append(f".tran 1p {close + READ_AFTER + 0.1e-9:.6e}")
    return "\n".join(lines), measures


def chain_deck(netlist, corner, setup):
    """A c2lat_1 whose D falls at its setup before CK rises, driving a
    second c2lat_1 of the other phase over a wire. The first closes at the
    rise of CK and the second half a period later."""
    cell = "gecas16__c2lat_1"
    vdd = CORNERS[corner][2]
    lines, ports = head_and_ports(netlist, cell, corner)
    edge = lc.ramp(SLEW) * 1e-9
    close = 1e-9 + edge + max(setup, 0.0)
    second = close + CHAIN_PERIOD / 2
    half = edge / 2
    first_nets = {"d": "d", "c": "ck", "cb": "ck_n", "y": "y1"}
    second_nets = {"d": "y1", "c": "ck_n", "cb": "ck", "y": "y2"}
    lines += [
        f"xfirst {' '.join(first_nets.get(port, port) for port in ports)} {cell}",
        f"xsecond {' '.join(second_nets.get(port, port) for port in ports)} {cell}",
        f"vck ck 0 pwl(0 0 {close - half:.6e} 0 {close + half:.6e} {vdd} {second - half:.6e} {vdd} {second + half:.6e} 0)",
        f"vck_n ck_n 0 pwl(0 {vdd} {close - half:.6e} {vdd} {close + half:.6e} 0 {second - half:.6e} 0 {second + half:.6e} {vdd})",
        step("d", "d", True, close - setup, vdd),
        f"cwire y1 0 {CHAIN_WIRE * 1e-12:.6e}",
        f"cload y2 0 {RATED_LOAD * 1e-12:.6e}",
        f".meas tran stored_first find v(y1) at={close + READ_AFTER:.6e}",
        f".meas tran stored_second find v(y2) at={second + READ_AFTER:.6e}",
        f".tran 1p {second + READ_AFTER + 0.1e-9:.6e}",
    ]
    return "\n".join(lines), [("first", "stored_first", "Y", True), ("second", "stored_second", "Y", False)]


# Judging

def distance(volts, high, vdd):
    """How far a stored level lies from its right rail, as a share of VDD."""
    if not math.isfinite(volts):
        raise lc.Failure(f"a stored level of {volts}")
    return abs(volts - (vdd if high else 0.0)) / vdd


def stored_ok(share):
    return share <= MARGIN


def listed(pending_text):
    return lc.listed(pending_text, PENDING_KEY)


def verdict(failures, total, is_listed):
    return lc.verdict("setup_load", PENDING_KEY, failures, total, is_listed, "store a wrong level")


def run_one(job):
    deck, folder, name = job
    return lc.run(deck, folder, name)


def main_checks(lib_dir, extracted, folder, jobs):
    decks = []
    for corner in CORNERS:
        library = (lib_dir / f"gecas16__{corner}.lib").read_text()
        for cell in CELLS:
            cases = cases_of(library, cell)
            deck, measures = cell_deck((extracted / f"{cell}.spice").resolve(), cell, corner, cases)
            labels = {}
            for k, (rising, side, load_name, load, setup) in enumerate(cases):
                side_text = "" if side is None else f", B={int(side)}"
                labels[k] = (f"{cell} {corner} {'D' if kind_of(cell) == 'c2lat' else 'A'} "
                             f"{'rise' if rising else 'fall'}{side_text} at {load * 1e3:g} fF ({load_name}), setup {setup * 1e12:.1f} ps")
            decks.append((corner, f"{cell}_{corner}", deck, measures, labels))
        setup = setup_of(library, "gecas16__c2lat_1", "D", False)
        deck, measures = chain_deck((extracted / "gecas16__c2lat_1.spice").resolve(), corner, setup)
        labels = {"first": f"chain at {corner}, D falling {setup * 1e12:.1f} ps before CK rises: first latch",
                  "second": f"chain at {corner}: second latch, half a period later"}
        decks.append((corner, f"chain_{corner}", deck, measures, labels))
    print(f"setup_load: {len(decks)} decks on {jobs} workers")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = list(pool.map(run_one, [(deck, folder, name) for _, name, deck, _, _ in decks]))
    failures = total = 0
    for (corner, name, _, measures, labels), log in zip(decks, logs):
        vdd = CORNERS[corner][2]
        for key, measure, output, high in measures:
            volts = lc.measured(log, measure)
            share = distance(volts, high, vdd)
            ok = stored_ok(share)
            total += 1
            failures += not ok
            print(f"setup_load {labels[key]}: {output} stored at {volts:.3f} V, {share:.3f} VDD from {'VDD' if high else 'ground'}: "
                  f"{'ok' if ok else 'FAILED'}")
    return failures, total


def self_test():
    expect = lc.Expect()

    expect("a level just inside the margin of VDD passes", stored_ok(distance(1.8 - 0.1799, True, 1.8)), True)
    expect("a level just past the margin of VDD fails", stored_ok(distance(1.8 - 0.1801, True, 1.8)), False)
    expect("a level just past the margin of ground fails", stored_ok(distance(0.1601, False, 1.6)), False)
    expect("a level just inside the margin of ground passes", stored_ok(distance(0.1599, False, 1.6)), True)
    expect("a level past the rail counts its distance", stored_ok(distance(-0.2, False, 1.8)), False)
    expect("the XOR's outputs", outputs_for("c2xor2", True, False), {"x": True, "x_n": False})
    expect("the NOR's output", outputs_for("c2nor2", False, False), {"y": True})
    expect("a listed row", listed(f"# {PENDING_KEY} x\n{PENDING_KEY}   reason\n"), True)
    expect("a row in a comment is not listed", listed(f"# {PENDING_KEY} x\n"), False)
    expect("a longer key is not the row", listed(f"{PENDING_KEY}_more reason\n"), False)
    expect("failures under the row pass", verdict(3, 10, True)[0], 0)
    expect("failures without the row fail", verdict(3, 10, False)[0], 1)
    expect("a row with nothing failing fails", verdict(0, 10, True)[0], 1)
    expect("no case run fails", verdict(0, 0, False)[0], 1)
    expect("every case passing passes", verdict(0, 10, False)[0], 0)

    # Loads: the rated load and max_capacitance coincide or not
    timing = 'timing () { related_pin : "C"; cell_rise ("t") { index_1 ("0.1"); index_2 ("0.5, 40"); values ("1, 2"); } }'
    for limit, wanted in ((0.005, 2), (0.01, 3)):
        library = f'library ("x") {{ cell ("gecas16__c2lat_1") {{ pin ("Y") {{ direction : "output"; max_capacitance : {limit}; {timing} }} }} }}'
        expect(f"loads with max_capacitance {limit * 1e3:g} fF", len(loads_of(library, "gecas16__c2lat_1", "Y")), wanted)

    refusals = [
        ("a cell of another family", lambda: kind_of("gecas16__inv_1")),
        ("a cell without a drive", lambda: drive_of("gecas16__c2lat")),
        ("a level that is not a number", lambda: distance(float("nan"), True, 1.8)),
        ("an output without max_capacitance", lambda: loads_of('library ("x") { cell ("gecas16__c2lat_1") { pin ("Y") { direction : "output"; } } }', "gecas16__c2lat_1", "Y")),
        ("a missing setup", lambda: setup_of('library ("x") { cell ("gecas16__c2lat_1") { pin ("D") { } } }', "gecas16__c2lat_1", "D", True)),
        ("a measure that failed", lambda: lc.measured("stored_y0 = failed\n", "stored_y0")),
    ]
    passed = expect.passed
    for name, attempt in refusals:
        passed = lc.refuses(name, attempt) and passed
    return passed


def main():
    parser = argparse.ArgumentParser(description="Put each clocked cell's data edge at its Liberty setup and read the stored output 1 ns after C closes")
    parser.add_argument("--lib", default="build/lib", help="folder of the two libraries (default: build/lib)")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--pending", default="signoff/pending", help="the open items")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--self-test", action="store_true", help="show that the judging refuses what it must")
    args = parser.parse_args()
    if args.self_test:
        passed = self_test()
        print("self-test passed" if passed else "self-test failed")
        return 0 if passed else 1
    try:
        is_listed = listed((ROOT / args.pending).read_text())
        folder = ROOT / "build" / "setup_load"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        failures, total = main_checks((ROOT / args.lib).resolve(), (ROOT / args.extracted).resolve(), folder, max(args.jobs, 1))
    except (lc.Failure, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"setup_load FAILED: {error}")
        return 1
    status, line = verdict(failures, total, is_listed)
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())

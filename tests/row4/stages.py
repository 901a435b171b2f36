#!/usr/bin/env python3
# Row4 stage and clock-phase check

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

# Cell families: kind, data inputs, clock inputs, outputs
FAMILIES = {
    "c2lat": ("clocked", ["D"], ["C", "CB"], ["Y"]),
    "c2nand2": ("clocked", ["A", "B"], ["C", "CB"], ["Y"]),
    "c2nor2": ("clocked", ["A", "B"], ["C", "CB"], ["Y"]),
    "c2xor2": ("clocked", ["A", "A_N", "B", "B_N"], ["C", "CB"], ["X", "X_N"]),
    "inv": ("static", ["A"], [], ["Y"]),
    "buf": ("static", ["A"], [], ["X"]),
    "clkinv": ("clock", ["A"], [], ["Y"]),
    "tie": ("tie", [], [], ["HI", "LO"]),
}
DRIVES = {
    "c2lat": {1, 2}, "c2nand2": {1, 2}, "c2nor2": {1, 2}, "c2xor2": {1, 2},
    "inv": {1, 4}, "buf": {8}, "clkinv": {16}, "tie": {1},
}
CLOCK_PORTS = ("CK", "CK_N")

IDENT = r"[A-Za-z_][A-Za-z0-9_$]*"
NET = rf"{IDENT}(?:\[\d+\])?"


class NetlistError(Exception):
    pass


class Instance:
    def __init__(self, cell, name, family, pins, line):
        self.cell = cell
        self.name = name
        self.family = family
        self.pins = pins
        self.line = line

    @property
    def kind(self):
        return FAMILIES[self.family][0]


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def statements(text):
    """Yield (line, statement) for every ';'-terminated statement and endmodule."""
    line = 1
    start_line = None
    buffer = []
    for char in text:
        if char == "\n":
            line += 1
        if start_line is None and not char.isspace():
            start_line = line
        if char == ";":
            yield start_line, "".join(buffer).strip()
            buffer = []
            start_line = None
            continue
        buffer.append(char)
        if "".join(buffer).strip() == "endmodule":
            yield start_line, "endmodule"
            buffer = []
            start_line = None
    rest = "".join(buffer).strip()
    if rest:
        yield start_line, rest


def parse(text, source):
    """Read a structural netlist into ports, nets and instances."""
    ports = {}
    nets = set()
    instances = []
    module = None
    header = []
    header_line = None
    ended = False

    def fail(line, message):
        raise NetlistError(f"{source}:{line}: {message}")

    def expand(line, rng, names):
        bits = []
        for name in names:
            if not re.fullmatch(IDENT, name):
                fail(line, f"cannot read the name '{name}'")
            if rng:
                low, high = sorted(int(bound) for bound in rng)
                bits += [f"{name}[{i}]" for i in range(low, high + 1)]
            else:
                bits.append(name)
        return bits

    for line, statement in statements(strip_comments(text)):
        flat = " ".join(statement.split())
        if ended:
            fail(line, f"text after endmodule: '{flat[:40]}'")
        if flat == "endmodule":
            ended = True
            continue
        head = re.match(rf"module\s+({IDENT})\s*\((.*)\)$", flat)
        if head:
            if module is not None:
                fail(line, "a second module; the netlist must hold module row4 alone")
            module = head.group(1)
            header = [name.strip() for name in head.group(2).split(",") if name.strip()]
            header_line = line
            continue
        if module is None:
            fail(line, f"cannot read '{flat[:40]}' before the module header")
        declaration = re.match(r"(input|output|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)$", flat)
        if declaration:
            kind, high, low, names = declaration.groups()
            rng = (high, low) if high is not None else None
            for bit in expand(line, rng, [n.strip() for n in names.split(",")]):
                if bit in nets:
                    fail(line, f"'{bit}' is declared twice")
                nets.add(bit)
                if kind != "wire":
                    ports[bit] = kind
            continue
        instance = re.match(rf"({IDENT})\s+({IDENT})\s*\((.*)\)$", flat)
        if not instance:
            fail(line, f"cannot read '{flat[:60]}'")
        cell, name, body = instance.groups()
        match = re.fullmatch(r"gecas16__([a-z0-9]+?)_(\d+)", cell)
        if not match or match.group(1) not in FAMILIES \
                or int(match.group(2)) not in DRIVES[match.group(1)]:
            fail(line, f"unknown cell {cell} in instance {name}")
        family = match.group(1)
        pins = {}
        body = body.strip()
        connections = [c.strip() for c in body.split(",")] if body else []
        for connection in connections:
            pin = re.fullmatch(rf"\.({IDENT})\s*\(\s*({NET})?\s*\)", connection)
            if not pin:
                fail(line, f"cannot read the connection '{connection}' of {name}")
            if pin.group(1) in pins:
                fail(line, f"pin {pin.group(1)} of {name} is connected twice")
            pins[pin.group(1)] = pin.group(2)
        _, inputs, clocks, outputs = FAMILIES[family]
        for pin, net in pins.items():
            if pin not in inputs + clocks + outputs:
                fail(line, f"{cell} has no pin {pin} (instance {name})")
            if net is not None and net not in nets:
                fail(line, f"net {net} on {name}.{pin} is not declared")
        for pin in inputs + clocks:
            if pins.get(pin) is None:
                fail(line, f"input {pin} of {name} is not connected")
        if any(other.name == name for other in instances):
            fail(line, f"instance name {name} is used twice")
        instances.append(Instance(cell, name, family, pins, line))

    if module != "row4":
        raise NetlistError(f"{source}: no module row4")
    if not ended:
        raise NetlistError(f"{source}: module row4 has no endmodule")
    declared = sorted({re.sub(r"\[\d+\]$", "", net) for net in ports})
    if sorted(header) != declared:
        fail(header_line, f"the header lists {', '.join(sorted(header))} "
                          f"but the ports declared are {', '.join(declared)}")
    return ports, nets, instances


def check(text, source):
    """Return the stage report of a netlist, or raise NetlistError."""
    ports, nets, instances = parse(text, source)

    def fail(instance, message):
        raise NetlistError(f"{source}:{instance.line}: {message}")

    # Find every net's driver
    driver = {net: ("port", None) for net, kind in ports.items() if kind == "input"}
    for instance in instances:
        for pin in FAMILIES[instance.family][3]:
            net = instance.pins.get(pin)
            if net is None:
                continue
            if net in driver:
                kind, other = driver[net]
                by = "input port" if kind == "port" else f"{other.name}.{kind}"
                fail(instance, f"net {net} is driven by {instance.name}.{pin} and by {by}")
            if ports.get(net) == "input":
                fail(instance, f"input port {net} is driven by {instance.name}.{pin}")
            driver[net] = (pin, instance)
    for instance in instances:
        _, inputs, clocks, _ = FAMILIES[instance.family]
        for pin in inputs + clocks:
            if instance.pins[pin] not in driver:
                fail(instance, f"net {instance.pins[pin]} on {instance.name}.{pin} has no driver")
    for net, kind in sorted(ports.items()):
        if kind == "output" and net not in driver:
            raise NetlistError(f"{source}: output {net} has no driver")

    # Find the two clock nets
    for port in CLOCK_PORTS:
        if ports.get(port) != "input":
            raise NetlistError(f"{source}: no input port {port}")
    clock_net = {}
    for instance in instances:
        if instance.kind == "clock":
            source_port = instance.pins["A"]
            if source_port not in CLOCK_PORTS:
                fail(instance, f"clock driver {instance.name} takes {source_port}, not CK or CK_N")
            if source_port in clock_net:
                fail(instance, f"a second clock driver on {source_port} ({instance.name})")
            clock_net[source_port] = instance.pins.get("Y")
    for port in CLOCK_PORTS:
        if clock_net.get(port) is None:
            raise NetlistError(f"{source}: no gecas16__clkinv_16 driven from {port}")
    # The CK_N driver's output follows CK, so a cell with C on it evaluates while CK is low
    odd_c, odd_cb = clock_net["CK_N"], clock_net["CK"]
    for instance in instances:
        _, inputs, clocks, _ = FAMILIES[instance.family]
        for pin in inputs if instance.kind != "clock" else []:
            if instance.pins[pin] in (odd_c, odd_cb) + CLOCK_PORTS:
                fail(instance, f"clock net {instance.pins[pin]} reaches data pin {instance.name}.{pin}")
        if instance.kind == "clocked":
            pair = (instance.pins["C"], instance.pins["CB"])
            if pair not in ((odd_c, odd_cb), (odd_cb, odd_c)):
                fail(instance, f"C and CB of {instance.name} are on {pair[0]} and {pair[1]}, "
                               f"not on {odd_c} and {odd_cb} in either order")

    # Propagate stages from the data inputs
    stage = {net: 0 for net, kind in ports.items() if kind == "input" and net not in CLOCK_PORTS}
    for instance in instances:
        if instance.family == "tie":
            for pin in ("HI", "LO"):
                if instance.pins.get(pin) is not None:
                    stage[instance.pins[pin]] = "constant"
    pending = [i for i in instances if i.kind in ("clocked", "static")]
    cell_stage = {}
    while pending:
        progress = []
        for instance in pending:
            _, inputs, _, outputs = FAMILIES[instance.family]
            nets_in = [instance.pins[pin] for pin in inputs]
            if any(net not in stage for net in nets_in):
                continue
            seen = {}
            for pin, net in zip(inputs, nets_in):
                if stage[net] != "constant":
                    seen.setdefault(stage[net], f"{pin}={net}")
            if len(seen) > 1:
                found = ", ".join(f"{where} at stage {k}" for k, where in sorted(seen.items()))
                fail(instance, f"{instance.name} mixes stages: {found}")
            if not seen:
                fail(instance, f"{instance.name} reads constants only")
            (level,) = seen
            if instance.kind == "clocked":
                level += 1
                phase = (odd_c, odd_cb) if level % 2 else (odd_cb, odd_c)
                if (instance.pins["C"], instance.pins["CB"]) != phase:
                    fail(instance, f"{instance.name} is at stage {level} but takes C on "
                                   f"{instance.pins['C']}; stage {level} takes C on {phase[0]}")
                cell_stage[instance.name] = level
            for pin in outputs:
                if instance.pins.get(pin) is not None:
                    stage[instance.pins[pin]] = level
            progress.append(instance)
        if not progress:
            names = ", ".join(i.name for i in pending[:3])
            raise NetlistError(f"{source}: no stage can be given to {names} (a loop or an unknown input)")
        pending = [i for i in pending if i not in progress]

    outputs = {}
    for net, kind in ports.items():
        if kind == "output":
            if stage.get(net) in (None, "constant"):
                raise NetlistError(f"{source}: output {net} has no stage")
            outputs[net] = stage[net]

    clock_pins = {net: Counter() for net in (odd_c, odd_cb)}
    for instance in instances:
        if instance.kind == "clocked":
            for pin in ("C", "CB"):
                clock_pins[instance.pins[pin]][(instance.cell, pin)] += 1
    return {
        "outputs": outputs,
        "cells": Counter(i.cell for i in instances),
        "stages": Counter(cell_stage.values()),
        "clock_nets": (odd_c, odd_cb),
        "clock_pins": clock_pins,
    }


def liberty_capacitance(path):
    """Pin capacitance of every cell in a Liberty file, keyed by (cell, pin)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})")
    capacitance = {}
    cells = list(re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", text))
    for index, cell in enumerate(cells):
        end = cells[index + 1].start() if index + 1 < len(cells) else len(text)
        body = text[cell.end(): end]
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            block = body[pin.end(): pin.end() + 400]
            value = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", block, re.M)
            if value:
                capacitance[(cell.group(1), pin.group(1))] = float(value.group(1))
    if not capacitance:
        raise NetlistError(f"{path}: no pin capacitance found")
    return capacitance


def report(result, capacitance=None, source=""):
    print(f"stages: outputs of {source}")
    for net, level in sorted(result["outputs"].items(), key=lambda item: (item[1], item[0])):
        phase = "CK low" if level % 2 == 0 else "CK high"
        print(f"  {net:<10} stage {level}, held while {phase}")
    print("stages: clocked cells per stage")
    for level, count in sorted(result["stages"].items()):
        print(f"  stage {level}: {count}")
    print("stages: cells by type")
    for cell, count in sorted(result["cells"].items()):
        print(f"  {cell:<20} {count}")
    print(f"  {'total':<20} {sum(result['cells'].values())}")
    print("stages: clock pins")
    for net in result["clock_nets"]:
        pins = result["clock_pins"][net]
        by_pin = Counter()
        for (_, pin), count in pins.items():
            by_pin[pin] += count
        line = f"  {net:<8} {sum(pins.values())} pins ({by_pin['C']} C, {by_pin['CB']} CB)"
        if capacitance is not None:
            missing = [key for key in pins if key not in capacitance]
            if missing:
                raise NetlistError(f"no capacitance of {missing[0][0]} pin {missing[0][1]} in the Liberty file")
            load = sum(capacitance[key] * count for key, count in pins.items())
            line += f", {load * 1000:.1f} fF of pin capacitance"
        print(line)


def self_test(case):
    """Check the small netlist and its broken variants; every variant must fail."""
    text = Path(case).read_text()
    mutations = [
        ("CB on the C net", [(".C(clk_c), .CB(clk_cb), .Y(n1)", ".C(clk_c), .CB(clk_c), .Y(n1)")],
         "C and CB of s1_nand"),
        ("stage 2 wired as stage 1", [(".C(clk_cb), .CB(clk_c), .Y(q)", ".C(clk_c), .CB(clk_cb), .Y(q)")],
         "s2_nor is at stage 2"),
        ("stage 1 wired as stage 2", [(".C(clk_c), .CB(clk_cb), .Y(n1)", ".C(clk_cb), .CB(clk_c), .Y(n1)")],
         "s1_nand is at stage 1"),
        ("A at stage 1, B at stage 0", [(".B(xn)", ".B(b)")], "s2_nor mixes stages: B=b at stage 0, A=n1 at stage 1"),
        ("A at stage 0, B at stage 1", [(".A(n1)", ".A(b)")], "s2_nor mixes stages: A=b at stage 0, B=xn at stage 1"),
        ("net not declared", [(".B(xn)", ".B(xm)")], "net xm on s2_nor.B is not declared"),
        ("net without driver", [("wire clk_c,", "wire spare, clk_c,"), (".B(xn)", ".B(spare)")],
         "net spare on s2_nor.B has no driver"),
        ("two drivers", [(".Y(m)", ".Y(n1)")], "net n1 is driven by"),
        ("unknown cell", [("gecas16__c2nand2_1 s1_nand", "gecas16__c2nand3_1 s1_nand")],
         "unknown cell gecas16__c2nand3_1"),
        ("unknown pin", [(".D(a[1])", ".E(a[1])")], "gecas16__c2lat_1 has no pin E"),
        ("behavioural statement", [("endmodule", "assign r = q;\nendmodule")], "cannot read 'assign r = q'"),
        ("clock driver from a data port", [(".A(CK_N)", ".A(b)")], "takes b, not CK or CK_N"),
        ("clock net on a data pin", [(".B(hi)", ".B(clk_c)")], "clock net clk_c reaches data pin s2_nand.B"),
        ("loop", [(".D(a[1])", ".D(m)")], "no stage can be given"),
        ("constant-only cell", [(".D(a[1])", ".D(lo)")], "s1_lat reads constants only"),
    ]
    failures = 0
    try:
        check(text, case)
        print(f"self-test: {case} passes")
    except NetlistError as error:
        print(f"self-test FAILED: {case} should pass but gave: {error}")
        failures += 1
    for title, replacements, expected in mutations:
        variant = text
        for old, new in replacements:
            if variant.count(old) != 1:
                print(f"self-test FAILED: {title}: '{old}' is not found exactly once in {case}")
                failures += 1
                break
            variant = variant.replace(old, new)
        else:
            try:
                check(variant, f"{case} ({title})")
                print(f"self-test FAILED: {title}: no error")
                failures += 1
            except NetlistError as error:
                if expected in str(error):
                    print(f"self-test: {title}: refused as expected")
                else:
                    print(f"self-test FAILED: {title}: wrong error: {error}")
                    failures += 1
    try:
        run(str(Path(case).with_name("row4_missing.v")))
        print("self-test FAILED: missing file: no error")
        failures += 1
    except NetlistError as error:
        if "cannot read" in str(error):
            print("self-test: missing file: refused as expected")
        else:
            print(f"self-test FAILED: missing file: wrong error: {error}")
            failures += 1
    print(f"self-test: {len(mutations) + 2 - failures} passed, {failures} failed")
    return failures == 0


def run(path, liberty=None):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})")
    result = check(text, path)
    report(result, liberty_capacitance(liberty) if liberty else None, path)


def main():
    parser = argparse.ArgumentParser(description="Stage and clock-phase check of the row4 netlist")
    parser.add_argument("netlist", nargs="?", default="flow/row4/row4.v")
    parser.add_argument("--liberty", help="Liberty file whose pin capacitance is summed on each clock net")
    parser.add_argument("--self-test", action="store_true",
                        help="check tests/cases/row4_small.v and its broken variants")
    args = parser.parse_args()
    if args.self_test:
        return 0 if self_test("tests/cases/row4_small.v") else 1
    try:
        run(args.netlist, args.liberty)
    except NetlistError as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    print(f"stages: {args.netlist} ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())

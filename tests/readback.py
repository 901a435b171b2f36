# Writer readback check

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# Keep a failed import for the report
try:
    import klayout.db as db
    KLAYOUT_ERROR = None
except ImportError as error:
    db = None
    KLAYOUT_ERROR = error

ROOT = Path(__file__).resolve().parent.parent
GECAS = ROOT / "target" / "release" / "gecas"
KIT = os.environ.get("PDK", "sky130A")

# Compare Magic only on its own paint
MAGIC_LAYERS = {
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 44): "licon1",
    (67, 20): "li1",
    (67, 44): "mcon",
    (68, 20): "met1",
    (64, 20): "nwell",
}

# Allow texts on label layers only
LABEL_LAYERS = {(67, 5): "li1.label", (68, 5): "met1.label", (64, 5): "nwell.label", (64, 59): "pwell.label"}

LI1 = (67, 20)


class Failure(Exception):
    pass


def layer_name(key):
    name = MAGIC_LAYERS.get(key) or LABEL_LAYERS.get(key) or "layer"
    return f"{name} {key[0]}/{key[1]}"


def gecas(*args):
    try:
        result = subprocess.run([str(GECAS), *args], cwd=ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"gecas {' '.join(args)} cannot run: {error}")
    if result.returncode != 0:
        raise Failure(f"gecas {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def drawn_shapes(cell, text=None):
    lines = (gecas("shapes", cell) if text is None else text).splitlines()
    if not lines or lines[0].split()[:2] != ["cell", cell]:
        raise Failure(f"gecas shapes {cell}: first line is not 'cell {cell} ...'")

    # Parse rectangles in nm by layer
    shapes = {}
    for number, line in enumerate(lines[1:], start=2):
        try:
            layer, *corners = line.split()
            number_text, datatype_text = layer.split("/")
            x0, y0, x1, y1 = (int(value) for value in corners)
            key = (int(number_text), int(datatype_text))
        except ValueError:
            raise Failure(f"gecas shapes {cell} line {number}: cannot parse '{line}'")
        if x0 >= x1 or y0 >= y1:
            raise Failure(f"gecas shapes {cell} line {number}: empty rectangle '{line}'")
        shapes.setdefault(key, []).append((x0, y0, x1, y1))
    return shapes


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box))
    return result.merged()


def read_gds(path):
    if db is None:
        raise Failure(f"klayout.db cannot be imported: {KLAYOUT_ERROR}")
    if not path.is_file():
        raise Failure(f"{path.name} was not written")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"{path.name} cannot be read: {error}")
    return layout


def top_cell(layout):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"expected one top cell, found {[cell.name for cell in tops]}")
    return tops[0]


def units_per_nm(layout):
    # Trust the file's UNITS record, not the kit's usual 1 nm
    units = round(0.001 / layout.dbu)
    if units < 1 or abs(units * layout.dbu - 0.001) > 1e-12:
        raise Failure(f"database unit {layout.dbu} um does not divide 1 nm")
    return units


def layer_indexes(layout):
    return {(layout.get_info(index).layer, layout.get_info(index).datatype): index for index in layout.layer_indexes()}


def polygons(top, index):
    # Leave out texts, which KLayout's Region would count as not empty
    shapes = top.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SAll & ~db.Shapes.STexts
    return db.Region(shapes).merged()


def compare(shapes, layout, keys):
    top = top_cell(layout)
    scale = db.ICplxTrans(float(units_per_nm(layout)))
    indexes = layer_indexes(layout)

    # XOR drawn and read back
    problems = []
    for key in sorted(keys):
        drawn = region(shapes.get(key, [])).transformed(scale)
        read = polygons(top, indexes[key]) if key in indexes else db.Region()
        difference = drawn ^ read
        if difference.is_empty():
            continue

        # Report area and first box in um
        area = difference.area() * layout.dbu ** 2
        missing = (drawn - read).area() * layout.dbu ** 2
        extra = (read - drawn).area() * layout.dbu ** 2
        first = next(iter(difference.each())).bbox().to_dtype(layout.dbu)
        problems.append(
            f"{layer_name(key)}: XOR {area:.4f} um2 (drawn not read back {missing:.4f},"
            f" read back not drawn {extra:.4f}), first box {first} um"
        )
    return problems


def texts(layout):
    top = top_cell(layout)
    found = {}
    for key, index in layer_indexes(layout).items():
        items = top.begin_shapes_rec(index).each()
        strings = [item.shape().text_string for item in items if item.shape().is_text()]
        if strings:
            found[key] = strings
    return found


def check_klayout(cell, shapes, build):
    layout = read_gds(build / "gds" / f"{cell}.gds")
    if top_cell(layout).name != cell:
        raise Failure(f"top cell is {top_cell(layout).name}")
    problems = compare(shapes, layout, shapes.keys())

    # Flag layers that were never drawn
    top = top_cell(layout)
    for key, index in sorted(layer_indexes(layout).items()):
        undrawn = polygons(top, index)
        if key not in shapes and not undrawn.is_empty():
            problems.append(f"{layer_name(key)}: holds {undrawn.count()} polygons but nothing was drawn on it")
    return problems


def check_labels(cell, shapes, build):
    layout = read_gds(build / "gds" / f"{cell}.gds")

    # Read pin names from the LEF
    lef = build / "lef" / f"{cell}.lef"
    if not lef.is_file():
        raise Failure(f"{lef.name} was not written")
    pins = {line.split()[1] for line in lef.read_text().splitlines() if line.split()[:1] == ["PIN"]}
    if not pins:
        raise Failure(f"{lef.name} names no pin")

    # Match each label to a pin
    problems = []
    found = texts(layout)
    if not found.keys() & {(67, 5), (68, 5)}:
        problems.append("no text on li1.label 67/5 or met1.label 68/5")
    for key, strings in sorted(found.items()):
        if key not in LABEL_LAYERS:
            problems.append(f"{layer_name(key)}: texts {strings} on a layer that is not a label layer")
        for text in strings:
            if text not in pins:
                problems.append(f"{layer_name(key)}: label '{text}' is not a pin of the LEF ({' '.join(sorted(pins))})")
    return problems


def magic_gds(cell, mag):
    # Find Magic, its rc file and the view
    if shutil.which("magic") is None:
        raise Failure("magic is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise Failure("PDK_ROOT is not set")
    rc = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rc.is_file():
        raise Failure(f"{rc} not found")
    if not mag.is_file():
        raise Failure(f"{mag.name} was not written")

    # Run Magic in a folder of its own
    with tempfile.TemporaryDirectory(prefix="readback-magic-") as folder:
        script = Path(folder) / "write.tcl"
        script.write_text(f"load {{{mag.resolve()}}}\ngds write {{{cell}.gds}}\nquit -noprompt\n")
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
        try:
            result = subprocess.run(
                command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60
            )
        except (OSError, subprocess.TimeoutExpired) as error:
            raise Failure(f"magic cannot run: {error}")
        output = Path(folder) / f"{cell}.gds"
        if result.returncode != 0 or not output.is_file():
            log = (result.stdout + result.stderr).strip().splitlines()[-5:]
            raise Failure(f"magic wrote no GDS (exit {result.returncode}): {' | '.join(log)}")
        return read_gds(output)


def check_magic(cell, shapes, build):
    layout = magic_gds(cell, build / "mag" / f"{cell}.mag")
    return compare(shapes, layout, MAGIC_LAYERS.keys())


def check_array(tally):
    # Place every cell in every orientation
    name = "gecas16__array"
    with tempfile.TemporaryDirectory(prefix="readback-") as folder:
        build = Path(folder)
        try:
            gecas("array", "--build", str(build))
            shapes = drawn_shapes(name, (build / "gds" / f"{name}.shapes").read_text())
            layout = read_gds(build / "gds" / f"{name}.gds")
            if top_cell(layout).name != name:
                raise Failure(f"top cell is {top_cell(layout).name}")

            # Compare the flattened hierarchy
            problems = compare(shapes, layout, shapes.keys())
        except (Failure, RuntimeError, OSError) as error:
            problems = [str(error)]
    report(name, "placed", problems, tally)


def report(cell, check, problems, tally):
    if problems:
        print(f"readback {cell} {check} FAILED", flush=True)
        for problem in problems:
            print(f"  {cell} {check} {problem}", flush=True)
        tally["failed"] += 1
    else:
        print(f"readback {cell} {check} ok", flush=True)
        tally["passed"] += 1


def run_checks(cells):
    tally = {"passed": 0, "failed": 0}
    print(
        "readback magic compares diff, tap, poly, licon1, li1, mcon, met1 and nwell only; "
        "nsdm 93/44, psdm 94/20, npc 95/20, hvtp 78/44, areaid 81/4 and the boundary 235/4 "
        "are derived by Magic on output and are not compared",
        flush=True,
    )
    checks = (("klayout", check_klayout), ("labels", check_labels), ("magic", check_magic))
    for cell in cells:
        with tempfile.TemporaryDirectory(prefix="readback-") as folder:
            build = Path(folder)

            # Get shapes and views from gecas
            try:
                shapes = drawn_shapes(cell)
                gecas("draw", cell, "--build", str(build))
            except Failure as error:
                for check, _ in checks:
                    report(cell, check, [str(error)], tally)
                continue

            # Run each readback
            for check, function in checks:
                try:
                    problems = function(cell, shapes, build)
                except (Failure, RuntimeError, OSError) as error:
                    problems = [str(error)]
                report(cell, check, problems, tally)
    return tally


def library_cells():
    names = [line.split()[0] for line in gecas("cells").splitlines() if line.strip()]
    if not names:
        raise Failure("gecas cells lists no cell")
    return names


def self_test(cells):
    # Read back one unchanged cell
    cell = cells[0] if cells else "gecas16__c2lat_1"
    with tempfile.TemporaryDirectory(prefix="readback-") as folder:
        shapes = drawn_shapes(cell)
        gecas("draw", cell, "--build", folder)
        layout = read_gds(Path(folder) / "gds" / f"{cell}.gds")
    if compare(shapes, layout, shapes.keys()):
        raise Failure(f"{cell} mismatches before any change")

    # Pick an li1 rectangle that no other covers
    boxes = shapes.get(LI1, [])
    own = (region([box]) - region(boxes[:index] + boxes[index + 1:]) for index, box in enumerate(boxes))
    chosen = next((index for index, uncovered in enumerate(own) if not uncovered.is_empty()), None)
    if chosen is None:
        raise Failure(f"{cell} has no li1 rectangle of its own")
    x0, y0, x1, y1 = boxes[chosen]
    changes = {
        "removed": boxes[:chosen] + boxes[chosen + 1:],
        "moved 5 nm": boxes[:chosen] + [(x0 + 5, y0, x1 + 5, y1)] + boxes[chosen + 1:],
    }

    # Compare each changed set with the readback
    noticed = True
    for change, changed in changes.items():
        problems = compare({**shapes, LI1: changed}, layout, shapes.keys())
        print(f"self-test {cell} li1 {boxes[chosen]} {change}: {'noticed' if problems else 'NOT noticed'}")
        for problem in problems:
            print(f"  {problem}")
        noticed = noticed and bool(problems)
    return noticed


def main():
    parser = argparse.ArgumentParser(description="Compare the GDS and Magic views read back with the drawn shapes")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of 'gecas cells')")
    parser.add_argument("--self-test", action="store_true", help="show that a changed li1 rectangle is noticed")
    args = parser.parse_args()

    # Run the negative self-test
    if args.self_test:
        try:
            passed = self_test(args.cells)
        except (Failure, RuntimeError, OSError) as error:
            print(f"self-test FAILED: {error}")
            passed = False
        print("self-test passed" if passed else "self-test failed")
        return 0 if passed else 1

    # Check every named cell
    try:
        cells = args.cells or library_cells()
    except Failure as error:
        print(f"readback cells FAILED: {error}")
        print("0 passed, 1 failed")
        return 1
    tally = run_checks(cells)
    if not args.cells:
        check_array(tally)
    print(f"{tally['passed']} passed, {tally['failed']} failed")
    return 1 if tally["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())

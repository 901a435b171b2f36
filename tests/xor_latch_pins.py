# OpenSTA's paths into each XOR data pin end there, and none runs on
# through the cell into the next stage

import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty_checks as lc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PENDING_KEY = "library:liberty:xor_latch_pins"
NETLIST = ROOT / "tests" / "cases" / "liberty" / "xor_latch_pins.v"
CORNERS = ("tt_027C_1v80", "ss_125C_1v60")
# Each drive of the XOR, entered at each of its data pins
CHAINS = [(drive, pin) for drive in (1, 2) for pin in ("A", "A_N", "B", "B_N")]
# Two-phase clock of the row: CK high in the first half of 5 ns
PERIOD_NS = 5.0
STA_LIMIT_S = 300
DONE = "xor_latch_pins: every report written"


def chain_of(drive, pin):
    return f"{drive}_{pin.lower()}"


def script(library, netlist, folder):
    """OpenSTA commands that write, for each chain, the paths through its
    inverter and the paths into its last latches as JSON."""
    lines = [
        f"read_liberty {library}",
        f"read_verilog {netlist}",
        "link_design xor_latch_pins",
        f"create_clock -name CK -period {PERIOD_NS} -waveform {{0 {PERIOD_NS / 2}}} [get_ports CK]",
        f"create_clock -name CK_N -period {PERIOD_NS} -waveform {{{PERIOD_NS / 2} {PERIOD_NS}}} [get_ports CK_N]",
    ]
    every = "-path_delay min_max -group_path_count 1000 -endpoint_path_count 1000 -format json"
    for drive, pin in CHAINS:
        k = chain_of(drive, pin)
        lines.append(f"report_checks -through [get_pins inv_{k}/Y] {every} > {folder}/into_{k}.json")
        lines.append(f"report_checks -to [get_pins {{last_{k}/D lastn_{k}/D}}] {every} > {folder}/after_{k}.json")
    lines.append(f'puts "{DONE}"')
    return "\n".join(lines) + "\n"


def run_sta(library, folder):
    """Run OpenSTA on the chains with one library; its log must be clean."""
    if not library.is_file():
        raise lc.Failure(f"{library}: no such library")
    (folder / "chains.tcl").write_text(script(library, NETLIST, folder))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "chains.tcl")],
                          capture_output=True, text=True, timeout=STA_LIMIT_S)
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    if done.returncode != 0 or DONE not in log:
        raise lc.Failure(f"{folder / 'sta.log'}: OpenSTA stopped (exit {done.returncode})")
    for line in log.splitlines():
        if "warning" in line.lower() or "error" in line.lower():
            raise lc.Failure(f"{folder / 'sta.log'}: {line.strip()}")


def checks_of(text, source):
    """The timing checks of one JSON report, each with its source path's pins."""
    try:
        found = json.loads(text)["checks"]
        return [{"type": check["path_type"], "start": check["startpoint"], "end": check["endpoint"],
                 "pins": [step["pin"] for step in check["source_path"]]} for check in found]
    except (ValueError, KeyError, TypeError) as error:
        raise lc.Failure(f"{source}: not a report of checks ({error!r})")


def into_faults(checks, k, pin):
    """Paths through the chain's inverter must all end at the XOR's pin."""
    if not checks:
        return [f"no path runs through inv_{k}/Y"]
    return [f"{c['type']} path from {c['start']} ends at {c['end']}, past xor_{k}/{pin}"
            for c in checks if c["end"] != f"xor_{k}/{pin}"]


def after_faults(checks, k):
    """Paths into the last latches start at the XOR, never before it."""
    if not checks:
        return [f"no path reaches last_{k} or lastn_{k}"]
    return [f"{c['type']} path from {c['start']} to {c['end']} runs through xor_{k}"
            for c in checks if f"inv_{k}/Y" in c["pins"]]


def main_checks(lib_dir, folder):
    failures = total = 0
    for corner in CORNERS:
        place = folder / corner
        place.mkdir(parents=True, exist_ok=True)
        run_sta(lib_dir / f"gecas16__{corner}.lib", place)
        for drive, pin in CHAINS:
            k = chain_of(drive, pin)
            into = checks_of((place / f"into_{k}.json").read_text(), place / f"into_{k}.json")
            after = checks_of((place / f"after_{k}.json").read_text(), place / f"after_{k}.json")
            faults = list(dict.fromkeys(into_faults(into, k, pin) + after_faults(after, k)))
            total += 1
            failures += bool(faults)
            print(f"xor_latch_pins {corner} gecas16__c2xor2_{drive} entered at {pin}: {len(into)} paths in, "
                  f"{len(after)} paths out: {'ok' if not faults else 'FAILED'}")
            for fault in faults[:3]:
                print(f"  {fault}")
            if len(faults) > 3:
                print(f"  and {len(faults) - 3} more")
    return failures, total


def self_test():
    expect = lc.Expect()

    def check(start, end, pins):
        return {"type": "max", "start": start, "end": end, "pins": pins}

    inside = check("first_1_a_n/Y", "xor_1_a_n/A_N", ["first_1_a_n/Y", "inv_1_a_n/A", "inv_1_a_n/Y", "xor_1_a_n/A_N"])
    through = check("first_1_a_n/Y", "last_1_a_n/D",
                    ["first_1_a_n/Y", "inv_1_a_n/Y", "xor_1_a_n/A_N", "xor_1_a_n/X", "last_1_a_n/D"])
    started = check("xor_1_a_n/X", "last_1_a_n/D", ["xor_1_a_n/X", "last_1_a_n/D"])
    expect("a path ending at the XOR's pin", into_faults([inside], "1_a_n", "A_N"), [])
    expect("a path ending past the XOR", len(into_faults([inside, through], "1_a_n", "A_N")), 1)
    expect("the same paths in the other order", len(into_faults([through, inside], "1_a_n", "A_N")), 1)
    expect("a path ending at another pin of the XOR", len(into_faults([inside], "1_a_n", "A")), 1)
    expect("no path into the XOR", len(into_faults([], "1_a_n", "A_N")), 1)
    expect("a path from the XOR into the last latch", after_faults([started], "1_a_n"), [])
    expect("a path from the first latch into the last", len(after_faults([started, through], "1_a_n")), 1)
    expect("no path into the last latches", len(after_faults([], "1_a_n")), 1)
    report = json.dumps({"checks": [{"path_type": "min", "startpoint": "s", "endpoint": "e",
                                     "source_path": [{"pin": "s"}, {"pin": "e"}]}]})
    expect("a report read", checks_of(report, "r.json"), [{"type": "min", "start": "s", "end": "e", "pins": ["s", "e"]}])
    expect("an empty report read", checks_of('{"checks": [\n]\n}', "r.json"), [])
    expect("a listed row", lc.listed(f"{PENDING_KEY}   reason\n", PENDING_KEY), True)
    expect("failures under the row pass", lc.verdict("x", PENDING_KEY, 2, 16, True, "f")[0], 0)
    expect("a row with nothing failing fails", lc.verdict("x", PENDING_KEY, 0, 16, True, "f")[0], 1)

    refusals = [
        ("a garbled report", lambda: checks_of('{"checks": [', "r.json")),
        ("a report without checks", lambda: checks_of("No paths found.", "r.json")),
        ("a check without its source path", lambda: checks_of('{"checks": [{"path_type": "max", "startpoint": "s", "endpoint": "e"}]}', "r.json")),
        ("a missing library", lambda: run_sta(ROOT / "build" / "nokit" / "nokit.lib", ROOT)),
    ]
    passed = expect.passed
    for name, attempt in refusals:
        passed = lc.refuses(name, attempt) and passed
    return passed


def main():
    parser = argparse.ArgumentParser(description="Time two-phase chains through each XOR data pin with OpenSTA and the Gecas libraries")
    parser.add_argument("--lib", default="build/lib", help="folder of the two libraries (default: build/lib)")
    parser.add_argument("--pending", default="signoff/pending", help="the open items")
    parser.add_argument("--self-test", action="store_true", help="show that the judging refuses what it must")
    args = parser.parse_args()
    if args.self_test:
        passed = self_test()
        print("self-test passed" if passed else "self-test failed")
        return 0 if passed else 1
    try:
        is_listed = lc.listed((ROOT / args.pending).read_text(), PENDING_KEY)
        folder = ROOT / "build" / "xor_latch_pins"
        failures, total = main_checks((ROOT / args.lib).resolve(), folder)
    except (lc.Failure, OSError, subprocess.TimeoutExpired) as error:
        print(f"xor_latch_pins FAILED: {error}")
        return 1
    status, line = lc.verdict("xor_latch_pins", PENDING_KEY, failures, total, is_listed,
                              "time a path through the XOR")
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())

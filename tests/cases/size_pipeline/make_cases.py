#!/usr/bin/env python3
# Report cases of the candidate pipeline

import copy
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
BASE = json.loads((HERE / "pass.json").read_text())
CELL = "gecas16__c2lat_1"


def item(report, check, name):
    return next(i for i in report["checks"][check]["items"] if i["name"] == name)


def fail(report, check, name, text, status="fail"):
    report["verdict"] = "FAIL"
    report["checks"][check]["status"] = status
    item(report, check, name).update(status=status, text=text)


def lvs_fail(r):
    fail(r, "lvs", CELL, "4 devices in the layout, 3 in the schematic; unmatched nets of the layout: net@(0.395,2.655)")


def drc_open(r):
    fail(r, "drc", CELL, "2 violations of poly.7", status="open")
    item(r, "drc", CELL)["pending"] = "a row of the pending list"


def other_cell_fail(r):
    fail(r, "drc", "gecas16__c2lat_2", "1 violation of licon.11a")


def prefix_cell_fail(r):
    r["checks"]["drc"]["items"].append({"name": CELL + "0", "status": "pass", "text": "no violation"})
    fail(r, "drc", CELL + "0", "1 violation of licon.11a")


def no_pex(r):
    del r["checks"]["pex"]


def no_item(r):
    items = r["checks"]["lvs"]["items"]
    r["checks"]["lvs"]["items"] = [i for i in items if i["name"] != CELL and not i["name"].startswith(CELL + "/")]


def other_worker_netlist(r):
    pex = item(r, "pex", CELL)
    pex["text"] = pex["text"].replace("/w0/", "/w1/")


def no_netlist_named(r):
    item(r, "pex", CELL)["text"] = "3.24 fF and 0 resistors of wiring"


def item_not_applicable(r):
    item(r, "lvs", CELL + "/port_order")["status"] = "n/a"


def check_fail_items_pass(r):
    r["checks"]["drc"]["status"] = "fail"


def item_without_status(r):
    del item(r, "lvs", CELL)["status"]


CASES = [
    lvs_fail,
    drc_open,
    other_cell_fail,
    prefix_cell_fail,
    no_pex,
    no_item,
    other_worker_netlist,
    no_netlist_named,
    item_not_applicable,
    check_fail_items_pass,
    item_without_status,
]


def text_of(report):
    return json.dumps(report, indent=2) + "\n"


def written(edit):
    report = {"generated": f"by {Path(__file__).name} from pass.json, case {edit.__name__}"}
    changed = copy.deepcopy(BASE)
    edit(changed)
    report.update(changed)
    return report


for edit in CASES:
    path = HERE / f"{edit.__name__}.json"
    path.write_text(text_of(written(edit)))
    print(f"wrote {path.name}")

# Cut the passing report inside its lvs section
text = text_of(written(lambda r: None)).replace("case <lambda>", "cut inside checks.lvs")
(HERE / "garbled.json").write_text(text[: text.index('"lvs"') + 20])
print("wrote garbled.json")

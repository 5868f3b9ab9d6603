#!/usr/bin/env python3
# Usage: results_table.py RUN_FOLDER...  (each holds report.json and spec/values.csv)
import csv
import json
import os
import sys

CORNERS = ["typical", "slow_cold", "fast_hot"]


def read_run(folder, rows, order):
    report = json.load(open(os.path.join(folder, "report.json")))
    config = report["name"]
    for item in report["checks"]["spec"]["items"]:
        name = f"{config}:{item['name']}"
        if name not in rows:
            rows[name] = {"unit": "", "netlist": set(), "values": {}, "status": item["status"]}
            order.append(name)
    with open(os.path.join(folder, "spec", "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            entry = rows.get(f"{config}:{record['row']}")
            if entry is None or record["value"] == "":
                continue
            entry["unit"] = record["unit"]
            entry["netlist"].add(record["netlist"])
            corner = record["where"].split()[0].split("_sample")[0]
            entry["values"].setdefault(corner, []).append(float(record["value"]))


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def main(folders):
    rows, order = {}, []
    for folder in folders:
        read_run(folder, rows, order)
    print("| row | unit | " + " | ".join(CORNERS) + " | netlist | verdict |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name in order:
        entry = rows[name]
        if entry["values"]:
            cells = [cell(entry["values"].get(corner)) for corner in CORNERS]
        else:
            cells = ["no value"] * len(CORNERS)
        netlist = ", ".join(sorted(entry["netlist"])) or "none"
        print(f"| {name} | {entry['unit']} | " + " | ".join(cells) + f" | {netlist} | {entry['status']} |")


if __name__ == "__main__":
    main(sys.argv[1:])

import argparse
import json
import re
import sys
from pathlib import Path

from gmid import spice_number

NEED = 0.1
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
VOLTAGE = re.compile(r"^v\((.+)\)$")
VDSAT = re.compile(r"^@m\.(.+)\.m[^.\[]+\[vdsat\]$")


def parse_listing(text):
    voltages = {}
    vdsat = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith(("*", "#")):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number}: unparsed {line.strip()!r}")
        name, value = match.group(1).lower(), spice_number(match.group(2))
        if VOLTAGE.match(name):
            voltages[VOLTAGE.match(name).group(1)] = value
        elif VDSAT.match(name):
            vdsat[VDSAT.match(name).group(1)] = value
        else:
            raise ValueError(f"line {number}: {name!r} is neither a node voltage nor a vdsat")
    return voltages, vdsat


def headroom(branches, voltages, vdsat):
    voltages = {"0": 0.0, **{str(k).lower(): v for k, v in voltages.items()}}
    vdsat = {str(k).lower(): v for k, v in vdsat.items()}
    rows = []
    for branch, stack in branches.items():
        if not stack:
            raise ValueError(f"branch {branch!r} lists no devices")
        for device, top, bottom in stack:
            for node in (top, bottom):
                if node.lower() not in voltages:
                    raise ValueError(f"branch {branch!r}: no voltage for node {node!r}")
            if device.lower() not in vdsat:
                raise ValueError(f"branch {branch!r}: no vdsat for device {device!r}")
            high, low = voltages[top.lower()], voltages[bottom.lower()]
            saturation = abs(vdsat[device.lower()])
            rows.append({"branch": branch, "device": device, "top": top, "bottom": bottom, "high": high,
                         "low": low, "drop": high - low, "vdsat": saturation,
                         "margin": high - low - saturation})
    return rows


def worst(rows):
    result = {}
    for row in rows:
        if row["branch"] not in result or row["margin"] < result[row["branch"]]["margin"]:
            result[row["branch"]] = row
    return result


def report(rows, need=NEED, title="headroom"):
    branch = max([22] + [len(row["branch"]) for row in rows])
    device = max([14] + [len(row["device"]) for row in rows])
    node = max([8] + [len(row[key]) for row in rows for key in ("top", "bottom")])
    lines = [title,
             f"{'branch':{branch}s} {'device':{device}s} {'top':>{node}s} {'bottom':>{node}s} {'drop V':>7s} "
             f"{'vdsat V':>7s} {'margin V':>8s}"]
    for row in rows:
        flag = "  below" if row["margin"] < need else ""
        lines.append(f"{row['branch']:{branch}s} {row['device']:{device}s} {row['top']:>{node}s} "
                     f"{row['bottom']:>{node}s} {row['drop']:7.3f} {row['vdsat']:7.3f} {row['margin']:8.3f}{flag}")
    lines.append(f"least margin per branch (need {need * 1e3:.0f} mV):")
    for name, row in worst(rows).items():
        verdict = "ok" if row["margin"] >= need else "BELOW"
        lines.append(f"  {name:{branch}s} {row['margin'] * 1e3:6.0f} mV at {row['device']:{device}s} {verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="headroom of each stacked branch from an operating point")
    parser.add_argument("branches", help="JSON: branch name to a list of [device, top node, bottom node]")
    parser.add_argument("listing", help="lines 'v(node) = value' and '@m.<instance>.m<model>[vdsat] = value'")
    parser.add_argument("--need", type=float, default=NEED)
    args = parser.parse_args(argv)

    branches = json.loads(Path(args.branches).read_text())
    voltages, vdsat = parse_listing(Path(args.listing).read_text())
    rows = headroom(branches, voltages, vdsat)
    print(report(rows, args.need))
    return 0 if all(row["margin"] >= args.need for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# where each row's figure comes from
MODEL_ROWS = {"psrr_100k_model": "model", "model_psrr_100k": "model against the extracted core"}
TRANSISTORS = "extracted core"


def rows_of(config):
    text = tomllib.loads((ROOT / config).read_text())
    rows = list(tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])) if "include" in text else []
    return {row["name"]: row for row in rows + text.get("spec", [])}


def place(where):
    # a row that sets the supply runs at a corner's process, passives and temperature at that supply
    corner, *conditions = where.split()
    supply = [item.split("=", 1)[1] for item in conditions if item.startswith("vdd=")]
    return f"{corner} at {supply[0]} V" if supply else corner


def read_values(path):
    if not path.is_file():
        sys.exit(f"results: {path} is missing; run signoff run on the configuration first")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append((place(record["where"]), float(record["value"])))
    if not values:
        sys.exit(f"results: {path} holds no values")
    return values


def figure(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table(config, run, worst_only=False):
    rows = rows_of(config)
    values = read_values(ROOT / run / "spec" / "values.csv")
    if worst_only:
        lines = ["| Row | Limit | Worst | Corner | Source | Status |", "|---|---|---|---|---|---|"]
    else:
        lines = ["| Row | Min | Typ | Max | Limit | Unit | Worst at | Source | Status |",
                 "|---|---|---|---|---|---|---|---|---|"]
    for name, found in values.items():
        if name not in rows:
            sys.exit(f"results: row {name} of the run is not in {config}")
        row = rows[name]
        numbers = [value for _, value in found]
        typical = [value for corner, value in found if corner == "tt"]
        if "max" in row:
            limit, worst, typ = f"at most {row['max']:g}", max(found, key=lambda item: item[1]), max(typical or [None])
            met = worst[1] <= row["max"]
        else:
            limit, worst, typ = f"at least {row['min']:g}", min(found, key=lambda item: item[1]), min(typical or [None])
            met = worst[1] >= row["min"]
        status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
        if worst_only:
            lines.append(f"| {name} | {limit} {row.get('unit', '')} | {figure(worst[1])} {row.get('unit', '')} | "
                         f"{worst[0]} | {MODEL_ROWS.get(name, TRANSISTORS)} | {status} |")
            continue
        lines.append(f"| {name} | {figure(min(numbers))} | {figure(typ) if typ is not None else ''} | "
                     f"{figure(max(numbers))} | {limit} | {row.get('unit', '')} | {worst[0]} | "
                     f"{MODEL_ROWS.get(name, TRANSISTORS)} | {status} |")
    missing = [name for name in rows if name not in values]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="rows of a sign-off run as minimum, typical and maximum over the corners")
    parser.add_argument("--config", default="signoff/weyreg.toml")
    parser.add_argument("--run", default="build/signoff/weyreg")
    parser.add_argument("--worst", action="store_true", help="the worst figure of each row alone")
    args = parser.parse_args(argv)
    text, missing = table(args.config, args.run, args.worst)
    sys.stdout.write(text)
    if missing:
        sys.exit(f"results: rows without values in the run: {', '.join(missing)}")


if __name__ == "__main__":
    main()

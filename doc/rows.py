"""Prints the datasheet's table of every row at every corner from one `signoff run`.

    python3 doc/rows.py RUN_FOLDER

RUN_FOLDER is the configuration's output folder (for example
build/signoff/ratiophase); the table is read from its spec/values.csv and
report.json. A row's figure at a corner is its worst value there, and a row
with samples shows the statistic that signoff judged. A row run at a corner
with its own settings (temp=125, say) gets a column of its own.
"""

import csv
import json
import os
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# what each row's figure comes from
SOURCE = {
    "dnl": "extracted array in the whole circuit from the ring",
    "dnl_mismatch": "extracted array in the whole circuit from the ring",
    "dnl_hot_fast": "extracted array in the whole circuit from the ring",
    "unit_sigma": "extracted array",
    "model_inl": "model, parameters from this corner's block decks",
    "model_inl_stretch": "model",
    "model_inl_nominal": "model, nominal parameters",
    "model_agreement": "model against the extracted array",
    "phase_spacing": "schematic, three mismatched copies",
    "carry_mismatch": "schematic, ten samples",
    "logic_bench": "RTL",
    "logic_vectors": "RTL",
    "logic_reset": "RTL",
    "flow_violations": "routed logic",
    "slack_slow": "routed logic",
    "slack_fast": "routed logic",
}


LIMIT = re.compile(r"\((at (?:least|most) [^)]*)\)")


def shown(values, limit):
    """The value nearest to failing a one-sided limit, or the range under a two-sided one."""
    if "least" in limit and "most" in limit:
        low, high = f"{min(values):.4g}", f"{max(values):.4g}"
        return low if low == high else f"{low} to {high}"
    return f"{(min(values) if 'least' in limit else max(values)):.4g}"


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    folder = argv[0]
    with open(os.path.join(folder, "report.json")) as handle:
        report = json.load(handle)
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        values = list(csv.DictReader(handle))
    table, columns = {}, list(CORNERS)
    for entry in values:
        words = entry["where"].replace(",", " ").split()
        corner = " ".join([words[0]] + [word for word in words[1:] if "=" in word])
        if corner not in columns:
            columns.append(corner)
        table.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
        table[entry["row"]]["unit"] = entry["unit"]

    print("| Row | Limit | " + " | ".join(columns) + " | Unit | From |")
    print("|---|---|" + "---|" * len(columns) + "---|---|")
    for name, found in table.items():
        match = LIMIT.search(items.get(name, {}).get("text", ""))
        limit = match.group(1) if match else "printed"
        cells = [shown(found[corner], limit) if corner in found else "" for corner in columns]
        print(f"| {name} | {limit} | " + " | ".join(cells)
              + f" | {found['unit']} | {SOURCE.get(name, 'schematic')} |")


if __name__ == "__main__":
    main(sys.argv[1:])

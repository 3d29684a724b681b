#!/usr/bin/env python3
"""Print the results table of the README (Markdown) or of the datasheet (RST)
from the values.csv that one signoff run leaves in its spec folder: each row's
figure at each corner, or the least and greatest where a corner gives several.

    python3 scripts/results_table.py build/signoff/tinmere/spec [--rst]

Nothing is judged here; whether a row is met is signoff's verdict, in its own
output. A row that the run printed no figure for at a corner where it is
judged stops the script, and so does a row of values.csv that the table does
not know.
"""

import csv
import os
import sys

CORNERS = ["tt", "slow", "fast"]

# (rows at each corner, label, limit, source); a row list gives the row whose
# figure stands at each corner, the first that has one
ROWS = [
    (["band_floor"], "lowest band floor (GHz)", "at most 3.90", "schematic, bench vco"),
    (["band_ceiling"], "highest band ceiling (GHz)", "at least 4.10", "schematic, bench vco"),
    (["band_overlap"], "least overlap of adjacent bands (%)", "at least 30", "schematic, bench vco"),
    (["divider_count"], "divider miscounts over the band sweep", "0", "schematic, bench vco"),
    (["bias_settling"], "band error from the biases at the first count window (MHz)",
     "at most 2 (own row)", "schematic, bench bias"),
    (["bank_off_ripple"], "ripple on an off inner node of the bank, worst code (%)",
     "at most 8 (own row)", "schematic, bench bias"),
    (["supply_jitter"],
     "deterministic jitter, vctrl held from vdd, as the loop filter holds it, 20 mV at 10 MHz (ps p-p)",
     "at most 3.0", "schematic, bench dj"),
    (["feedback_supply_jitter"],
     "feedback against reference edge at the phase detector, 20 mV at 10 MHz (ps p-p)",
     "at most 1.8 (own row)", "schematic, bench dj"),
    (["path_match"], "feedback less reference path delay per mV of supply (ps/mV)",
     "-0.045 to 0.045 (own row)", "schematic, bench paths"),
    (["path_match_mismatch", "path_match_mismatch_slow"],
     "the same with mismatch, mean minus and plus 3 sigma (ps/mV)",
     "-0.045 to 0.045 (own rows)", "schematic, bench paths, 20 samples at tt and at slow"),
    (["static_phase_error"], "static phase error, worst end of the control range (ps)",
     "-150 to 150", "schematic, bench pfdcp"),
    (["static_phase_error_mismatch"],
     "static phase error with mismatch, mean minus and plus 3 sigma (ps)",
     "-150 to 150", "schematic, bench pfdcp, 20 samples at tt"),
    (["pump_enable"], "pump enable time (ns)", "at most 50 (own row)", "schematic, bench pfdcp"),
    (["pump_supply"], "detector and pump's equivalent phase for 20 mV at 10 MHz, mid-range (ps p-p)",
     "at most 0.7 (own row)", "schematic, bench pfdcp"),
    (["pump_supply_mismatch"], "the same with mismatch, mean minus and plus 3 sigma (ps p-p)",
     "at most 0.7 (own row)", "schematic, bench pfdcp, 20 samples at tt"),
    (["pump_supply_window", "pump_supply_window_slow"],
     "the same at the lock window's two ends, worse end (ps p-p)", "at most 0.7 (own rows)",
     "schematic, bench gain"),
    (["lock_window"], "lock window of the phase detector (ns)", "1.5 to 3 (own row)",
     "schematic, bench pfdcp"),
    (["lock_window_inside"], "window flags for a 1 ns offset, either sign", "0 (own row)",
     "schematic, bench pfdcp"),
    (["lock_window_outside"], "window flags for a 3 ns offset, either sign", "1 (own row)",
     "schematic, bench pfdcp"),
    (["loop_bandwidth"], "loop bandwidth, lock point and window ends (MHz)", "3 to 6",
     "model, bench model"),
    (["phase_margin"], "phase margin, lock point and window ends (deg)", "at least 55",
     "model, bench model"),
    (["gain_phase_margin"], "phase margin from the loop-gain fits alone (deg)",
     "at least 55 (own row)", "model, bench gain"),
    (["random_jitter"], "random jitter, 10 kHz to 62.5 MHz, estimate (ps rms)", "at most 1.5",
     "model and noise budget, bench model"),
    (["reference_spur"], "reference spur (dBc)", "at most -42", "model, bench model"),
    (["cold_start"], "cold start to lock (us)", "20, stretch",
     "model with the controller, bench model"),
    (["lock_typical", "lock_corners"], "lock error, last 16 cycles (ps)", "at most 150",
     "bench loop: whole transistor run at tt, settling run at slow and fast"),
    (["lock_typical_wander", "lock_corners_wander"], "lock wander, last 16 cycles (ps)",
     "at most 10", "bench loop: whole transistor run at tt, settling run at slow and fast"),
    (["lock_corners_count"], "feedback miscounts in ten transistor cycles from lock", "0",
     "schematic, bench loop"),
    (["lock_corners_sign"], "wrong-sign cycles, 200 ps step from lock, ten transistor cycles",
     "0", "schematic, bench loop"),
    (["subreference_spur"], "largest spur below the reference (dBc)", "at most -42 (own row)",
     "bench loop: whole transistor run at tt, settling run at slow and fast"),
    (["loop_supply_jitter"], "whole-loop supply jitter, 20 mV at 10 MHz (ps p-p)",
     "at most 3.0 (own row)", "schematic, bench ripple"),
    (["ripple_start_range"], "quiet whole-loop run's offset range over the judged window (ps p-p)",
     "at most 10 (own row)", "schematic, bench ripple"),
    (["short_start_range"], "offset range of the ten transistor cycles from lock (ps p-p)",
     "at most 10 (own row)", "schematic, bench loop"),
    (["model_agreement"], "model against the loop run after a phase step (%)", "at most 20",
     "bench loop: model against whole transistor run at tt, settling run at slow and fast"),
    (["power"], "supply power in lock (mW)", "at most 36, tt", "schematic, bench loop, whole run"),
    (["logic_failures"], "failed checks of the logic bench", "0", "RTL, bench logic"),
    (["logic_reset"], "controller outputs unknown after reset", "0", "RTL, bench logic"),
]


# rows judged at some corners alone; every other row is judged at every corner
JUDGED_AT = {row: {"tt"} for row in (
    "path_match_mismatch", "static_phase_error_mismatch", "pump_supply_mismatch", "lock_typical",
    "lock_typical_wander", "power", "logic_failures", "logic_reset")}
JUDGED_AT["path_match_mismatch_slow"] = {"slow"}
JUDGED_AT["pump_supply_window"] = {"tt", "fast"}
JUDGED_AT["pump_supply_window_slow"] = {"slow"}


def number(text):
    value = float(text)
    return f"{value:.4g}"


def read_values(folder):
    """figures of each row at each corner, as printed (a sampled row gives the
    values it was judged on)"""
    path = os.path.join(folder, "values.csv")
    values = {}
    if not os.path.isfile(path):
        raise SystemExit(f"no {path}")
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            for key in ("row", "where", "value"):
                if key not in record or record[key] is None:
                    raise SystemExit(f"{path}: a line has no {key}")
            corner = record["where"].split()[0].strip(",;") if record["where"].strip() else ""
            if corner not in CORNERS:
                raise SystemExit(f"{path}: row {record['row']} at '{record['where']}', not a corner")
            try:
                float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: row {record['row']} has value '{record['value']}'")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(record["value"])
    return values


def cell(values, rows, corner):
    for row in rows:
        found = values.get(row, {}).get(corner)
        if found:
            numbers = sorted(float(value) for value in found)
            if numbers[0] == numbers[-1]:
                return number(numbers[0])
            return f"{number(numbers[0])} to {number(numbers[-1])}"
    judged = [row for row in rows if corner in JUDGED_AT.get(row, CORNERS)]
    if judged:
        raise SystemExit(f"no figure for {judged[0]} at {corner}")
    return "not judged"


def main():
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] != "--rst"):
        raise SystemExit(__doc__)
    folder = sys.argv[1]
    values = read_values(folder)
    printed = {row for row in values}
    missing = [rows[0] for rows, *_ in ROWS if not any(row in printed for row in rows)]
    if missing:
        raise SystemExit(f"{folder}: no figure for {', '.join(missing)}")
    unknown = sorted(printed - {row for rows, *_ in ROWS for row in rows})
    if unknown:
        raise SystemExit(f"{folder}: rows not in this table: {', '.join(unknown)}")
    table = [[label, limit] + [cell(values, rows, corner) for corner in CORNERS] + [source]
             for rows, label, limit, source in ROWS]
    header = ["Row", "Limit", "tt", "slow", "fast", "Source"]
    if len(sys.argv) == 3:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header] + table:
            print(f"   * - {line[0]}")
            for entry in line[1:]:
                print(f"     - {entry}")
    else:
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for line in table:
            print("| " + " | ".join(line) + " |")


if __name__ == "__main__":
    main()

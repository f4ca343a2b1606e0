"""Final code of each seed's transistor calibration beside the code that the rule gives from its null
and the comparator's trip points, in each swap state, measured in the same run."""

import glob
import math
import os
import re
import sys

from . import decisions

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    found = {}
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with open(path) as lines:
        for line in lines:
            match = FIGURE.match(line.strip())
            if match:
                found.setdefault(match.group(1), []).append(match.group(2))
    return found


def seed_row(folder):
    trace = decisions.read_decisions(os.path.join(folder, "decisions.txt"))
    ramp = decisions.read_trip(os.path.join(folder, "trip.txt"))
    trips = decisions.trip_points(ramp)
    wrong, close = decisions.judge(trace["held"], trace["comp"], trace["swap"], trips)
    thresholds = (sum(trips[0]) / 2, sum(trips[1]) / 2)
    try:
        _, (low, high) = decisions.disagreements(trace["held"], trace["comp"], trace["swap"])
        fitted = (low + high) / 2 if math.isfinite(low) and math.isfinite(high) else math.nan
    except ValueError:
        fitted = math.nan
    table = decisions.transfer(trace["code"], trace["held"])
    plain, swapped, average = decisions.rule_code(table, thresholds)
    printed = figures(os.path.join(folder, "run.log"))
    printed.update(figures(os.path.join(folder, "post.log")))
    for name in ("final_code", "offset_mv", "untrimmed_mv"):
        if name not in printed:
            raise ValueError(f"{folder}: {name} was not printed")
    return {
        "untrimmed_mv": float(printed["untrimmed_mv"][0]),
        "null": decisions.null_code(table),
        "trip_mv": thresholds[0] * 1e3,
        "trip_swapped_mv": thresholds[1] * 1e3,
        "fitted_mv": fitted * 1e3,
        "wrong": wrong,
        "close": close,
        "rule": (plain, swapped, average),
        "final": int(round(float(printed["final_code"][0]))),
        "offset_mv": max(float(value) for value in printed["offset_mv"]),
    }


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: seed_record RUN_FOLDER (the calibration folder of a signoff sim run)")
    folders = sorted(glob.glob(os.path.join(arguments[0], "*_sample_*")), key=lambda name: int(name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"seed_record: no sample folders under {arguments[0]}")
    misses = 0
    failed = 0
    print("seed untrimmed_mv null trip_mv trip_swapped_mv fitted_mv wrong close rule_plain rule_swapped rule_code final_code offset_mv")
    for folder in folders:
        seed = folder.rsplit("_", 1)[1]
        try:
            row = seed_row(folder)
        except ValueError as error:
            # a seed whose run stopped or left no trace is a row of the record, and fails it
            print(f"{seed} failed: {error}")
            failed += 1
            continue
        plain, swapped, average = row["rule"]
        misses += row["final"] != average or row["wrong"] != 0
        print(
            f"{seed} {row['untrimmed_mv']:.3f} {row['null']:.2f} {row['trip_mv']:.3f} {row['trip_swapped_mv']:.3f} {row['fitted_mv']:.3f} "
            f"{row['wrong']} {row['close']} "
            f"{plain} {swapped} {average} {row['final']} {row['offset_mv']:.3f}"
        )
    print(f"seeds whose final code differs from the rule's or with a wrong decision = {misses}")
    print(f"seeds that gave no record = {failed}")
    if failed:
        raise SystemExit(1)

if __name__ == "__main__":
    main(sys.argv[1:])

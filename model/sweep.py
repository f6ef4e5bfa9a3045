import argparse
import csv
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure.waveform import MeasureError
from model import figures as fg
from model.bench import DETECTOR_SHUNT, PARAMETERS, simulate_model
from model.spice import need

CORNERS = ("typ", "slow_cold", "fast_hot")
DWELL = 20e-3
COLUMNS = ["corner", "current_na", "trim", "count", "packet_e", "line_count", "line_deviation_fs_pct",
           "law_current_na", "law_error_pct", "state"]


def currents(points):
    return np.logspace(np.log10(0.1e-9), np.log10(10e-9), points)


def extract(root, corner):
    folder = os.path.join("build", "signoff", f"sweep_{corner}")
    log = os.path.join(root, "build", f"sweep_{corner}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["signoff", "sim", "signoff/tally.toml", "model", "--corner", corner,
                               "--samples", "0", "--out", folder], cwd=root, stdout=handle,
                              stderr=subprocess.STDOUT)
    parameters = os.path.join(root, folder, "spec", "model", corner, PARAMETERS)
    if done.returncode != 0 or not os.path.isfile(parameters):
        raise MeasureError(f"the model bench failed at {corner}, see {log}")
    return parameters


def dwell(root, parameters, current):
    found = simulate_model(root, "channel", parameters, f"+current={current:.6g}", f"+dwell_ms={DWELL * 1e3:g}")
    trim, count, charge, dead, pin = need(found, ["trim", "count", "charge_e", "dead_time_ns", "pin_v"],
                                          f"model dwell at {current:.3g} A")
    return int(round(trim)), int(round(count)), charge * fg.ELECTRON, dead * 1e-9, pin


def corner_rows(corner, points, results):
    good = [k for k, result in enumerate(results) if not isinstance(result, str)]
    line = {}
    if len(good) >= 3:
        counts = [results[k][1] for k in good]
        slope, offset, residual = fg.straight_line([points[k] for k in good], counts)
        # in percent of the largest count of the corner
        line = {k: (slope * points[k] + offset, 100 * residual[n] / max(counts)) for n, k in enumerate(good)}
    rows = []
    for k, (current, result) in enumerate(zip(points, results)):
        row = {"corner": corner, "current_na": f"{current * 1e9:.5g}"}
        if isinstance(result, str):
            row["state"] = f"failed: {result}"
            rows.append(row)
            continue
        trim, count, charge, dead, pin = result
        law = fg.law_current(count, charge, dead, DWELL, pin, DETECTOR_SHUNT)
        row.update(trim=trim, count=count, packet_e=f"{current * DWELL / count / fg.ELECTRON:.1f}",
                   law_current_na=f"{law * 1e9:.5g}", law_error_pct=f"{100 * (law - current) / current:.4f}",
                   state="ok")
        if k in line:
            row.update(line_count=f"{line[k][0]:.1f}", line_deviation_fs_pct=f"{line[k][1]:.4f}")
        rows.append(row)
    return rows


def read_sweep(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    corners = {}
    for row in csv.DictReader(lines):
        if row.get("state") != "ok":
            continue
        try:
            point = tuple(float(row[name]) for name in
                          ["current_na", "count", "packet_e", "line_deviation_fs_pct", "law_error_pct"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path} has a row that is not numbers: {row}")
        corners.setdefault(row["corner"], []).append(point)
    if not corners:
        raise MeasureError(f"{path} holds no dwell")
    return corners


def run_corner(root, corner, points, jobs):
    try:
        parameters = extract(root, corner)
    except MeasureError as error:
        return [{"corner": corner, "state": f"failed: {error}"}]

    def one(current):
        try:
            return dwell(root, parameters, current)
        except MeasureError as error:
            return str(error)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, points))
    return corner_rows(corner, points, results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--points", type=int, default=33)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default="doc/sweep.csv")
    args = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    points = currents(args.points)
    started = datetime.datetime.now(datetime.timezone.utc)

    build = subprocess.run(["make", "-s", "model"], cwd=root, capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        return 1
    with ThreadPoolExecutor(min(args.jobs, len(args.corners))) as pool:
        # each corner's extraction is one simulation at a time; the dwells share what is left
        per_corner = list(pool.map(lambda corner: run_corner(root, corner, points, max(1, args.jobs // 2)),
                                   args.corners))

    rows = [row for block in per_corner for row in block]
    failed = [row for row in rows if row.get("state", "").startswith("failed")]
    with open(os.path.join(root, args.output), "w", newline="") as handle:
        handle.write(f"# generated by make sweep (python3 -m model.sweep) on {started:%Y-%m-%d %H:%M} UTC from "
                     f"the model bench's parameters at each corner; {len(rows) - len(failed)} dwells of "
                     f"{DWELL * 1e3:g} ms, {len(failed)} failed\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for row in failed:
        print(f"sweep: {row['corner']} {row.get('current_na', '')}: {row['state']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

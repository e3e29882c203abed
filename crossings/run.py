#!/usr/bin/env python3
# Cherm crossed-corner runs

import concurrent.futures
import csv
import datetime
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

CONFIG = "crossings/cherm_crossings.toml"
OUT = pathlib.Path("build/crossings")
WORKERS = 2

SUPPLY_TEMPERATURE = ["ss_1v32_hot", "ss_1v32_cold", "ff_1v08_hot"]
SKEWED = ["sf_1v08_hot", "sf_1v08_cold", "fs_1v08_hot", "fs_1v08_cold"]
PASSIVES = ["ss_cold_bcs", "ff_cold_wcs", "ss_hot_bcs"]

# blocks, their shortest benches and the crossings that bear on them
PLAN = [
    ("transconductors and quads", ["gm_path"], SUPPLY_TEMPERATURE + SKEWED + PASSIVES),
    ("TIA", ["tia_loop", "tia_ac"], SUPPLY_TEMPERATURE + SKEWED + PASSIVES),
    ("LO generator", ["lo_timing", "lo_recovery"], SUPPLY_TEMPERATURE + SKEWED),
    ("bias", ["startup"], SUPPLY_TEMPERATURE + SKEWED + PASSIVES),
]

# Run the start-up and counter recovery decks last, so that a run picks up their latest edits.
# runs.csv keeps the commit, the hashes of the deck and the cells, and the start of every run.
LAST = ("startup", "lo_recovery")

# gm_path probes the core's devices by name, which the extracted core renumbers
SCHEMATIC = ("gm_path",)


def deck_of(bench):
    with open("signoff/cherm.toml", "rb") as handle:
        entries = tomllib.load(handle)["bench"]
    return pathlib.Path(next(entry["deck"] for entry in entries if entry["name"] == bench))


def cells_hash():
    digest = hashlib.sha256()
    for path in sorted(pathlib.Path("cells").glob("*.sp")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def run(block, bench, corner):
    folder = OUT / "runs" / bench / corner
    log = OUT / "runs" / f"{bench}.{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    deck = deck_of(bench)
    text = deck.read_bytes()
    record = {
        "block": block, "bench": bench, "corner": corner,
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S"),
        "deck": str(deck),
        "deck_modified": datetime.datetime.fromtimestamp(deck.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S"),
        "deck_sha256": hashlib.sha256(text).hexdigest()[:12],
        "cells_sha256": cells_hash(),
        "commit": subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip(),
    }
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    if bench in SCHEMATIC:
        command.append("--schematic")

    # run one bench at one corner, with its own CPU time
    begin = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record["wall_s"] = round(time.monotonic() - begin, 1)
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    record["exit"] = process.returncode
    (OUT / "runs" / f"{bench}.{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} at {corner}: exit {record['exit']}, {record['cpu_s']} CPU-s", flush=True)
    return record


def output_of(record):
    return (OUT / "runs" / f"{record['bench']}.{record['corner']}.log").read_text(errors="replace")


def figures_of(record):
    match = re.search(rf"^{record['bench']} {record['corner']}: (.*)$", output_of(record), re.M)
    if not match:
        return [("summary", "missing")]
    return [tuple(pair.split("=", 1)) if "=" in pair else ("fault", pair) for pair in match.group(1).split(", ")]


def rows_of(record):
    return re.findall(r"^row (\S+), ([^:]+): (.*)$", output_of(record), re.M)


def main():
    jobs = [(block, bench, corner) for block, benches, corners in PLAN for bench in benches for corner in corners]
    chosen = sys.argv[1:]
    if chosen:
        jobs = [job for job in jobs if job[1] in chosen or f"{job[1]}:{job[2]}" in chosen]
        if not jobs:
            sys.exit(f"no planned run matches {' '.join(chosen)}")
    first = [job for job in jobs if job[1] not in LAST]
    last = [job for job in jobs if job[1] in LAST]
    OUT.mkdir(parents=True, exist_ok=True)
    print(f"{len(jobs)} runs, {WORKERS} at a time, {len(last)} of them last", flush=True)

    # run the other benches first, then start-up and counter recovery
    for batch in (first, last):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            list(pool.map(lambda job: run(*job), batch))

    # gather every run on record, in the order of the plan
    order = {(bench, corner): index for index, (_, bench, corner) in enumerate(
        (block, bench, corner) for block, benches, corners in PLAN for bench in benches for corner in corners)}
    records = [json.loads(path.read_text()) for path in (OUT / "runs").glob("*.json")]
    records = sorted((record for record in records if (record["bench"], record["corner"]) in order),
                     key=lambda record: order[(record["bench"], record["corner"])])

    # write the figures, the row verdicts and the run record
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "bench", "corner", "figure", "value"])
        for record in records:
            for name, value in figures_of(record):
                writer.writerow([record["block"], record["bench"], record["corner"], name, value])
    with open(OUT / "rows.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "bench", "corner", "row", "status", "verdict"])
        for record in records:
            for row, status, verdict in rows_of(record):
                writer.writerow([record["block"], record["bench"], record["corner"], row, status, verdict])
    fields = ["block", "bench", "corner", "started", "cpu_s", "wall_s", "exit", "commit", "deck", "deck_modified", "deck_sha256",
              "cells_sha256"]
    with open(OUT / "runs.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(records)

    # report what did not pass
    failed = [record for record in records if record["exit"]]
    for record in failed:
        rows = [f"{row} {status}" for row, status, _ in rows_of(record)]
        print(f"not passed: {record['bench']} at {record['corner']} ({', '.join(rows) or 'no row'}), see {OUT}/runs/{record['bench']}.{record['corner']}.log")
    total = sum(record["cpu_s"] for record in records)
    print(f"{len(records)} runs on record, {len(failed)} not passed, {total:.0f} CPU-s; results in {OUT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Model records outside CI: gain and rejection over the LO range, rejection over temperature."""

import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from benches import model as bench  # noqa: E402
from benches.session import ROOT, Session, SimulationError, child_cpu, log, write_deck  # noqa: E402
from model.bins import BinPlan  # noqa: E402
from model.blocks import BlockData, BlockDataError  # noqa: E402
from model.mixer import third_residual  # noqa: E402
from model.statistics import EARLY_STEP, LATE_STEP, figures  # noqa: E402
from model.trim import solve  # noqa: E402

LO_RANGE_GHZ = (0.15, 0.20, 0.25, 0.30, 0.35)
TEMPERATURES = (-20, 27, 85)
TRIM_GHZ = 0.35


def plan_for(flo):
    plan = BinPlan(flo=flo)
    tones = {1: plan.rf_hz(1, plan.wanted), 3: plan.rf_hz(3, plan.third), 5: plan.rf_hz(5, plan.fifth)}
    bins = [plan.wanted * plan.bin_hz, plan.third * plan.bin_hz, plan.fifth * plan.bin_hz]
    return tones, bins


def block_data(session, folder, vdd, flo, tag, temp=None):
    """Block data at one LO frequency and temperature, from the frozen-LO quadrature and the generator."""
    tones, bins = plan_for(flo)
    if temp is not None:
        session.run(f"option temp={temp}")
    admittance = bench.measure_paths(session, vdd, tones)
    slices, currents, _ = bench.measure_slices(session, vdd, tones)
    transimpedance = bench.measure_transimpedance(session, bins)
    edges, edge_time = bench.measure_lo(folder, flo, tag, temp)
    cubic = {path: (1.0, 0.0) for path in bench.PATHS}
    record = BlockData(os.environ.get("SIGNOFF_CORNER", "tt"), flo, admittance, slices, currents, edges,
                       edge_time, transimpedance, cubic, (1.0, 0.0))
    return BlockData.from_dict(record.to_dict(), f"records at {flo / 1e9:.2f} GHz"), bins


def trimmed_codes(data):
    codes = {}
    for quadrature in ("i", "q"):
        result = solve(third_residual(data.paths(quadrature)), EARLY_STEP, LATE_STEP)
        codes[quadrature] = (result.early, result.late)
    return codes


def rejection(data, bins, codes=None):
    codes = codes or {"i": (16, 16), "q": (16, 16)}
    result = figures(data, {q: data.paths(q, codes[q]) for q in ("i", "q")}, bins)
    return min(result["hr3_i_db"], result["hr3_q_db"]), min(result["hr5_i_db"], result["hr5_q_db"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    os.chdir(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    started = time.process_time()
    session = Session(write_deck(folder, "paths", bench.PATH_DECK.format(root=ROOT)), folder)
    try:
        # trim codes of the model at 0.35 GHz, held over the LO range and temperature
        log("records: block data at 0.35 GHz and the model's trim codes")
        reference, bins = block_data(session, folder, vdd, TRIM_GHZ * 1e9, "lo_0.35")
        codes = trimmed_codes(reference)
        log(f"records: codes I {codes['i']}, Q {codes['q']}")

        rows = []
        for flo_ghz in LO_RANGE_GHZ:
            log(f"records: fLO {flo_ghz} GHz")
            data, bins = (reference, plan_for(TRIM_GHZ * 1e9)[1]) if flo_ghz == TRIM_GHZ else \
                block_data(session, folder, vdd, flo_ghz * 1e9, f"lo_{flo_ghz:.2f}")
            hr3, hr5 = rejection(data, bins)
            hr3_held, hr5_held = rejection(data, bins, codes)
            rows.append({"flo_ghz": flo_ghz, "corner": corner, "cg_db": data.conversion_gain_db("i", bins[0]),
                         "hr3_db": hr3, "hr5_db": hr5, "hr3_trimmed_db": hr3_held, "hr5_trimmed_db": hr5_held})
            print(f"fLO {flo_ghz} GHz: CG {rows[-1]['cg_db']:.2f} dB, HR3 {hr3:.1f} dB mid-code, "
                  f"{hr3_held:.1f} dB trimmed at {TRIM_GHZ} GHz, HR5 {hr5:.1f} dB")
        write_rows(folder / "lo_range.csv", rows)

        temperatures = []
        for temp in TEMPERATURES:
            log(f"records: {temp} C at {TRIM_GHZ} GHz")
            data, bins = block_data(session, folder, vdd, TRIM_GHZ * 1e9, f"lo_{temp}C", temp)
            hr3, hr5 = rejection(data, bins)
            hr3_held, hr5_held = rejection(data, bins, codes)
            temperatures.append({"temp_c": temp, "corner": corner, "cg_db": data.conversion_gain_db("i", bins[0]),
                                 "hr3_db": hr3, "hr3_trimmed_db": hr3_held, "hr5_trimmed_db": hr5_held})
            print(f"{temp} C: CG {temperatures[-1]['cg_db']:.2f} dB, HR3 {hr3:.1f} dB mid-code, "
                  f"{hr3_held:.1f} dB with the 27 C codes")
        write_rows(folder / "temperature.csv", temperatures)
    finally:
        session.close()
    print(f"records_cpu_s = {time.process_time() - started + child_cpu():.1f}")


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" if isinstance(value, float) else value for key, value in row.items()})


def merge(source, target):
    """Join the records of every corner run into one table each."""
    target.mkdir(parents=True, exist_ok=True)
    for name in ("lo_range.csv", "temperature.csv"):
        parts = sorted(source.glob(f"spec/records/*/{name}"))
        if not parts:
            raise SystemExit(f"records: no {name} under {source}")
        lines = [parts[0].read_text().splitlines()[0]]
        for part in parts:
            lines += part.read_text().splitlines()[1:]
        (target / name).write_text("\n".join(lines) + "\n")
        print(f"records: wrote {target / name} from {len(parts)} corners")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--merge":
        merge(Path(sys.argv[2]), Path(sys.argv[3]))
        sys.exit(0)
    try:
        main()
    except (SimulationError, BlockDataError, ValueError, OSError, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)

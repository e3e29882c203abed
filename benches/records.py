"""Model records outside CI: gain and rejection of the switched model over the LO range and temperature."""

import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model as bench  # noqa: E402
import numpy as np  # noqa: E402

from benches.session import SimulationError, child_cpu, log  # noqa: E402
from benches.switched import measure_blocks  # noqa: E402
from model.bins import BinPlan  # noqa: E402
from model.blocks import BlockDataError  # noqa: E402
from model.switched_blocks import ORDER, TRIMMED, residual_steps  # noqa: E402
from model.trim import MID_CODE, rejection_db, solve  # noqa: E402

LO_RANGE_GHZ = (0.15, 0.20, 0.25, 0.30, 0.35)
TEMPERATURES = (-20, 27, 85)
TRIM_GHZ = 0.35


def switched_records(folder, vdd, corner, flo, tag, temp=None):
    """Switched model at one LO frequency and temperature: gain, residuals and code steps, I quadrature."""
    plan = BinPlan(flo=flo)
    _, _, gates = bench.measure_lo(folder, flo, tag, temp)
    blocks = measure_blocks(folder, vdd, corner, [plan], plan, gates, ORDER, temp)
    base, steps = residual_steps(blocks, plan)
    gain = 20 * np.log10(abs(blocks.outputs("i", plan)[1]))
    return gain, base, steps


def held(base, steps, codes):
    """Residuals with the codes applied, on the lattice of the model's code steps."""
    return {harmonic: value + sum((code - MID_CODE) * steps[path][harmonic] for path, code in zip(TRIMMED, codes))
            for harmonic, value in base.items()}


def trimmed_codes(base, steps):
    result = solve(base[3], steps["early"][3], steps["late"][3])
    return result.early, result.late


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    os.chdir(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    started = time.process_time()

    # trim codes of the model at 0.35 GHz, held over the LO range and temperature
    log("records: switched model at 0.35 GHz and its trim codes")
    reference = switched_records(folder, vdd, corner, TRIM_GHZ * 1e9, "lo_0.35")
    codes = trimmed_codes(*reference[1:])
    log(f"records: codes early {codes[0]}, late {codes[1]}")

    rows = []
    for flo_ghz in LO_RANGE_GHZ:
        log(f"records: fLO {flo_ghz} GHz")
        gain, base, steps = reference if flo_ghz == TRIM_GHZ else \
            switched_records(folder, vdd, corner, flo_ghz * 1e9, f"lo_{flo_ghz:.2f}")
        kept = held(base, steps, codes)
        rows.append({"flo_ghz": flo_ghz, "corner": corner, "cg_db": gain,
                     "hr3_db": rejection_db(base[3]), "hr5_db": rejection_db(base[5]),
                     "hr3_trimmed_db": rejection_db(kept[3]), "hr5_trimmed_db": rejection_db(kept[5])})
        print(f"fLO {flo_ghz} GHz: CG {gain:.2f} dB, HR3 {rows[-1]['hr3_db']:.1f} dB mid-code, "
              f"{rows[-1]['hr3_trimmed_db']:.1f} dB trimmed at {TRIM_GHZ} GHz, HR5 {rows[-1]['hr5_db']:.1f} dB")
    write_rows(folder / "lo_range.csv", rows)

    temperatures = []
    for temp in TEMPERATURES:
        log(f"records: {temp} C at {TRIM_GHZ} GHz")
        gain, base, steps = switched_records(folder, vdd, corner, TRIM_GHZ * 1e9, f"lo_{temp}C", temp)
        kept = held(base, steps, codes)
        temperatures.append({"temp_c": temp, "corner": corner, "cg_db": gain, "hr3_db": rejection_db(base[3]),
                             "hr3_trimmed_db": rejection_db(kept[3]), "hr5_trimmed_db": rejection_db(kept[5])})
        print(f"{temp} C: CG {gain:.2f} dB, HR3 {temperatures[-1]['hr3_db']:.1f} dB mid-code, "
              f"{temperatures[-1]['hr3_trimmed_db']:.1f} dB with the 27 C codes")
    write_rows(folder / "temperature.csv", temperatures)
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

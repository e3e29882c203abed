"""Trim of the nominal chain at one temperature, held at the ends of the temperature range."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.session import Session, SimulationError, log, resolved, write_deck  # noqa: E402
from benches.trim import OUTPUTS, TRIM_SOURCES, apply_codes, chain_run, if_phases, table_steps  # noqa: E402
from model.measure import worst  # noqa: E402
from model.trim import MID_CODE, solve  # noqa: E402

HELD_AT = (-20, 85)


def session_at(folder, temperature):
    """A chain session whose header sets another temperature."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature}", header, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("no .temp line in the corner header")
    path = folder / f"header_{temperature}.spice"
    path.write_text(header)
    body = resolved("benches/chain_circuit.sp") + "\n.options method=gear rshunt=1e9\n"
    return Session(write_deck(folder, f"hold_{temperature}", body, header=path), folder)


def held_run(folder, temperature, codes, vdd):
    session = session_at(folder, temperature)
    try:
        apply_codes(session, codes, vdd)
        return chain_run(session, folder, f"held_{temperature}")
    finally:
        session.close()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    trim_temperature = int(float(os.environ["SIGNOFF_TEMP"]))
    started = time.time()
    phases = if_phases(folder)

    # solve and apply the codes at the corner's own temperature
    log(f"trim_hold: chain run at mid-code, {trim_temperature} C")
    session = Session(write_deck(folder, "trim", resolved("benches/chain_circuit.sp")
                                 + "\n.options method=gear rshunt=1e9\n"), folder)
    try:
        codes = {key: MID_CODE for key in TRIM_SOURCES}
        before = chain_run(session, folder, "midcode")
        for quadrature, output in OUTPUTS.items():
            result = solve(before.residual(output, phases[quadrature]), *table_steps(os.environ.get("SIGNOFF_CORNER", "tt")))
            codes[quadrature, "early"], codes[quadrature, "late"] = result.early, result.late
        log(f"trim_hold: codes {codes}")
        apply_codes(session, codes, vdd)
        runs = {trim_temperature: chain_run(session, folder, "trimmed")}
    finally:
        session.close()

    # hold the codes at both ends of the temperature range
    with ThreadPoolExecutor(max_workers=len(HELD_AT)) as pool:
        held = dict(zip(HELD_AT, pool.map(lambda temperature: held_run(folder, temperature, codes, vdd), HELD_AT)))
    runs.update(held)

    print(f"hr3_mid_db = {worst(before.hr_db('vi', 'third'), before.hr_db('vq', 'third')):.3f}")
    for temperature, run in sorted(runs.items()):
        label = f"m{-temperature}" if temperature < 0 else str(temperature)
        hr3 = {output: run.hr_db(output, "third") for output in ("vi", "vq")}
        hr5 = {output: run.hr_db(output, "fifth") for output in ("vi", "vq")}
        print(f"hr3_{label}c_db = {worst(hr3['vi'], hr3['vq']):.3f}")
        print(f"hr5_{label}c_db = {worst(hr5['vi'], hr5['vq']):.3f}")
        print(f"irr_{label}c_db = {run.irr_db():.3f}")
    for (quadrature, side), code in codes.items():
        print(f"code_{quadrature}_{side} = {code}")
    print(f"trim_hold_wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"trim_hold: {error}", file=sys.stderr)
        sys.exit(1)

"""Whole chain over the LO range, at mid-code and with the codes of 0.35 GHz."""

import csv
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.session import ROOT, Session, SimulationError, child_cpu, log, resolved, write_deck  # noqa: E402
from benches.usage import UsageError, process_cpu  # noqa: E402
from benches.trim import IF_PROBE, OUTPUTS, TRIM_SOURCES, apply_codes, if_phases, table_steps  # noqa: E402
from model.bins import BinPlan  # noqa: E402
from model.chain import SETTLE_S, VECTORS, ChainRun  # noqa: E402
from model.trim import MID_CODE, rejection_db, solve  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402

LO_RANGE_GHZ = (0.35, 0.25, 0.15)
TRIM_GHZ = 0.35
CODE_SETS = ("mid", "trim")
SEVENTH_BIN = 8
NINTH_BIN = 10
PARALLEL = 3
STOP_MARGIN_S = 0.5e-9
STOP_GRID_S = 0.5e-9
SAVED = "v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn) v(vdd) i(vdd)"
CODE_COLUMNS = [f"code_{quadrature}_{side}" for quadrature, side in TRIM_SOURCES]
FIGURE_COLUMNS = ["cg_i_db", "cg_q_db"] + [f"hr{harmonic}{side}_db" for harmonic in (3, 5, 7, 9)
                                           for side in ("_i", "_q", "")] + ["irr_db", "power_mw"]
TIA_COLUMNS = [f"tia_{tone}_db" for tone in ("third", "fifth", "seventh", "ninth")]
COLUMNS = (["corner", "flo_ghz", "codes"] + CODE_COLUMNS + FIGURE_COLUMNS + TIA_COLUMNS
           + ["chain_cpu_s", "chain_points"])


class TableError(ValueError):
    """A table of the bench that is missing, incomplete or cannot be read."""


def plan_at(flo_ghz):
    return BinPlan(flo=float(round(flo_ghz * 1e9)), seventh=SEVENTH_BIN, ninth=NINTH_BIN)


def label(flo_ghz):
    return f"{flo_ghz:.2f}".replace(".", "p")


def stop_time(plan):
    """End of the transient: settling, one window and a margin, on a 0.5 ns grid."""
    return math.ceil((SETTLE_S + plan.window_s + STOP_MARGIN_S) / STOP_GRID_S - 1e-6) * STOP_GRID_S


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"chain circuit holds '{old}' {text.count(old)} times, expected once")
    return text.replace(old, new)


def circuit(plan, text):
    """Chain testbench text at the plan's fLO, with a source for each tone above the fifth harmonic.

    The added sources sit in series with the existing ones, ahead of the 50 ohm source resistor
    of each side, so the chain's own deck is left as it is.
    """
    for name, harmonic, if_bin in plan.tones():
        if harmonic <= 5 and f"{{{plan.rf_bin(harmonic, if_bin)}*fbin}}" not in text:
            raise ValueError(f"chain circuit does not hold the {name} tone on RF bin {plan.rf_bin(harmonic, if_bin)}")
    text = replace_once(text, ".param flo=0.35e9", f".param flo={plan.flo:.6g}")
    extra = [(name, harmonic, if_bin) for name, harmonic, if_bin in plan.tones() if harmonic > 5]
    amplitudes = "".join(f" amp_{name}=10m" for name, _, _ in extra)
    text = replace_once(text, ".param amp_wanted=10m amp_third=10m amp_fifth=10m",
                        ".param amp_wanted=10m amp_third=10m amp_fifth=10m" + amplitudes)
    for side, pin, phase in (("p", "RFP", 0), ("n", "RFN", 180)):
        node = f"rf{side}_5"
        lines = []
        for name, harmonic, if_bin in extra:
            lines.append(f"VRF{side.upper()}{harmonic} rf{side}_{harmonic} {node} dc 0 "
                         f"sin(0 {{amp_{name}/2}} {{{plan.rf_bin(harmonic, if_bin)}*fbin}} 0 0 {phase})")
            node = f"rf{side}_{harmonic}"
        lines.append(f"RRF{side.upper()} {node} {pin} 50")
        text = replace_once(text, f"RRF{side.upper()} rf{side}_5 {pin} 50", "\n".join(lines))
    return text


def usage(text, pid):
    """CPU seconds of a running session and the time points from its output of rusage all."""
    match = re.search(r"Transient timepoints\s*=\s*([0-9]+)", text)
    if not match:
        raise SimulationError("no 'Transient timepoints' in the rusage output")
    try:
        return {"cpu": process_cpu(pid), "points": float(match.group(1))}
    except (UsageError, OSError) as error:
        raise SimulationError(f"CPU time of ngspice process {pid}: {error}") from error


def tia_response(folder, flo_values):
    """Loaded TIA response at each harmonic tone's IF bin, in dB relative to the wanted bin."""
    session = Session(write_deck(folder, "tia_response", IF_PROBE.format(root=ROOT)), folder)
    response = {}
    try:
        for flo_ghz in flo_values:
            plan = plan_at(flo_ghz)
            levels = {}
            for name, _, if_bin in plan.tones():
                frequency = if_bin * plan.bin_hz
                session.run(f"ac lin 1 {frequency} {frequency}", "let level = db(v(if_outp) - v(if_outn))")
                levels[name] = session.value("level")
                session.run("destroy all")
            response[flo_ghz] = {name: level - levels["wanted"] for name, level in levels.items() if name != "wanted"}
    finally:
        session.close()
    return response


def solved_codes(run, phases):
    """Trim codes of both quadratures from one mid-code run, as the trim bench solves them."""
    codes = {}
    clipped = False
    for quadrature, output in OUTPUTS.items():
        value = run.residual(output, phases[quadrature])
        result = solve(value, *table_steps(os.environ.get("SIGNOFF_CORNER", "tt")))
        clipped |= result.clipped
        codes[quadrature, "early"], codes[quadrature, "late"] = result.early, result.late
        log(f"lo_range: {quadrature} residual {rejection_db(value):.1f} dB -> codes {result.early} {result.late}")
    return codes, clipped


class Sweep:
    """Chain runs in ngspice processes of their own; the first failure stops the others."""

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.live = set()
        self.lock = threading.Lock()
        self.failed = threading.Event()

    def run(self, flo_ghz, codes, code_set):
        if self.failed.is_set():
            raise SimulationError("not started after an earlier run failed")
        plan = plan_at(flo_ghz)
        tag = f"{code_set}_{label(flo_ghz)}"
        folder = self.folder / tag
        folder.mkdir(exist_ok=True)
        body = circuit(plan, resolved("benches/chain_circuit.sp")) + "\n.options method=gear rshunt=1e9 klu\n"
        log(f"lo_range: {tag} started, transient to {stop_time(plan) * 1e9:.1f} ns")
        session = Session(write_deck(folder, tag, body), folder)
        with self.lock:
            self.live.add(session)
        try:
            if code_set != "mid":
                apply_codes(session, codes, self.vdd)
            session.run("set wr_singlescale", "set wr_vecnames", f"save {SAVED}",
                        f"tran 2p {stop_time(plan) * 1e9:.1f}n 0 10p")
            spent = usage(session.run("rusage all"), session.process.pid)
            session.run("let vi = v(ip) - v(in)", "let vq = v(qp) - v(qn)", "let vrf = v(rfp) - v(rfn)",
                        "let psupply = -v(vdd) * i(vdd)", f"wrdata {tag}.txt {' '.join(VECTORS)}")
            run_time, vectors = read_wrdata(folder / f"{tag}.txt", VECTORS)
            chain = ChainRun(run_time, vectors, plan)
        except Exception as error:
            if not self.failed.is_set():
                self.failed.set()
                log(f"lo_range: {tag} failed, stopping the other runs: {error}")
                self.stop()
            raise
        finally:
            with self.lock:
                self.live.discard(session)
            session.close()
        log(f"lo_range: {tag} done, {spent['cpu']:.0f} CPU-s, {spent['points']:.0f} time points")
        return chain, spent

    def stop(self):
        with self.lock:
            for session in self.live:
                session.process.kill()


def row_of(corner, flo_ghz, code_set, codes, chain, spent, response):
    figures = chain.figures()
    row = {"corner": corner, "flo_ghz": flo_ghz, "codes": code_set}
    for (quadrature, side), code in codes.items():
        row[f"code_{quadrature}_{side}"] = code
    for name in FIGURE_COLUMNS:
        row[name] = figures[name]
    for name, value in response.items():
        row[f"tia_{name}_db"] = value
    row["chain_cpu_s"] = spent["cpu"]
    row["chain_points"] = int(spent["points"])
    unread = [name for name, value in row.items() if isinstance(value, float) and not math.isfinite(value)]
    if unread:
        raise ValueError(f"{code_set} run at {flo_ghz} GHz: {', '.join(unread)} cannot be read")
    return row


def printed(row):
    """The row's figures as name = value lines, named by code set and fLO."""
    suffix = f"{row['codes']}_{label(row['flo_ghz'])}"
    lines = []
    for name in CODE_COLUMNS + ["chain_points"]:
        lines.append(f"{name}_{suffix} = {row[name]}")
    for name in FIGURE_COLUMNS + ["chain_cpu_s"]:
        stem, unit = name.rsplit("_", 1)
        lines.append(f"{stem}_{suffix}_{unit} = {row[name]:.3f}")
    return lines


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" if isinstance(value, float) else value for key, value in row.items()})


def read_table(path):
    """Rows of one corner's table, each fLO and code set exactly once, every figure a finite number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: columns {missing} are missing")
        rows = list(reader)
    if not rows:
        raise TableError(f"{path}: table holds no rows")
    seen = set()
    for number, row in enumerate(rows, start=2):
        if None in row or any(row[name] is None for name in COLUMNS):
            raise TableError(f"{path}:{number}: row does not match the header")
        for name in COLUMNS[3:]:
            try:
                value = float(row[name])
            except ValueError:
                raise TableError(f"{path}:{number}: {name} is not a number: {row[name]!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is not finite")
        key = (row["corner"], float(row["flo_ghz"]), row["codes"])
        if key in seen:
            raise TableError(f"{path}:{number}: {key} appears twice")
        seen.add(key)
    for corner in {row["corner"] for row in rows}:
        wanted = {(corner, flo_ghz, code_set) for flo_ghz in LO_RANGE_GHZ for code_set in CODE_SETS}
        if not wanted <= seen:
            missing = sorted(f"{code_set} at {flo_ghz} GHz" for _, flo_ghz, code_set in wanted - seen)
            raise TableError(f"{path}: corner {corner} lacks {', '.join(missing)}")
    return rows


def merge(source, target):
    """Join the tables of every corner run into target/lo_range.csv."""
    parts = sorted(Path(source).glob("spec/lo_range/*/lo_range.csv"))
    if not parts:
        raise TableError(f"no lo_range.csv under {Path(source) / 'spec' / 'lo_range'}")
    rows = []
    for part in parts:
        print(f"lo_range: reading {part}")
        rows += read_table(part)
    corners = [row["corner"] for row in rows]
    if len(set(corners)) * len(LO_RANGE_GHZ) * len(CODE_SETS) != len(rows):
        raise TableError(f"a corner appears in more than one table under {source}")
    Path(target).mkdir(parents=True, exist_ok=True)
    path = Path(target) / "lo_range.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"lo_range: wrote {path} from {len(parts)} corners ({', '.join(dict.fromkeys(corners))})")
    return path


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    started = time.process_time()
    wall = time.time()

    # read the TIA's IF phases for the solve and its response at every tone bin
    phases = if_phases(folder)
    log(f"lo_range: IF phases {phases}")
    response = tia_response(folder, LO_RANGE_GHZ)

    # run mid-code first, then the trimmed runs once the codes are solved
    # The trimmed runs are queued longest first, so that the last one to start is a short one.
    sweep = Sweep(folder, vdd)
    middle = {key: MID_CODE for key in TRIM_SOURCES}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {("mid", flo_ghz): pool.submit(sweep.run, flo_ghz, middle, "mid") for flo_ghz in LO_RANGE_GHZ}
        reference, _ = jobs["mid", TRIM_GHZ].result()
        codes, clipped = solved_codes(reference, phases)
        for flo_ghz in sorted(LO_RANGE_GHZ):
            jobs["trim", flo_ghz] = pool.submit(sweep.run, flo_ghz, codes, "trim")
        results = {key: job.result() for key, job in jobs.items()}

    # print and write the table
    rows = []
    for flo_ghz in LO_RANGE_GHZ:
        for code_set in CODE_SETS:
            chain, spent = results[code_set, flo_ghz]
            rows.append(row_of(corner, flo_ghz, code_set, middle if code_set == "mid" else codes, chain, spent,
                               response[flo_ghz]))
    for row in rows:
        print("\n".join(printed(row)))
    for flo_ghz in LO_RANGE_GHZ:
        for name, value in response[flo_ghz].items():
            print(f"tia_{name}_{label(flo_ghz)}_db = {value:.3f}")
    for (quadrature, side), code in codes.items():
        print(f"code_{quadrature}_{side} = {code}")
    print(f"trim_clipped = {int(clipped)}")
    write_table(folder / "lo_range.csv", rows)
    log(f"lo_range: wrote {folder / 'lo_range.csv'}")
    print(f"lo_range_cpu_s = {time.process_time() - started + child_cpu():.1f}")
    print(f"lo_range_wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--merge":
            merge(Path(sys.argv[2]), Path(sys.argv[3]))
        elif len(sys.argv) == 1:
            main()
        else:
            sys.exit("usage: lo_range.py, or lo_range.py --merge SIGNOFF_OUT TARGET")
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"lo_range: {error}", file=sys.stderr)
        sys.exit(1)

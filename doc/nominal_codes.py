"""Trim codes of the nominal chain at each corner, solved from a sign-off run's chain waveforms.

Reads the mid-code waveform of the chain bench and the loaded TIA's IF phases of the tia_ac
bench at each corner of a sign-off run folder (build/signoff/cherm/spec by default), and
solves the codes with the trim's own solver and the step table of that corner, as the trim
bench would on a nominal part. No simulation is run. Prints a Markdown table.

    python3 doc/nominal_codes.py [RUN_FOLDER]
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.trim import table_steps  # noqa: E402
from model.chain import VECTORS, ChainRun  # noqa: E402
from model.trim import MID_CODE, rejection_db, solve  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NUMBER = r"([-+0-9.eE]+)"


def if_phases(log):
    values = []
    for if_bin in (2, 3):
        match = re.search(rf"if_bin{if_bin}_deg\s*=\s*{NUMBER}", log)
        if not match:
            raise ValueError(f"no if_bin{if_bin}_deg in the tia_ac log")
        values.append(float(match.group(1)))
    return tuple(values)


def main(folder):
    rows = ["| corner | output | HR3 at mid-code (dB) | codes (early, late) | steps from mid-code | HR3 left by the solve (dB) |",
            "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        time, vectors = read_wrdata(folder / "chain" / corner / "chain.txt", VECTORS)
        run = ChainRun(time, vectors)
        phases = if_phases((folder / "tia_ac" / corner / "run.log").read_text())
        early_step, late_step = table_steps(corner)
        for output, name in (("vi", "I"), ("vq", "Q")):
            result = solve(run.residual(output, phases), early_step, late_step)
            steps = max(abs(result.early - MID_CODE), abs(result.late - MID_CODE))
            rows.append(f"| {corner} | {name} | {run.hr_db(output, 'third'):.2f} | {result.early}, {result.late} | {steps} |"
                        f" {rejection_db(result.predicted):.1f} |")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/cherm/spec"))
    except (OSError, ValueError) as error:
        print(f"nominal_codes: {error}", file=sys.stderr)
        sys.exit(1)

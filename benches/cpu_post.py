"""CPU time of a deck's run, for the CI total."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.usage import UsageError, ngspice_cpu  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"cpu: reading {log}", file=sys.stderr)
    try:
        print(f"cpu_s = {ngspice_cpu(log):.1f}")
    except (UsageError, OSError) as error:
        raise SystemExit(f"cpu: {error}")


if __name__ == "__main__":
    main()

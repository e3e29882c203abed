"""Trim register testbench and reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cherm_trim.sv"
TESTS = [
    ("trim_tb", ROOT / "benches" / "logic" / "trim_tb.sv", "bench_failures"),
    ("reset_tb", ROOT / "benches" / "logic" / "reset_tb.sv", "reset_unknown_outputs"),
]
RUN_SECONDS = 600


class BenchError(RuntimeError):
    """A tool is missing, or a compile or a simulation did not finish with its figure."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {RUN_SECONDS} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        for line in output.splitlines():
            log(f"  {line}")
        raise BenchError(f"{what} exited with {result.returncode}")
    return output


def figure(output, name, what):
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, output.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"{what} printed {len(values)} lines of {name}, not one")
    if not values[0].isdigit():
        raise BenchError(f"{what} printed {name} as {values[0]!r}, not a count")
    return int(values[0])


def simulate(folder, name, source, figure_name):
    # compile
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    log(f"logic: compiling {source.relative_to(ROOT)}")
    output = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(source), str(RTL)],
                 folder, f"iverilog on {name}")
    for line in output.splitlines():
        log(f"  {line}")

    # simulate
    log(f"logic: running {name}")
    output = run(["vvp", "-n", str(image)], folder, f"vvp on {name}")
    (folder / f"{name}.log").write_text(output)
    for line in output.splitlines():
        if not line.startswith(figure_name):
            log(f"  {line}")
    return figure(output, figure_name, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        log(f"logic: {' and '.join(missing)} not found on PATH")
        return 1

    status = 0
    for name, source, figure_name in TESTS:
        try:
            value = simulate(folder, name, source, figure_name)
        except BenchError as error:
            log(f"logic: {error}")
            status = 1
            continue
        print(f"{figure_name} = {value}", flush=True)

    log(f"logic: finished in {time.monotonic() - started:.1f} s")
    usage = os.times()
    print(f"logic_cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Interactive ngspice session for command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FAILURES = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|no convergence", re.IGNORECASE)
SINGULAR = re.compile(r"^Warning: singular matrix", re.IGNORECASE)
STEPPED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice reported a failure, or stopped."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def child_cpu():
    """CPU seconds of the simulators that this process has started and waited for."""
    usage = os.times()
    return usage.children_user + usage.children_system


def resolved(path):
    """Text of a project deck with its .include paths made absolute."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines.append(f".include {ROOT / words[1]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def write_deck(folder, title, body, header=None, netlist=None):
    """Deck with the corner header and the cells that signoff supplies (or a bench's copy of them)."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{title}.sp"
    deck.write_text(f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    return deck


class Session:
    """One ngspice process, so that a mismatch sample stays the same across runs."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.count = 0
        self.transcript = open(self.folder / f"{Path(deck).stem}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, *commands):
        """Send commands and return what ngspice printed; any error line fails."""
        self.count += 1
        marker = f"@@done{self.count}@@"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.transcript.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError(f"ngspice stopped during: {commands}")
        self.transcript.flush()
        text = "".join(output)
        bad = [line for line in output if FAILURES.search(line) and not line.startswith("ngspice ")]

        # A singular first Newton iteration of the operating point is a note when gmin or source
        # stepping then completes. The LO's dynamic nodes float in the operating point, and the
        # warning comes and goes with the corner.
        if bad and all(SINGULAR.search(line) for line in bad) and STEPPED.search(text):
            bad = []
        if bad:
            raise SimulationError(f"ngspice failed during {commands[0]!r}: {bad[0].strip()}")
        return text

    def value(self, expression):
        """A scalar printed by ngspice."""
        text = self.run(f"print {expression}")
        match = re.search(r"=\s*([-+0-9.eE]+)\s*$", text.strip(), re.MULTILINE)
        if not match:
            raise SimulationError(f"cannot read {expression}: {text.strip()[-200:]}")
        return float(match.group(1))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.transcript.close()

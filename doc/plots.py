#!/usr/bin/env python3
# Generator of the datasheet plots in doc/

import argparse
import csv
import datetime
import io
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SIZE = (7.0, 4.5)
DPI = 100
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# LO lines of the two cores at the switch gates, by phase in degrees
LO_LINES = {
    0: ["lo_ic_p"],
    45: ["lo_il_p", "lo_qe_p"],
    90: ["lo_qc_p"],
    135: ["lo_ie_n", "lo_ql_p"],
    180: ["lo_ic_n"],
    225: ["lo_il_n", "lo_qe_n"],
    270: ["lo_qc_n"],
    315: ["lo_ie_p", "lo_ql_n"],
}

# readable names of the baseband contributors that noise.py lists, by device pair
BASEBAND_NAMES = {
    "xota.xm3": "TIA first-stage loads",
    "xota.xm1": "TIA input pair",
    "xnet.xrf": "TIA feedback resistors",
}


class MissingInput(Exception):
    pass


class Run:
    """One bench's folder in a signoff run or sim folder, with the words for its footer."""

    def __init__(self, top, bench, label):
        self.top = Path(top)
        self.bench = bench
        self.label = label
        self.folder = self.top / "spec" / bench

    def config(self):
        report = self.top / "report.json"
        if report.is_file():
            name = json.loads(report.read_text()).get("name")
        else:
            name = self.top.name.split(".sim.")[0]
        return f"signoff/{name}.toml"

    def footer(self, corner, log):
        words = [f"{self.config()}, bench {self.bench}, {corner}"]
        cells = log.parent / "cells.spice"
        if cells.is_file() and "extracted by the project" in cells.read_text()[:2000]:
            words.append("extracted core")
        if self.label:
            words.append(self.label)
        date = datetime.datetime.fromtimestamp(log.stat().st_mtime).strftime("%Y-%m-%d")
        words.append(f"run of {date} in {self.folder}")
        return ", ".join(words)


def log_of(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise MissingInput(f"no run.log or command.log in {folder}")


def figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def columns(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, as named columns."""
    import numpy as np

    if not path.is_file():
        raise MissingInput(f"{path} missing, rerun the bench with the wrdata lines")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def find(runs, bench, corner):
    for run in runs:
        if run.bench == bench and (run.folder / corner).is_dir():
            return run
    searched = " or ".join(str(run.folder / corner) for run in runs if run.bench == bench)
    raise MissingInput(f"{searched} missing, run the {bench} bench at {corner.split('_sample')[0]}")


def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def save(plt, figure, path, footer):
    from PIL import Image

    figure.text(0.01, 0.012, footer, fontsize=6, color="0.35", wrap=True)
    figure.tight_layout(rect=(0, 0.055, 1, 1))

    # Store 256 colours. Matplotlib writes RGBA, which takes three times the space for the same picture.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(256, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    size = path.stat().st_size
    print(f"plots: wrote {path} ({size // 1024} kB)")
    if size > 80 * 1024:
        print(f"plots: {path} is larger than 80 kB")


def hr_samples(plt, runs, out):
    from matplotlib.lines import Line2D

    run = find(runs, "trim", "tt_sample_1")
    print(f"plots: hr_samples from {run.folder}")
    folders = sorted(run.folder.glob("tt_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    samples, rows = [], []
    for folder in folders:
        values = figures(log_of(folder))
        wanted = [f"{kind}_{state}{side}_db" for kind in ("hr3", "hr5") for state in ("pre", "post") for side in ("", "_i", "_q")]
        if not all(name in values for name in wanted):
            print(f"plots: hr_samples skips {folder.name}, its figures are incomplete")
            continue
        samples.append(int(folder.name.rsplit("_", 1)[1]))
        rows.append(values)
    if not samples:
        raise MissingInput(f"no finished sample in {run.folder}")

    figure, axes = new_figure(plt, 2)
    limits = {"hr3": [(30, "hr3_pre limit"), (45, "hr3_post limit")], "hr5": [(30, "hr5_pre and hr5_post limit")]}
    for axis, kind in zip(axes, ("hr3", "hr5")):
        for state, color, text in (("pre", "tab:red", "mid-code"), ("post", "tab:blue", "trimmed")):
            lower = [row[f"{kind}_{state}_db"] for row in rows]
            axis.plot(samples, lower, "o-", color=color, markersize=5, linewidth=1)
            axis.plot(samples, [row[f"{kind}_{state}_i_db"] for row in rows], "^", color=color, markersize=3.5, alpha=0.5)
            axis.plot(samples, [row[f"{kind}_{state}_q_db"] for row in rows], "v", color=color, markersize=3.5, alpha=0.5)
        for level, text in limits[kind]:
            axis.axhline(level, color="0.3", linestyle="--", linewidth=0.8)
            axis.text(samples[-1] + 0.45, level + 0.6, f"{text} {level} dB", fontsize=6.5, ha="right", va="bottom", color="0.3")
        axis.set_ylabel(f"{kind.upper()} (dB)")
        axis.grid(alpha=0.3)
    axes[0].set_title(f"HR3 and HR5 of the {len(samples)} mismatch samples at tt, mid-code and trimmed", fontsize=10, pad=18)

    # name colours and markers once, above both panels
    keys = [Line2D([], [], color="tab:red", marker="o", label="mid-code"),
            Line2D([], [], color="tab:blue", marker="o", label="trimmed"),
            Line2D([], [], color="0.4", marker="o", linestyle="none", label="lower of I and Q"),
            Line2D([], [], color="0.4", marker="^", linestyle="none", alpha=0.5, label="I"),
            Line2D([], [], color="0.4", marker="v", linestyle="none", alpha=0.5, label="Q")]
    axes[0].legend(handles=keys, fontsize=7, ncol=5, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    axes[1].set_xlabel("mismatch sample")
    axes[1].set_xticks(samples)
    axes[1].set_xlim(samples[0] - 0.5, samples[-1] + 0.5)
    footer = run.footer(f"tt, samples {samples[0]} to {samples[-1]}", log_of(folders[0]))
    save(plt, figure, out / "hr_samples.png", footer)


def baseband_parts(log):
    """Baseband contributors that noise.py lists, with the p and n device of each pair added."""
    parts, devices = {}, {}
    for line in log.read_text().splitlines():
        match = re.match(r"baseband contributor (\S+): ([-+0-9.eE]+) of the source", line)
        if match:
            path = match.group(1).split(".")
            device = path[-2] if len(path) > 2 else path[-1]
            key = ".".join(path[-3:-2] + [re.sub(r"[pn]$", "", device)])
            parts[key] = parts.get(key, 0.0) + float(match.group(2))
            devices.setdefault(key, set()).add(device)
    return parts, devices


def noise_contributions(plt, runs, out):
    run = find(runs, "noise", "tt")
    print(f"plots: noise_contributions from {run.folder}")
    corners = [corner for corner in CORNERS if (run.folder / corner).is_dir()]
    corners += sorted(folder.name for folder in run.folder.iterdir() if folder.is_dir() and folder.name not in corners)
    table, listed = {}, {}
    for corner in corners:
        log = log_of(run.folder / corner)
        values = figures(log)
        if "nf_dsb_db" not in values:
            print(f"plots: noise_contributions skips {corner}, nf_dsb_db is missing")
            continue
        parts, devices = baseband_parts(log)
        table[corner] = (values, parts, log)
        for key, names in devices.items():
            listed.setdefault(key, set()).update(names)
    if not table:
        raise MissingInput(f"no finished corner in {run.folder}")

    # split the baseband bar into its listed device pairs and the rest
    pairs = []
    for _, parts, _ in table.values():
        pairs += [key for key in parts if key not in pairs]
    groups = [("noise_source_fundamental", "RF source, wanted band", "tab:green"),
              ("noise_source_harmonics", "RF source, odd LO harmonic bands", "yellowgreen"),
              ("noise_gm", "transconductors", "tab:orange")]
    shades = plt.get_cmap("Blues")
    figure, axes = new_figure(plt)
    axis = axes[0]
    names = list(table)
    bottoms = [0.0] * len(names)
    for group, text, color in groups:
        heights = [table[corner][0].get(group, 0.0) for corner in names]
        axis.bar(names, heights, 0.55, bottom=bottoms, color=color, label=text)
        bottoms = [bottom + height for bottom, height in zip(bottoms, heights)]
    for index, key in enumerate(pairs + ["other"]):
        if key == "other":
            heights = [table[corner][0].get("noise_baseband", 0.0) - sum(table[corner][1].values()) for corner in names]
            text = "other baseband devices"
        else:
            heights = [table[corner][1].get(key, 0.0) for corner in names]
            text = next((name for part, name in BASEBAND_NAMES.items() if key.endswith(part)), f"baseband {key}")
            text += f" ({', '.join(sorted(listed[key]))})"
        axis.bar(names, heights, 0.55, bottom=bottoms, color=shades(0.85 - 0.55 * index / max(len(pairs), 1)), label=text)
        bottoms = [bottom + height for bottom, height in zip(bottoms, heights)]
    for index, corner in enumerate(names):
        axis.text(index, bottoms[index] + 0.2, f"NF {table[corner][0]['nf_dsb_db']:.2f} dB", ha="center", fontsize=8)
    limit = 10 ** 1.3
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axis.text(-0.45, limit + 0.2, "nf_dsb limit 13 dB", fontsize=7, ha="left", va="bottom", color="0.3")
    axis.set_ylim(0, limit * 1.12)
    axis.set_xlim(-0.5, len(names) + 1.3)
    axis.set_ylabel("noise power at the IF output,\nrelative to the source in the wanted band")
    axis.set_xlabel("corner")
    axis.set_title("DSB noise figure at 1 MHz IF and its contributions\n"
                   "estimate from .noise at frozen switch phases, flicker included", fontsize=9.5)
    handles, labels = axis.get_legend_handles_labels()
    axis.legend(handles[::-1], labels[::-1], fontsize=6.5, loc="center right")
    axis.grid(axis="y", alpha=0.3)
    first = next(iter(table.values()))[2]
    save(plt, figure, out / "noise_contributions.png", run.footer(", ".join(names), first))


def tia_loop(plt, runs, out):
    run = find(runs, "tia_loop", "tt")
    folder = run.folder / "tt"
    print(f"plots: tia_loop from {folder}")
    log = log_of(folder)
    values = figures(log)
    differential = columns(folder / "tia_loop_dm.txt")
    try:
        common = columns(folder / "tia_loop_cm.txt")
    except MissingInput as error:
        print(f"plots: tia_loop draws the differential loop alone, {error}")
        common = None

    figure, (gain, phase) = new_figure(plt, 2)
    curves = [(differential, "differential", "tab:blue", "dm")]
    if common is not None:
        curves.append((common, "common-mode", "tab:orange", "cm"))
    for data, text, color, prefix in curves:
        frequency = data["frequency"]
        margin = values.get(f"{prefix}_pm_deg")
        crossing = values.get(f"{prefix}_ugf_mhz")
        if margin is not None and crossing is not None:
            text += f", crossover {crossing:.0f} MHz, phase margin {margin:.1f} deg"
        gain.semilogx(frequency, data["tdb"], color=color, linewidth=1.2, label=text)
        phase.semilogx(frequency, data["tph"], color=color, linewidth=1.2)
        if crossing is not None:
            for axis in (gain, phase):
                axis.axvline(crossing * 1e6, color=color, linestyle=":", linewidth=0.8)
    gain.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linestyle="--", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("TIA loop gain with a real quadrature as the load, broken at the amplifier outputs", fontsize=9.5)
    gain.legend(fontsize=7, loc="lower left")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    phase.set_xlim(differential["frequency"][0], differential["frequency"][-1])
    save(plt, figure, out / "tia_loop.png", run.footer("tt", log))


def lo_phases(plt, runs, out):
    import numpy as np

    run = find(runs, "lo_timing", "tt")
    folder = run.folder / "tt"
    print(f"plots: lo_phases from {folder}")
    log = log_of(folder)
    values = figures(log)
    data = columns(folder / "lo_phases.txt")
    time = data["time"] * 1e9
    supply = max(np.max(data[f"v({line})"]) for lines in LO_LINES.values() for line in lines)

    figure, axes = new_figure(plt)
    axis = axes[0]
    step = 1.35 * supply
    ticks, labels = [], []
    for row, (degrees, lines) in enumerate(LO_LINES.items()):
        offset = (len(LO_LINES) - 1 - row) * step
        for index, line in enumerate(lines):
            axis.plot(time, data[f"v({line})"] + offset, color=f"C{row}", linewidth=1.1 if index == 0 else 0.8,
                      linestyle="-" if index == 0 else "--")
        ticks.append(offset + supply / 2)
        labels.append(f"{degrees} deg  {' / '.join(lines)}")
    axis.set_yticks(ticks)
    axis.set_yticklabels(labels, fontsize=7)
    axis.set_xlabel("time (ns)")
    axis.set_xlim(time[0], time[-1])
    axis.set_ylabel(f"LO line, 0 to {supply:.1f} V each")
    axis.grid(axis="x", alpha=0.3)
    summary = ""
    if "lo_duty_min_pct" in values and "lo_skew_ps" in values:
        summary = (f"\nduty {values['lo_duty_min_pct']:.1f} to {values['lo_duty_max_pct']:.1f} %,"
                   f" phase skew {values['lo_skew_ps']:.2f} ps")
    axis.set_title(f"LO phases at the switch gates, CLK 2.8 GHz (fLO 0.35 GHz){summary}", fontsize=9.5)
    save(plt, figure, out / "lo_phases.png", run.footer("tt", log))


TRANSISTOR_COLUMNS = ["corner", "flo_ghz", "codes", "cg_i_db", "hr3_db", "hr5_db", "hr7_db", "hr9_db"]

# transistor points of the LO range plot: code set, column, panel and marker
TRANSISTOR_SERIES = [("mid", "cg_i_db", 0, "o"), ("mid", "hr3_db", 1, "o"), ("mid", "hr5_db", 1, "s"),
                     ("trim", "hr3_db", 1, "^"), ("mid", "hr7_db", 2, "o"), ("mid", "hr9_db", 2, "s")]


def transistor_points(path):
    """Rows of the lo_range bench's merged table, by corner and code set, sorted by fLO."""
    if not path.is_file():
        raise MissingInput(f"{path} missing, run make lo_range")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in TRANSISTOR_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise MissingInput(f"{path} lacks the columns {', '.join(missing)}, rerun make lo_range")
        table = {}
        for number, row in enumerate(reader, start=2):
            try:
                values = {name: float(row[name]) for name in TRANSISTOR_COLUMNS[3:] + ["flo_ghz"]}
            except (TypeError, ValueError):
                raise MissingInput(f"{path}:{number} cannot be read, rerun make lo_range") from None
            table.setdefault(row["corner"], {}).setdefault(row["codes"], []).append(values)
    if not table:
        raise MissingInput(f"{path} holds no rows")
    for sets in table.values():
        for rows in sets.values():
            rows.sort(key=lambda values: values["flo_ghz"])
    return table


def lo_range(plt, records, label, transistors, transistor_label, out):
    from matplotlib.lines import Line2D

    path = records / "lo_range.csv"
    if not path.is_file():
        raise MissingInput(f"{path} missing, run make records")
    points = transistor_points(transistors)
    print(f"plots: lo_range from {path} and {transistors}")
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            trimmed = float(row["hr3_trimmed_db"]) if row.get("hr3_trimmed_db") else None
            table.setdefault(row["corner"], []).append(
                (float(row["flo_ghz"]), float(row["cg_db"]), float(row["hr3_db"]), float(row["hr5_db"]), trimmed))
    if not table:
        raise MissingInput(f"{path} holds no rows")

    figure, (gain, rejection, high) = plt.subplots(3, 1, figsize=(SIZE[0], 6.2), dpi=DPI, sharex=True,
                                                   gridspec_kw={"height_ratios": [1, 2, 1]})
    order = CORNERS + sorted((set(table) | set(points)) - set(CORNERS))
    color = {corner: f"C{index}" for index, corner in enumerate(order)}

    # draw the model's curves thin
    corners = [corner for corner in order if corner in table]
    for corner in corners:
        rows = sorted(table[corner])
        frequency = [row[0] for row in rows]
        line = {"color": color[corner], "markersize": 2.5, "linewidth": 0.9, "alpha": 0.7}
        gain.plot(frequency, [row[1] for row in rows], "o-", **line)
        rejection.plot(frequency, [row[2] for row in rows], "o-", **line)
        rejection.plot(frequency, [row[3] for row in rows], "s--", **line)
        if all(row[4] is not None for row in rows):
            rejection.plot(frequency, [row[4] for row in rows], "^:", **line)

    # mark the transistor points large, each corner a little to the side
    measured = [corner for corner in order if corner in points]
    marker = {"markersize": 6, "markeredgecolor": "0.15", "markeredgewidth": 0.7, "linestyle": "none"}
    for rank, corner in enumerate(measured):
        dodge = 0.004 * (rank - (len(measured) - 1) / 2)
        for code_set, name, panel, shape in TRANSISTOR_SERIES:
            rows = points[corner].get(code_set, [])
            (gain, rejection, high)[panel].plot([row["flo_ghz"] + dodge for row in rows], [row[name] for row in rows],
                                                shape, color=color[corner], **marker)
    for harmonic in (7, 9):
        level = 20 * math.log10(harmonic)
        high.axhline(level, color="0.3", linestyle="--", linewidth=0.8)
        high.text(0.358, level, f"20 log10({harmonic})", fontsize=6.5, va="center", ha="left", color="0.3")

    gain.set_ylabel("CG (dB)")
    rejection.set_ylabel("HR3, HR5 (dB)")
    high.set_ylabel("HR7, HR9 (dB)")
    high.set_xlabel("fLO (GHz)")
    high.set_xlim(0.14, 0.38)
    low, top = high.get_ylim()
    high.set_ylim(min(low, 15.5), max(top, 20.5))
    gain.set_title("Conversion gain and harmonic rejection over the LO range, no mismatch", fontsize=10, pad=16)
    keys = [Line2D([], [], color=color[corner], linewidth=3, label=corner) for corner in order
            if corner in table or corner in points]
    gain.add_artist(gain.legend(handles=keys, fontsize=7, ncol=len(keys), loc="lower center",
                                bbox_to_anchor=(0.5, 1.0), frameon=False))
    # name the styles once in each panel
    def curve(shape, style, text):
        return Line2D([], [], color="0.3", marker=shape, markersize=2.5, linewidth=0.9, linestyle=style, label=text)

    def point(shape, text):
        return Line2D([], [], color="0.6", marker=shape, label=text, **marker)

    gain.legend(handles=[curve("o", "-", "model"), point("o", "transistors, I, mid-code")], fontsize=6.5, ncol=2,
                loc="lower left")
    rejection.legend(handles=[curve("o", "-", "model, HR3 mid-code"), curve("s", "--", "model, HR5 mid-code"),
                              curve("^", ":", "model, HR3, codes of 0.35 GHz"), point("o", "transistors, HR3 mid-code"),
                              point("s", "transistors, HR5 mid-code"),
                              point("^", "transistors, HR3, codes of 0.35 GHz")], fontsize=6.5, ncol=2, loc="upper left")
    rejection.set_ylim(top=rejection.get_ylim()[1] + 12)
    high.legend(handles=[point("o", "HR7, mid-code"), point("s", "HR9, mid-code")], fontsize=6.5, ncol=2,
                loc="lower left")
    for axis in (gain, rejection, high):
        axis.grid(alpha=0.3)

    def written(source):
        return datetime.datetime.fromtimestamp(source.stat().st_mtime).strftime("%Y-%m-%d")

    model = ", ".join(word for word in (f"lines: Python model, {path}", ", ".join(corners), label,
                                        f"written {written(path)}") if word)
    bench = ", ".join(word for word in (f"markers: signoff/cherm.toml, bench lo_range, {transistors}",
                                        ", ".join(measured), transistor_label, f"written {written(transistors)}")
                      if word)
    save(plt, figure, out / "lo_range.png", f"{model}\n{bench}")


def main():
    parser = argparse.ArgumentParser(
        description="Make the datasheet plots in doc/ (every PNG there except cherm_core_layout.png)"
                    " from the run folders of signoff run and signoff sim.")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/cherm"),
                        help="folder of a signoff run of signoff/cherm.toml (trim, noise, tia_loop)")
    parser.add_argument("--sim", type=Path, action="append",
                        help="folder of a signoff sim run (tia_loop, lo_timing), searched before --signoff;"
                             " can be given more than once, default every build/signoff/cherm.sim.* folder")
    parser.add_argument("--records", type=Path, default=Path("build/records"), help="folder of lo_range.csv")
    parser.add_argument("--label", default="", help="commit or run that the --signoff folder comes from")
    parser.add_argument("--sim-label", default="", help="commit or run that the --sim folders come from")
    parser.add_argument("--records-label", default="", help="commit that build/records comes from")
    parser.add_argument("--lo-range", type=Path, default=Path("build/lo_range/lo_range.csv"),
                        help="merged table of the lo_range bench (make lo_range)")
    parser.add_argument("--lo-range-label", default="", help="commit and cells that the --lo-range table comes from")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=["hr_samples", "noise_contributions", "tia_loop", "lo_phases", "lo_range"],
                        help="make these plots alone")
    arguments = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("plots: matplotlib is missing, install the plot extra of pyproject.toml (pip install '.[plot]')")
    plt.rcParams.update({"font.size": 8})
    arguments.out.mkdir(parents=True, exist_ok=True)

    # collect the bench folders, sim runs first
    sims = arguments.sim
    if sims is None:
        sims = sorted(Path("build/signoff").glob("cherm.sim.*"), key=lambda folder: -folder.stat().st_mtime)
    runs = []
    for bench in ("trim", "noise", "tia_loop", "lo_timing"):
        for top in sims:
            runs.append(Run(top, bench, arguments.sim_label))
        runs.append(Run(arguments.signoff, bench, arguments.label))

    plots = {
        "hr_samples": lambda: hr_samples(plt, runs, arguments.out),
        "noise_contributions": lambda: noise_contributions(plt, runs, arguments.out),
        "tia_loop": lambda: tia_loop(plt, runs, arguments.out),
        "lo_phases": lambda: lo_phases(plt, runs, arguments.out),
        "lo_range": lambda: lo_range(plt, arguments.records, arguments.records_label, arguments.lo_range,
                                     arguments.lo_range_label, arguments.out),
    }
    made, skipped = [], []
    for name, make in plots.items():
        if arguments.only and name not in arguments.only:
            continue
        try:
            make()
            made.append(name)
        except MissingInput as error:
            print(f"{name}: {error}")
            skipped.append(name)
    print(f"plots: made {len(made)}, skipped {len(skipped)}{' (' + ', '.join(skipped) + ')' if skipped else ''}")


if __name__ == "__main__":
    main()

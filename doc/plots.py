#!/usr/bin/env python3
import argparse
import contextlib
import dataclasses
import io
import pathlib
import re
import shlex
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okasense import measure, post, tia4bench, trim, waveform

SIZE = (6.4, 4.0)  # inches, at 100 dpi
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
TEMPERATURE_STYLES = {-40.0: ":", 27.0: "-", 125.0: "--"}
RANGES = (("500k", "500 kΩ"), ("3m9", "3.9 MΩ"))
READY_LEVEL = 0.6  # V, threshold of the meas lines in benches/range.sp
FIGURE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
VARIABLE = re.compile(r"\$(\w+)")
MEASUREMENT = re.compile(r"(\w+)\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)")


class PlotError(Exception):
    pass


READ_ERRORS = (PlotError, waveform.WaveformError, measure.MeasureError)


# RUN FOLDERS

@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    corner: str
    keys: dict
    parameters: dict

    @property
    def temp(self):
        return self.parameters["temp"]

    @property
    def label(self):
        return f"{self.corner} {self.temp:g} °C"


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path.read_text()


def parse_run_name(name):
    """Corner and swept values from a run folder name (slow_iin_10n_temp_-40_sample_3)."""
    words = name.split("_")
    if len(words) % 2 != 1 or not words[0]:
        raise PlotError(f"{name}: not a run folder name (corner, then name_value pairs)")
    keys = dict(zip(words[1::2], words[2::2]))
    if len(keys) != len(words) // 2:
        raise PlotError(f"{name}: a swept value appears twice")
    return words[0], keys


def run_parameters(folder):
    """Temperature and .param values the run simulated, from its deck (or the trim bench's header)."""
    folder = pathlib.Path(folder)
    for name in ("run.sp", "header.spice"):
        if (folder / name).is_file():
            return deck_parameters(folder / name)
    raise PlotError(f"{folder}: neither run.sp nor header.spice")


def deck_parameters(deck):
    # Later definitions win, as signoff appends the run's own values after the deck.
    parameters = {}
    for number, line in enumerate(read_text(deck).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".temp":
            if len(words) != 2:
                raise PlotError(f"{deck}:{number}: cannot read {line.strip()!r}")
            parameters["temp"] = words[1]
        elif keyword == ".param":
            for name, value in ASSIGNMENT.findall(line.split(None, 1)[1] if len(words) > 1 else ""):
                parameters[name.lower()] = value

    numbers = {}
    for name, value in parameters.items():
        try:
            numbers[name] = post.spice_number(value)
        except argparse.ArgumentTypeError:
            continue
    if "temp" not in numbers:
        raise PlotError(f"{deck}: no .temp line")
    return numbers


def parameter(run, name):
    if name not in run.parameters:
        raise PlotError(f"{run.folder}: the deck sets no {name}")
    return run.parameters[name]


def bench_runs(result, bench):
    folder = pathlib.Path(result) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    runs = []
    for child in sorted(folder.iterdir()):
        if child.is_dir():
            corner, keys = parse_run_name(child.name)
            runs.append(Run(child, corner, keys, run_parameters(child)))
    if not runs:
        raise PlotError(f"{folder}: no run folders")
    return runs


def find_run(runs, corner, temp):
    """The run at one corner and temperature with nothing else swept."""
    for run in runs:
        if run.corner == corner and run.temp == temp and set(run.keys) <= {"temp"}:
            return run
    folder = runs[0].folder.parent
    raise PlotError(f"{folder}: no run at {corner} {temp:g} C")


def read_figures(path):
    """Figures a post step or command bench printed, one 'name = number' a line."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} appears twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: {value!r} is not a number") from None
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def read_figure(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise PlotError(f"{path}: no {name}")
    return figures[name]


def read_measurement(path, name):
    """Target time of a 'meas tran' line in an ngspice log."""
    for line in read_text(path).splitlines():
        match = MEASUREMENT.fullmatch(line.strip())
        if match and match.group(1) == name:
            try:
                return float(match.group(3))
            except ValueError:
                raise PlotError(f"{path}: {name} has target {match.group(3)!r}") from None
    raise PlotError(f"{path}: no measurement {name}")


def post_arguments(run, command):
    """Arguments that signoff passed to okasense.post for this run, from post.log.cmd."""
    path = run.folder / "post.log.cmd"
    for word in shlex.split(read_text(path)):
        inner = shlex.split(word)
        if "okasense.post" in inner:
            words = inner[inner.index("okasense.post") + 1:]
            if "&&" in words:
                words = words[:words.index("&&")]
            break
    else:
        raise PlotError(f"{path}: no okasense.post command")
    if not words or words[0] != command:
        raise PlotError(f"{path}: not an okasense.post {command} command")

    # SIGNOFF VARIABLES
    values = {"SIGNOFF_DIR": str(run.folder), "SIGNOFF_VDD": f"{parameter(run, 'vdd'):g}"}
    for index, word in enumerate(words):
        for name in VARIABLE.findall(word):
            if name not in values:
                raise PlotError(f"{path}: unknown variable ${name}")
            word = word.replace(f"${name}", values[name])
        words[index] = word

    messages = io.StringIO()
    try:
        with contextlib.redirect_stderr(messages):
            return post.parser().parse_args(words)
    except SystemExit:
        message = messages.getvalue().strip().splitlines()
        raise PlotError(f"{path}: {message[-1] if message else 'cannot read the arguments'}") from None


def worst_run(runs, name, sense, tiebreak=None):
    """Run whose post.log figure is worst, with a second figure to break a tie."""
    def key(run):
        path = run.folder / "post.log"
        value = read_figure(path, name)
        second = read_figure(path, tiebreak) if tiebreak else 0.0
        return (value, second) if sense == "max" else (-value, -second)

    return max(runs, key=key)


# LIMITS AND CORNERS

def read_limits(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def row_limits(limits, name, path):
    for row in limits.get("spec", []):
        if row.get("name") == name:
            if "min" not in row or "max" not in row:
                raise PlotError(f"{path}: row {name} lacks min or max")
            return float(row["min"]), float(row["max"])
    raise PlotError(f"{path}: no row {name}")


def row_minimum(limits, name, path):
    for row in limits.get("spec", []):
        if row.get("name") == name:
            if "min" not in row:
                raise PlotError(f"{path}: row {name} has no min")
            return float(row["min"])
    raise PlotError(f"{path}: no row {name}")


def corner_names(limits, path):
    corners = {}
    for corner in limits.get("corner", []):
        try:
            corners[corner["name"]] = f"{corner['name']} ({corner['process']}, {float(corner['vdd']):.1f} V)"
        except KeyError as error:
            raise PlotError(f"{path}: corner without {error}") from None
    if not corners:
        raise PlotError(f"{path}: no corners")
    return corners


# CURVES

def deviation(current, out, vdd):
    """OUT's deviation from its least-squares line over the linearity row's window.

    Returns OUT, the deviation (both V, inside the window) and the largest
    deviation as a fraction of full scale, as okasense.post computes it.
    """
    low, high = post.OUT_LOW, vdd - post.OUT_HEADROOM
    largest = measure.nonlinearity(current, out, low, high)
    window = (out >= low) & (out <= high)
    slope, intercept = np.polyfit(current[window], out[window], 1)
    return out[window], out[window] - (slope * current[window] + intercept), largest


def loop_response(path):
    record = waveform.read(path)
    frequency = record["frequency"].real
    gain = record["loop"]
    margin, unity = measure.phase_margin(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return frequency, 20 * np.log10(np.abs(gain)), phase, margin, unity


def rejection(path):
    record = waveform.read(path)
    return record["frequency"].real, record["rejection"].real


def noise_density(path):
    record = waveform.read(path)
    return record["frequency"].real, record["onoise_spectrum"].real


# LOADERS

@dataclasses.dataclass
class Plot:
    title: str
    folders: list
    data: object
    notes: list = dataclasses.field(default_factory=list)


class Sources:
    def __init__(self, run, overrides, limits_path):
        self.run = pathlib.Path(run)
        self.overrides = {bench: pathlib.Path(folder) for bench, folder in overrides.items()}
        self.limits_path = pathlib.Path(limits_path)
        self.limits = read_limits(self.limits_path)
        self.corners = corner_names(self.limits, self.limits_path)

    def runs(self, bench):
        runs = bench_runs(self.overrides.get(bench, self.run), bench)
        order = list(self.corners)
        for run in runs:
            if run.corner not in self.corners:
                raise PlotError(f"{run.folder}: corner {run.corner} is not in {self.limits_path}")
        return sorted(runs, key=lambda run: (order.index(run.corner), run.temp, run.folder.name))


def load_linearity(sources):
    curves = []
    for run in sources.runs("linearity"):
        vdd = parameter(run, "vdd")
        for range_name, range_label in RANGES:
            name = "linearity.txt" if range_name == "500k" else f"linearity_{range_name}.txt"
            record = waveform.read(run.folder / name)
            current = record["i(vsense)"]
            out = record["v(out)"]
            window_out, error, largest = deviation(current, out, vdd)
            curves.append({"run": run, "range": range_label, "current": current, "out": out,
                           "window_out": window_out, "error": error, "largest": largest})
    return curves


def load_transfer(sources):
    curves = load_linearity(sources)
    folders = sorted({curve["run"].folder for curve in curves})
    return Plot("Transfer, both ranges", folders, curves)


def load_deviation(sources):
    curves = load_linearity(sources)
    folders = sorted({curve["run"].folder for curve in curves})
    return Plot("Deviation from the best straight line", folders, curves)


def load_wake(sources):
    runs = sources.runs("wake")
    run = worst_run(runs, "wake_us", "max", tiebreak="out_settle_us")
    arguments = post_arguments(run, "wake")
    record = waveform.read(run.folder / "wake.txt", end=arguments.end)
    figures = read_figures(run.folder / "post.log")
    for name in ("out_settle_us", "ready_us", "wake_us"):
        if name not in figures:
            raise PlotError(f"{run.folder / 'post.log'}: no {name}")
    data = {"run": run, "time": record[arguments.time], "out": record[arguments.out],
            "ready": record[arguments.ready], "release": arguments.release,
            "threshold": arguments.ready_high, "iin": parameter(run, "iin"), **figures}
    note = f"Largest wake_us of {len(runs)} runs, ties broken by out_settle_us."
    return Plot(f"Wake-up, {run.label}, {data['iin'] * 1e6:g} µA, 3.9 MΩ", [run.folder], data, [note])


def load_switch(sources):
    """The four-channel macro's switch deck at tt, with the figures its command printed."""
    run = find_run(sources.runs("switch"), "tt", 27.0)
    record = waveform.read(run.folder / "switch.txt", end=tia4bench.SWITCH_END)
    figures = read_figures(run.folder / "command.log")
    names = [f"{kind}_to_{name}_us" for kind in ("switch", "out_settle", "ready", "break") for name in tia4bench.CURRENTS]
    for name in names:
        if name not in figures:
            raise PlotError(f"{run.folder / 'command.log'}: no {name}")
    data = {"run": run, "time": record["time"], "out": record["v(out)"], "ready": record["v(ready)"],
            "amp0": record["v(xdut.amp0)"], "amp1": record["v(xdut.amp1)"],
            "threshold": parameter(run, "vddl") / 2, **figures}
    return Plot(f"Channel switch, four-channel macro, {run.label}", [run.folder], data,
                ["CH to channel 0 (0.5 µA) at 50 µs, back to channel 1 (10 nA) at 80 µs, both 3.9 MΩ."])


def load_range(sources):
    run = find_run(sources.runs("range"), "tt", 27.0)
    arguments = post_arguments(run, "range")
    record = waveform.read(run.folder / "range.txt", end=arguments.end)
    time = record[arguments.time]
    out = record[arguments.out]
    first, second = arguments.switch

    # LEGS, SETTLED AS okasense.post SETTLES THEM
    leg = time <= second
    legs = []
    for start, stop, final, label in ((first, second, out[leg][-1], "to 3.9 MΩ"),
                                      (second, time[-1], out[-1], "to 500 kΩ")):
        window = time <= stop
        tolerance = post.OUT_TOLERANCE * abs(final)
        settled = measure.settling_time(time[window], out[window], start, tolerance)
        legs.append({"start": start, "stop": stop, "final": final, "tolerance": tolerance,
                     "settled": settled, "label": label})

    log = run.folder / "run.log"
    falls = [read_measurement(log, "ready_fall_up"), read_measurement(log, "ready_fall_down")]
    notes = []
    ready = record["v(ready)"] if "v(ready)" in record else None
    if ready is None:
        notes.append("range.txt holds no READY, so only its falling edges (run.log) are marked.")
    data = {"run": run, "time": time, "out": out, "ready": ready, "legs": legs, "falls": falls,
            "iin": parameter(run, "iin"), "vddl": parameter(run, "vddl")}
    return Plot(f"Range change, {run.label}, {data['iin'] * 1e6:g} µA", [run.folder], data, notes)


def load_loop(sources):
    runs = sources.runs("tia_loop")
    typical = find_run(runs, "tt", 27.0)
    curves = []
    folders = {typical.folder}
    for range_name, range_label in RANGES:
        worst = worst_run(runs, f"pm_{range_name}_deg", "min")
        folders.add(worst.folder)
        picks = [typical] if worst is typical else [typical, worst]
        for run in picks:
            frequency, magnitude, phase, margin, unity = loop_response(run.folder / f"loop_{range_name}.txt")
            curves.append({"run": run, "range": range_label, "typical": run is typical, "frequency": frequency,
                           "magnitude": magnitude, "phase": phase, "margin": margin, "unity": unity})
    return Plot("TIA loop gain, opened at the inverting input", sorted(folders), curves)


def load_offset(sources):
    groups = {}
    runs = sources.runs("trim")
    bench = runs[0].folder.parent
    for run in runs:
        if "sample" not in run.keys:
            raise PlotError(f"{run.folder}: trim run without a sample number")
        figures = read_figures(run.folder / "command.log")
        for name in ("raw_offset_mv", "trim_code", "offset_mv"):
            if name not in figures:
                raise PlotError(f"{run.folder / 'command.log'}: no {name}")
        prefix = run.folder.name.rsplit("_sample_", 1)[0]
        group = groups.setdefault(prefix, {"corner": run.corner, "temp": run.temp,
                                           "swept": "temp" in run.keys, "raw": [], "trimmed": []})
        group["raw"].append(figures["raw_offset_mv"])
        group["trimmed"].append(figures["offset_mv"])

    order = list(sources.corners)
    ordered = sorted(groups.values(), key=lambda group: (order.index(group["corner"]), group["swept"], group["temp"]))
    data = {"groups": ordered,
            "limit_27c": row_limits(sources.limits, "offset_trimmed_27c", sources.limits_path),
            "limit": row_limits(sources.limits, "offset_trimmed", sources.limits_path)}
    folders = [bench / f"{prefix}_sample_*" for prefix in groups]
    notes = []
    if any(not group["swept"] for group in ordered):
        notes.append("* runs of the 27 °C row, without a temperature sweep.")
    return Plot("Input offset before and after trim", folders, data, notes)


def load_noise(sources):
    curves = []
    runs = sources.runs("noise")
    for run in runs:
        for range_name, range_label in RANGES:
            frequency, density = noise_density(run.folder / f"noise_{range_name}.txt")
            curves.append({"run": run, "range": range_label, "frequency": frequency, "density": density})
    return Plot("Output noise density, zero input", [run.folder for run in runs], curves)


def load_psrr(sources):
    curves = []
    runs = sources.runs("psrr")
    for run in runs:
        for range_name, range_label in RANGES:
            frequency, decibels = rejection(run.folder / f"psrr_{range_name}.txt")
            curves.append({"run": run, "range": range_label, "frequency": frequency, "rejection": decibels})
    limit = row_minimum(sources.limits, "psrr_100k", sources.limits_path)
    return Plot("VDD rejection, OUT against VDD", [run.folder for run in runs], {"curves": curves, "limit": limit})


# DRAWING

def corner_colour(corner):
    return CORNER_COLOURS.get(corner, "tab:purple")


def temperature_style(temp):
    return TEMPERATURE_STYLES.get(temp, "-.")


def corner_legend(axes, runs, corners, **options):
    handles = [Line2D([], [], color=corner_colour(name), label=corners[name])
               for name in corners if any(run.corner == name for run in runs)]
    temps = sorted({run.temp for run in runs})
    handles += [Line2D([], [], color="0.3", linestyle=temperature_style(temp), label=f"{temp:g} °C") for temp in temps]
    axes.legend(handles=handles, **options)


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def source_line(plot):
    folders = [str(folder) for folder in plot.folders]
    if len(folders) == 1:
        return f"Run: {folders[0]}"
    parents = sorted({str(pathlib.Path(folder).parent) for folder in folders})
    names = ", ".join(pathlib.Path(folder).name for folder in folders)
    if len(parents) == 1 and len(names) < 70:
        return f"Runs: {parents[0]}/ {names}"
    return f"Runs: {', '.join(parents)} ({len(folders)} folders)"


def save(figure, plot, path):
    lines = [source_line(plot)] + plot.notes
    figure.suptitle(plot.title, fontsize=11)
    figure.tight_layout(rect=(0, 0.025 + 0.03 * len(lines), 1, 1))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", va="bottom")
    metadata = {"Title": plot.title, "Source": "\n".join(str(folder) for folder in plot.folders)}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def draw_transfer(plot, corners, path):
    figure, axes = new_figure(1, 2)
    for index, (_, range_label) in enumerate(RANGES):
        for curve in (curve for curve in plot.data if curve["range"] == range_label):
            run = curve["run"]
            axes[index].plot(curve["current"] * 1e6, curve["out"], color=corner_colour(run.corner),
                             linestyle=temperature_style(run.temp), linewidth=1)
        axes[index].set_title(range_label, fontsize=9)
        axes[index].set_xlabel("IN current (µA)")
        axes[index].grid(alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    corner_legend(axes[1], [curve["run"] for curve in plot.data], corners, fontsize=7, loc="lower right")
    save(figure, plot, path)


def draw_deviation(plot, corners, path):
    figure, axes = new_figure(1, 2, sharey=True)
    for index, (_, range_label) in enumerate(RANGES):
        curves = [curve for curve in plot.data if curve["range"] == range_label]
        for curve in curves:
            run = curve["run"]
            axes[index].plot(curve["window_out"], curve["error"] * 1e6, color=corner_colour(run.corner),
                             linestyle=temperature_style(run.temp), linewidth=1)
        largest = max(curve["largest"] for curve in curves)
        axes[index].set_title(f"{range_label}, largest {100 * largest:.2g} % FS", fontsize=9)
        axes[index].set_xlabel("OUT (V), 0.2 V to VDD - 0.2 V")
        axes[index].grid(alpha=0.3)
    axes[0].set_ylabel("Deviation (µV)")
    corner_legend(axes[0], [curve["run"] for curve in plot.data], corners, fontsize=7, loc="upper center", ncol=2)
    save(figure, plot, path)


def draw_wake(plot, corners, path):
    data = plot.data
    figure, axes = new_figure()
    time = data["time"] * 1e6
    release = data["release"] * 1e6
    final = data["out"][-1]
    tolerance = post.OUT_TOLERANCE * abs(final)

    axes.axhspan(final - tolerance, final + tolerance, color="tab:blue", alpha=0.2, label="OUT final ± 1 %")
    axes.plot(time, data["out"], color="tab:blue", linewidth=1.2, label="OUT")
    axes.axvline(release, color="0.4", linestyle=":", linewidth=1, label="EN rises")
    settled = release + data["out_settle_us"]
    axes.axvline(settled, color="tab:blue", linestyle="--", linewidth=1,
                 label=f"OUT within 1 %, {data['out_settle_us']:.1f} µs")
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("OUT (V)")
    axes.grid(alpha=0.3)

    ready_axes = axes.twinx()
    ready_axes.plot(time, data["ready"], color="tab:orange", linewidth=1.2, label="READY")
    edge = release + data["ready_us"]
    ready_axes.axvline(edge, color="tab:orange", linestyle="--", linewidth=1,
                       label=f"READY high, {data['ready_us']:.1f} µs")
    ready_axes.plot([edge], [data["threshold"]], marker="o", color="tab:orange", markersize=4)
    ready_axes.set_ylabel("READY (V)")
    ready_axes.set_ylim(-0.05, 1.6 * max(data["ready"].max(), data["threshold"]))

    handles, labels = axes.get_legend_handles_labels()
    more_handles, more_labels = ready_axes.get_legend_handles_labels()
    axes.legend(handles + more_handles, labels + more_labels, fontsize=7, loc="lower right")
    save(figure, plot, path)


def draw_range(plot, corners, path):
    data = plot.data
    figure, axes = new_figure()
    time = data["time"] * 1e6
    for index, (leg, colour) in enumerate(zip(data["legs"], ("tab:purple", "tab:green"))):
        start, stop = leg["start"] * 1e6, leg["stop"] * 1e6
        axes.fill_between([start, stop], leg["final"] - leg["tolerance"], leg["final"] + leg["tolerance"],
                          color=colour, alpha=0.3, linewidth=0, label="OUT final ± 1 %" if index == 0 else None)
        axes.axvline(start, color="0.4", linestyle=":", linewidth=1, label="RANGE changes" if index == 0 else None)
        settled = start + leg["settled"] * 1e6
        axes.axvline(settled, color=colour, linestyle="--", linewidth=1,
                     label=f"RANGE {leg['label']}, within 1 % after {leg['settled'] * 1e6:.1f} µs")
    axes.plot(time, data["out"], color="tab:blue", linewidth=1.2, label="OUT")
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("OUT (V)")
    axes.set_ylim(-0.1, 1.85 * data["out"].max())
    axes.grid(alpha=0.3)

    ready_axes = axes.twinx()
    if data["ready"] is not None:
        ready_axes.plot(time, data["ready"], color="tab:orange", linewidth=1, label="READY")
    falls = [fall * 1e6 for fall in data["falls"]]
    ready_axes.plot(falls, [READY_LEVEL] * len(falls), linestyle="none", marker="v", color="tab:orange",
                    label="READY falls (run.log)")
    ready_axes.set_ylabel("READY (V)")
    ready_axes.set_ylim(-0.05, 1.85 * data["vddl"])

    handles, labels = axes.get_legend_handles_labels()
    more_handles, more_labels = ready_axes.get_legend_handles_labels()
    axes.legend(handles + more_handles, labels + more_labels, fontsize=7, loc="upper left")
    save(figure, plot, path)


def draw_loop(plot, corners, path):
    figure, (magnitude_axes, phase_axes) = new_figure(2, 1, sharex=True)
    colours = {label: colour for (_, label), colour in zip(RANGES, ("tab:blue", "tab:red"))}
    for curve in plot.data:
        style = "-" if curve["typical"] else "--"
        label = f"{curve['range']}, {curve['run'].label}, PM {curve['margin']:.1f}°"
        magnitude_axes.semilogx(curve["frequency"], curve["magnitude"], color=colours[curve["range"]],
                                linestyle=style, linewidth=1, label=label)
        phase_axes.semilogx(curve["frequency"], curve["phase"], color=colours[curve["range"]],
                            linestyle=style, linewidth=1)
        phase_axes.plot([curve["unity"]], [curve["margin"] - 180], marker="o", markersize=3,
                        color=colours[curve["range"]])
    magnitude_axes.axhline(0, color="0.4", linewidth=0.8)
    phase_axes.axhline(-180, color="0.4", linewidth=0.8)
    phase_axes.set_ylim(-200, max(60, max(curve["phase"].max() for curve in plot.data) + 10))
    phase_axes.set_yticks([-180, -90, 0])
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("Phase (°)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    magnitude_axes.legend(fontsize=7, loc="lower left")
    save(figure, plot, path)


def draw_offset(plot, corners, path):
    data = plot.data
    figure, axes = new_figure()
    low, high = data["limit"]
    axes.axhline(low, color="tab:red", linestyle="--", linewidth=1, label=f"offset_trimmed, {low:g} to {high:g} mV")
    axes.axhline(high, color="tab:red", linestyle="--", linewidth=1)

    labels = []
    drawn = set()
    for index, group in enumerate(data["groups"]):
        spread = np.linspace(-0.08, 0.08, len(group["raw"]))
        raw_label = f"before trim (code {trim.MIDDLE_CODE})" if "raw" not in drawn else None
        trimmed_label = "after trim" if "trimmed" not in drawn else None
        drawn |= {"raw", "trimmed"}
        axes.plot(index - 0.18 + spread, group["raw"], linestyle="none", marker="o", markersize=3,
                  markerfacecolor="none", color="0.5", label=raw_label)
        axes.plot(index + 0.18 + spread, group["trimmed"], linestyle="none", marker="o", markersize=3,
                  color=corner_colour(group["corner"]), label=trimmed_label)
        if group["corner"] == "tt" and group["temp"] == 27.0:
            low_27c, high_27c = data["limit_27c"]
            label = f"offset_trimmed_27c, {low_27c:g} to {high_27c:g} mV" if "27c" not in drawn else None
            drawn.add("27c")
            axes.hlines([low_27c, high_27c], index - 0.4, index + 0.4, color="tab:purple", linewidth=1.5, label=label)
        star = "" if group["swept"] else "*"
        labels.append(f"{group['corner']}{star}\n{group['temp']:g} °C")

    axes.set_xticks(range(len(labels)), labels, fontsize=7)
    axes.set_xlim(-0.6, len(labels) - 0.4)
    top = max(max(group["raw"] + group["trimmed"]) for group in data["groups"])
    axes.set_ylim(min(low, *(min(group["raw"] + group["trimmed"]) for group in data["groups"])) - 0.4,
                  max(high, top) + 1.4)
    axes.set_ylabel("Input offset (mV)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    save(figure, plot, path)


def draw_noise(plot, corners, path):
    figure, axes = new_figure()
    styles = {label: style for (_, label), style in zip(RANGES, ("--", "-"))}
    for curve in plot.data:
        run = curve["run"]
        axes.loglog(curve["frequency"], curve["density"] * 1e9, color=corner_colour(run.corner),
                    linestyle=styles[curve["range"]], linewidth=1, label=f"{curve['range']}, {run.label}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("OUT noise (nV/√Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    save(figure, plot, path)


def draw_psrr(plot, corners, path):
    figure, axes = new_figure()
    styles = {label: style for (_, label), style in zip(RANGES, ("--", "-"))}
    axes.axvspan(1e6, 4e6, color="0.85", label="PMIC regulators switch")
    for curve in sorted(plot.data["curves"], key=lambda curve: curve["range"] != RANGES[0][1]):
        run = curve["run"]
        axes.semilogx(curve["frequency"], curve["rejection"], color=corner_colour(run.corner),
                      linestyle=styles[curve["range"]], linewidth=1, label=f"{curve['range']}, {run.label}")
    axes.plot([1e5], [plot.data["limit"]], linestyle="none", marker="^", color="0.2",
              label=f"psrr_100k, at least {plot.data['limit']:g} dB")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VDD rejection (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    save(figure, plot, path)


def draw_switch(plot, corners, path):
    data = plot.data
    figure, (axes, enables) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": (3, 1)})
    time = data["time"] * 1e6
    shown = time >= 45
    axes.plot(time[shown], data["out"][shown], color="tab:blue", linewidth=1.2, label="OUT")
    for start, stop, name, label in ((50, 80, "500na", "0.5 µA"), (80, 110, "10na", "10 nA")):
        leg = (time >= start) & (time <= stop)
        final = data["out"][leg][-1]
        tolerance = post.OUT_TOLERANCE * abs(final)
        axes.fill_between([start, stop], final - tolerance, final + tolerance, color="tab:blue", alpha=0.2,
                          linewidth=0, label="OUT final ± 1 %" if name == "500na" else None)
        done = start + data[f"switch_to_{name}_us"]
        axes.axvline(done, color="tab:red", linestyle="--", linewidth=1,
                     label=f"to {label}: READY with OUT settled, {data[f'switch_to_{name}_us']:.1f} µs")
    for start in (50, 80):
        axes.axvline(start, color="0.4", linestyle=":", linewidth=1)
    axes.set_ylabel("OUT (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center right")

    enables.plot(time[shown], data["amp1"][shown], color="tab:purple", linewidth=1, label="amp_en, channel 1")
    enables.plot(time[shown], data["amp0"][shown], color="tab:green", linewidth=1, label="amp_en, channel 0")
    enables.plot(time[shown], data["ready"][shown], color="tab:orange", linewidth=1, linestyle="--", label="READY")
    enables.set_xlabel("Time (µs)")
    enables.set_ylabel("Logic (V)")
    enables.set_title(f"Break before make {data['break_to_500na_us']:.2f} µs and {data['break_to_10na_us']:.2f} µs",
                      fontsize=8)
    enables.grid(alpha=0.3)
    enables.legend(fontsize=6.5, loc="center left", ncol=3)
    save(figure, plot, path)


PLOTS = [
    ("transfer", load_transfer, draw_transfer),
    ("linearity", load_deviation, draw_deviation),
    ("wake", load_wake, draw_wake),
    ("range", load_range, draw_range),
    ("loop", load_loop, draw_loop),
    ("offset", load_offset, draw_offset),
    ("noise", load_noise, draw_noise),
    ("psrr", load_psrr, draw_psrr),
    ("switch", load_switch, draw_switch),
]
BY_NAME_ONLY = {"switch"}


def bench_override(text):
    bench, equals, folder = text.partition("=")
    if not equals or not bench or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not BENCH=FOLDER")
    return bench, folder


def parser():
    main_parser = argparse.ArgumentParser(description="Datasheet curves from a signoff result folder.")
    main_parser.add_argument("--run", required=True, help="result folder of signoff run or signoff sim")
    main_parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    main_parser.add_argument("--bench-run", type=bench_override, action="append", default=[], metavar="BENCH=FOLDER",
                             help="take one bench's runs from another result folder")
    main_parser.add_argument("--limits", default=str(ROOT / "signoff" / "tia.limits.toml"),
                             help="limits file with the corners, the offset rows and the PSRR row")
    main_parser.add_argument("--only", nargs="+", choices=[name for name, _, _ in PLOTS], help="draw only these")
    return main_parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    # The switch plot reads a run of the four-channel configuration and is drawn only by name.
    chosen = [entry for entry in PLOTS
              if (entry[0] in arguments.only if arguments.only else entry[0] not in BY_NAME_ONLY)]

    # Every input is read before anything is drawn, so a failure leaves no new picture behind.
    loaded = []
    errors = []
    try:
        sources = Sources(arguments.run, dict(arguments.bench_run), arguments.limits)
    except READ_ERRORS as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, load, draw in chosen:
        try:
            loaded.append((name, draw, load(sources)))
        except READ_ERRORS as error:
            errors.append(f"plots: {name}.png: {error}")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw, plot in loaded:
        path = out / f"{name}.png"
        draw(plot, sources.corners, path)
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

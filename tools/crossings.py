#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
RESULTS = ROOT / "crossings" / "results.rst"
PARALLEL = 4

BLOCK_BENCHES = ("opamp_loop", "tia_loop", "trimrange", "wake", "wake_shared")
DEVICE_BENCHES = ("opamp_loop", "wake", "wake_shared")
LEAKAGE_BENCHES = ("wake_shared",)
WAKE_CURRENTS = ("10n", "0.25u", "0.5u")

# The skewed-device crossings bear only on the op-amp, the level shifters and the
# leakage at IN, so they run those benches. The leakage crossings set the high
# supply against each process and temperature for IN's power-down level alone.
CROSSINGS = {
    "slow": BLOCK_BENCHES,
    "ff_3v0_hot_bcs": BLOCK_BENCHES,
    "ff_3v0_cold_wcs": BLOCK_BENCHES,
    "ss_3v0_hot_bcs": BLOCK_BENCHES,
    "sf_3v6_hot_wcs": BLOCK_BENCHES,
    "ff_3v6_hot_wcs": BLOCK_BENCHES,
    "sf_3v0_cold": DEVICE_BENCHES,
    "sf_3v0_hot": DEVICE_BENCHES,
    "sf_3v6_cold": DEVICE_BENCHES,
    "sf_3v6_hot": DEVICE_BENCHES,
    "fs_3v0_cold": DEVICE_BENCHES,
    "fs_3v0_hot": DEVICE_BENCHES,
    "fs_3v6_cold": DEVICE_BENCHES,
    "fs_3v6_hot": DEVICE_BENCHES,
    "ff_3v6_room_bcs": LEAKAGE_BENCHES,
    "tt_3v6_hot": LEAKAGE_BENCHES,
    "ss_3v6_hot_wcs": LEAKAGE_BENCHES,
}

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def load_configuration(path):
    text = tomllib.loads((ROOT / path).read_text())
    corners, rows = [], []
    includes = text.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_configuration(included)
        corners += more_corners
        rows += more_rows
    return corners + text.get("corner", []), rows + text.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def run(job, temperature, out):
    corner, bench, current = job
    folder = out / corner / (bench + (f"_{current}" if current else ""))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temperature:g}",
               "-j", "1", "--out", str(folder)]
    if current:
        command += ["--at", f"iin={current}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    return parse(result.stdout + result.stderr, bench, corner)


def parse(text, bench, corner):
    figures, verdicts, summary = {}, {}, None
    for line in text.splitlines():
        if match := ROW_LINE.match(line):
            verdicts[match[1]] = match[2]
        elif line.startswith(f"{bench} {corner}") and ": " in line:
            summary = line.split(": ", 1)[1]
            for word in summary.split(", "):
                name, _, value = word.partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    pass
    fault = None
    if not figures:
        fault = summary or (text.strip().splitlines() or ["signoff sim printed nothing"])[-1]
    return figures, verdicts, fault


def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    head = "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()
    return "\n".join([rule, head, rule, *body, rule])


def source_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", "spice", "benches", "rtl",
                             "okasense", "signoff/tia.toml", "signoff/tia.limits.toml", "crossings/crossings.toml",
                             "tools/crossings.py"],
                            cwd=ROOT, capture_output=True, text=True).stdout
    folders = {}
    for line in status.splitlines():
        path = line[3:]
        folders.setdefault(path.split("/")[0], []).append(path)
    changed = [paths[0] if len(paths) == 1 else f"{folder}/ ({len(paths)} files)" for folder, paths in sorted(folders.items())]
    return commit, changed


def write_results(outcomes, corners, rows, commit, changed, date):
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], row)

    figure_lines, wake_lines, misses = [], [], []
    for (corner, bench, current), (figures, verdicts, fault) in outcomes.items():
        condition = f"iin={current}" if current else ""
        if fault:
            figure_lines.append((corner, bench, condition, "", "", "", "RUN FAILED"))
            misses.append(f"{corner}, {bench} {condition}: the run failed ({fault})")
            continue
        for name, value in figures.items():
            row = by_figure.get(f"{bench}.{name}")
            if row is None:
                continue
            verdict = verdicts.get(row["name"], "not judged")
            verdict = "met" if verdict.startswith("met") else "MISSED" if verdict.startswith("missed") else verdict.upper()
            figure_lines.append((corner, bench, condition, name, f"{value:.5g}", limit_text(row), verdict))
            if verdict != "met":
                misses.append(f"{corner}, {bench} {condition}: {name} = {value:.5g}, limit {limit_text(row)}")
        if bench.startswith("wake") and {"out_settle_us", "ready_us"} <= figures.keys():
            lead = figures["ready_us"] - figures["out_settle_us"]
            source = current if bench == "wake" else "0, OUT from VDD"
            wake_lines.append((corner, source, f"{figures['out_settle_us']:.5g}", f"{figures['ready_us']:.5g}", f"{lead:.4g}"))

    corner_lines = []
    for corner in corners:
        if corner["name"] in CROSSINGS:
            passives = corner.get("res", "typ")
            corner_lines.append((corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['params']['vddl']:g}",
                                 f"{corner['temp']:g}", passives, ", ".join(CROSSINGS[corner["name"]])))

    source = f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    text = [
        "Corner crossings",
        "================",
        "",
        f"These figures come from ``make crossings`` run on {date} on {source}. Each block's shortest bench "
        "ran once at each crossing, on the channel macro's flat extraction, and at the crossing's own "
        "temperature. The limits are the specification's rows in ``signoff/tia.limits.toml`` and "
        "``signoff/tia.toml``, and each verdict is the one that ``signoff sim`` printed for its row.",
        "",
        "Crossings",
        "---------",
        "",
        "VDDL follows the supply end, and the HBT corner follows the passives (typ where none is given).",
        "",
        simple_table(("Corner", "Devices", "VDD (V)", "VDDL (V)", "Temp (C)", "Res and cap", "Benches"), corner_lines),
        "",
        "Rows",
        "----",
        "",
        simple_table(("Corner", "Bench", "Input", "Figure", "Value", "Limit", "Verdict"), figure_lines),
        "",
        "Wake-up against READY",
        "---------------------",
        "",
        "Times are from EN rising. The lead is how long before READY the output has settled within 1 %. "
        "The input '0, OUT from VDD' is the wake_shared bench: zero input after another channel held OUT at VDD, "
        "and EN 10 ns after a CLK edge, so READY comes half a clock later than in the wake bench.",
        "",
        simple_table(("Corner", "Input", "Output settled (us)", "READY (us)", "Lead (us)"), wake_lines),
        "",
        "Misses",
        "------",
        "",
        *([f"- {miss}" for miss in misses] or ["Every row was met at every crossing."]),
        "",
    ]
    RESULTS.write_text("\n".join(text))
    return misses


def main():
    parser = argparse.ArgumentParser(description="Shortest block benches at the corner crossings")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()

    corners, rows = load_configuration(CONFIG)
    temperatures = {corner["name"]: corner["temp"] for corner in corners}
    if missing := [name for name in CROSSINGS if name not in temperatures]:
        sys.exit(f"crossings: {CONFIG} has no corner {', '.join(missing)}")

    jobs = [(corner, bench, current) for corner, benches in CROSSINGS.items() for bench in benches
            for current in (WAKE_CURRENTS if bench == "wake" else (None,))]
    commit, changed = source_state()
    date = datetime.date.today().isoformat()

    # Wake runs are the longest, so they start first.
    order = sorted(jobs, key=lambda job: not job[1].startswith("wake"))
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run, job, temperatures[job[0]], out): job for job in order}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            outcomes[job] = future.result()
            print(f"[{count}/{len(jobs)}] {' '.join(part for part in job if part)}", flush=True)

    misses = write_results({job: outcomes[job] for job in jobs}, corners, rows, commit, changed, date)
    print(f"{len(misses)} misses; see {RESULTS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

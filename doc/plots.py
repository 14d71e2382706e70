import argparse
import csv
import glob
import math
import os
import shlex
import subprocess
import sys
import tomllib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure  # noqa: E402

CONFIG = "signoff/virna.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("tc", "line", "trim", "startup")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
DOC = os.path.join(ROOT, "doc")
DPI = 100
MOST_BYTES = 150_000
CIRCUIT = ("spice", "bench", "signoff", "layout")
NETLIST = "virna_core extracted, other blocks schematic"

MODEL_HEADER = ("temp_c", "model_na", "transistor_na")
MISMATCH_HEADER = ("sample", "tc_ppm", "trim_err_pct")


class PlotError(RuntimeError):
    pass


# runs

def run_folder(bench):
    return os.path.join(ROOT, "build", "signoff", f"virna.sim.{bench}")


def source(root=ROOT):
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *CIRCUIT], cwd=root, capture_output=True,
                             text=True, check=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return commit + (" with uncommitted changes to " + ", ".join(changed) if changed else "")


def run_bench(bench, corners=CORNERS):
    folder = run_folder(bench)
    log = os.path.join(ROOT, "build", "datasheet", f"{bench}.log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    stamp = source()

    # --samples 0 keeps the 40-sample rows of tc and trim out, which --corner would otherwise move to
    # every corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "-j", "2"]
    print(" ".join(command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)

    # a missed row also exits 1 and leaves its records, which the plots show; a run without them fails
    if result.returncode:
        print(f"signoff sim {bench} exited {result.returncode}, see {os.path.relpath(log, ROOT)}", flush=True)
    if not os.path.isdir(os.path.join(folder, "spec", bench)):
        raise PlotError(f"signoff sim {bench} exited {result.returncode} and left no records (see {log})")
    with open(os.path.join(folder, "source.txt"), "w") as handle:
        handle.write(f"commit = {stamp}\n")


def run_source(bench):
    path = os.path.join(run_folder(bench), "source.txt")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no record of the commit, so the {bench} run was not made by this script")
    with open(path) as handle:
        fields = handle.read().strip().split(" = ", 1)
    if len(fields) != 2 or fields[0] != "commit" or not fields[1]:
        raise PlotError(f"{path}: garbled")
    return fields[1]


def record(bench, corner, name=None, folder=None):
    # a row with `at` names its folder after the corner and the point, as in tt_temp_27
    base = os.path.join(folder or run_folder(bench), "spec", bench)
    found = [path for path in glob.glob(os.path.join(base, corner + "*"))
             if os.path.basename(path) == corner or os.path.basename(path).startswith(corner + "_")]
    if len(found) != 1:
        raise PlotError(f"{base}: {len(found)} run folders for corner {corner}")
    return os.path.join(found[0], name or f"{bench}.txt")


def post_arguments(bench, config=os.path.join(ROOT, CONFIG)):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    for entry in settings.get("bench", []):
        if entry.get("name") == bench:
            words = shlex.split(entry.get("post", ""))
            if bench not in words:
                raise PlotError(f"{config}: post of bench {bench} does not call it")
            return words[words.index(bench) + 1:]
    raise PlotError(f"{config}: no bench {bench}")


def trim_timing(config=os.path.join(ROOT, CONFIG)):
    arguments = post_arguments("trim", config)
    try:
        return float(arguments[0]), float(arguments[1])
    except (IndexError, ValueError):
        raise PlotError(f"{config}: trim post gives no step and first time") from None


def startup_event(config=os.path.join(ROOT, CONFIG)):
    arguments = post_arguments("startup", config)
    try:
        return float(arguments[0])
    except (IndexError, ValueError):
        raise PlotError(f"{config}: startup post gives no event time") from None


# csv inputs

def read_csv(path, header):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(field.strip() for field in row)]
    if not rows or tuple(field.strip() for field in rows[0]) != header:
        raise PlotError(f"{path}: header is not {','.join(header)}")
    if len(rows) < 3:
        raise PlotError(f"{path}: fewer than two data rows")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise PlotError(f"{path}:{number}: value that is not finite")
        values.append(numbers)
    data = np.array(values)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_model(path):
    table = read_csv(path, MODEL_HEADER)
    if np.any(np.diff(table["temp_c"]) <= 0):
        raise PlotError(f"{path}: temperature does not rise from row to row")
    if np.any(table["transistor_na"] <= 0) or np.any(table["model_na"] <= 0):
        raise PlotError(f"{path}: current not positive")
    return table


def read_mismatch(path):
    table = read_csv(path, MISMATCH_HEADER)
    samples = table["sample"]
    if np.any(samples != np.round(samples)) or len(set(samples)) != len(samples):
        raise PlotError(f"{path}: sample numbers are not distinct integers")
    return table


def model_error_pct(table):
    return (table["model_na"] - table["transistor_na"]) / table["transistor_na"] * 100.0


def worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


# figures

def save(figure, path, note):
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by doc/plots.py from {note}"})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MOST_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MOST_BYTES}")
    print(f"{os.path.relpath(path, ROOT)}: {size} bytes")
    return size


def bench_note(bench, commit):
    return f"signoff sim {CONFIG} {bench} at commit {commit} ({NETLIST})"


def sink_curves(path, sweep):
    table = measure.read_table(path, (sweep,) + measure.SINKS)
    return table[sweep], [table[name] * 1e9 for name in measure.SINKS]


def plot_sweep(bench, sweep, slope, label, title, xlabel, output):
    figure, axis = plt.subplots(figsize=(8.0, 4.0))
    for corner in CORNERS:
        values, currents = sink_curves(record(bench, corner), sweep)
        worst_slope = max(slope(values, current) for current in currents)
        for index, current in enumerate(currents):
            axis.plot(values, current, color=COLOURS[corner],
                      label=label.format(corner=corner, slope=worst_slope) if index == 0 else None)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("sink current at code 8 (nA)")
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    return save(figure, output, bench_note(bench, run_source(bench)))


def plot_tc(output=os.path.join(DOC, "datasheet_tc.png")):
    return plot_sweep("tc", "temp-sweep", measure.box_tc_ppm, "{corner}, worst box TC {slope:.0f} ppm/C",
                      "Sink current against temperature, four sinks a corner", "temperature (C)", output)


def plot_line(output=os.path.join(DOC, "datasheet_line.png")):
    return plot_sweep("line", "v-sweep", measure.line_pct_per_v, "{corner}, worst {slope:.2f} %/V",
                      "Sink current against supply, four sinks a corner", "supply (V)", output)


def trim_transfer(path, step, first):
    table = measure.sink_table(path)
    return np.array(measure.code_steps(table["time"], [table[name] for name in measure.SINKS], step, first))


def plot_trim(output=os.path.join(DOC, "datasheet_trim.png"), corner="tt"):
    step, first = trim_timing()
    readings = trim_transfer(record("trim", corner), step, first)
    chosen, _ = measure.best_code(readings.tolist())
    codes = np.arange(len(readings))
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    target = measure.TARGET_NA
    axis.axhspan(target * 0.95, target * 1.05, color="tab:green", alpha=0.2, label="20 nA within 5 %")
    for index, name in enumerate(measure.SINKS):
        axis.plot(codes, readings[:, index], marker="o", markersize=3, linewidth=0.8, label=f"isink{name[1:]}")
    axis.axvline(chosen, color="grey", linestyle="--", linewidth=0.8, label=f"chosen code {chosen}")
    axis.set_xticks(codes)
    axis.set_xlabel("trim code k")
    axis.set_ylabel("sink current (nA)")
    axis.set_title(f"Trim transfer at {corner}, 27 C")
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small")
    figure.tight_layout()
    return save(figure, output, bench_note("trim", run_source("trim")))


def plot_startup(output=os.path.join(DOC, "datasheet_startup.png")):
    event = startup_event()
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(6.4, 6.4), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        table = measure.read_table(record("startup", corner), measure.SINKS)
        time = table["time"]
        currents = [table[name] for name in measure.SINKS]
        settle = measure.settle_us(time, currents, event)
        after = time >= event
        final = float(np.interp(event + 600e-6, time, currents[0])) * 1e9
        axis.axhspan(final * 0.95, final * 1.05, color="tab:green", alpha=0.2)
        for current in currents:
            axis.plot((time[after] - event) * 1e6, current[after] * 1e9, color=COLOURS[corner], linewidth=0.8)
        # settle_us reads as the whole 1.2 ms hold when the run fails its drift rule
        if settle < 1200:
            axis.axvline(settle, color="grey", linestyle="--", linewidth=0.8)
            axis.set_title(f"{corner}: within 5 % from {settle:.0f} us", fontsize="medium")
        else:
            axis.set_title(f"{corner}: fails the 0.5 % hold rule", fontsize="medium")
        axis.set_ylabel("sink (nA)")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time after the end of the 10 us supply ramp (us)")
    figure.tight_layout()
    return save(figure, output, bench_note("startup", run_source("startup")))


# tables

def trim_table(readings):
    readings = np.asarray(readings, dtype=float)
    middle = readings[8].mean()
    rows = []
    for code, values in enumerate(readings):
        rows.append((code, (7 + code) / 15, values.min(), values.max(), values.mean() / middle))
    return rows


def core_outline(gds, cell="virna_core", layer=(68, 5)):
    if not os.path.isfile(gds):
        raise PlotError(f"{gds}: no such file (make layout writes it)")
    try:
        library = gdstk.read_gds(gds)
    except OSError as error:
        raise PlotError(f"{gds}: {error}") from None
    found = [item for item in library.cells if item.name == cell]
    if len(found) != 1:
        raise PlotError(f"{gds}: no cell {cell}")
    box = found[0].bounding_box()
    if box is None:
        raise PlotError(f"{gds}: cell {cell} is empty")
    pins = [(label.text, label.origin[0], label.origin[1]) for label in found[0].get_labels(depth=0)
            if (label.layer, label.texttype) == layer]
    if not pins:
        raise PlotError(f"{gds}: cell {cell} has no pin labels on layer {layer[0]}/{layer[1]}")
    return box, pins


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_tables(path=os.path.join(ROOT, "build", "datasheet", "tables.rst")):
    step, first = trim_timing()
    rows = trim_table(trim_transfer(record("trim", "tt"), step, first))
    lines = [f"Trim at tt, 27 C, from {bench_note('trim', run_source('trim'))}", ""]
    lines += list_table(("Code k", "(7 + k)/15", "Lowest sink (nA)", "Highest sink (nA)", "Mean against code 8"),
                        [(code, f"{ideal:.4f}", f"{low:.2f}", f"{high:.2f}", f"{ratio:.4f}")
                         for code, ideal, low, high, ratio in rows])
    gds = os.path.join(ROOT, "build", "gds", "virna_core.gds")
    ((left, bottom), (right, top)), pins = core_outline(gds)
    lines += ["", f"virna_core in {os.path.relpath(gds, ROOT)}: {right - left:.2f} x {top - bottom:.2f} um, "
              f"box ({left:.2f}, {bottom:.2f}) to ({right:.2f}, {top:.2f})", ""]
    lines += list_table(("Pin", "x (um)", "y (um)"), [(name, f"{x:.2f}", f"{y:.2f}") for name, x, y in pins])
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{os.path.relpath(path, ROOT)}: trim and layout tables")


def model_overlay(paths, commit, output=os.path.join(DOC, "datasheet_model.png")):
    if not paths:
        raise PlotError("model_overlay: no CSV given")
    tables = {corner: read_model(path) for corner, path in paths.items()}
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for corner, table in tables.items():
        colour = COLOURS.get(corner)
        upper.plot(table["temp_c"], table["transistor_na"], color=colour, label=f"{corner}, transistors")
        upper.plot(table["temp_c"], table["model_na"], color=colour, linestyle="--", label=f"{corner}, model")
        error = model_error_pct(table)
        lower.plot(table["temp_c"], error, color=colour, label=f"{corner}, worst {worst(error):+.2f} %")
    upper.set_ylabel("sink current (nA)")
    upper.set_title("Model against transistors")
    upper.legend(fontsize="small")
    upper.grid(alpha=0.3)
    lower.set_xlabel("temperature (C)")
    lower.set_ylabel("model error (%)")
    lower.legend(fontsize="small")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, output, f"model CSVs at commit {commit} (model against transistors)")


def mismatch_histogram(paths, commit, output=os.path.join(DOC, "datasheet_mismatch.png")):
    if not paths:
        raise PlotError("mismatch_histogram: no CSV given")
    tables = {corner: read_mismatch(path) for corner, path in paths.items()}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for corner, table in tables.items():
        colour = COLOURS.get(corner)
        count = len(table["sample"])
        left.hist(table["tc_ppm"], bins=30, histtype="step", color=colour,
                  label=f"{corner}, {count} samples, worst {worst(table['tc_ppm']):.0f}")
        right.hist(table["trim_err_pct"], bins=30, histtype="step", color=colour,
                   label=f"{corner}, worst {worst(table['trim_err_pct']):+.2f} %")
    left.set_xlabel("box TC, 0 to 70 C (ppm/C)")
    left.set_ylabel("samples")
    right.set_xlabel("error after trim (%)")
    for axis in (left, right):
        axis.legend(fontsize="small")
        axis.grid(alpha=0.3)
    figure.suptitle("Model over mismatch samples")
    figure.tight_layout()
    return save(figure, output, f"model CSVs at commit {commit} (model, mismatch samples)")


def plot_model(folder=os.path.join(ROOT, "build", "model")):
    # make model-report writes one folder a corner and the commit it ran on
    stamp = os.path.join(folder, "source.txt")
    if not os.path.isfile(stamp):
        raise PlotError(f"{stamp}: no model report, run make model-report first")
    with open(stamp) as handle:
        commit = handle.read().strip()
    model_overlay({corner: os.path.join(folder, corner, "curve.csv") for corner in CORNERS}, commit)
    mismatch_histogram({corner: os.path.join(folder, corner, "mismatch.csv") for corner in CORNERS}, commit)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet figures from signoff sim runs")
    parser.add_argument("--reuse", action="store_true", help="plot the runs that this script made last")
    options = parser.parse_args(argv)
    plot_model()
    if not options.reuse:
        for bench in BENCHES:
            run_bench(bench)
    plot_tc()
    plot_line()
    plot_trim()
    plot_startup()
    write_tables()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)

import argparse
import csv
import shutil
import sys
from pathlib import Path

import numpy as np

from . import bench, blocks, fit, reference

CORNERS = {"tt": (1.8, 27.0), "ss_cold": (1.6, 0.0), "ff_hot": (2.0, 70.0)}
SAMPLES = 300
SEED = 7
TRIM_TEMP = 27.0
TARGET = 20e-9
BUDGET_TEMPS = (0.0, 27.0, 70.0)

# kit mismatch of one segment, sw_mm_vth0 / sqrt(W L) (mV um), as the sizing script reads it
PFET_MISMATCH = 5.856e-3
NFET_MISMATCH = 3.356e-3
UNIT_AREA = 1 * 20
SINK_SEGMENT_AREA = 1 * 20
SINK_SEGMENTS = 5


class ReportError(RuntimeError):
    pass


# slope budget of the core

def read_budget(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no slope budget, run python3 -m sizing.slope --seeds 0 first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    needed = ("group", "g_0", "g_27", "g_70", "sigma_vth")
    if not rows or any(name not in rows[0] for name in needed):
        raise ReportError(f"{path}: not a slope budget")
    try:
        gains = np.array([[float(row["g_0"]), float(row["g_27"]), float(row["g_70"])] for row in rows])
        sigmas = np.array([float(row["sigma_vth"]) for row in rows])
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from None
    if not np.all(np.isfinite(gains)) or np.any(sigmas <= 0):
        raise ReportError(f"{path}: gain or sigma that is not usable")
    return [row["group"] for row in rows], gains, sigmas


def gains_at(gains, temp_c):
    # each group's gain through its three temperatures, quadratic in temperature
    curves = [np.polyfit(BUDGET_TEMPS, row, 2) for row in gains]
    return np.array([np.polyval(curve, np.asarray(temp_c, dtype=float)) for curve in curves])


# mismatch samples

def core_offsets(rng, sigmas, count):
    return rng.standard_normal((count, len(sigmas))) * sigmas


def sample_tc(temp_c, nominal, gains, offsets):
    # ln I of each sample moves by the sum of g(T) dV over the groups
    shifts = offsets @ gains_at(gains, temp_c)
    currents = nominal[None, :] * np.exp(shifts)
    return np.array([blocks.measure.box_tc_ppm(temp_c, current) for current in currents])


def trim_error(unit, units, diode, sinks):
    """Worst sink error (%) at the code best for the worst sink.

    unit: nominal DAC unit current; units: 22 unit factors (7 fixed, then 1, 2, 4 and 8 of the bits);
    diode: factor of the diode stacks (divides every sink); sinks: four sink factors.
    """
    units = np.asarray(units, dtype=float)
    if units.shape != (22,) or len(sinks) != 4:
        raise ReportError("a trim sample needs 22 unit factors and four sinks")
    bits = np.split(units[7:], [1, 3, 7])
    best = None
    for code in range(16):
        total = units[:7].sum() + sum(bits[bit].sum() for bit in range(4) if code >> bit & 1)
        currents = unit * total * reference.SINK_STACKS / reference.DIODE_STACKS / diode * np.asarray(sinks)
        worst = float(np.max(np.abs(currents - TARGET)) / TARGET * 100)
        if best is None or worst < best[0]:
            best = (worst, code)
    return best


def mirror_sigmas(unit_gain, sink_gain):
    unit = unit_gain * PFET_MISMATCH / np.sqrt(UNIT_AREA)
    sink = sink_gain * NFET_MISMATCH / np.sqrt(SINK_SEGMENT_AREA * SINK_SEGMENTS * reference.SINK_STACKS)
    diode = sink_gain * NFET_MISMATCH / np.sqrt(SINK_SEGMENT_AREA * SINK_SEGMENTS * reference.DIODE_STACKS)
    return unit, sink, diode


def samples(params, gains, sigmas, unit_gain, sink_gain, count=SAMPLES, seed=SEED):
    rng = np.random.default_rng(seed)
    temps = params["temp"]
    nominal = bench.predict(params, temps)["i0"]
    offsets = core_offsets(rng, sigmas, count)
    tcs = sample_tc(temps, nominal, gains, offsets)

    unit_sigma, sink_sigma, diode_sigma = mirror_sigmas(unit_gain, sink_gain)
    core_shift = offsets @ gains_at(gains, TRIM_TEMP)
    unit = float(bench.unit_current(params, TRIM_TEMP))
    rows = []
    for index in range(count):
        units = np.exp(unit_sigma * rng.standard_normal(22))
        diode = np.exp(diode_sigma * rng.standard_normal())
        sinks = np.exp(sink_sigma * rng.standard_normal(4))
        error, code = trim_error(unit * np.exp(core_shift[index]), units, diode, sinks)
        rows.append((index + 1, float(tcs[index]), error, code))
    return rows


# noise

def noise(corner, core, current):
    core_noise = blocks.run(corner, "core_noise", blocks.core_noise_deck(corner), "core_noise.txt")
    sink_noise = blocks.run(corner, "mirror_sink_noise",
                            blocks.mirror_noise_deck(corner, core, "vs0", "mirror_sink_noise.txt"),
                            "mirror_sink_noise.txt")
    unit_noise = blocks.run(corner, "mirror_unit_noise",
                            blocks.mirror_noise_deck(corner, core, "vout", "mirror_unit_noise.txt"),
                            "mirror_unit_noise.txt")
    frequency = core_noise["frequency"]
    for table in (sink_noise, unit_noise):
        if not np.allclose(table["frequency"], frequency):
            raise ReportError("noise runs on different frequency grids")

    # the core reaches a sink through all its DAC units at once; the finger copy's own noise is left out
    ratio = reference.sink_current(1.0, 8)
    from_core = np.clip(core_noise["density"] ** 2 - unit_noise["density"] ** 2, 0, None) * ratio ** 2
    density = from_core + sink_noise["density"] ** 2
    terms = fit.noise_terms(frequency, density)
    total = reference.integrated_noise(terms["flicker"], terms["white"])
    return frequency, density, terms, float(total / current * 100)


# operating points of the mirror: d ln I / d V_TH of a DAC unit and of a sink stack

def mirror_gains(corner, core):
    gate = float(np.interp(corner.temp_c, core["temp"], core["gate"]))
    cascode = float(np.interp(corner.temp_c, core["temp"], core["cascode"]))
    body = blocks.mirror_body(corner, 8, f"vgate pg 0 dc {gate:.9g}", f"vcascode pc 0 dc {cascode:.9g}")
    unit = "@m.xdut.xuf0.msky130_fd_pr__pfet_01v8"
    sink = "@m.xdut.xs0a_4.msky130_fd_pr__nfet_01v8"
    control = ["op", f"let unit_gm_id = {unit}[gm] / abs({unit}[id])",
               f"let sink_overdrive = v(ng) - {sink}[vth]", "print unit_gm_id sink_overdrive"]
    values = blocks.printed(corner, "mirror_op", blocks.deck(corner, "model block: mirror operating point", body,
                                                              control), ("unit_gm_id", "sink_overdrive"))
    if values["sink_overdrive"] <= 0 or values["unit_gm_id"] <= 0:
        raise ReportError("mirror operating point out of strong inversion in the sinks")
    # a strong-inversion stack: d ln I / d V_TH = 2 / (V_GS - V_TH)
    return values["unit_gm_id"], 2 / values["sink_overdrive"]


def rejection(corner, core):
    values = blocks.printed(corner, "rejection", blocks.rejection_deck(corner, core), ("ripple", "current"))
    if values["current"] <= 0 or values["ripple"] <= 0:
        raise ReportError("mirror carries no current or no ripple at 1 MHz")
    return float(reference.rejection_db(corner.vdd, 1.0, values["ripple"] / values["current"]))


def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def corner_report(name, runs, budgets, out):
    vdd, temp_c = CORNERS[name]
    run = Path(runs) / name
    results = blocks.load(run)
    params = bench.parameters(results)
    error, model = bench.compare(params, results["whole"])
    folder = Path(out) / name
    corner = blocks.Corner(run / "header.spice", run / "cells.spice", folder, vdd, temp_c, name)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "curve.csv", folder / "curve.csv")

    _, gains, sigmas = read_budget(Path(budgets) / f"budget_{name}.csv")
    unit_gain, sink_gain = mirror_gains(corner, results["core"])
    rows = samples(params, gains, sigmas, unit_gain, sink_gain)
    write_rows(folder / "mismatch.csv", ["sample", "tc_ppm", "trim_err_pct"],
               [(index, f"{tc:.2f}", f"{trim:.3f}") for index, tc, trim, _ in rows])

    current = float(np.interp(temp_c, results["whole"]["temp"], model["i0"]))
    frequency, density, terms, noise_pct = noise(corner, results["core"], current)
    write_rows(folder / "noise.csv", ["frequency_hz", "density_a_per_rthz"],
               [(f"{f:g}", f"{np.sqrt(d):.4e}") for f, d in zip(frequency, density)])

    rejection_db = rejection(corner, results["core"])
    tcs = np.array([row[1] for row in rows])
    trims = np.array([row[2] for row in rows])
    return {"corner": name, "err_pct": error, "tc_median": float(np.median(tcs)), "tc_worst": float(tcs.max()),
            "tc_over": int(np.sum(tcs > 500)), "trim_worst": float(trims.max()), "trim_over": int(np.sum(trims > 5)),
            "noise_pct": noise_pct, "rejection_db": rejection_db,
            "line_pct_per_v": abs(params["core_line"] + params["mirror_line"]) * 100, "unit_sigma_pct": mirror_sigmas(unit_gain, sink_gain)[0] * 100,
            "sink_sigma_pct": mirror_sigmas(unit_gain, sink_gain)[1] * 100}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="mismatch distributions and noise of the model, from a model bench run")
    parser.add_argument("runs", help="folder of the model bench runs, one subfolder a corner")
    parser.add_argument("--budgets", default="build/sizing/slope")
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(arguments)
    lines = ["| corner | model against transistors | TC median | TC worst | over 500 ppm/C | trim worst | over 5 % "
             "| DAC unit sigma | sink sigma | noise 1 Hz to 10 kHz | line | rejection at 1 MHz |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in CORNERS:
        entry = corner_report(name, args.runs, args.budgets, args.out)
        lines.append(f"| {name} | {entry['err_pct']:.2f} % | {entry['tc_median']:.0f} ppm/C | "
                     f"{entry['tc_worst']:.0f} ppm/C | {entry['tc_over']} of {SAMPLES} | {entry['trim_worst']:.2f} % | "
                     f"{entry['trim_over']} of {SAMPLES} | {entry['unit_sigma_pct']:.2f} % | "
                     f"{entry['sink_sigma_pct']:.2f} % | {entry['noise_pct']:.3f} % rms | "
                     f"{entry['line_pct_per_v']:.2f} %/V | {entry['rejection_db']:.0f} dB |")
    text = "\n".join(lines) + "\n"
    (Path(args.out) / "table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, blocks.BlockError, fit.FitError) as error:
        print(f"model report: {error}", file=sys.stderr)
        sys.exit(1)

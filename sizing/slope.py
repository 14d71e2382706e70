import argparse
import dataclasses
import importlib.util
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from . import kit, mismatch, netlist
from .circuit import (CORNERS, NODESET, TOLERANCES, TYPICAL, CircuitError, block, check_steps, fingers, gain_cases,
                      group_share, linear_shift, output_current, result_path, run_all, size, step_lines, take)
from .devices import devices
from .report import print_table
from .sweep import BUILD as SWEEP_BUILD
from .sweep import MAX_JOBS, REPOSITORY, read_wrdata
from .table import write_rows

SPICE = REPOSITORY / "spice"
BUILD = SWEEP_BUILD / "slope"
TOP = "virna"
CORE_CELL = "virna_core"
PORTS = ("vdd", "vss", "trim0", "trim1", "trim2", "trim3", "range", "isink0", "isink1", "isink2", "isink3")
INSTANCE = "xdut"
MID_CODE = 8
COMPLIANCE = 0.4

# the sink pulls its current out of vs0, so ngspice reports it negative
SINK = "-i(vs0)"

LOW_TEMP, MID_TEMP, HIGH_TEMP = 0, 27, 70
SWEEP_STEP = 5
ZERO_KELVIN = 273.15
SEEDS = 40
SLOPE_TARGET = 120e-6
ZERO_TARGET = 35

# ln I bent by less than this over the sweep counts as straight
CURVATURE_FLOOR = 1e-9

# a 1 mV step that moves the sink current by more than this left the operating point
STEP_LIMIT = math.log(1.5)

# the full nodeset must land on the state that the short one found
BASE_TOLERANCE = 1e-4

NOTES = (
    # the kit's ss bin of nfet_01v8 at w=0.5 l=1 (the trim inverters) has a negative Eta0, which BSIM4 notes and uses
    re.compile(r"Warning: Eta0 = \S+ is negative\."),
    # true gmin and source stepping follow a failed dynamic gmin ramp, and they warn on their own if they fail too
    re.compile(r"Warning: Dynamic gmin stepping failed"),
)

NODEV = re.compile(r"\.ic\s+(v\(\S+\))\s*=\s*(\S+)")


# netlist

def snapshot(build, spice=SPICE):
    # the netlists are copied first, so that every deck of one run reads the same version
    target = Path(build) / "spice"
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    files = sorted(Path(spice).glob("*.spice"))
    if not files:
        raise CircuitError(f"no netlists in {spice}")
    for path in files:
        shutil.copy2(path, target / path.name)
    return target / f"{TOP}.spice"


def whole_groups(top):
    library = netlist.read_library(top)
    if TOP not in library:
        raise CircuitError(f"{top} defines no subcircuit {TOP}")
    cell = library[TOP]
    if cell.ports != PORTS:
        raise CircuitError(f"{TOP} has ports {' '.join(cell.ports)}, the testbench drives {' '.join(PORTS)}")
    cores = [element for element in cell.elements if element.cell == CORE_CELL]
    if len(cores) != 1:
        raise CircuitError(f"{TOP} holds {len(cores)} instances of {CORE_CELL}, expected one")

    mapping = {port: "0" if port == "vss" else port for port in PORTS}
    transistors = netlist.flatten(cores, library, f"{INSTANCE}.", mapping)
    outside = {mapping.get(node, f"{INSTANCE}.{node}") for node in cores[0].nodes}
    return transistors, netlist.groups(transistors, outside=outside)


def check_devices(groups, names):
    # a table name stands for its group in any block, with or without a number (MP for MP1, M5 for M5_0)
    found = [group.name for group in groups]
    bare = [group.rsplit(".", 1)[-1] for group in found]
    missing = [name for name in names if not any(re.fullmatch(rf"{re.escape(name)}(_?\d+)?", group) for group in bare)]
    if missing:
        raise CircuitError(f"the device table lists {', '.join(missing)}, which the core netlist does not hold "
                           f"(groups found: {', '.join(sorted(found))})")


# decks

def testbench(corner):
    trims = [f"rt{bit} trim{bit} {'sup' if MID_CODE >> bit & 1 else '0'} 1k" for bit in range(4)]
    sinks = [f"vs{index} isink{index} 0 {COMPLIANCE if index < 2 else corner.supply - COMPLIANCE:g}" for index in range(4)]
    return [f"vsup sup 0 {corner.supply:g}", "rgrid sup vdd 20",
            f"{INSTANCE} {' '.join('0' if port == 'vss' else port for port in PORTS)} {TOP}", *trims,
            "rrange range 0 1k", *sinks]


def head(title, header_path, corner, top, temp_c, nodeset=None, extra=()):
    start = NODESET.replace("v(", f"v({INSTANCE}.") if nodeset is None else f".include {nodeset}"
    return [f"* {title}", f".include {header_path}", *extra, f".include {top}", *testbench(corner), start,
            ".control", "set num_threads=1", f"option temp={temp_c:g}", TOLERANCES, "option numdgt=9"]


def sweep_lines(path):
    return ["set wr_vecnames", "set wr_singlescale", f"dc temp {LOW_TEMP} {HIGH_TEMP} {SWEEP_STEP}",
            f"wrdata {path} {SINK}"]


def nominal_deck(corner, header_path, top, transistors, output, nodes, sweep):
    lines = head(f"virna at {corner.name}, operating point and temperature sweep", header_path, corner, top, MID_TEMP)
    lines += ["op", *block("op", [SINK], output), *block("delvto", delvto_probes(transistors), output),
              f"wrnodev {nodes}", *sweep_lines(sweep)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def step_deck(corner, header_path, top, temp_c, cases, nominal, output, nodeset):
    lines = head(f"virna threshold steps at {corner.name}, {temp_c} C", header_path, corner, top, temp_c, nodeset)
    lines += ["op", *block("base", [SINK], output), *step_lines(cases, nominal, output, vector=SINK)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sample_deck(corner, header_path, top, seed, transistors, output, sweep):
    extra = [".param MC_MM_SWITCH=1", f".option seed={seed}"]
    lines = head(f"virna mismatch sample, seed {seed}", header_path, corner, top, MID_TEMP, extra=extra)
    lines += ["op", *block("op", [SINK, *delvto_probes(transistors)], output), *sweep_lines(sweep)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def delvto_probes(transistors):
    return [transistor.probe("delvto") for transistor in transistors]


# ngspice output

def nodeset_lines(text, source="wrnodev"):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = NODEV.fullmatch(stripped)
        if match is None:
            raise CircuitError(f"{source}:{number}: cannot read {line!r}")
        node, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise CircuitError(f"{source}:{number}: {field!r} is not a number") from None
        lines.append(f".nodeset {node}={value:.9g}")
    if not lines:
        raise CircuitError(f"{source}: no node voltages")
    return lines


def read_sweep(path):
    data = read_wrdata(path, columns=2, scale="temp-sweep")
    grid = np.arange(LOW_TEMP, HIGH_TEMP + SWEEP_STEP / 2, SWEEP_STEP)
    if len(data) != len(grid) or not np.allclose(data[:, 0], grid, rtol=0, atol=1e-6):
        raise CircuitError(f"{path}: temperatures are not {LOW_TEMP} to {HIGH_TEMP} C in {SWEEP_STEP} C steps")
    if not np.all(data[:, 1] > 0):
        raise CircuitError(f"{path}: a sink current is not positive")
    return data[:, 0], data[:, 1]


def check_base(base, reference, source):
    if abs(math.log(base / reference)) > BASE_TOLERANCE:
        raise CircuitError(f"{source}: the sink current {base:g} A differs from {reference:g} A of the nominal run, "
                           f"the deck settled in another state")


def check_step_sizes(blocks, cases, base, source):
    for label, _ in cases:
        for mark in "+-":
            current = output_current(blocks, f"{label} {mark}", source, SINK)
            if abs(math.log(current / base)) > STEP_LIMIT:
                raise CircuitError(f"{source}: step {label} {mark} moves the sink current from {base:g} A to "
                                   f"{current:g} A, it left the operating point")


# arithmetic

def slope_gain(low_gain, high_gain, low_temp=LOW_TEMP, high_temp=HIGH_TEMP):
    # change of d ln I / dT for 1 V of threshold, in 1/(V K)
    if high_temp <= low_temp:
        raise CircuitError("the high temperature must lie above the low one")
    return (high_gain - low_gain) / (high_temp - low_temp)


def first_order(gain, temp_c):
    # where g scales as 1/T, as in weak inversion, its slope is -g/T
    return -gain / (temp_c + ZERO_KELVIN)


def fit_slope(temps, currents):
    temps, logs = log_curve(temps, currents)
    return float(np.polyfit(temps, logs, 1)[0])


def zero_temperature(temps, currents):
    temps, logs = log_curve(temps, currents, points=3)
    curvature, slope, _ = np.polyfit(temps, logs, 2)
    if abs(curvature) * np.ptp(temps) ** 2 < CURVATURE_FLOOR:
        raise CircuitError("ln I has no curvature, so its slope has no zero")
    return float(-slope / (2 * curvature))


def log_curve(temps, currents, points=2):
    temps = np.asarray(temps, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if temps.shape != currents.shape or len(temps) < points or np.ptp(temps) <= 0:
        raise CircuitError(f"a fit needs {points} or more temperatures over a span")
    if not np.all(currents > 0):
        raise CircuitError("a current of the sweep is not positive")
    return temps, np.log(currents)


def ranked(contributions):
    total = mismatch.root_sum_square(contributions.values())
    order = sorted(contributions.items(), key=lambda item: (-item[1], item[0]))
    return total, [(name, value, (value / total) ** 2 if total > 0 else 0.0) for name, value in order]


def spread(values):
    values = np.asarray(list(values), dtype=float)
    if len(values) < 2:
        raise CircuitError("a sample sigma needs at least two runs")
    sigma = float(np.std(values, ddof=1))
    return sigma, sigma / math.sqrt(2 * (len(values) - 1))


def box_tc():
    # the box method is the tc bench's own
    spec = importlib.util.spec_from_file_location("measure", REPOSITORY / "bench" / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.box_tc_ppm


@dataclasses.dataclass(frozen=True)
class Entry:
    group: object
    gains: dict
    positions: tuple
    slope: float
    estimate: float
    sigma: float
    contribution: float


def budget(groups, shares, coefficients):
    entries = {}
    for group in groups:
        low, mid, high = (shares[temp_c][group.name] for temp_c in (LOW_TEMP, MID_TEMP, HIGH_TEMP))
        slopes = tuple(slope_gain(lower, upper) for lower, upper in zip(low.positions, high.positions))
        segment_sigma = mismatch.threshold_sigma(group.flavour, group.width, group.length, coefficients)
        entries[group.name] = Entry(group, {LOW_TEMP: low.gain, MID_TEMP: mid.gain, HIGH_TEMP: high.gain}, slopes,
                                    sum(slopes), first_order(mid.gain, MID_TEMP), low.sigma,
                                    mismatch.contribution(slopes, segment_sigma, group.parallel))
    return entries


# report

def ppm(value):
    return f"{value * 1e6:.1f}"


def per_millivolt(value):
    # 1/(V K) to ppm/C for 1 mV
    return f"{value * 1e3:+.2f}"


def report_budget(corner, entries):
    total, order = ranked({name: entry.contribution for name, entry in entries.items()})
    rows = []
    for name, value, share in order:
        entry = entries[name]
        group = entry.group
        rows.append([name, group.flavour, size(group), fingers(group), f"{entry.sigma * 1e3:.3f}",
                     *(f"{entry.gains[temp_c] / 10:+.3f}" for temp_c in (LOW_TEMP, MID_TEMP, HIGH_TEMP)),
                     per_millivolt(entry.slope), per_millivolt(entry.estimate), ppm(value), f"{share * 100:.1f}"])
    print_table(f"Slope budget at {corner.name} ({corner.process}, {corner.supply:g} V): gain g = d ln I / d|V_TH| of "
                f"isink0 at {LOW_TEMP}, {MID_TEMP} and {HIGH_TEMP} C, slope gain (g({HIGH_TEMP} C) - g({LOW_TEMP} C)) / "
                f"{HIGH_TEMP - LOW_TEMP} K beside -g({MID_TEMP} C)/T, times sigma(V_TH)",
                ["group", "flavour", "W/L um", "fingers", "sigma(V_TH) mV",
                 *(f"g {temp_c} C %/mV" for temp_c in (LOW_TEMP, MID_TEMP, HIGH_TEMP)),
                 "slope ppm/C/mV", "-g/T ppm/C/mV", "sigma(slope) ppm/C", "share %"], rows)
    return total, order


def report_totals(totals):
    rows = [[name, ppm(total), ", ".join(f"{group} {ppm(value)}" for group, value, _ in order[:3])]
            for name, (total, order) in totals.items()]
    print_table("First-order sigma of the slope of ln I from core mismatch",
                ["corner", "sigma(slope) ppm/C", "largest groups ppm/C"], rows)
    total = totals[TYPICAL][0]
    print(f"Design target at {TYPICAL}: at most {ppm(SLOPE_TARGET)} ppm/C, budget {ppm(total)} ppm/C "
          f"({'met' if total <= SLOPE_TARGET else 'not met'})")
    print()


def report_nominal(nominal, box):
    rows = []
    for corner in CORNERS:
        temps, currents, current = nominal[corner.name]
        rows.append([corner.name, corner.process, f"{corner.supply:g}", f"{current * 1e9:.3f}",
                     ppm(fit_slope(temps, currents)), f"{zero_temperature(temps, currents):.1f}",
                     f"{box(temps, currents):.1f}"])
    print_table(f"Nominal isink0 against temperature, {LOW_TEMP} to {HIGH_TEMP} C in {SWEEP_STEP} C steps "
                f"(design target: slope zero near {ZERO_TARGET} C)",
                ["corner", "process", "vdd V", f"I {MID_TEMP} C nA", "slope ppm/C", "zero C", "box TC ppm/C"], rows)


def report_samples(samples, nominal_slope, total):
    rows = [[seed, f"{current * 1e9:.3f}", ppm(slope), ppm(slope - nominal_slope), ppm(prediction), f"{tc:.1f}"]
            for seed, current, slope, prediction, tc in samples]
    print_table(f"Mismatch samples of the whole circuit at {TYPICAL} (MC_MM_SWITCH=1, .option seed=1 to {len(samples)}), "
                f"slope of ln I against the first-order sum of the core's draws times the slope gains",
                ["seed", f"I {MID_TEMP} C nA", "slope ppm/C", "vs nominal ppm/C", "first order ppm/C", "box TC ppm/C"],
                rows)
    sigma, error = spread(sample[2] for sample in samples)
    predicted, _ = spread(sample[3] for sample in samples)
    residual, _ = spread(sample[2] - sample[3] for sample in samples)
    worst = max(samples, key=lambda sample: sample[4])
    print(f"Sample sigma of the slope over {len(samples)} seeds: {ppm(sigma)} +- {ppm(error)} ppm/C, "
          f"budget {ppm(total)} ppm/C, sigma of the first-order sums {ppm(predicted)} ppm/C, "
          f"of the rest {ppm(residual)} ppm/C")
    print(f"Worst box TC of isink0: {worst[4]:.1f} ppm/C (seed {worst[0]})")
    print()


def write_budget(path, entries):
    # gains in 1/V, slope gains in 1/(V K), sigma(V_TH) in V, sigma of the slope in 1/K
    lines = ["group,g_0,g_27,g_70,slope_gain,first_order,sigma_vth,sigma_slope"]
    for name, entry in entries.items():
        values = [*entry.gains.values(), entry.slope, entry.estimate, entry.sigma, entry.contribution]
        lines.append(",".join([name] + [f"{value:.6e}" for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


# run

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.slope")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch samples, 0 to leave them out")
    parser.add_argument("--spice", type=Path, default=SPICE, help="folder of the netlists")
    options = parser.parse_args(arguments)
    if options.seeds < 0 or options.seeds == 1:
        parser.error("--seeds must be 0 or at least 2")
    build = options.build.resolve()
    started = time.monotonic()

    top = snapshot(build, options.spice)
    transistors, groups = whole_groups(top)
    check_devices(groups, [device.name for device in devices()])
    coefficients = mismatch.kit_coefficients()
    box = box_tc()
    headers = {corner.name: kit.write_header(corner.process, build / f"header_{corner.process}.spice")
               for corner in CORNERS}
    typical = next(corner for corner in CORNERS if corner.name == TYPICAL)

    # nominal runs, which also give the full nodeset of the step decks
    work = {}
    for corner in CORNERS:
        name = f"nominal_{corner.name}"
        deck = nominal_deck(corner, headers[corner.name], top, transistors, result_path(build, name),
                            build / f"nodes_{corner.name}.txt", build / f"sweep_{corner.name}.txt")
        work[name] = (deck, build, name, "ngspice", NOTES)
    results = run_all(options.jobs, work)
    nominal, resting = {}, {}
    for corner in CORNERS:
        name = f"nominal_{corner.name}"
        current = output_current(results[name], "op", name, SINK)
        values = take(results[name], "delvto", delvto_probes(transistors), name)
        resting[corner.name] = {transistor.path: value for transistor, value in zip(transistors, values)}
        nominal[corner.name] = (*read_sweep(build / f"sweep_{corner.name}.txt"), current)
        nodes = build / f"nodes_{corner.name}.txt"
        if not nodes.is_file():
            raise CircuitError(f"ngspice wrote no node voltages to {nodes}")
        (build / f"nodeset_{corner.name}.spice").write_text("\n".join(nodeset_lines(nodes.read_text(), str(nodes))) + "\n")

    # threshold steps at three temperatures, mismatch samples at tt
    cases = gain_cases(groups)
    work = {}
    for corner in CORNERS:
        for temp_c in (LOW_TEMP, MID_TEMP, HIGH_TEMP):
            name = f"steps_{corner.name}_{temp_c}"
            deck = step_deck(corner, headers[corner.name], top, temp_c, cases, resting[corner.name],
                             result_path(build, name), build / f"nodeset_{corner.name}.spice")
            work[name] = (deck, build, name, "ngspice", NOTES)
    seeds = [f"seed_{seed}" for seed in range(1, options.seeds + 1)]
    for seed, name in enumerate(seeds, start=1):
        deck = sample_deck(typical, headers[TYPICAL], top, seed, transistors, result_path(build, name),
                           build / f"sweep_{name}.txt")
        work[name] = (deck, build, name, "ngspice", NOTES)
    results = run_all(options.jobs, work)

    print(f"virna schematic (copied from {options.spice} to {top.parent}) in ngspice with the sky130 models under "
          f"{os.environ.get('PDK_ROOT')}, mid trim, isink0 at {COMPLIANCE:g} V, runs in {build}")
    print()
    totals = {}
    entries_at = {}
    for corner in CORNERS:
        temps, currents, current = nominal[corner.name]
        references = {LOW_TEMP: currents[0], MID_TEMP: current, HIGH_TEMP: currents[-1]}
        shares = {}
        for temp_c in (LOW_TEMP, MID_TEMP, HIGH_TEMP):
            name = f"steps_{corner.name}_{temp_c}"
            blocks = results[name]
            check_steps(blocks, cases, resting[corner.name], source=name)
            base = output_current(blocks, "base", name, SINK)
            check_base(base, references[temp_c], name)
            check_step_sizes(blocks, cases, base, name)
            shares[temp_c] = {group.name: group_share(group, blocks, base, coefficients, source=name, output=SINK)
                              for group in groups}
        entries = budget(groups, shares, coefficients)
        entries_at[corner.name] = entries
        totals[corner.name] = report_budget(corner, entries)
        write_budget(build / f"budget_{corner.name}.csv", entries)
    report_totals(totals)
    report_nominal(nominal, box)
    write_rows(build / "nominal.csv", ["temp_c"] + [f"isink0_{corner.name}" for corner in CORNERS],
               np.column_stack([nominal[TYPICAL][0]] + [nominal[corner.name][1] for corner in CORNERS]))

    if seeds:
        nominal_slope = fit_slope(*nominal[TYPICAL][:2])
        samples = []
        for seed, name in enumerate(seeds, start=1):
            temps, currents = read_sweep(build / f"sweep_{name}.txt")
            current = output_current(results[name], "op", name, SINK)
            prediction = linear_shift(results[name], groups, entries_at[TYPICAL], resting[TYPICAL], name)
            samples.append((seed, current, fit_slope(temps, currents), prediction, box(temps, currents)))
        report_samples(samples, nominal_slope, totals[TYPICAL][0])
        write_rows(build / "samples.csv", ["seed", "isink0_27", "slope", "first_order", "box_tc_ppm"], samples)
    else:
        print("Mismatch samples not run (--seeds 0)")
    print(f"Wall time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

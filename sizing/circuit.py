import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import extract, kit, mismatch, netlist
from .devices import devices
from .report import millivolts, print_table
from .sweep import BUILD as SWEEP_BUILD
from .sweep import MAX_JOBS, REPOSITORY, load_all, run_ngspice, sweep_all

CORE = REPOSITORY / "spice" / "virna_core.spice"
BUILD = SWEEP_BUILD / "circuit"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: float
    temp_c: float


CORNERS = (
    Corner("tt", "tt", 1.8, 27),
    Corner("ss_cold", "ss", 1.6, 0),
    Corner("ff_hot", "ff", 2.0, 70),
)
TYPICAL = "tt"
COLD = "ss_cold"

# cascoded copy of the output current
LOAD_COPY = (
    *(f"xl1{finger} d1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58" for finger in "abcdefgh"),
    "xl2 d2 pc d1 vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58",
)
LOAD = ("L1", "L2")
LOAD_VOLTAGE = 0.5
NODESET = ".nodeset v(pb)=0.8 v(pg)=0.8 v(nb)=0.3 v(vb)=0.65"
OUTPUT = "i(vl)"
NODES = {"vb": "v(vb)", "vp": "v(xcore.xsource.vp)", "nb": "v(nb)", "pb": "v(pb)", "pc": "v(pc)", "pg": "v(pg)"}
PARAMETERS = ("id", "gm", "vds", "vdsat", "vth", "vgs", "delvto")

# tight tolerances, because a 1 mV threshold step moves a cascode's share of I_OUT by about 1e-5
TOLERANCES = "option reltol=1e-6 abstol=1e-16 vntol=1e-9"

# each cascode with the device below it
CASCODES = {"MC2": "M2", "MP1K": "MP1", "MP2K": "MP2", "MP4K": "MP4", "MC5": "M5", "MP5K": "MP5", "MP6K": "MP6", "L2": "L1"}
CASCODE_MARGIN = 0.1
WEAK_LIMIT = 0.9
SIGMA_LIMIT = 0.08
SHIFT = 1e-3
SEEDS = 10

# below this the loop has settled in its zero-current state
START_FLOOR = 2e-9

# rms of the kit's draws over the budget's sigma, outside this the budget misreads the kit
DRAW_RATIO = (0.8, 1.25)

VALUE = re.compile(r"(\S+) = (\S+)")
WARNING = re.compile(r"warning", re.IGNORECASE)


class CircuitError(RuntimeError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    id: float
    gm: float
    vds: float
    vdsat: float
    vth: float
    vgs: float
    delvto: float


# netlist

def bench(core=CORE, library=None):
    # the core's ports after vdd and vss keep their names as nodes of the bench
    library = netlist.read_library(core) if library is None else library
    cell = library.get("virna_core")
    if cell is None or cell.ports[:2] != ("vdd", "vss"):
        raise CircuitError(f"{core} has no subcircuit virna_core with vdd and vss as its first ports")
    return (f"xcore vdd 0 {' '.join(cell.ports[2:])} virna_core", *LOAD_COPY)


def core_groups(core=CORE):
    library = netlist.read_library(core)
    transistors = netlist.read_bench(bench(core, library), library)
    top_nodes = {node for transistor in transistors
                 for node in (transistor.drain, transistor.gate, transistor.source, transistor.bulk) if "." not in node}
    found = netlist.groups(transistors, outside=top_nodes)
    check_cascodes(found, core)
    return transistors, found


def check_cascodes(groups, source="netlist"):
    by_name = {group.name: group for group in groups}
    missing = [name for name in [*CASCODES, *CASCODES.values(), *LOAD] if name not in by_name]
    if missing:
        raise CircuitError(f"no group {', '.join(missing)} in {source}, the cascode list is out of date")
    for upper, lower in CASCODES.items():
        if not set(end_nodes(by_name[upper])) & set(end_nodes(by_name[lower])):
            raise CircuitError(f"{upper} does not sit on {lower} in {source}, the cascode list is out of date")


def end_nodes(group):
    return {node for chain in group.stacks for node in netlist.chain_ends(chain)}


# decks

def head(title, header_path, corner, extra=(), core=CORE):
    return [
        f"* {title}",
        f".include {header_path}",
        *extra,
        f".include {core}",
        *bench(core),
        f"vdd vdd 0 {corner.supply:g}",
        f"vl d2 0 {LOAD_VOLTAGE:g}",
        NODESET,
        ".control",
        "set num_threads=1",
        f"option temp={corner.temp_c:g}",
        TOLERANCES,
    ]


def block(label, vectors, output):
    lines = [f"echo case {label} >> {output}"]
    lines += [f"print {' '.join(vectors[index:index + 8])} >> {output}" for index in range(0, len(vectors), 8)]
    return lines


def op_deck(corner, header_path, transistors, output, core=CORE):
    lines = head(f"virna_core operating point at {corner.name}", header_path, corner, core=core)
    lines += ["op", *block("op", [OUTPUT, *NODES.values()], output)]
    for transistor in transistors:
        lines += block(transistor.path, [transistor.probe(parameter) for parameter in PARAMETERS], output)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def shifted(transistor, nominal, sign, shift=SHIFT):
    # delvto adds to vth0, which is negative for a pfet, so a pfet's magnitude rises with a negative delvto
    return nominal + sign * transistor.polarity * shift


def alter_lines(transistors, values):
    return [f"alter {transistor.probe('delvto')} = {value:.9e}" for transistor, value in zip(transistors, values)]


def gain_cases(groups):
    cases = []
    for group in groups:
        if group.name in LOAD:
            continue
        for index in range(group.segments):
            label = group.name if group.segments == 1 else f"{group.name}.{index + 1}"
            cases.append((label, group.position(index)))
    return cases


def step_lines(cases, nominal, output, shift=SHIFT, vector=OUTPUT):
    lines = []
    for label, transistors in cases:
        resting = [nominal[transistor.path] for transistor in transistors]
        for sign, mark in ((1, "+"), (-1, "-")):
            lines += alter_lines(transistors, [shifted(transistor, value, sign, shift)
                                               for transistor, value in zip(transistors, resting)])
            lines += ["op", *block(f"{label} {mark}", [vector, transistors[0].probe("delvto")], output)]
        lines += alter_lines(transistors, resting)
    return lines


def gain_deck(corner, header_path, cases, nominal, output, shift=SHIFT, core=CORE):
    lines = head(f"virna_core threshold steps at {corner.name}", header_path, corner, core=core)
    lines += ["op", *block("base", [OUTPUT], output)]
    lines += step_lines(cases, nominal, output, shift)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def monte_carlo_deck(corner, header_path, seed, transistors, load_nominal, output, core=CORE):
    extra = [".param MC_MM_SWITCH=1", f".option seed={seed}"]
    lines = head(f"virna_core mismatch sample, seed {seed}", header_path, corner, extra, core)

    # the load copy stands for a sink, whose mismatch is budgeted apart, so its draw is taken back out
    load = [transistor for transistor in transistors if transistor.path in load_nominal]
    lines += alter_lines(load, [load_nominal[transistor.path] for transistor in load])
    lines += ["op", *block("op", [OUTPUT] + [transistor.probe("delvto") for transistor in transistors], output)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# ngspice output

def parse_print(text, source="print"):
    blocks = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("case "):
            label = stripped[5:].strip()
            if not label or label in blocks:
                raise CircuitError(f"{source}:{number}: empty or repeated case {label!r}")
            current = blocks[label] = {}
            continue
        match = VALUE.fullmatch(stripped)
        if match is None or current is None:
            raise CircuitError(f"{source}:{number}: cannot read {line!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise CircuitError(f"{source}:{number}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise CircuitError(f"{source}:{number}: {name} is {field}")
        if name in current:
            raise CircuitError(f"{source}:{number}: {name} printed twice")
        current[name] = value
    if not blocks:
        raise CircuitError(f"{source}: no results")
    return blocks


def take(blocks, label, names, source="print"):
    if label not in blocks:
        raise CircuitError(f"{source}: no case {label}")
    missing = [name for name in names if name not in blocks[label]]
    if missing:
        raise CircuitError(f"{source}: case {label} has no {missing[0]}")
    return [blocks[label][name] for name in names]


def output_current(blocks, label, source="print", output=OUTPUT):
    (current,) = take(blocks, label, [output], source)
    if current < START_FLOOR:
        raise CircuitError(f"{source}: I_OUT is {current:g} A in case {label}, the loop did not start")
    return current


def operating_points(blocks, transistors, source="print"):
    points = {}
    for transistor in transistors:
        values = take(blocks, transistor.path, [transistor.probe(parameter) for parameter in PARAMETERS], source)
        points[transistor.path] = OperatingPoint(*values)
    return points


def check_log(log_path, allowed=()):
    text = Path(log_path).read_text(errors="replace")
    warnings = [line.strip() for line in text.splitlines()
                if WARNING.search(line) and not any(pattern.fullmatch(line.strip()) for pattern in allowed)]
    if warnings:
        raise CircuitError(f"ngspice warned in {log_path}: {warnings[0]}")


def result_path(run_dir, name):
    return Path(run_dir) / f"{name}.out"


def simulate(deck_text, run_dir, name, ngspice="ngspice", allowed=()):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{name}.spice"
    output = result_path(run_dir, name)
    log_path = run_dir / f"{name}.log"

    # ngspice appends to the print file, so an old one would mix into this run
    output.unlink(missing_ok=True)
    deck_path.write_text(deck_text)
    run_ngspice(deck_path, log_path, ngspice)
    check_log(log_path, allowed)
    if not output.is_file():
        raise CircuitError(f"ngspice wrote no results for {deck_path}")
    return parse_print(output.read_text(), str(output))


def run_all(jobs, work):
    if not 1 <= jobs <= MAX_JOBS:
        raise ValueError(f"jobs must be 1 to {MAX_JOBS}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(simulate, *arguments) for key, arguments in work.items()}
        return {key: future.result() for key, future in futures.items()}


# measurements

def inversion_indicator(point, eta, temp_c):
    if point.id <= 0 or point.gm <= 0:
        raise CircuitError(f"drain current {point.id:g} A or gm {point.gm:g} S is not positive")
    return float(point.gm * eta * extract.thermal_voltage(temp_c) / point.id)


def lowest_indicator(group, points, eta, temp_c):
    return extract.weakest((inversion_indicator(points[transistor.path], eta, temp_c), transistor.leaf)
                           for transistor in group.transistors)


@dataclass(frozen=True)
class Margin:
    margin: float
    vds: float
    vdsat: float
    where: str


def chain_margin(chain, points):
    # a stack saturates as one long device, so its whole V_DS meets the V_DSsat of the segment at its source
    source = max(chain, key=lambda transistor: abs(points[transistor.path].vgs))
    vds = sum(abs(points[transistor.path].vds) for transistor in chain)
    vdsat = abs(points[source.path].vdsat)
    return Margin(vds - vdsat, vds, vdsat, source.leaf)


def worst_margin(group, points):
    margins = [chain_margin(chain, points) for chain in group.stacks]
    return min(margins, key=lambda entry: entry.margin)


@dataclass(frozen=True)
class Share:
    name: str
    gain: float
    lower_gain: float
    upper_gain: float
    sigma: float
    contribution: float
    positions: tuple


def group_share(group, blocks, base, coefficients, shift=SHIFT, source="print", output=OUTPUT):
    centrals, lowers, uppers = [], [], []
    for index in range(group.segments):
        label = group.name if group.segments == 1 else f"{group.name}.{index + 1}"
        upper = output_current(blocks, f"{label} +", source, output)
        lower = output_current(blocks, f"{label} -", source, output)
        centrals.append(mismatch.central_gain(lower, upper, shift))
        below, above = mismatch.one_sided_gains(lower, base, upper, shift)
        lowers.append(below)
        uppers.append(above)
    segment_sigma = mismatch.threshold_sigma(group.flavour, group.width, group.length, coefficients)
    return Share(group.name, sum(centrals), sum(lowers), sum(uppers),
                 mismatch.group_sigma(segment_sigma, group.parallel, group.segments),
                 mismatch.contribution(centrals, segment_sigma, group.parallel), tuple(centrals))


def linear_shift(blocks, groups, shares, nominal, source="print"):
    # first-order ln I_OUT shift of one sample, each finger carrying its share of its position's gain
    total = 0.0
    for group in groups:
        share = shares[group.name]
        for index, gain in enumerate(share.positions):
            for transistor in group.position(index):
                (value,) = take(blocks, "op", [transistor.probe("delvto")], source)
                total += gain / group.parallel * transistor.polarity * (value - nominal[transistor.path])
    return total


def check_steps(blocks, cases, nominal, shift=SHIFT, source="print"):
    # the delvto read back must be the one written, or the step went to another device
    for label, transistors in cases:
        first = transistors[0]
        for sign, mark in ((1, "+"), (-1, "-")):
            (value,) = take(blocks, f"{label} {mark}", [first.probe("delvto")], source)
            expected = shifted(first, nominal[first.path], sign, shift)
            if abs(value - expected) > 1e-3 * shift:
                raise CircuitError(f"{source}: {first.path} has delvto {value:g} in case {label} {mark}, expected {expected:g}")


def draw_ratios(samples, transistors, nominal, coefficients):
    # root mean square of each kit draw over the sigma the budget uses, per flavour
    squares = {}
    for blocks in samples:
        for transistor in transistors:
            (value,) = take(blocks, "op", [transistor.probe("delvto")])
            sigma = mismatch.threshold_sigma(transistor.flavour, transistor.width, transistor.length, coefficients)
            squares.setdefault(transistor.flavour, []).append(((value - nominal[transistor.path]) / sigma) ** 2)
    return {flavour: (math.sqrt(sum(values) / len(values)), len(values)) for flavour, values in squares.items()}


# report

def fingers(group):
    return f"{group.parallel}" if group.segments == 1 else f"{group.parallel}x{group.segments} seg"


def size(group):
    return f"{group.width:g}/{group.length:g}"


def corner_etas(device_list, build):
    processes = [process for process in ("tt", "ss", "ff") if process in {corner.process for corner in CORNERS}]
    tables = load_all(device_list, processes, build)
    etas = {}
    for device in device_list:
        for corner in CORNERS:
            table = tables[(device.name, corner.process)]
            etas[(device.name, corner.name)] = extract.slope_factor(table.at(corner.temp_c), corner.temp_c)
    return etas


def write_points(path, groups, points):
    lines = ["group,path,id,gm,vds,vdsat,vth,vgs,delvto"]
    for group in groups:
        for transistor in group.transistors:
            point = points[transistor.path]
            values = ",".join(f"{getattr(point, name):.6e}" for name in PARAMETERS)
            lines.append(f"{group.name},{transistor.path},{values}")
    Path(path).write_text("\n".join(lines) + "\n")


def report_output(op_results, currents):
    rows = []
    for corner in CORNERS:
        voltages = take(op_results[corner.name], "op", list(NODES.values()), f"op_{corner.name}")
        change = (currents[corner.name] / currents[TYPICAL] - 1) * 100
        rows.append([corner.name, corner.process, f"{corner.supply:g}", f"{corner.temp_c:g}",
                     f"{currents[corner.name] * 1e9:.3f}", f"{change:+.1f}"] + [millivolts(value) for value in voltages])
    print_table("Output current I_OUT (load copy) and node voltages",
                ["corner", "process", "vdd V", "temp C", "I_OUT nA", "vs tt %"] + [f"{node} mV" for node in NODES], rows)


def report_inversion(names, by_name, points, etas):
    rows = []
    for name in names:
        group = by_name[name]
        row = [name, fingers(group)]
        entries = []
        for corner in CORNERS:
            eta = etas[(name, corner.name)]
            value, _ = lowest_indicator(group, points[corner.name], eta, corner.temp_c)
            entries.append((value, corner.name))
            row += [f"{eta:.3f}", f"{value:.3f}"]
        lowest = extract.weakest(entries)
        row += [f"{lowest[0]:.3f} ({lowest[1]})", "met" if lowest[0] >= WEAK_LIMIT else "not met"]
        rows.append(row)
    headers = ["device", "fingers"]
    for corner in CORNERS:
        headers += [f"eta {corner.name}", f"indicator {corner.name}"]
    print_table(f"Inversion indicator gm eta V_T / I_D in the circuit, eta from the device sweep at the corner's "
                f"process and temperature (weak inversion needs {WEAK_LIMIT:g} or more)",
                headers + ["lowest", "weak"], rows)


def report_margins(groups, points, regions):
    partners = {**CASCODES, **{lower: upper for upper, lower in CASCODES.items()}}
    rows = []
    for group in groups:
        entry = worst_margin(group, points[COLD])
        verdict = ("met" if entry.margin >= CASCODE_MARGIN else "not met") if group.name in partners else "-"
        note = "load copy" if group.name in LOAD else ("triode by design" if regions.get(group.name) == "triode" else "")
        rows.append([group.name, group.flavour, size(group), fingers(group), millivolts(entry.vds),
                     millivolts(entry.vdsat), millivolts(entry.margin), entry.where, partners.get(group.name, "-"),
                     verdict, note])
    print_table(f"V_DS - V_DSsat at {COLD}, worst chain of each group (a stack's whole V_DS against the V_DSsat of "
                f"its source segment); both devices of a cascode pair need {CASCODE_MARGIN * 1e3:g} mV",
                ["group", "flavour", "W/L um", "fingers", "V_DS mV", "V_DSsat mV", "margin mV", "source segment",
                 "cascode pair", "100 mV", "note"], rows)


def report_budget(budget_groups, shares):
    rows = []
    for group in budget_groups:
        share = shares[group.name]
        area = group.width * group.length * group.parallel * group.segments
        rows.append([group.name, group.flavour, size(group), fingers(group), f"{area:g}",
                     f"{share.gain / 10:+.3f}", f"{share.lower_gain / 10:+.3f}", f"{share.upper_gain / 10:+.3f}",
                     f"{share.sigma * 1e3:.3f}", f"{share.contribution * 100:.2f}"])
    total = mismatch.root_sum_square(share.contribution for share in shares.values())
    print_table(f"Mismatch budget at {TYPICAL}: gain d ln I_OUT / d|V_TH| from threshold steps of {SHIFT * 1e3:g} mV "
                f"of each sign, sigma(V_TH) = sw_mm_vth0 x geometry / sqrt(W L) per segment over sqrt(fingers x segments)",
                ["group", "flavour", "W/L um", "fingers", "area um2", "gain %/mV", "-step %/mV", "+step %/mV",
                 "sigma(V_TH) mV", "sigma(I_OUT) %"], rows)
    largest = sorted(shares.values(), key=lambda share: share.contribution, reverse=True)[:3]
    print(f"Root-sum-square sigma(I_OUT) from core mismatch: {total * 100:.2f} % against {SIGMA_LIMIT * 100:g} % "
          f"({'met' if total <= SIGMA_LIMIT else 'not met'}), largest "
          + ", ".join(f"{share.name} {share.contribution * 100:.2f} %" for share in largest))
    print()
    return total


def report_samples(sample, predictions, nominal_current, total, ratios):
    rows = [[seed, f"{current * 1e9:.3f}", f"{(current / nominal_current - 1) * 100:+.1f}",
             f"{math.expm1(prediction) * 100:+.1f}"]
            for seed, (current, prediction) in enumerate(zip(sample, predictions), start=1)]
    print_table(f"Mismatch samples at {TYPICAL} (MC_MM_SWITCH=1, .option seed=1 to {len(sample)}, load copy without "
                f"mismatch), each against the first-order sum of its draws times the budget's gains",
                ["seed", "I_OUT nA", "vs nominal %", "first order %"], rows)
    sigma = mismatch.sample_sigma(sample)
    print(f"Sample sigma of ln I_OUT over {len(sample)} seeds: {sigma * 100:.2f} % "
          f"(about +-{sigma * 100 / math.sqrt(2 * (len(sample) - 1)):.2f} % from the sample size), "
          f"budget {total * 100:.2f} %, limit {SIGMA_LIMIT * 100:g} %")
    print()
    rows = [[flavour, count, f"{ratio:.3f}"] for flavour, (ratio, count) in sorted(ratios.items())]
    print_table("Kit mismatch draws against the budget's sigma(V_TH) per segment (rms ratio, near 1)",
                ["flavour", "draws", "rms ratio"], rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.circuit")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--sweeps", type=Path, default=SWEEP_BUILD, help="folder of the device sweeps")
    parser.add_argument("--no-sweep", action="store_true", help="read the device sweeps of an earlier run")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch samples, 0 to leave them out")
    options = parser.parse_args(arguments)
    if options.seeds < 0 or options.seeds == 1:
        parser.error("--seeds must be 0 or at least 2")
    build = options.build

    device_list = devices()
    if not options.no_sweep:
        sweep_all(device_list, ["tt", "ss", "ff"], options.sweeps, options.jobs)
    etas = corner_etas(device_list, options.sweeps)
    regions = {device.name: device.region for device in device_list}
    coefficients = mismatch.kit_coefficients()
    transistors, groups = core_groups()
    by_name = {group.name: group for group in groups}
    weak = [device.name for device in device_list if device.region == "weak"]
    missing = [name for name in weak if name not in by_name]
    if missing:
        raise CircuitError(f"weak-inversion devices {', '.join(missing)} are not in the core netlist")
    headers = {corner.name: kit.write_header(corner.process, build / f"header_{corner.process}.spice")
               for corner in CORNERS}

    # operating points
    work = {}
    for corner in CORNERS:
        name = f"op_{corner.name}"
        work[corner.name] = (op_deck(corner, headers[corner.name], transistors, result_path(build, name)), build, name)
    op_results = run_all(options.jobs, work)
    points, currents = {}, {}
    for corner in CORNERS:
        points[corner.name] = operating_points(op_results[corner.name], transistors, f"op_{corner.name}")
        currents[corner.name] = output_current(op_results[corner.name], "op", f"op_{corner.name}")
        write_points(build / f"op_{corner.name}.csv", groups, points[corner.name])

    # threshold steps and mismatch samples at tt
    typical = next(corner for corner in CORNERS if corner.name == TYPICAL)
    nominal = {path: point.delvto for path, point in points[TYPICAL].items()}
    budget_groups = [group for group in groups if group.name not in LOAD]
    cases = gain_cases(budget_groups)
    halves = {f"gain_{part}": cases[part::2] for part in range(2)}
    work = {name: (gain_deck(typical, headers[TYPICAL], part, nominal, result_path(build, name)), build, name)
            for name, part in halves.items()}
    load_nominal = {transistor.path: nominal[transistor.path]
                    for name in LOAD for transistor in by_name[name].transistors}
    seeds = [f"seed_{seed}" for seed in range(1, options.seeds + 1)]
    for seed, name in enumerate(seeds, start=1):
        deck = monte_carlo_deck(typical, headers[TYPICAL], seed, transistors, load_nominal, result_path(build, name))
        work[name] = (deck, build, name)
    results = run_all(options.jobs, work)

    steps = {}
    for name, part in halves.items():
        check_steps(results[name], part, nominal, source=name)
        steps.update(results[name])
    base = output_current(results["gain_0"], "base", "gain_0")
    shares = {group.name: group_share(group, steps, base, coefficients) for group in budget_groups}

    print(f"virna_core schematic ({CORE.relative_to(REPOSITORY)}) in ngspice with the sky130 models under "
          f"{os.environ.get('PDK_ROOT')}, output copied by a cascoded pfet into {LOAD_VOLTAGE:g} V, runs in {build}")
    print()
    report_output(op_results, currents)
    report_inversion(weak, by_name, points, etas)
    report_margins(groups, points, regions)
    total = report_budget(budget_groups, shares)

    if not seeds:
        print("Mismatch samples not run (--seeds 0)")
        return 0
    samples = [results[name] for name in seeds]
    sample = [output_current(blocks, "op", name) for blocks, name in zip(samples, seeds)]
    predictions = [linear_shift(blocks, budget_groups, shares, nominal, name) for blocks, name in zip(samples, seeds)]
    core_transistors = [transistor for group in budget_groups for transistor in group.transistors]
    ratios = draw_ratios(samples, core_transistors, nominal, coefficients)
    report_samples(sample, predictions, currents[TYPICAL], total, ratios)
    bad = [flavour for flavour, (ratio, _) in ratios.items() if not DRAW_RATIO[0] <= ratio <= DRAW_RATIO[1]]
    if bad:
        raise CircuitError(f"kit draws of {', '.join(bad)} do not follow the sigma the budget uses")
    return 0


if __name__ == "__main__":
    sys.exit(main())

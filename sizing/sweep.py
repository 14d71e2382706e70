import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit
from .table import Table, read_table, write_table

REPOSITORY = Path(__file__).resolve().parents[1]
BUILD = REPOSITORY / "build" / "sizing"

TEMPERATURES = (0, 10, 20, 27, 30, 40, 50, 60, 70)
VGS_STOP = 1.8
VGS_STEP = 0.005
MAX_JOBS = 2

# drawn diffusion length beside each finger, in um
DIFFUSION = 0.29

CELLS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}

FAILURE = re.compile(r"error|abort|could not find|singular|too small|no such|not found|cannot", re.IGNORECASE)


class SweepError(RuntimeError):
    pass


def vgs_grid(stop=VGS_STOP, step=VGS_STEP):
    return np.arange(round(stop / step) + 1) * step


def probe(device):
    cell = CELLS[device.flavour]
    return f"@m.xm1.m{cell}"


def instance_lines(device, gate, source, drain, bulk):
    cell = CELLS[device.flavour]
    area = device.width * DIFFUSION
    perimeter = 2 * (device.width + DIFFUSION)
    junctions = f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"

    nodes = [source] + [f"n{index}" for index in range(1, device.segments)] + [drain]
    lines = []
    for index in range(device.segments):
        lines.append(
            f"xm{index + 1} {nodes[index + 1]} {gate} {nodes[index]} {bulk} {cell} "
            f"w={device.width:g} l={device.length:g} {junctions}"
        )
    return lines


def deck(device, corner, header_path, raw_dir, temperatures=TEMPERATURES, stop=VGS_STOP, step=VGS_STEP):
    pfet = device.flavour.startswith("pfet")
    top = "g" if device.diode else "supply"

    # pfet nodes sit below ground so every source reads as a magnitude
    if pfet:
        sources = ["vgs 0 g 0", f"vbs b 0 {device.vsb:g}", f"vid d {top} 0"]
        if not device.diode:
            sources.append(f"vds 0 supply {device.vds:g}")
    else:
        sources = ["vgs g 0 0", f"vbs b 0 {0.0 - device.vsb:g}", f"vid {top} d 0"]
        if not device.diode:
            sources.append(f"vds supply 0 {device.vds:g}")

    # drain current is read at the drain, so junction leakage can only flatten the weak-inversion slope
    vectors = f"v(g) v(d) i(vid) {probe(device)}[vth] {probe(device)}[vdsat]"
    lines = [
        f"* sizing sweep {device.name} {device.flavour} {corner}",
        f".include {header_path}",
        *sources,
        *instance_lines(device, "g", "0", "d", "b"),
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        # default gmin and abstol (1e-12) would bend and blur the sub-pA current of a stack
        "option gmin=1e-18 abstol=1e-18",
    ]
    for temp_c in temperatures:
        lines += [
            f"option temp={temp_c:g}",
            f"dc vgs 0 {stop:g} {step:g}",
            f"wrdata {Path(raw_dir) / raw_name(temp_c)} {vectors}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def raw_name(temp_c):
    return f"raw_{temp_c:g}.txt"


def read_wrdata(path, columns=6, scale="v-sweep"):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"ngspice wrote no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SweepError(f"{path} holds no data rows")
    if not lines[0].split() or lines[0].split()[0] != scale:
        raise SweepError(f"{path}:1: expected a {scale} header, found {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise SweepError(f"{path}:{number}: expected {columns} fields, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: cannot parse {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: data holds a value that is not finite")
    return data


def check_log(log_path, returncode):
    text = Path(log_path).read_text(errors="replace") if Path(log_path).is_file() else ""
    if returncode != 0:
        raise SweepError(f"ngspice exited with {returncode}, see {log_path}")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise SweepError(f"ngspice reported a failure in {log_path}: {failures[0]}")


def run_ngspice(deck_path, log_path, ngspice="ngspice"):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(
                [ngspice, "-b", str(deck_path)],
                cwd=Path(deck_path).parent,
                stdout=log,
                stderr=subprocess.STDOUT,
                env=environment,
            )
    except FileNotFoundError:
        raise SweepError(f"ngspice executable {ngspice!r} not found") from None
    check_log(log_path, result.returncode)


def collect(device, raw_dir, temperatures=TEMPERATURES, stop=VGS_STOP, step=VGS_STEP):
    grid = vgs_grid(stop, step)
    columns = {name: [] for name in ("temp_c", "vgs", "vds", "id", "gm", "vth", "vdsat")}
    for temp_c in temperatures:
        data = read_wrdata(Path(raw_dir) / raw_name(temp_c))
        vgs = np.abs(data[:, 1])
        if len(vgs) != len(grid) or not np.allclose(vgs, grid, rtol=0, atol=1e-6):
            raise SweepError(f"{device.name} at {temp_c} C: sweep has {len(vgs)} points off the expected V_GS grid")

        current = data[:, 3]
        if current[-1] <= 0:
            raise SweepError(f"{device.name} at {temp_c} C: drain current at full V_GS is not positive, check the polarity")

        columns["temp_c"].append(np.full(len(vgs), float(temp_c)))
        columns["vgs"].append(vgs)
        columns["vds"].append(np.abs(data[:, 2]))
        columns["id"].append(current)
        columns["gm"].append(np.gradient(current, vgs))
        columns["vth"].append(np.abs(data[:, 4]))
        columns["vdsat"].append(np.abs(data[:, 5]))
    return Table({name: np.concatenate(parts) for name, parts in columns.items()}, source=device.name)


def signature(device, temperatures=TEMPERATURES):
    return f"{device!r} temperatures={list(temperatures)} vgs=0:{VGS_STOP}:{VGS_STEP}\n"


def sweep(device, corner, build=BUILD, temperatures=TEMPERATURES, ngspice="ngspice"):
    build = Path(build)
    run_dir = build / "run" / f"{device.name}_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    table_path = build / f"{device.name}_{corner}.csv"
    signature_path = run_dir / "device.txt"

    # clear old results first, because ngspice leaves a file alone when a step fails
    for stale in [table_path, signature_path, *run_dir.glob("raw_*.txt")]:
        stale.unlink(missing_ok=True)

    header_path = kit.write_header(corner, run_dir / "header.spice")
    deck_path = run_dir / "sweep.spice"
    deck_path.write_text(deck(device, corner, header_path, run_dir, temperatures))
    run_ngspice(deck_path, run_dir / "sweep.log", ngspice)

    write_table(table_path, collect(device, run_dir, temperatures))
    signature_path.write_text(signature(device, temperatures))
    return table_path


def sweep_all(device_list, corners, build=BUILD, jobs=MAX_JOBS, ngspice="ngspice"):
    if not 1 <= jobs <= MAX_JOBS:
        raise ValueError(f"jobs must be 1 to {MAX_JOBS}")
    work = [(device, corner) for corner in corners for device in device_list]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(device.name, corner): pool.submit(sweep, device, corner, build, TEMPERATURES, ngspice)
                   for device, corner in work}
        return {key: future.result() for key, future in futures.items()}


def load(device, corner, build=BUILD):
    build = Path(build)
    signature_path = build / "run" / f"{device.name}_{corner}" / "device.txt"
    if not signature_path.is_file() or signature_path.read_text() != signature(device):
        raise SweepError(f"no sweep of {device.name} at {corner} with the listed sizes, run the sweeps again")
    return read_table(build / f"{device.name}_{corner}.csv")


def load_all(device_list, corners, build=BUILD):
    return {(device.name, corner): load(device, corner, build) for corner in corners for device in device_list}

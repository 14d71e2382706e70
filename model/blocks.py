import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

TEMPS = "0 70 5"
GATE_STEP = 2e-3
SUPPLY_SWEEP = "1.6 2.0 0.05"
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|no such|unknown subckt|singular matrix|timestep too small",
                   re.IGNORECASE | re.MULTILINE)

# nodes and instances of the core testbench, renamed for each copy of the core
COPY_NAMES = ("finger_c", "out", "pg", "pc", "pb", "nb", "ns", "vb", "xdut", "xfinger", "xcascode", "vout")
SCALES = {"temp-sweep": "temp", "v-sweep": "supply"}


class BlockError(RuntimeError):
    pass


class Corner:
    def __init__(self, header, netlist, folder, vdd, temp_c, name="tt"):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.temp_c = float(temp_c)
        self.name = name
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path}: no such file")
        self.extracted = "xsource_vp" in self.netlist.read_text()

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise BlockError(f"not set: {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"], os.environ.get("SIGNOFF_CORNER", "tt"))

    def source_node(self, instance):
        # vp is an inner node of the core: flattened by the extraction, hierarchical in the schematic
        return f"{instance}.xsource_vp" if self.extracted else f"{instance}.xsource.vp"


# decks

def bench_body(path):
    # the circuit part of a testbench: no includes, no title, no control block
    lines, control = [], False
    for line in Path(path).read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if not control and not word.startswith((".include", ".end")):
            lines.append(line)
        if word.startswith(".endc"):
            control = False
    return lines


def top_cell():
    # the top cell as written, without the includes of its blocks, which the netlist brings
    return [line for line in (ROOT / "spice" / "virna.spice").read_text().splitlines()
            if not line.strip().lower().startswith(".include")]


def renamed(lines, suffix, nodes=COPY_NAMES):
    pattern = re.compile(r"(?<![\w.])(" + "|".join(nodes) + r")(?![\w.])")
    out = []
    for line in lines:
        if line.startswith("*") or not line.strip():
            continue
        out.append(pattern.sub(lambda match: f"{match.group(1)}_{suffix}", line))
    return out


def finger_copy():
    return [line for line in bench_body(ROOT / "bench" / "core.sp")
            if line.split() and line.split()[0] in ("xfinger", "xcascode", "vout")]


def table_source(name, node, temps, values):
    points = ", ".join(f"{temp:g}, {value:.9g}" for temp, value in zip(temps, values))
    return f"{name} {node} 0 v = pwl(temper, {points})"


def deck(corner, title, body, control):
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", *body,
                      ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", *control,
                      ".endc", ".end", ""])


def sinks(vdd):
    return ["vs0 isink0 0 dc 0.4", "vs1 isink1 0 dc 0.4",
            f"vs2 isink2 0 dc {vdd - 0.4:.6g}", f"vs3 isink3 0 dc {vdd - 0.4:.6g}"]


SINK_CURRENTS = ["let i0 = -i(vs0)", "let i1 = -i(vs1)", "let i2 = -i(vs2)", "let i3 = -i(vs3)"]


def code_sources(code, vdd):
    return [f"vt{bit} trim{bit} 0 dc {vdd if code >> bit & 1 else 0:g}" for bit in range(4)]


def bias_copy():
    # a copy of the bias branch current, a pb mirror pfet under its pc cascode into 0.5 V
    nodes = ["bias_c"] + [f"bias_{index}" for index in range(1, 4)] + ["vdd"]
    lines = [f"xbias{index} {nodes[index]} pb {nodes[index + 1]} vdd sky130_fd_pr__pfet_01v8 w=2 l=20 "
             "ad=0.58 as=0.58 pd=4.58 ps=4.58" for index in range(4)]
    return lines + ["xbias_k bias_out pc bias_c vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58",
                    "vbias_out bias_out 0 dc 0.5"]


def core_deck(corner):
    body = bench_body(ROOT / "bench" / "core.sp") + bias_copy()
    control = [f"dc temp {TEMPS}", "let unit = i(vout)", "let loop = i(vbias_out)", "let bias = v(vb)",
               f"let source = v({corner.source_node('xdut')})", "let gate = v(pg)", "let cascode = v(pc)",
               "wrdata core.txt unit loop bias source gate cascode"]
    return deck(corner, "model block: virna_core against temperature", body, control)


def core_supply_deck(corner):
    control = [f"dc vsup {SUPPLY_SWEEP}", "let unit = i(vout)", "wrdata core_supply.txt unit"]
    return deck(corner, "model block: virna_core against supply", bench_body(ROOT / "bench" / "core.sp"), control)


def gate_step_deck(corner, core):
    # vb forced at its closed-loop value and a step either side; the source loop runs as in the core
    body = ["vsup vdd 0 dc {vdd}"]
    control = [f"dc temp {TEMPS}"]
    names = []
    for suffix, step in (("low", -GATE_STEP), ("mid", 0.0), ("high", GATE_STEP)):
        core_lines = bench_body(ROOT / "bench" / "core.sp")
        core_lines = [line for line in core_lines if not line.startswith("vsup")]
        body += renamed(core_lines, suffix)
        body.append(table_source(f"bforce_{suffix}", f"vb_{suffix}", core["temp"], core["bias"] + step))
        control += [f"let unit_{suffix} = i(vout_{suffix})", f"let gate_{suffix} = v(vb_{suffix})",
                    f"let source_{suffix} = v({corner.source_node('xdut_' + suffix)})"]
        names += [f"unit_{suffix}", f"gate_{suffix}", f"source_{suffix}"]
    control.append("wrdata gate_step.txt " + " ".join(names))
    return deck(corner, "model block: virna_core with vb forced", body, control)


def mirror_body(corner, code, gate, cascode):
    return ["vsup vdd 0 dc {vdd}", gate, cascode,
            "xdut vdd 0 pg pc ng ncas trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna_mirror",
            "vrange range 0 dc 0", *code_sources(code, corner.vdd), *sinks(corner.vdd), *finger_copy()]


def mirror_deck(corner, core, code=8):
    body = mirror_body(corner, code, table_source("bgate", "pg", core["temp"], core["gate"]),
                       table_source("bcascode", "pc", core["temp"], core["cascode"]))
    control = [f"dc temp {TEMPS}", "let unit = i(vout)", *SINK_CURRENTS, "wrdata mirror.txt unit i0 i1 i2 i3"]
    return deck(corner, "model block: virna_mirror against temperature", body, control)


def mirror_supply_deck(corner, core, code=8):
    # the gate lines follow the supply at the V_SG that the core gives at this corner
    gate = float(np.interp(corner.temp_c, core["temp"], core["gate"]))
    cascode = float(np.interp(corner.temp_c, core["temp"], core["cascode"]))
    body = mirror_body(corner, code, f"bgate pg 0 v = v(vdd) - {corner.vdd - gate:.9g}",
                       f"bcascode pc 0 v = v(vdd) - {corner.vdd - cascode:.9g}")
    control = [f"dc vsup {SUPPLY_SWEEP}", "let unit = i(vout)", "let i0 = -i(vs0)",
               "wrdata mirror_supply.txt unit i0"]
    return deck(corner, "model block: virna_mirror against supply", body, control)


def whole_deck(corner):
    body = top_cell() + bench_body(ROOT / "bench" / "tc.sp")
    control = [f"dc temp {TEMPS}", *SINK_CURRENTS, "wrdata tc.txt i0 i1 i2 i3"]
    return deck(corner, "model comparison: the whole circuit against temperature", body, control)


# noise: the finger copy of the core, and a sink and the finger copy of the mirror with quiet gate lines

NOISE_SWEEP = "dec 10 1 10k"


def noise_input(lines):
    # .noise needs an ac value on its input source
    return [line + " ac 1" if line.split()[:1] == ["vsup"] else line for line in lines]


def noise_control(sense, output):
    return [f"hsense sense 0 {sense} 1e9"], [f"noise v(sense) vsup {NOISE_SWEEP}", "setplot noise1",
                                             "let density = onoise_spectrum / 1e9", f"wrdata {output} density"]


def core_noise_deck(corner):
    sense, control = noise_control("vout", "core_noise.txt")
    body = noise_input(bench_body(ROOT / "bench" / "core.sp"))
    return deck(corner, "model block: noise of virna_core", body + sense, control)


def mirror_noise_deck(corner, core, sense_source, output, code=8):
    gate = float(np.interp(corner.temp_c, core["temp"], core["gate"]))
    cascode = float(np.interp(corner.temp_c, core["temp"], core["cascode"]))
    body = mirror_body(corner, code, f"vgate pg 0 dc {gate:.9g}", f"vcascode pc 0 dc {cascode:.9g}")
    sense, control = noise_control(sense_source, output)
    return deck(corner, "model block: noise of virna_mirror", noise_input(body) + sense, control)


# rejection: the mirror and its filter with the gate lines held to the supply, as the pg capacitor holds
# them at 1 MHz, so that what reaches the sinks is the mirror's own coupling

def rejection_deck(corner, core, frequency=1e6, code=8):
    gate = float(np.interp(corner.temp_c, core["temp"], core["gate"]))
    cascode = float(np.interp(corner.temp_c, core["temp"], core["cascode"]))
    body = mirror_body(corner, code, f"bgate pg 0 v = v(vdd) - {corner.vdd - gate:.9g}",
                       f"bcascode pc 0 v = v(vdd) - {corner.vdd - cascode:.9g}")
    body = noise_input(body) + ["xfilter vdd 0 pg ng virna_filter"]
    control = ["op", "let dc_current = -i(vs0)", f"ac lin 1 {frequency:g} {frequency:g}",
               "let ripple = mag(i(vs0))", "let current = op1.dc_current",
               "echo ripple = $&ripple", "echo current = $&current"]
    return deck(corner, "model block: virna_mirror and virna_filter at 1 MHz", body, control)


# runs

def ngspice(corner, name, text, timeout=900):
    corner.folder.mkdir(parents=True, exist_ok=True)
    deck_path = corner.folder / f"{name}.sp"
    log_path = corner.folder / f"{name}.log"
    deck_path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=corner.folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise BlockError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice did not finish in {timeout} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    found = ERROR.search(log)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise BlockError(f"{name}: ngspice failed ({reason}), see {log_path}")
    return log


def run(corner, name, text, output):
    output_path = corner.folder / output
    if output_path.exists():
        output_path.unlink()
    ngspice(corner, name, text)
    return read(output_path)


def printed(corner, name, text, names):
    # values that the deck prints as "name = value", each exactly once
    values = {}
    for line in ngspice(corner, name, text).splitlines():
        key, _, value = line.partition("=")
        if key.strip() in names:
            if key.strip() in values:
                raise BlockError(f"{name}: {key.strip()} printed twice")
            try:
                values[key.strip()] = float(value)
            except ValueError:
                raise BlockError(f"{name}: {key.strip()} is not a number") from None
    missing = [key for key in names if key not in values]
    if missing:
        raise BlockError(f"{name}: not printed: {', '.join(missing)}")
    return values


def read(path):
    try:
        table = measure.read_table(str(path))
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None
    return {SCALES.get(key, key): value for key, value in table.items()}


# block, deck, table; the core comes first because the others take its node voltages
RUNS = (
    ("gate_step", gate_step_deck, "gate_step.txt"),
    ("mirror", mirror_deck, "mirror.txt"),
    ("core_supply", lambda corner, core: core_supply_deck(corner), "core_supply.txt"),
    ("mirror_supply", mirror_supply_deck, "mirror_supply.txt"),
    ("whole", lambda corner, core: whole_deck(corner), "tc.txt"),
)


def simulate(corner):
    results = {"core": run(corner, "core", core_deck(corner), "core.txt")}
    for name, make, output in RUNS:
        results[name] = run(corner, name, make(corner, results["core"]), output)
    return results


def load(folder):
    # the tables of an earlier run of the model bench
    folder = Path(folder)
    results = {"core": read(folder / "core.txt")}
    for name, _, output in RUNS:
        results[name] = read(folder / output)
    return results

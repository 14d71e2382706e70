"""Types out virna_mirror.spice, whose unit cells and stacks repeat too often to write by hand."""

import sys
from pathlib import Path

UNIT = "w=1 l=20"
STACK = 5


def junction(width):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def device(name, drain, gate, source, bulk, flavour, width, length):
    return f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{flavour} w={width:g} l={length:g} {junction(width)}"


def stack(name, drain, gate, segments, width=1, length=20):
    nodes = [drain] + [f"{name}_{index}" for index in range(1, segments)] + ["vss"]
    return [device(f"x{name}_{index}", nodes[index], gate, nodes[index + 1], "vss", "nfet_01v8", width, length)
            for index in range(segments)]


def unit(name, output):
    return [device(f"xu{name}", f"u{name}", "pg", "vdd", "vdd", "pfet_01v8", 1, 20),
            device(f"xk{name}", output, "pc", f"u{name}", "vdd", "pfet_01v8", 1.5, 4)]


def netlist():
    lines = [
        "* virna_mirror: trim DAC and four sinks; typed out by virna_mirror.py, edit that script",
        "",
        ".subckt virna_mirror vdd vss pg pc ng trim0 trim1 trim2 trim3 isink0 isink1 isink2 isink3",
        "",
        "* DAC unit: one finger of the source mirror (w=1 l=20, 2 nA at tt) under a w=1.5 l=4 cascode",
        "* at the current density of the core's w=12 cascode; 7 fixed units",
    ]
    for index in range(7):
        lines += unit(f"f{index}", "ng")
    for bit in range(4):
        lines += ["", f"* bit {bit}: {2 ** bit} units steered to ng when trim{bit} is high and to vss when low, so",
                  "* the units never switch off and a code change does not kick pg through their gate charge"]
        for index in range(2 ** bit):
            lines += unit(f"b{bit}_{index}", f"sw{bit}")
        lines.append(device(f"xs{bit}", "ng", f"trimb{bit}", f"sw{bit}", "vdd", "pfet_01v8", 1, 1))
        lines.append(device(f"xd{bit}", "vss", f"trim{bit}", f"sw{bit}", "vdd", "pfet_01v8", 1, 1))
    lines += ["", "* trim inverters, static inputs from the host"]
    for bit in range(4):
        lines.append(device(f"xip{bit}", f"trimb{bit}", f"trim{bit}", "vdd", "vdd", "pfet_01v8", 1, 1))
        lines.append(device(f"xin{bit}", f"trimb{bit}", f"trim{bit}", "vss", "vss", "nfet_01v8", 0.5, 1))
    lines += ["", "* nfet diode: three stacks of w=1 l=5x20 against two in each sink, so 30 nA of DAC",
              "* current at mid trim gives 20 nA; strong inversion for about 0.5 % sink matching. Stacks",
              "* of l=10x20 put 16 pF on ng, which then settled within 5 % only 120 us after the core",
              device("xdk", "ng", "ncas", "dm", "vss", "nfet_01v8_lvt", 6, 1)]
    for name in "abc":
        lines += stack(f"d{name}", "dm", "ng", STACK)
    for sink in range(4):
        lines += ["", f"* sink {sink}: lvt cascode in weak inversion, 200 um2 of main device"]
        lines.append(device(f"xsk{sink}", f"isink{sink}", "ncas", f"sm{sink}", "vss", "nfet_01v8_lvt", 4, 1))
        for name in "ab":
            lines += stack(f"s{sink}{name}", f"sm{sink}", "ng", STACK)
    lines += ["", "* cascode bias: one DAC unit into a long nfet_01v8 diode (l=12x20), which puts ncas",
              "* about 0.2 V above the V_GS of the cascodes and leaves the sinks 0.2 V of V_DS"]
    lines += unit("q", "ncas")
    lines += stack("q", "ncas", "ncas", 12)
    lines += ["", "* wire loads, estimated; removed once drawn", "cw_ng ng vss 30f", "cw_ncas ncas vss 10f",
              ".ends virna_mirror"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
    target.write_text(netlist())

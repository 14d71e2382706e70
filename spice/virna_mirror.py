"""Types out virna_mirror.spice, whose unit cells and stacks repeat too often to write by hand."""

import sys
from pathlib import Path

STACK = 5
FIXED_UNITS = 7

# 100 nA range: four more fingers a unit, and range stacks of the W/L of four unit stacks
RANGE_FINGERS = 4
RANGE_STACK = (2, 10, 5)

# pgr fingers in the reference of the pre-charge and in its replica
REPLICA_FINGERS = 4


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


def range_stack(name, drain):
    width, length, segments = RANGE_STACK
    return stack(name, drain, "ngr", segments, width, length)


def unit(name, output):
    return [device(f"xu{name}", f"u{name}", "pg", "vdd", "vdd", "pfet_01v8", 1, 20),
            device(f"xk{name}", output, "pc", f"u{name}", "vdd", "pfet_01v8", 1.5, 4)]


def range_group(name, units, output):
    fingers = RANGE_FINGERS * units
    lines = [device(f"xr{name}_{index}", f"r{name}", "pgr", "vdd", "vdd", "pfet_01v8", 1, 20)
             for index in range(fingers)]
    return lines + [device(f"xkr{name}", f"ro{name}", "pc", f"r{name}", "vdd", "pfet_01v8", 1.5 * fingers, 4),
                    device(f"xrs{name}", output, "rflagb", f"ro{name}", "vdd", "pfet_01v8", 4, 0.5),
                    device(f"xrd{name}", "vss", "join", f"ro{name}", "vdd", "pfet_01v8", 4, 0.5)]


def inverter(output, driver):
    return [device(f"x{output}_p", output, driver, "vdd", "vdd", "pfet_01v8", 1, 1),
            device(f"x{output}_n", output, driver, "vss", "vss", "nfet_01v8", 0.5, 1)]


def netlist():
    lines = [
        "* virna_mirror: trim DAC and four sinks; typed out by virna_mirror.py, edit that script",
        "",
        ".subckt virna_mirror vdd vss pg pc ng ncas trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3",
        "",
        "* DAC unit: one finger of the source mirror (w=1 l=20, 2 nA at tt) under a w=1.5 l=4 cascode",
        f"* at the current density of the core's w=12 cascode; {FIXED_UNITS} fixed units",
    ]
    for index in range(FIXED_UNITS):
        lines += unit(f"f{index}", "ng")
    for bit in range(4):
        lines += ["", f"* bit {bit}: {2 ** bit} units steered to ng when trim{bit} is high and to vss when low, so",
                  "* the units never switch off and a code change does not kick pg through their gate charge;",
                  "* a w=4 l=0.5 steering pair keeps the cascodes in saturation with the range fingers added"]
        for index in range(2 ** bit):
            lines += unit(f"b{bit}_{index}", f"sw{bit}")
        lines.append(device(f"xs{bit}", "ng", f"trimb{bit}", f"sw{bit}", "vdd", "pfet_01v8", 4, 0.5))
        lines.append(device(f"xd{bit}", "vss", f"trim{bit}", f"sw{bit}", "vdd", "pfet_01v8", 4, 0.5))
    lines += ["", "* trim inverters, static inputs from the host"]
    for bit in range(4):
        lines.append(device(f"xip{bit}", f"trimb{bit}", f"trim{bit}", "vdd", "vdd", "pfet_01v8", 1, 1))
        lines.append(device(f"xin{bit}", f"trimb{bit}", f"trim{bit}", "vss", "vss", "nfet_01v8", 0.5, 1))

    lines += ["", "* range fingers: four more unit fingers on pgr for each unit, in groups that follow the",
              "* fixed units and the trim bits, each under one cascode at the units' 1.5 um a finger. A group",
              "* is steered to vss while pgr is not joined, because the channel charge of its fingers, once",
              "* released into ng, lifted the sinks to more than twice their current after a change back"]
    lines += range_group("f", FIXED_UNITS, "ng")
    for bit in range(4):
        lines += range_group(f"b{bit}", 2 ** bit, f"sw{bit}")

    lines += ["", "* range inverters, static input from the host"]
    lines += inverter("rangeb", "range") + inverter("rangebuf", "rangeb")

    lines += ["", "* pgr pre-charge. Joined at once, pgr at vdd lifted pg by 0.45 V and switched the sinks off,",
              "* so a kick first pulls pgr down to the level of pg and the flag then joins the two lines.",
              "* reference: pg fingers, cut at the source in the 20 nA range so that they hold no channel on",
              "* pg, less as many pgr fingers; small w=0.5 l=2 mirrors let kg follow within a microsecond"]
    lines += [device("xfrefs", "fref", "rangeb", "vdd", "vdd", "pfet_01v8", 1, 1)]
    lines += [device(f"xfref{index}", "kg", "pg", "fref", "vdd", "pfet_01v8", 1, 20) for index in range(REPLICA_FINGERS)]
    lines += [device(f"xfrep{index}", "rd", "pgr", "vdd", "vdd", "pfet_01v8", 1, 20) for index in range(REPLICA_FINGERS)]
    lines += [device("xrdd", "rd", "rd", "vss", "vss", "nfet_01v8", 0.5, 2),
              device("xkd", "kg", "kg", "vss", "vss", "nfet_01v8", 0.5, 2),
              device("xks", "kg", "rd", "vss", "vss", "nfet_01v8", 0.5, 2),
              device("xkres", "kg", "rangeb", "vss", "vss", "nfet_01v8", 0.5, 1)]
    lines += ["* kick: w=6 l=1 on kg, about fifty times the difference, so that it tapers off as pgr",
              "* nears the level of pg; gated off in the 20 nA range, where it fought the hold at power-up",
              device("xkick", "kick_2", "kg", "vss", "vss", "nfet_01v8", 6, 1),
              device("xkicke", "kick_1", "rangebuf", "kick_2", "vss", "nfet_01v8", 1, 1),
              device("xkicks", "pgr", "rflagb", "kick_1", "vss", "nfet_01v8", 1, 1)]
    lines += ["* flag: one more pgr finger against the difference, so it rises once the pgr fingers carry",
              "* four fifths of the reference; reset in the 20 nA range",
              device("xfup", "rflag", "pgr", "vdd", "vdd", "pfet_01v8", 1, 20),
              device("xfdn", "rflag", "kg", "vss", "vss", "nfet_01v8", 0.5, 2),
              device("xfres", "rflag", "rangeb", "vss", "vss", "nfet_01v8", 0.5, 1)]
    lines += inverter("rflagb", "rflag") + inverter("join", "rflagb")

    lines += ["", "* pgr joined to pg once the flag is up; held at vdd while neither the pin nor the flag is",
              "* high, through the buffered range so that pgr is back at vdd within a microsecond",
              device("xpjn", "pgr", "join", "pg", "vss", "nfet_01v8", 1, 1),
              device("xpjp", "pgr", "rflagb", "pg", "vdd", "pfet_01v8", 1, 1),
              device("xpha", "ph_1", "rangebuf", "vdd", "vdd", "pfet_01v8", 1, 1),
              device("xphb", "pgr", "join", "ph_1", "vdd", "pfet_01v8", 1, 1)]
    lines += ["", "* ngr joined to ng with pgr and held at vss otherwise",
              device("xnj", "ngr", "join", "ng", "vss", "nfet_01v8", 1, 1),
              device("xnh", "ngr", "rflagb", "vss", "vss", "nfet_01v8", 1, 1)]

    lines += ["", "* nfet diode: three stacks of w=1 l=5x20 against two in each sink, so 30 nA of DAC",
              "* current at mid trim gives 20 nA; strong inversion for about 0.5 % sink matching. Stacks",
              "* of l=10x20 put 16 pF on ng, which then settled within 5 % only 120 us after the core.",
              "* lvt cascode w=30, five times the width for the current of the 100 nA range",
              device("xdk", "ng", "ncas", "dm", "vss", "nfet_01v8_lvt", 30, 1)]
    for name in "abc":
        lines += stack(f"d{name}", "dm", "ng", STACK)
    lines += ["* range diode: three stacks on ngr against two in each sink, so the ratio stays two thirds",
              "* whatever a range stack carries. w=2 l=5x10 has the W/L of four unit stacks on a quarter of",
              "* their gate area, which cuts the charge that joining ngr takes from ng; nfet_01v8 with its",
              "* gate at vss leaks under 0.1 pA a sink at 70 C"]
    for name in "abc":
        lines += range_stack(f"dr{name}", "dm")
    for sink in range(4):
        lines += ["", f"* sink {sink}: lvt cascode in weak inversion (w=20 for the 100 nA range), 200 um2 of unit",
                  "* stacks on ng and two range stacks on ngr"]
        lines.append(device(f"xsk{sink}", f"isink{sink}", "ncas", f"sm{sink}", "vss", "nfet_01v8_lvt", 20, 1))
        for name in "ab":
            lines += stack(f"s{sink}{name}", f"sm{sink}", "ng", STACK)
        for name in "ab":
            lines += range_stack(f"sr{sink}{name}", f"sm{sink}")
    lines += ["", "* cascode bias: one DAC unit into a long nfet_01v8 diode (l=12x20), which puts ncas",
              "* about 0.2 V above the V_GS of the cascodes and leaves the sinks 0.2 V of V_DS"]
    lines += unit("q", "ncas")
    lines += stack("q", "ncas", "ncas", 12)
    lines += ["", "* wire loads, estimated; removed once drawn", "cw_ng ng vss 30f", "cw_ncas ncas vss 10f",
              "cw_pgr pgr vss 30f", "cw_ngr ngr vss 30f", ".ends virna_mirror"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
    target.write_text(netlist())

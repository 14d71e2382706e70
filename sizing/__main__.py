import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import extract
from .devices import devices
from .kit import CORNERS
from .report import millivolts, print_table
from .sweep import BUILD, MAX_JOBS, TEMPERATURES, load_all, sweep_all
from .table import write_rows

RESIDUAL_LIMIT = 1.5e-3
WEAK_LIMIT = 0.9
COLD_CORNER = ("ss", 0)


@dataclass
class Facts:
    etas: dict
    line: tuple
    m: float


def device_facts(device, table):
    etas = extract.slope_factors(table)
    line = extract.device_threshold(table, device.current_amps)
    return Facts(etas, line, extract.mobility_exponent(table, line))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--no-sweep", action="store_true", help="read the tables of an earlier run")
    options = parser.parse_args(arguments)
    if options.corners[0] != "tt":
        parser.error("tt must come first, because every shift is taken against it")

    device_list = devices()
    if not options.no_sweep:
        sweep_all(device_list, options.corners, options.build, options.jobs)
    tables = load_all(device_list, options.corners, options.build)

    facts = {}
    for device in device_list:
        for corner in options.corners:
            facts[(device.name, corner)] = device_facts(device, tables[(device.name, corner)])

    # gm/ID tables
    for device in device_list:
        for corner in options.corners:
            key = (device.name, corner)
            rows = extract.gm_id_table(tables[key], facts[key].etas, device.width, device.total_length)
            write_rows(options.build / f"{device.name}_{corner}_gmid.csv",
                       ("temp_c", "vgs", "id", "id_per_square", "gm_over_id", "indicator"), rows)

    temperatures = ", ".join(f"{temp_c:g}" for temp_c in TEMPERATURES)
    print(f"Device sweeps with the sky130 models under {os.environ.get('PDK_ROOT')}, "
          f"corners {' '.join(options.corners)}, {temperatures} C, tables in {options.build}")
    print()

    # device facts
    others = [corner for corner in options.corners if corner != "tt"]
    rows = []
    for device in device_list:
        typical = facts[(device.name, "tt")]
        intercept, slope = typical.line
        row = [device.name, device.flavour, f"{device.width:g}", f"{device.length:g}x{device.segments}",
               f"{device.vsb:g}", f"{typical.etas[27]:.3f}", f"{typical.m:.3f}",
               millivolts(intercept), f"{slope * 1e6:.1f}", millivolts(extract.threshold_value(typical.line))]
        row += [millivolts(extract.corner_shift(facts[(device.name, corner)].line, typical.line)) for corner in others]
        rows.append(row)
    headers = ["device", "flavour", "W um", "L um", "V_SB", "eta 27C", "m", "a mV", "b uV/K", "V_TH 27C mV"]
    headers += [f"{corner.upper()} shift mV" for corner in others]
    print_table(f"Threshold V_TH = a + b T (T in K) at the listed current, m at {extract.OVERDRIVE:g} V overdrive, all at tt",
                headers, rows)

    # operating points
    cold_corner, cold_temp = COLD_CORNER
    rows = []
    for device in device_list:
        typical = tables[(device.name, "tt")].at(27)
        eta = facts[(device.name, "tt")].etas[27]
        lowest = extract.weakest(
            (extract.indicator_at(tables[(device.name, corner)].at(temp_c), facts[(device.name, corner)].etas[temp_c],
                                  temp_c, device.current_amps), f"{corner} {temp_c:g}C")
            for corner in options.corners for temp_c in tables[(device.name, corner)].temperatures())
        verdict = ("met" if lowest[0] >= WEAK_LIMIT else "not met") if device.region == "weak" else "-"
        if cold_corner in options.corners:
            margin = millivolts(extract.saturation_margin(tables[(device.name, cold_corner)].at(cold_temp),
                                                          device.current_amps, device.vds))
        else:
            margin = "not run"
        rows.append([device.name, device.region, f"{device.current:g}",
                     millivolts(extract.operating_point(typical, device.current_amps)),
                     f"{extract.indicator_at(typical, eta, 27, device.current_amps):.3f}",
                     f"{lowest[0]:.3f} ({lowest[1]})", verdict, f"{device.vds}", margin])
    print_table(f"Operating point at the listed current (weak inversion needs gm eta V_T / I_D of {WEAK_LIMIT} or more)",
                ["device", "region", "I nA", "V_GS tt 27C mV", "indicator tt 27C", "lowest indicator",
                 "weak", "V_DS", f"V_DS - V_DSsat {cold_corner} {cold_temp}C mV"], rows)

    # condition (9)
    intercepts = {corner: {device.name: facts[(device.name, corner)].line[0] for device in device_list}
                  for corner in options.corners}
    typical_delta = extract.delta_a(intercepts["tt"])
    rows = []
    for corner in options.corners:
        delta = extract.delta_a(intercepts[corner])
        output = facts[("M5", corner)]
        target = extract.zero_tc_target(output.m, output.etas[27])
        residual = delta - typical_delta
        within = "-" if corner == "tt" else ("yes" if abs(residual) <= RESIDUAL_LIMIT else "no")
        rows.append([corner, millivolts(delta), millivolts(target), millivolts(delta - target),
                     f"{extract.predicted_tc(output.m, output.etas[27], delta) * 1e6:.0f}",
                     millivolts(residual), within])
    print_table("Condition (9) at 27 C: Delta a = a4 - a5 + a6 - a7 against (2 - m) eta V_T of M5",
                ["corner", "Delta a mV", "target mV", "Delta a - target mV", "TC ppm/C",
                 "residual vs tt mV", f"within {RESIDUAL_LIMIT * 1e3:g} mV"], rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())

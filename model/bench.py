import sys

import numpy as np

from . import blocks, fit, reference

MID_CODE = 8
SINKS = ("i0", "i1", "i2", "i3")

# ratio terms of (7) as sized: K2/K1 = 4, K3/K4 = 3.2, K6 = 96 against K7 = 2/1.8
K2_OVER_K1 = 4.0
K3_OVER_K4 = 3.2
TWO_K6_OVER_K7 = 2 * 96 / (2 / 1.8)
RATIO_TERMS = 2 * K3_OVER_K4 * np.log(K2_OVER_K1) - np.log(TWO_K6_OVER_K7)

# the copy of the core with vb forced at its own closed-loop value must carry the same current
FORCED_MATCH = 0.01


def slope_factor(step):
    gate_low = step["gate_low"] - step["source_low"]
    gate_high = step["gate_high"] - step["source_high"]
    return fit.slope_factor(step["temp"], gate_low, gate_high, step["unit_low"], step["unit_high"])


def check_forced(core, step):
    mismatch = np.max(np.abs(step["unit_mid"] / core["unit"] - 1))
    if mismatch > FORCED_MATCH:
        raise fit.FitError(f"core with vb forced departs {mismatch * 100:.2f} % from the closed loop")


def parameters(results, code=MID_CODE):
    core, step, mirror = results["core"], results["gate_step"], results["mirror"]
    check_forced(core, step)
    etas = slope_factor(step)
    m = fit.mobility_exponent(core["temp"], core["loop"])
    gate_source = core["bias"] - core["source"]
    law = fit.source_current(core["temp"], core["unit"], gate_source, etas, m)
    errors = {sink: fit.mirror_error(mirror["temp"], mirror["unit"], mirror[sink], code) for sink in SINKS}
    core_line = fit.supply_slope(results["core_supply"]["supply"], results["core_supply"]["unit"])
    mirror_line = fit.supply_slope(results["mirror_supply"]["supply"],
                                   results["mirror_supply"]["i0"] / results["mirror_supply"]["unit"])
    return {"law": law, "temp": core["temp"], "etas": etas, "gate_source": gate_source, "mirror": errors,
            "core_line": core_line, "mirror_line": mirror_line, "code": code}


def at(params, name, temp_c):
    return np.interp(temp_c, params["temp"], params[name])


def unit_current(params, temp_c):
    law, temp_k = params["law"], reference.kelvin(temp_c)
    return reference.source_current(temp_k, law["scale_t0"], law["m"], at(params, "gate_source", temp_c),
                                    reference.threshold(temp_k, law["vth_0k"], law["slope"]),
                                    at(params, "etas", temp_c))


def delta_vth(params, temp_c=27.0):
    law, temp_k = params["law"], reference.kelvin(temp_c)
    return float(reference.threshold_difference(at(params, "gate_source", temp_c),
                                                reference.threshold(temp_k, law["vth_0k"], law["slope"]),
                                                at(params, "etas", temp_c), temp_k, RATIO_TERMS))


def predict(params, temp_c):
    unit = unit_current(params, temp_c)
    return {sink: reference.sink_current(unit, params["code"], fit.mirror_line(params["mirror"][sink], temp_c))
            for sink in SINKS}


def compare(params, whole):
    model = predict(params, whole["temp"])
    return max(fit.worst_difference_pct(model[sink], whole[sink]) for sink in SINKS), model


def write_curve(path, temp_c, model, transistors):
    with open(path, "w") as handle:
        handle.write("temp_c,model_na,transistor_na\n")
        for row in zip(temp_c, model, transistors):
            handle.write(f"{row[0]:g},{row[1] * 1e9:.6f},{row[2] * 1e9:.6f}\n")


def main():
    corner = blocks.Corner.from_environment()
    results = blocks.simulate(corner)
    params = parameters(results)
    whole = results["whole"]
    error, model = compare(params, whole)
    write_curve(corner.folder / "curve.csv", whole["temp"], model["i0"], whole["i0"])

    law = params["law"]
    tc = max(blocks.measure.box_tc_ppm(whole["temp"], model[sink]) for sink in SINKS)
    print(f"err_pct = {error:.4f}")
    print(f"eta = {float(at(params, 'etas', 27.0)):.4f}")
    print(f"m = {law['m']:.4f}")
    print(f"vth5_mv = {float(reference.threshold(reference.kelvin(27.0), law['vth_0k'], law['slope'])) * 1e3:.2f}")
    print(f"delta_vth_mv = {delta_vth(params) * 1e3:.2f}")
    print(f"unit_na = {float(unit_current(params, 27.0)) * 1e9:.4f}")
    print(f"tc_ppm = {tc:.1f}")
    print(f"line_pct_per_v = {abs(params['core_line'] + params['mirror_line']) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, fit.FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

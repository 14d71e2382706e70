import math
import re

from . import kit

# the kit's per-device threshold mismatch, as written in models_fet.spice:
# sigma = sw_mm_vth0 * geometry / sqrt(l w mult) with l and w in um, mismatch_factor and mult being 1
EXPRESSIONS = {
    "nfet_01v8": (
        "swx_vth={sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor"
        "*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
        "delvto={swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}",
    ),
    "nfet_01v8_lvt": (
        "+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
    ),
    "pfet_01v8": (
        "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
    ),
}


class MismatchError(RuntimeError):
    pass


def geometry_factor(flavour, width, length):
    # nfet_01v8 draws its mismatch inside swx_vth, which the kit scales by a size factor
    if flavour == "nfet_01v8":
        return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    if flavour in ("nfet_01v8_lvt", "pfet_01v8"):
        return 1.0
    raise MismatchError(f"no mismatch rule for {flavour}")


def threshold_sigma(flavour, width, length, coefficients):
    if width <= 0 or length <= 0:
        raise MismatchError(f"{flavour}: width and length must be positive")
    if flavour not in coefficients:
        raise MismatchError(f"no mismatch coefficient for {flavour}")
    return coefficients[flavour] * geometry_factor(flavour, width, length) / math.sqrt(width * length)


def kit_coefficients(pdk_root=None):
    base = kit.combined_dir(pdk_root) / "continuous"
    text = (base / "models_global.spice").read_text()
    coefficients = {}
    for flavour in EXPRESSIONS:
        found = re.findall(rf"sw_mm_vth0_sky130_fd_pr__{flavour}\s*=\s*([-+0-9.eE]+)", text)
        if len(found) != 1:
            raise MismatchError(f"models_global.spice gives {len(found)} mismatch coefficients for {flavour}")
        coefficients[flavour] = float(found[0])

    # the formula above is only right while the kit writes the mismatch term this way
    models = (base / "models_fet.spice").read_text()
    for flavour, pieces in EXPRESSIONS.items():
        start = re.search(rf"^\.subckt\s+sky130_fd_pr__{flavour}\s", models, re.MULTILINE)
        if start is None:
            raise MismatchError(f"models_fet.spice has no subcircuit {flavour}")
        end = models.find(".model", start.end())
        block = re.sub(r"\s+", "", models[start.start():end])
        missing = [piece for piece in pieces if piece not in block]
        if missing:
            raise MismatchError(f"the kit's mismatch expression for {flavour} is not the one this budget reads: {missing[0]}")
    return coefficients


# closed-loop gain

def central_gain(lower, upper, shift):
    # lower and upper are I_OUT with the threshold magnitude moved by -shift and +shift
    if shift <= 0:
        raise MismatchError("threshold shift must be positive")
    if not (lower > 0 and upper > 0):
        raise MismatchError(f"output current {lower:g} A or {upper:g} A is not positive")
    return (math.log(upper) - math.log(lower)) / (2 * shift)


def one_sided_gains(lower, nominal, upper, shift):
    if not nominal > 0:
        raise MismatchError(f"output current {nominal:g} A is not positive")
    return (math.log(nominal) - math.log(lower)) / shift, (math.log(upper) - math.log(nominal)) / shift


def contribution(position_gains, segment_sigma, parallel):
    # position_gains[k] is d ln I / d V_TH with segment k of every parallel chain moved together
    if parallel < 1 or not position_gains:
        raise MismatchError("a group needs at least one chain and one segment")
    return math.sqrt(sum(gain ** 2 for gain in position_gains) / parallel) * segment_sigma


def group_sigma(segment_sigma, parallel, segments):
    return segment_sigma / math.sqrt(parallel * segments)


def root_sum_square(values):
    values = list(values)
    if not values:
        raise MismatchError("no contributions to add")
    return math.sqrt(sum(value ** 2 for value in values))


def sample_sigma(currents):
    currents = list(currents)
    if len(currents) < 2:
        raise MismatchError("a sample sigma needs at least two runs")
    if not all(current > 0 for current in currents):
        raise MismatchError("an output current of the sample is not positive")
    logs = [math.log(current) for current in currents]
    mean = sum(logs) / len(logs)
    return math.sqrt(sum((value - mean) ** 2 for value in logs) / (len(logs) - 1))

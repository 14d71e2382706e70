import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import circuit, extract, kit, mismatch, netlist
from sizing.circuit import CircuitError, OperatingPoint

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
BENCH = ["xdut vdd 0 out bias small"]
COEFFICIENTS = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3}


def small(name="circuit_small.spice"):
    library = netlist.read_library(CASES / name)
    transistors = netlist.read_bench(BENCH, library)
    return transistors, {group.name: group for group in netlist.groups(transistors, outside={"vdd", "out", "bias"})}


def point(**values):
    fields = dict(id=1e-9, gm=3e-8, vds=0.3, vdsat=0.05, vth=0.45, vgs=0.3, delvto=0.0)
    fields.update(values)
    return OperatingPoint(**fields)


# netlist

def test_small_netlist_groups():
    transistors, groups = small()
    assert len(transistors) == 11
    assert sorted(groups) == ["M1", "M3", "M4", "MP1", "MP1K"]
    assert (groups["M1"].parallel, groups["M1"].segments) == (2, 1)
    assert (groups["M3"].parallel, groups["M3"].segments) == (1, 3)
    assert (groups["M4"].parallel, groups["M4"].segments) == (2, 2)
    assert (groups["MP1"].parallel, groups["MP1K"].parallel) == (1, 1)
    assert groups["M1"].transistors[0].probe("gm") == "@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm]"


def test_parallel_stacks_line_up_by_position():
    _, groups = small()
    first = [transistor.leaf for transistor in groups["M4"].position(0)]
    second = [transistor.leaf for transistor in groups["M4"].position(1)]
    assert first == ["xm4a_2", "xm4b_2"]
    assert second == ["xm4a_1", "xm4b_1"]


@pytest.mark.parametrize("name", ["circuit_mult.spice", "circuit_resistor.spice", "circuit_short_instance.spice",
                                  "missing.spice"])
def test_bad_netlist_raises(name):
    with pytest.raises(netlist.NetlistError):
        small(name)


def test_unknown_subcircuit_raises():
    library = netlist.read_library(CASES / "circuit_small.spice")
    with pytest.raises(netlist.NetlistError):
        netlist.read_bench(["xdut vdd 0 out bias large"], library)


def test_project_core_groups():
    _, groups = circuit.core_groups()
    names = {group.name for group in groups}
    assert {"M1", "M2", "M3", "M4", "M5", "M6", "M7"} <= names


def test_cascode_off_its_device_raises(monkeypatch):
    _, groups = small()
    monkeypatch.setattr(circuit, "LOAD", ())
    monkeypatch.setattr(circuit, "CASCODES", {"MP1K": "MP1"})
    circuit.check_cascodes(list(groups.values()))
    monkeypatch.setattr(circuit, "CASCODES", {"MP1K": "M3"})
    with pytest.raises(CircuitError):
        circuit.check_cascodes(list(groups.values()))


# operating-point print

def test_print_reads():
    blocks = circuit.parse_print((CASES / "op_print_good.txt").read_text())
    assert sorted(blocks) == ["op", "xdut.xm1a", "xdut.xm1b"]
    assert blocks["op"]["i(vl)"] == pytest.approx(1.580288e-08)
    _, groups = small()
    points = circuit.operating_points(blocks, groups["M1"].transistors)
    assert points["xdut.xm1b"].gm == pytest.approx(5.8e-8)
    assert points["xdut.xm1b"].delvto == pytest.approx(-1e-3)
    assert circuit.output_current(blocks, "op") == pytest.approx(1.580288e-08)


@pytest.mark.parametrize("name", ["op_print_garbled_value.txt", "op_print_stray_line.txt", "op_print_nan.txt",
                                  "op_print_repeated_case.txt", "op_print_no_case.txt", "op_print_empty.txt"])
def test_bad_print_raises(name):
    with pytest.raises(CircuitError):
        circuit.parse_print((CASES / name).read_text())


def test_missing_value_raises():
    blocks = circuit.parse_print((CASES / "op_print_missing.txt").read_text())
    _, groups = small()
    with pytest.raises(CircuitError):
        circuit.operating_points(blocks, groups["M1"].transistors)
    with pytest.raises(CircuitError):
        circuit.take(blocks, "xdut.xm9", ["i(vl)"])


def test_zero_state_raises():
    with pytest.raises(CircuitError):
        circuit.output_current({"op": {"i(vl)": 3e-12}}, "op")


def test_warning_in_log_raises(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: t\nWarning : Nodeset on non-existent node - xcore.pb, ignored\n")
    with pytest.raises(CircuitError):
        circuit.check_log(log)


# inversion and saturation

def test_indicator_known_answer():
    vt = extract.thermal_voltage(27)
    deep = point(id=1e-9, gm=1e-9 / (1.25 * vt))
    assert circuit.inversion_indicator(deep, 1.25, 27) == pytest.approx(1.0)
    half = point(id=2e-9, gm=1e-9 / (1.25 * vt))
    assert circuit.inversion_indicator(half, 1.25, 27) == pytest.approx(0.5)
    with pytest.raises(CircuitError):
        circuit.inversion_indicator(point(id=-1e-9), 1.25, 27)


def test_lowest_indicator_in_both_orders():
    blocks = circuit.parse_print((CASES / "op_print_good.txt").read_text())
    _, groups = small()
    group = groups["M1"]
    points = circuit.operating_points(blocks, group.transistors)
    vt = extract.thermal_voltage(27)
    expected = (1.04e-7 * 1.12 * vt / 3.6e-9, "xm1a")
    value, where = circuit.lowest_indicator(group, points, 1.12, 27)
    assert (round(value, 6), where) == (round(expected[0], 6), expected[1])
    group.stacks.reverse()
    assert circuit.lowest_indicator(group, points, 1.12, 27)[1] == "xm1a"


def test_stack_margin_uses_the_source_segment():
    _, groups = small()
    chain = groups["M3"].stacks[0]
    points = {
        chain[0].path: point(vds=0.05, vgs=0.60, vdsat=0.12),
        chain[1].path: point(vds=0.05, vgs=0.55, vdsat=0.10),
        chain[2].path: point(vds=0.30, vgs=0.50, vdsat=0.08),
    }
    entry = circuit.chain_margin(chain, points)
    assert entry.vds == pytest.approx(0.40)
    assert entry.margin == pytest.approx(0.28)
    assert entry.where == chain[0].leaf


def test_pfet_margin_uses_magnitudes():
    _, groups = small()
    (transistor,) = groups["MP1"].transistors
    entry = circuit.chain_margin([transistor], {transistor.path: point(vds=-0.15, vgs=-1.0, vdsat=-0.085)})
    assert entry.margin == pytest.approx(0.065)


def test_worst_margin_in_both_orders():
    _, groups = small()
    group = groups["M4"]
    points = {}
    for chain, drain in zip(group.stacks, (0.30, 0.12)):
        points[chain[0].path] = point(vds=0.02, vgs=0.7, vdsat=0.1)
        points[chain[1].path] = point(vds=drain, vgs=0.65, vdsat=0.1)
    low = circuit.worst_margin(group, points)
    assert low.margin == pytest.approx(0.04)
    group.stacks.reverse()
    assert circuit.worst_margin(group, points).margin == pytest.approx(0.04)


# threshold steps

def test_step_raises_the_threshold_magnitude():
    _, groups = small()
    nfet = groups["M3"].transistors[0]
    (pfet,) = groups["MP1"].transistors
    assert circuit.shifted(nfet, 0.01, 1) == pytest.approx(0.011)
    assert circuit.shifted(pfet, -0.01, 1) == pytest.approx(-0.011)
    assert circuit.shifted(pfet, -0.01, -1) == pytest.approx(-0.009)


def test_gain_deck_steps_and_restores(tmp_path):
    _, groups = small()
    cases = circuit.gain_cases([groups["M4"]])
    assert [label for label, _ in cases] == ["M4.1", "M4.2"]
    nominal = {transistor.path: 0.002 for transistor in groups["M4"].transistors}
    corner = circuit.Corner("tt", "tt", 1.8, 27)
    text = circuit.gain_deck(corner, tmp_path / "header.spice", cases, nominal, tmp_path / "out.txt")
    assert "alter @m.xdut.xm4a_2.msky130_fd_pr__nfet_01v8[delvto] = 3.000000000e-03" in text
    assert "alter @m.xdut.xm4b_2.msky130_fd_pr__nfet_01v8[delvto] = 1.000000000e-03" in text
    assert text.count("alter @m.xdut.xm4a_2.msky130_fd_pr__nfet_01v8[delvto] = 2.000000000e-03") == 1
    assert text.count("\nop\n") == 1 + 2 * len(cases)
    assert "set num_threads=1" in text


def steps(group, gains, current=15e-9, shift=circuit.SHIFT):
    blocks = {}
    for index, gain in enumerate(gains):
        label = group.name if group.segments == 1 else f"{group.name}.{index + 1}"
        blocks[f"{label} +"] = {circuit.OUTPUT: current * math.exp(gain * shift)}
        blocks[f"{label} -"] = {circuit.OUTPUT: current * math.exp(-gain * shift)}
    return blocks


def test_group_share_of_parallel_fingers():
    _, groups = small()
    group = groups["M1"]
    share = circuit.group_share(group, steps(group, [-20.0]), 15e-9, COEFFICIENTS)
    sigma = 5.456e-3 / math.sqrt(8)
    assert share.gain == pytest.approx(-20.0, rel=1e-6)
    assert share.sigma == pytest.approx(sigma / math.sqrt(2))
    assert share.contribution == pytest.approx(20.0 * sigma / math.sqrt(2), rel=1e-6)


def test_group_share_of_parallel_stacks():
    _, groups = small()
    group = groups["M4"]
    share = circuit.group_share(group, steps(group, [30.0, -10.0]), 15e-9, COEFFICIENTS)
    sigma = mismatch.threshold_sigma("nfet_01v8", 1.0, 10.0, COEFFICIENTS)
    assert share.gain == pytest.approx(20.0, rel=1e-6)
    assert share.contribution == pytest.approx(math.sqrt((900 + 100) / 2) * sigma, rel=1e-6)


def test_swapped_steps_flip_the_gain():
    _, groups = small()
    group = groups["M1"]
    blocks = steps(group, [12.0])
    blocks["M1 +"], blocks["M1 -"] = blocks["M1 -"], blocks["M1 +"]
    assert circuit.group_share(group, blocks, 15e-9, COEFFICIENTS).gain == pytest.approx(-12.0, rel=1e-6)


def test_missing_step_raises():
    _, groups = small()
    group = groups["M4"]
    blocks = steps(group, [30.0, -10.0])
    del blocks["M4.2 -"]
    with pytest.raises(CircuitError):
        circuit.group_share(group, blocks, 15e-9, COEFFICIENTS)


def test_step_readback_must_match():
    _, groups = small()
    cases = circuit.gain_cases([groups["MP1"]])
    (transistor,) = groups["MP1"].transistors
    probe = transistor.probe("delvto")
    nominal = {transistor.path: -0.01}
    good = {"MP1 +": {probe: -0.011}, "MP1 -": {probe: -0.009}}
    circuit.check_steps(good, cases, nominal)
    swapped = {"MP1 +": {probe: -0.009}, "MP1 -": {probe: -0.011}}
    with pytest.raises(CircuitError):
        circuit.check_steps(swapped, cases, nominal)


def test_linear_shift_of_a_sample():
    _, groups = small()
    m1, mp1 = groups["M1"], groups["MP1"]
    shares = {
        "M1": circuit.Share("M1", 20.0, 20.0, 20.0, 0, 0, (20.0,)),
        "MP1": circuit.Share("MP1", -10.0, -10.0, -10.0, 0, 0, (-10.0,)),
    }
    nominal = {transistor.path: 0.0 for transistor in m1.transistors + mp1.transistors}
    draws = {m1.transistors[0].probe("delvto"): 2e-3, m1.transistors[1].probe("delvto"): 0.0,
             mp1.transistors[0].probe("delvto"): -1e-3}
    # M1: 10 /V a finger times 2 mV, MP1: -10 /V times a magnitude rise of 1 mV
    assert circuit.linear_shift({"op": draws}, [m1, mp1], shares, nominal) == pytest.approx(0.02 - 0.01)


# budget arithmetic

def test_threshold_sigma_known_answers():
    assert mismatch.threshold_sigma("nfet_01v8_lvt", 1, 1, COEFFICIENTS) == pytest.approx(5.456e-3)
    assert mismatch.threshold_sigma("nfet_01v8_lvt", 5, 10, COEFFICIENTS) == pytest.approx(0.77159e-3, rel=1e-4)
    assert mismatch.threshold_sigma("pfet_01v8", 2, 20, COEFFICIENTS) == pytest.approx(0.92592e-3, rel=1e-4)
    # nfet_01v8 carries the kit's size factor, 1.2064 at w=1 l=20
    assert mismatch.threshold_sigma("nfet_01v8", 1, 20, COEFFICIENTS) == pytest.approx(0.90528e-3, rel=1e-4)
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold_sigma("pfet_01v8_hvt", 1, 1, COEFFICIENTS)
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold_sigma("pfet_01v8", 0, 1, COEFFICIENTS)


def test_central_gain_and_sign():
    lower, upper = 10e-9 * math.exp(-0.05), 10e-9 * math.exp(0.05)
    assert mismatch.central_gain(lower, upper, 1e-3) == pytest.approx(50.0)
    assert mismatch.central_gain(upper, lower, 1e-3) == pytest.approx(-50.0)
    assert mismatch.one_sided_gains(lower, 10e-9, upper * math.exp(0.01), 1e-3) == pytest.approx((50.0, 60.0))
    with pytest.raises(mismatch.MismatchError):
        mismatch.central_gain(0.0, upper, 1e-3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.central_gain(lower, upper, 0.0)


def test_contribution_and_total():
    assert mismatch.contribution([10.0], 1e-3, 1) == pytest.approx(0.01)
    assert mismatch.contribution([10.0], 1e-3, 4) == pytest.approx(0.005)
    assert mismatch.contribution([-30.0, 40.0], 1e-3, 1) == pytest.approx(0.05)
    assert mismatch.group_sigma(1e-3, 4, 1) == pytest.approx(0.5e-3)
    assert mismatch.root_sum_square([0.03, 0.04]) == pytest.approx(0.05)
    with pytest.raises(mismatch.MismatchError):
        mismatch.root_sum_square([])
    with pytest.raises(mismatch.MismatchError):
        mismatch.contribution([], 1e-3, 1)


def test_sample_sigma():
    values = [20e-9 * math.exp(shift) for shift in (0.1, -0.1, 0.0, 0.0)]
    assert mismatch.sample_sigma(values) == pytest.approx(math.sqrt(0.02 / 3))
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_sigma([20e-9])
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_sigma([20e-9, 0.0])


def test_draw_ratio_of_known_draws():
    _, groups = small()
    transistors = groups["M1"].transistors
    sigma = mismatch.threshold_sigma("nfet_01v8_lvt", 2, 4, COEFFICIENTS)
    nominal = {transistor.path: 0.001 for transistor in transistors}
    samples = [{"op": {transistors[0].probe("delvto"): 0.001 + 2 * sigma, transistors[1].probe("delvto"): 0.001}}]
    ratio, count = circuit.draw_ratios(samples, transistors, nominal, COEFFICIENTS)["nfet_01v8_lvt"]
    assert (ratio, count) == (pytest.approx(math.sqrt(2)), 2)


# kit mismatch rule

def fake_kit(root, expressions=mismatch.EXPRESSIONS, coefficients=COEFFICIENTS):
    base = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    base.mkdir(parents=True)
    lines = [".param"] + [f"+ sw_mm_vth0_sky130_fd_pr__{flavour} = {value:.3e} ; vt" for flavour, value in coefficients.items()]
    (base / "models_global.spice").write_text("\n".join(lines) + "\n")
    blocks = []
    for flavour, pieces in expressions.items():
        blocks += [f".subckt  sky130_fd_pr__{flavour}  d g s b  mult=1", *(f"+ {piece}" for piece in pieces),
                   f".model {flavour}_model.1 nmos", ".ends"]
    (base / "models_fet.spice").write_text("\n".join(blocks) + "\n")
    return str(root)


def test_kit_coefficients_read(tmp_path):
    assert mismatch.kit_coefficients(fake_kit(tmp_path)) == pytest.approx(COEFFICIENTS)


def test_changed_kit_expression_raises(tmp_path):
    changed = dict(mismatch.EXPRESSIONS)
    changed["pfet_01v8"] = (changed["pfet_01v8"][0].replace("sqrt(l*w*mult)", "sqrt(l*w)"),)
    with pytest.raises(mismatch.MismatchError):
        mismatch.kit_coefficients(fake_kit(tmp_path, expressions=changed))


def test_missing_kit_coefficient_raises(tmp_path):
    partial = {key: value for key, value in COEFFICIENTS.items() if key != "nfet_01v8_lvt"}
    with pytest.raises(mismatch.MismatchError):
        mismatch.kit_coefficients(fake_kit(tmp_path, coefficients=partial))
    with pytest.raises(kit.KitError):
        mismatch.kit_coefficients(str(tmp_path / "nokit"))

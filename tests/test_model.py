import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, blocks, fit, reference  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
TEMPS = np.arange(0.0, 75.0, 5.0)
# the slope factor of M5 falls with temperature in the circuit, by about 8 % over 0 to 70 C
ETA = 3.1 - 0.0037 * TEMPS
M = 1.6
VTH_0K = 0.62
VTH_SLOPE = -0.45e-3
SCALE = 2e-9


# synthetic blocks with known parameters

def synthetic_gate_source(temp_c):
    return 0.60 + 0.2e-3 * (np.asarray(temp_c) - 27)


def synthetic_unit(temp_c, eta=ETA, m=M, vth_0k=VTH_0K, slope=VTH_SLOPE, scale=SCALE):
    temp_k = reference.kelvin(temp_c)
    return reference.source_current(temp_k, scale, m, synthetic_gate_source(temp_c),
                                    reference.threshold(temp_k, vth_0k, slope), eta)


def synthetic_bias(temp_c, m=M):
    return 45e-9 * (reference.kelvin(temp_c) / reference.ROOM_K) ** (2 - m)


def synthetic_results(eta=ETA, m=M, vth_0k=VTH_0K, mirror=1.02):
    eta = np.asarray(eta, dtype=float)
    gate = synthetic_gate_source(TEMPS)
    step = {"temp": TEMPS}
    for suffix, offset in (("low", -2e-3), ("mid", 0.0), ("high", 2e-3)):
        temp_k = reference.kelvin(TEMPS)
        step[f"gate_{suffix}"] = 0.8 + offset + 0 * TEMPS
        step[f"source_{suffix}"] = 0.8 - gate
        step[f"unit_{suffix}"] = reference.source_current(
            temp_k, SCALE, m, gate + offset, reference.threshold(temp_k, vth_0k, VTH_SLOPE), eta)
    unit = synthetic_unit(TEMPS, eta, m, vth_0k)
    core = {"temp": TEMPS, "unit": unit, "loop": synthetic_bias(TEMPS, m), "bias": 0.8 + 0 * TEMPS,
            "source": 0.8 - gate}
    mirror_table = {"temp": TEMPS, "unit": unit}
    for sink in bench.SINKS:
        mirror_table[sink] = reference.sink_current(unit, 8, mirror)
    supply = np.linspace(1.6, 2.0, 9)
    return {"core": core, "gate_step": step, "mirror": mirror_table,
            "core_supply": {"supply": supply, "unit": 2e-9 * (1 + 0.004 * (supply - 1.8))},
            "mirror_supply": {"supply": supply, "unit": 2e-9 + 0 * supply,
                              "i0": 20e-9 * (1 + 0.001 * (supply - 1.8))}}


def test_slope_factor_fitted_back():
    results = synthetic_results()
    etas = bench.slope_factor(results["gate_step"])
    assert np.allclose(etas, ETA, rtol=0.01)
    assert np.allclose(bench.slope_factor(synthetic_results(eta=2 * ETA)["gate_step"]), 2 * ETA, rtol=0.01)


def test_mobility_exponent_fitted_back():
    assert fit.mobility_exponent(TEMPS, synthetic_bias(TEMPS)) == pytest.approx(M, rel=0.01)


def test_threshold_fitted_back():
    law = fit.source_current(TEMPS, synthetic_unit(TEMPS), synthetic_gate_source(TEMPS), ETA, M)
    assert law["vth_0k"] == pytest.approx(VTH_0K, rel=0.01)
    assert law["slope"] == pytest.approx(VTH_SLOPE, rel=0.01)
    assert law["scale_t0"] == pytest.approx(SCALE, rel=0.01)


def test_model_reproduces_its_own_circuit():
    results = synthetic_results()
    params = bench.parameters(results)
    whole = {"temp": TEMPS}
    for sink in bench.SINKS:
        whole[sink] = reference.sink_current(synthetic_unit(TEMPS), 8, 1.02)
    error, _ = bench.compare(params, whole)
    assert error < 0.1
    assert params["law"]["m"] == pytest.approx(M, rel=0.01)
    temp_k = reference.kelvin(27.0)
    eta_27 = float(np.interp(27.0, TEMPS, ETA))
    expected = (float(synthetic_gate_source(27.0)) - (VTH_0K + VTH_SLOPE * temp_k)
                - eta_27 * reference.thermal_voltage(temp_k) * bench.RATIO_TERMS)
    assert bench.delta_vth(params) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name", ["eta", "m", "vth_0k", "mirror"])
def test_factor_of_two_shows(name):
    # the transistors made with one parameter doubled; the model fitted to the true blocks must miss by far more
    # than the 3 % of the model row
    changed = {"eta": ETA, "m": M, "vth_0k": VTH_0K, "mirror": 1.02}
    params = bench.parameters(synthetic_results())
    changed[name] *= 2
    unit = synthetic_unit(TEMPS, changed["eta"], changed["m"], changed["vth_0k"])
    whole = {"temp": TEMPS}
    for sink in bench.SINKS:
        whole[sink] = reference.sink_current(unit, 8, changed["mirror"])
    error, _ = bench.compare(params, whole)
    assert error > 10


@pytest.mark.parametrize("name", ["eta", "m", "vth_0k"])
def test_factor_of_two_is_fitted(name):
    changed = {"eta": ETA, "m": M, "vth_0k": VTH_0K}
    changed[name] *= 2
    params = bench.parameters(synthetic_results(**changed))
    fitted = {"eta": params["etas"], "m": params["law"]["m"], "vth_0k": params["law"]["vth_0k"]}
    assert np.allclose(fitted[name], changed[name], rtol=0.01)


def test_worst_difference_in_both_orders():
    transistors = np.array([10.0, 10.0, 10.0])
    assert fit.worst_difference_pct([10.0, 10.5, 9.8], transistors) == pytest.approx(5.0)
    assert fit.worst_difference_pct([10.5, 9.8, 10.0], transistors) == pytest.approx(5.0)
    assert fit.worst_difference_pct([9.4, 10.5, 10.0], transistors) == pytest.approx(6.0)


def test_sign_of_slope_factor_step():
    results = synthetic_results()
    step = dict(results["gate_step"])
    step["unit_low"], step["unit_high"] = step["unit_high"], step["unit_low"]
    with pytest.raises(fit.FitError):
        bench.slope_factor(step)


def test_trim_law():
    assert reference.sink_current(2e-9, 8) == pytest.approx(20e-9)
    assert reference.sink_current(2e-9, 0) == pytest.approx(2e-9 * 7 * 2 / 3)
    with pytest.raises(ValueError):
        reference.dac_units(16)


def test_noise_terms_fitted_back():
    frequency = np.logspace(0, 4, 41)
    density = reference.noise_density(frequency, 4e-22, 1e-26)
    terms = fit.noise_terms(frequency, density)
    assert terms["flicker"] == pytest.approx(4e-22, rel=0.01)
    assert terms["white"] == pytest.approx(1e-26, rel=0.01)
    total = reference.integrated_noise(4e-22, 1e-26)
    assert total == pytest.approx(np.sqrt(4e-22 * np.log(1e4) + 1e-26 * (1e4 - 1)), rel=1e-6)


def test_forced_core_must_match():
    results = synthetic_results()
    results["gate_step"]["unit_mid"] = results["core"]["unit"] * 1.05
    with pytest.raises(fit.FitError):
        bench.parameters(results)


@pytest.mark.parametrize("bad", [np.nan, -1e-9])
def test_garbled_current_fails(bad):
    current = synthetic_unit(TEMPS)
    current[3] = bad
    with pytest.raises(fit.FitError):
        fit.source_current(TEMPS, current, synthetic_gate_source(TEMPS), ETA, M)


def test_flat_slope_factor_fails():
    with pytest.raises(fit.FitError):
        fit.source_current(TEMPS, synthetic_unit(TEMPS, 1.45), synthetic_gate_source(TEMPS), 1.45 + 0 * TEMPS, M)


def test_short_sweep_fails():
    with pytest.raises(fit.FitError):
        fit.mobility_exponent(TEMPS[:2], synthetic_bias(TEMPS[:2]))


# the block runner

def corner_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return blocks.Corner(header, netlist, tmp_path / "run", 1.8, 27)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.Corner.from_environment()


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(blocks.BlockError):
        blocks.Corner(header, tmp_path / "absent.spice", tmp_path, 1.8, 27)


def test_failed_simulation_fails(tmp_path):
    corner = corner_files(tmp_path)
    text = "broken deck\nx1 a b no_such_cell\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError):
        blocks.run(corner, "broken", text, "out.txt")


def test_missing_output_fails(tmp_path):
    corner = corner_files(tmp_path)
    text = "silent deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError):
        blocks.run(corner, "silent", text, "out.txt")


def test_known_divider(tmp_path):
    corner = corner_files(tmp_path)
    text = ("divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.control\nset wr_vecnames\nset wr_singlescale\n"
            "dc v1 1 2 0.5\nwrdata out.txt v(b)\n.endc\n.end\n")
    table = blocks.run(corner, "divider", text, "out.txt")
    assert np.allclose(table["v(b)"], [0.75, 1.125, 1.5])
    assert np.allclose(table["supply"], [1.0, 1.5, 2.0])


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "header_only.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.read(os.path.join(CASES, name))


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read(tmp_path / "absent.txt")


def test_command_without_environment_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=os.path.join(os.path.dirname(__file__), ".."),
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "err_pct" not in result.stdout


# model report

from model import report  # noqa: E402


def test_trim_error_known_code():
    units = np.ones(22)
    assert report.trim_error(2e-9, units, 1.0, np.ones(4)) == (pytest.approx(0.0, abs=1e-9), 8)
    # 10 % high: code 6 gives 19.07 nA (4.67 % low) and code 7 gives 20.53 nA (2.67 % high)
    error, code = report.trim_error(2.2e-9, units, 1.0, np.ones(4))
    assert code == 7
    assert error == pytest.approx((2.2 * 14 * 2 / 3 - 20) / 20 * 100, rel=1e-6)


def test_trim_error_worst_sink_in_both_orders():
    units = np.ones(22)
    first = report.trim_error(2e-9, units, 1.0, [1.0, 1.03, 0.99, 1.0])
    second = report.trim_error(2e-9, units, 1.0, [1.03, 1.0, 1.0, 0.99])
    assert first == second
    assert first[0] == pytest.approx(3.0, rel=1e-6)


def test_trim_error_needs_every_unit():
    with pytest.raises(report.ReportError):
        report.trim_error(2e-9, np.ones(21), 1.0, np.ones(4))


def test_gains_through_their_temperatures():
    gains = np.array([[1.0, 2.0, 5.0], [-3.0, -3.0, -3.0]])
    assert np.allclose(report.gains_at(gains, [0.0, 27.0, 70.0]), gains)


def test_sample_tc_known_slope():
    # one group whose gain rises 1/V per 70 C, offset 1 mV: ln I gains 1e-3 over the sweep
    temps = TEMPS
    gains = np.array([[0.0, 27 / 70, 1.0]])
    tc = report.sample_tc(temps, 20e-9 + 0 * temps, gains, np.array([[1e-3], [-2e-3]]))
    assert tc[0] == pytest.approx(1e-3 / 70 * 1e6, rel=0.01)
    assert tc[1] == pytest.approx(2e-3 / 70 * 1e6, rel=0.01)


def test_budget_read_and_refused(tmp_path):
    good = tmp_path / "budget_tt.csv"
    good.write_text("group,g_0,g_27,g_70,slope_gain,first_order,sigma_vth,sigma_slope\n"
                    "M1,90,85,75,-0.25,-0.28,2.7e-4,6.9e-5\n")
    names, gains, sigmas = report.read_budget(good)
    assert names == ["M1"] and gains[0, 2] == 75 and sigmas[0] == pytest.approx(2.7e-4)
    with pytest.raises(report.ReportError):
        report.read_budget(tmp_path / "absent.csv")
    for text in ("group,g_0\nM1,90\n", "group,g_0,g_27,g_70,sigma_vth\nM1,90,x,75,2e-4\n",
                 "group,g_0,g_27,g_70,sigma_vth\nM1,90,85,75,0\n"):
        bad = tmp_path / "bad.csv"
        bad.write_text(text)
        with pytest.raises(report.ReportError):
            report.read_budget(bad)

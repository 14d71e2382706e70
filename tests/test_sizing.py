import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import extract, kit, sweep
from sizing.devices import Device, devices
from sizing.table import Table, TableError, read_table

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
TEMPERATURES = (0, 10, 20, 27, 30, 40, 50, 60, 70)
VGS = np.arange(361) * 0.005

# eta, m, a (V), b (V/K) and vds, unequal so that a swapped sign or a factor of 2 shows
EKV_CASES = {
    "lvt_like_diode": (1.35, 1.5, 0.75, -1.1e-3, "gate"),
    "standard_like": (1.6, 1.2, 0.68, -0.8e-3, 0.5),
}


def ekv_table(eta, m, a, b, vds, beta=2.5e-5, temperatures=TEMPERATURES):
    columns = {name: [] for name in ("temp_c", "vgs", "vds", "id", "gm", "vth", "vdsat")}
    for temp_c in temperatures:
        kelvin = temp_c + 273.15
        vt = extract.BOLTZMANN_OVER_CHARGE * kelvin
        threshold = a + b * kelvin
        drain = VGS.copy() if vds == "gate" else np.full_like(VGS, vds)
        specific = 2 * eta * beta * (kelvin / 300.0) ** (-m) * vt**2
        forward = np.log1p(np.exp((VGS - threshold) / (2 * eta * vt))) ** 2
        reverse = np.log1p(np.exp(((VGS - threshold) / eta - drain) / (2 * vt))) ** 2
        current = specific * (forward - reverse)

        columns["temp_c"].append(np.full_like(VGS, temp_c))
        columns["vgs"].append(VGS)
        columns["vds"].append(drain)
        columns["id"].append(current)
        columns["gm"].append(np.gradient(current, VGS))
        columns["vth"].append(np.full_like(VGS, threshold))
        columns["vdsat"].append(np.full_like(VGS, 0.1))
    return Table({name: np.concatenate(parts) for name, parts in columns.items()}, source="ekv")


def close(value, expected, tolerance=0.02):
    return abs(value / expected - 1) <= tolerance


# known answers from the synthetic current

@pytest.mark.parametrize("case", EKV_CASES)
def test_slope_factor_comes_back(case):
    eta, m, a, b, vds = EKV_CASES[case]
    etas = extract.slope_factors(ekv_table(eta, m, a, b, vds))
    assert sorted(etas) == list(TEMPERATURES)
    for temp_c, value in etas.items():
        assert close(value, eta), (temp_c, value)


@pytest.mark.parametrize("case", EKV_CASES)
def test_threshold_line_is_in_kelvin(case):
    eta, m, a, b, vds = EKV_CASES[case]
    intercept, slope = extract.device_threshold(ekv_table(eta, m, a, b, vds), 15e-9)
    assert close(intercept, a)
    assert close(slope, b)


@pytest.mark.parametrize("case", EKV_CASES)
def test_mobility_exponent_comes_back(case):
    eta, m, a, b, vds = EKV_CASES[case]
    table = ekv_table(eta, m, a, b, vds)
    line = extract.device_threshold(table, 15e-9)
    assert close(extract.mobility_exponent(table, line), m)


def test_indicator_matches_ekv_at_the_operating_point():
    eta, m, a, b, vds = EKV_CASES["standard_like"]
    table = ekv_table(eta, m, a, b, vds)
    curve = table.at(27)
    etas = extract.slope_factors(table)

    vgs = extract.operating_point(curve, 15e-9)
    vt = extract.thermal_voltage(27)
    half = np.exp((vgs - (a + b * 300.15)) / (2 * eta * vt))
    expected = half / (1 + half) / np.log1p(half)
    assert close(extract.indicator_at(curve, etas[27], 27, 15e-9), expected)

    deep = extract.indicator_at(curve, etas[27], 27, 2e-12)
    assert close(deep, 1.0)


def test_operating_point_outside_the_sweep_raises():
    eta, m, a, b, vds = EKV_CASES["standard_like"]
    with pytest.raises(extract.ExtractError):
        extract.operating_point(ekv_table(eta, m, a, b, vds).at(27), 1.0)


def test_flat_curve_gives_no_slope_factor():
    flat = {"vgs": VGS, "id": np.full_like(VGS, 1e-15), "vds": np.full_like(VGS, 0.5)}
    with pytest.raises(extract.ExtractError):
        extract.slope_factor(flat, 27)


# condition (9) and corners

def test_zero_tc_target():
    vt = extract.BOLTZMANN_OVER_CHARGE * 300.15
    assert extract.zero_tc_target(1.5, 1.35) == pytest.approx(0.5 * 1.35 * vt, rel=1e-9)
    assert extract.zero_tc_target(1.2, 1.6) == pytest.approx(0.8 * 1.6 * vt, rel=1e-9)


def test_delta_a_signs():
    intercepts = {"M4": 0.83, "M5": 0.71, "M6": 0.70, "M7": 0.80}
    assert extract.delta_a(intercepts) == pytest.approx(0.02)
    swapped = {"M4": 0.71, "M5": 0.83, "M6": 0.80, "M7": 0.70}
    assert extract.delta_a(swapped) == pytest.approx(-0.02)
    with pytest.raises(extract.ExtractError):
        extract.delta_a({"M4": 0.83, "M5": 0.71, "M6": 0.70})


def test_predicted_tc_crosses_zero_at_the_target():
    target = extract.zero_tc_target(1.5, 1.35)
    assert extract.predicted_tc(1.5, 1.35, target) == pytest.approx(0, abs=1e-12)
    assert extract.predicted_tc(1.5, 1.35, target + 0.005) < 0
    assert extract.predicted_tc(1.5, 1.35, target - 0.005) > 0


def test_corner_shift_sign():
    typical = (0.80, -1.0e-3)
    slow = (0.82, -1.0e-3)
    assert extract.corner_shift(slow, typical) == pytest.approx(0.02)
    assert extract.corner_shift(typical, slow) == pytest.approx(-0.02)


def test_weakest_in_both_orders():
    entries = [(0.93, "tt 27C"), (0.88, "ss 0C")]
    assert extract.weakest(entries) == (0.88, "ss 0C")
    assert extract.weakest(entries[::-1]) == (0.88, "ss 0C")
    with pytest.raises(extract.ExtractError):
        extract.weakest([])


# sweep tables

@pytest.mark.parametrize("name", ["empty.csv", "garbled.csv", "short_row.csv", "header_only.csv"])
def test_bad_table_raises(name):
    with pytest.raises(TableError):
        read_table(CASES / name)


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "M5_tt.csv")


def test_table_round_trip(tmp_path):
    from sizing.table import write_table

    table = ekv_table(*EKV_CASES["lvt_like_diode"], temperatures=(0, 70))
    again = read_table(write_table(tmp_path / "M1_tt.csv", table))
    assert again.temperatures() == [0.0, 70.0]
    assert np.allclose(again["id"], table["id"], rtol=1e-8)


def test_stale_table_is_not_loaded(tmp_path):
    device = devices()[0]
    shutil.copy(CASES / "garbled.csv", tmp_path / f"{device.name}_tt.csv")
    with pytest.raises(sweep.SweepError):
        sweep.load(device, "tt", tmp_path)


# ngspice output and runs

def test_wrdata_reads():
    data = sweep.read_wrdata(CASES / "wrdata_good.txt")
    assert data.shape == (3, 6)
    assert data[2, 3] == pytest.approx(2.7e-14)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "empty.csv", "missing.txt"])
def test_bad_wrdata_raises(name):
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(CASES / name)


def test_short_sweep_raises(tmp_path):
    shutil.copy(CASES / "wrdata_good.txt", tmp_path / sweep.raw_name(27))
    with pytest.raises(sweep.SweepError):
        sweep.collect(devices()[1], tmp_path, temperatures=(27,))


def fake_ngspice(tmp_path, text, code):
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    script.chmod(0o755)
    deck = tmp_path / "sweep.spice"
    deck.write_text("* fake\n.end\n")
    return str(script), deck


def test_ngspice_exit_code_raises(tmp_path):
    command, deck = fake_ngspice(tmp_path, "No. of Data Rows : 361", 1)
    with pytest.raises(sweep.SweepError):
        sweep.run_ngspice(deck, tmp_path / "sweep.log", command)


def test_ngspice_error_line_raises(tmp_path):
    command, deck = fake_ngspice(tmp_path, "Error: could not find a valid modelname", 0)
    with pytest.raises(sweep.SweepError):
        sweep.run_ngspice(deck, tmp_path / "sweep.log", command)


def test_missing_ngspice_raises(tmp_path):
    deck = tmp_path / "sweep.spice"
    deck.write_text("* fake\n.end\n")
    with pytest.raises(sweep.SweepError):
        sweep.run_ngspice(deck, tmp_path / "sweep.log", str(tmp_path / "no_such_ngspice"))


def test_deck_of_a_pfet_stack(tmp_path):
    device = Device("MP", "pfet_01v8", 1.0, 20.0, 4, 0.0, "gate", 15.0, "strong", "mirror")
    text = sweep.deck(device, "ss", tmp_path / "header.spice", tmp_path)
    instances = [line for line in text.splitlines() if line.startswith("xm")]
    assert len(instances) == 4
    assert all("ad=" in line and "as=" in line and "pd=" in line and "ps=" in line for line in instances)
    assert instances[0].split()[3] == "0"
    assert "set num_threads=1" in text
    assert "vgs 0 g 0" in text
    assert "@m.xm1.msky130_fd_pr__pfet_01v8[vth]" in text
    assert text.count("dc vgs 0 1.8 0.005") == len(sweep.TEMPERATURES)


def test_deck_of_an_nfet_with_body_bias(tmp_path):
    device = Device("M5", "nfet_01v8_lvt", 1.0, 10.0, 1, 0.1, 0.5, 20.0, "weak", "output")
    text = sweep.deck(device, "tt", tmp_path / "header.spice", tmp_path)
    assert "vbs b 0 -0.1" in text
    assert "vds supply 0 0.5" in text
    assert "sky130_fd_pr__nfet_01v8_lvt w=1 l=10" in text


# devices

def test_device_table_checks():
    assert len(devices()) >= 7
    narrow = ("MX", "nfet_01v8_lvt", 0.3, 10.0, 1, 0.0, 0.5, 15.0, "weak", "too narrow")
    too_long = ("MY", "nfet_01v8", 1.0, 25.0, 1, 0.0, 0.5, 15.0, "weak", "past the last bin")
    short = ("MZ", "nfet_01v8", 1.0, 10.0, 1, 0.0, 0.5)
    for row in (narrow, too_long, short):
        with pytest.raises(ValueError):
            devices([row])


# model header

def test_header_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.header("tt")


def test_header_with_missing_files_raises(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    with pytest.raises(kit.KitError):
        kit.header("ss", pdk_root=str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.header("tt", pdk_root=str(tmp_path / "nokit"))


@pytest.mark.parametrize("corner, parameters, rescap", [
    ("ss", "high", "res_high__cap_high"),
    ("ff", "low", "res_low__cap_low"),
    ("tt", "nom", "res_typical__cap_typical"),
])
def test_header_includes(tmp_path, corner, parameters, rescap):
    base = tmp_path / "sky130A" / "libs.tech" / "combined"
    names = [
        f"continuous/parameters_fet_{corner}.spice",
        f"continuous/parameters_res_{parameters}.spice",
        f"continuous/parameters_cap_{parameters}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner}.spice",
        f"corners/{corner}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for name in names:
        (base / name).parent.mkdir(parents=True, exist_ok=True)
        (base / name).write_text("* empty\n")

    lines = kit.header(corner, pdk_root=str(tmp_path)).splitlines()
    assert lines[:5] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                         ".param process_mc_factor=1", ".param mismatch_factor=1"]
    assert lines[5:] == [f".include {base / name}" for name in names]
    with pytest.raises(kit.KitError):
        kit.header("xx", pdk_root=str(tmp_path))

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import circuit, mismatch, netlist, slope
from sizing.circuit import CircuitError, Share
from sizing.netlist import NetlistError
from sizing.sweep import SweepError

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
COEFFICIENTS = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3}
TEMPS = np.arange(0, 75, 5.0)


def top_groups(name="slope_top.spice"):
    transistors, groups = slope.whole_groups(CASES / name)
    return transistors, {group.name: group for group in groups}


# slope gain

def test_slope_gain_known_answer():
    # 40 /V at 0 C falling to 33 /V at 70 C is -0.1 /(V K), -100 ppm/C for 1 mV
    assert slope.slope_gain(40.0, 33.0) == pytest.approx(-0.1)
    assert slope.slope_gain(40.0, 33.0) * 1e3 == pytest.approx(-100.0)
    assert slope.slope_gain(33.0, 40.0) == pytest.approx(0.1)
    assert slope.slope_gain(40.0, 26.0) == pytest.approx(-0.2)
    with pytest.raises(CircuitError):
        slope.slope_gain(40.0, 33.0, 70, 0)


def test_first_order_of_a_weak_inversion_gain():
    # g = 1 / (eta V_T) scales as 1/T, so its slope is -g/T
    def gain(temp_c):
        return 1 / (1.3 * 8.617e-5 * (temp_c + 273.15))
    measured = slope.slope_gain(gain(0), gain(70))
    assert slope.first_order(gain(27), 27) == pytest.approx(-gain(27) / 300.15)
    assert measured == pytest.approx(slope.first_order(gain(27), 27), rel=0.05)
    assert slope.first_order(-gain(27), 27) == pytest.approx(-slope.first_order(gain(27), 27))


# nominal slope and its zero

def test_fit_slope_known_answer():
    currents = 20e-9 * np.exp(150e-6 * (TEMPS - 35))
    assert slope.fit_slope(TEMPS, currents) == pytest.approx(150e-6)
    assert slope.fit_slope(TEMPS[::-1], currents[::-1]) == pytest.approx(150e-6)
    assert slope.fit_slope(TEMPS, currents[::-1]) == pytest.approx(-150e-6)


def test_zero_of_a_known_quadratic():
    logs = math.log(20e-9) - 1.4e-4 * TEMPS + 2e-6 * TEMPS ** 2
    assert slope.zero_temperature(TEMPS, np.exp(logs)) == pytest.approx(35.0)
    assert slope.zero_temperature(TEMPS[::-1], np.exp(logs[::-1])) == pytest.approx(35.0)
    swapped = math.log(20e-9) + 1.4e-4 * TEMPS + 2e-6 * TEMPS ** 2
    assert slope.zero_temperature(TEMPS, np.exp(swapped)) == pytest.approx(-35.0)
    doubled = math.log(20e-9) - 2.8e-4 * TEMPS + 2e-6 * TEMPS ** 2
    assert slope.zero_temperature(TEMPS, np.exp(doubled)) == pytest.approx(70.0)


def test_fits_refuse_bad_curves():
    with pytest.raises(CircuitError):
        slope.zero_temperature(TEMPS, 20e-9 * np.exp(1e-4 * TEMPS))
    with pytest.raises(CircuitError):
        slope.fit_slope(TEMPS, np.where(TEMPS == 35, 0.0, 20e-9))
    with pytest.raises(CircuitError):
        slope.fit_slope([27.0, 27.0], [20e-9, 21e-9])
    with pytest.raises(CircuitError):
        slope.zero_temperature([0.0, 70.0], [20e-9, 21e-9])


# budget

def test_ranked_picks_the_largest_in_both_orders():
    for contributions in ({"M1": 30e-6, "M5": 40e-6, "M7": 0.0}, {"M7": 0.0, "M5": 40e-6, "M1": 30e-6}):
        total, order = slope.ranked(contributions)
        assert total == pytest.approx(50e-6)
        assert [name for name, _, _ in order] == ["M5", "M1", "M7"]
        assert order[0][2] == pytest.approx(0.64)
        assert sum(share for _, _, share in order) == pytest.approx(1.0)
    with pytest.raises(mismatch.MismatchError):
        slope.ranked({})


def share(name, positions):
    return Share(name, sum(positions), 0, 0, 1e-3, 0, tuple(positions))


def test_budget_of_a_stack_and_of_fingers():
    _, groups = top_groups()
    m4, m1 = groups["M4"], groups["M1"]
    shares = {
        0: {"M4": share("M4", [30.0, -10.0]), "M1": share("M1", [40.0])},
        27: {"M4": share("M4", [28.0, -9.0]), "M1": share("M1", [36.0])},
        70: {"M4": share("M4", [23.0, -7.2]), "M1": share("M1", [33.0])},
    }
    entries = slope.budget([m4, m1], shares, COEFFICIENTS)
    assert entries["M4"].positions == pytest.approx((-0.1, 0.04))
    assert entries["M4"].slope == pytest.approx(-0.06)
    sigma = mismatch.threshold_sigma("nfet_01v8", 1.0, 10.0, COEFFICIENTS)
    assert entries["M4"].contribution == pytest.approx(math.sqrt((0.01 + 0.0016) / 2) * sigma)
    sigma = mismatch.threshold_sigma("nfet_01v8_lvt", 2.0, 4.0, COEFFICIENTS)
    assert entries["M1"].contribution == pytest.approx(0.1 * sigma / math.sqrt(2))
    assert entries["M1"].estimate == pytest.approx(-36.0 / 300.15)


def test_sample_spread():
    sigma, error = slope.spread([1e-4, -1e-4, 0.0, 0.0])
    assert sigma == pytest.approx(math.sqrt(2 / 3) * 1e-4)
    assert error == pytest.approx(sigma / math.sqrt(6))
    with pytest.raises(CircuitError):
        slope.spread([1e-4])


# netlist

def test_core_of_the_top_cell():
    transistors, groups = top_groups()
    assert sorted(groups) == ["M1", "M3", "M4", "MP1", "MP1K"]
    assert groups["M4"].segments == 2 and groups["M4"].parallel == 2
    assert transistors[0].probe("delvto") == "@m.xdut.xcore.xsmall.xm1a.msky130_fd_pr__nfet_01v8_lvt[delvto]"


@pytest.mark.parametrize("name", ["slope_top_two_cores.spice", "slope_top_ports.spice", "circuit_small.spice"])
def test_bad_top_cell_stops(name):
    with pytest.raises(CircuitError):
        top_groups(name)


def test_missing_top_netlist_stops():
    with pytest.raises(NetlistError):
        top_groups("missing.spice")


def test_one_name_in_two_blocks_is_qualified():
    library = netlist.read_library(CASES / "netlist_two_blocks.spice")
    transistors = netlist.read_bench(["xbias vdd 0 a one", "xsource vdd 0 b two"], library)
    groups = netlist.groups(transistors, outside={"vdd", "a", "b"})
    assert sorted((group.name, group.width) for group in groups) == [("BIAS.MP5", 1.0), ("SOURCE.MP5", 2.0)]
    pfet = "sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    transistors = netlist.read_bench([f"xmp5_a a a vdd vdd {pfet} w=1 l=20", f"xmp5_b a a vdd vdd {pfet} w=1 l=20",
                                      f"xmp5 b b vdd vdd {pfet} w=2 l=20"], library)
    with pytest.raises(NetlistError, match="MP5"):
        netlist.groups(transistors, outside={"vdd", "a", "b"})


def test_device_table_names_must_be_found():
    _, groups = top_groups()
    slope.check_devices(groups.values(), ["M1", "M4", "MP"])
    with pytest.raises(CircuitError, match="M9"):
        slope.check_devices(groups.values(), ["M1", "M9"])
    with pytest.raises(CircuitError, match="MP1K"):
        slope.check_devices([groups["M1"], groups["MP1"]], ["M1", "MP1K"])
    with pytest.raises(CircuitError, match="M1"):
        slope.check_devices([groups["MP1K"]], ["M1"])
    groups["M1"].name = "SOURCE.M1_0"
    slope.check_devices([groups["M1"]], ["M1"])


# decks

def test_decks_hold_the_bench_and_the_steps(tmp_path):
    transistors, groups = top_groups()
    corner = circuit.Corner("ss_cold", "ss", 1.6, 0)
    bench = slope.testbench(corner)
    assert "rt3 trim3 sup 1k" in bench and "rt0 trim0 0 1k" in bench and "rrange range 0 1k" in bench
    assert "vs0 isink0 0 0.4" in bench and "vs3 isink3 0 1.2" in bench

    cases = circuit.gain_cases([groups["M4"]])
    nominal = {transistor.path: 0.0 for transistor in transistors}
    text = slope.step_deck(corner, tmp_path / "h.spice", tmp_path / "virna.spice", 70, cases, nominal,
                           tmp_path / "out.txt", tmp_path / "nodeset.spice")
    assert "option temp=70" in text and f".include {tmp_path / 'nodeset.spice'}" in text
    assert "alter @m.xdut.xcore.xsmall.xm4a_2.msky130_fd_pr__nfet_01v8[delvto] = 1.000000000e-03" in text
    assert text.count("\nop\n") == 1 + 2 * len(cases)
    assert f"print {slope.SINK} @m.xdut" in text

    text = slope.sample_deck(corner, tmp_path / "h.spice", tmp_path / "virna.spice", 7, transistors,
                             tmp_path / "out.txt", tmp_path / "sweep.txt")
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and "dc temp 0 70 5" in text
    assert ".nodeset v(xdut.pb)=0.8" in text


# simulator output

def test_sweep_reads():
    temps, currents = slope.read_sweep(CASES / "slope_sweep_good.txt")
    assert len(temps) == 15 and temps[-1] == 70
    assert slope.fit_slope(temps, currents) == pytest.approx(100e-6, rel=1e-6)


@pytest.mark.parametrize("name", ["slope_sweep_garbled.txt", "slope_sweep_short.txt", "slope_sweep_one_column.txt",
                                  "slope_sweep_negative.txt", "slope_sweep_voltage.txt", "missing.txt"])
def test_bad_sweep_raises(name):
    with pytest.raises((CircuitError, SweepError)):
        slope.read_sweep(CASES / name)


def test_node_voltages_read():
    lines = slope.nodeset_lines((CASES / "slope_nodes_good.txt").read_text())
    assert lines == [".nodeset v(sup)=1.8", ".nodeset v(xdut.pb)=0.746942", ".nodeset v(xdut.xcore.xbias.r)=0.0371775"]


@pytest.mark.parametrize("name", ["slope_nodes_garbled.txt", "slope_nodes_empty.txt"])
def test_bad_node_voltages_raise(name):
    with pytest.raises(CircuitError):
        slope.nodeset_lines((CASES / name).read_text())


def test_steps_that_leave_the_state_raise():
    _, groups = top_groups()
    cases = circuit.gain_cases([groups["M1"]])
    good = {"M1 +": {slope.SINK: 21e-9}, "M1 -": {slope.SINK: 19e-9}}
    slope.check_step_sizes(good, cases, 20e-9, "steps")
    with pytest.raises(CircuitError):
        slope.check_step_sizes({"M1 +": {slope.SINK: 21e-9}, "M1 -": {slope.SINK: 9e-9}}, cases, 20e-9, "steps")
    with pytest.raises(CircuitError):
        slope.check_step_sizes({"M1 +": {slope.SINK: 21e-9}}, cases, 20e-9, "steps")
    slope.check_base(20.0001e-9, 20e-9, "steps")
    with pytest.raises(CircuitError):
        slope.check_base(0.47e-9, 20e-9, "steps")


def test_only_the_listed_warnings_pass(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: Eta0 = -0.00264152 is negative.\nWarning: Dynamic gmin stepping failed\n"
                   "Note: True gmin stepping completed\n")
    circuit.check_log(log, slope.NOTES)
    with pytest.raises(CircuitError):
        circuit.check_log(log)
    log.write_text("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n")
    with pytest.raises(CircuitError):
        circuit.check_log(log, slope.NOTES)


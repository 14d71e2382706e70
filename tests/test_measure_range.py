import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def approach(time, event, start, final, tau):
    # start before the event, then an exponential approach to final
    late = np.clip(time - event, 0, None)
    return np.where(time < event, start, final - (final - start) * np.exp(-late / tau))


def run(bench, folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, SCRIPT, bench, *arguments], env=env, capture_output=True, text=True)


# sink current of a range and code

def test_sink_current_of_each_range_and_code():
    assert measure.sink_na(100, 8) == pytest.approx(100.0)
    assert measure.sink_na(100, 0) == pytest.approx(700 / 15)
    assert measure.sink_na(20, 15) == pytest.approx(440 / 15)


def test_error_against_the_range_target():
    assert measure.error_pct(95.0, measure.RANGE_NA) == pytest.approx(5.0)
    assert measure.error_pct(19.0) == pytest.approx(5.0)


# settling after a range change

def test_change_settle_of_a_known_approach():
    # 20 to 100 nA with tau = 20 us stays within 5 % after 20 ln(80 / 5) = 55.45 us
    time = np.linspace(0, 1e-3, 100001)
    current = approach(time, 300e-6, 20e-9, 100e-9, 20e-6)
    assert measure.change_settle_us(time, [current], 300e-6, 1e-3, 100e-9) == pytest.approx(55.45, abs=0.05)


def test_change_settle_downwards_and_with_an_overshoot():
    time = np.linspace(0, 1e-3, 100001)
    down = approach(time, 300e-6, 100e-9, 20e-9, 10e-6)
    assert measure.change_settle_us(time, [down], 300e-6, 1e-3, 20e-9) == pytest.approx(10 * math.log(80 / 1), abs=0.05)
    overshoot = np.where((time > 400e-6) & (time < 420e-6), 130e-9, approach(time, 300e-6, 20e-9, 100e-9, 5e-6))
    assert measure.change_settle_us(time, [overshoot], 300e-6, 1e-3, 100e-9) == pytest.approx(120, abs=0.05)


def test_change_settle_takes_the_slowest_sink_in_either_order():
    time = np.linspace(0, 1e-3, 100001)
    fast = approach(time, 300e-6, 20e-9, 100e-9, 10e-6)
    slow = approach(time, 300e-6, 20e-9, 100e-9, 30e-6)
    expected = 30 * math.log(16)
    assert measure.change_settle_us(time, [fast, slow], 300e-6, 1e-3, 100e-9) == pytest.approx(expected, abs=0.05)
    assert measure.change_settle_us(time, [slow, fast], 300e-6, 1e-3, 100e-9) == pytest.approx(expected, abs=0.05)


def test_change_settle_fails_a_range_that_never_changed():
    time = np.linspace(0, 1e-3, 10001)
    stuck = np.full_like(time, 20e-9)
    assert measure.change_settle_us(time, [stuck], 300e-6, 800e-6, 100e-9) == pytest.approx(500)
    wrong_way = approach(time, 300e-6, 20e-9, 4e-9, 10e-6)
    assert measure.change_settle_us(time, [wrong_way], 300e-6, 800e-6, 100e-9) == pytest.approx(500)


def test_change_settle_needs_its_window():
    time = np.linspace(0, 600e-6, 601)
    with pytest.raises(measure.MeasureError):
        measure.change_settle_us(time, [np.ones_like(time)], 300e-6, 800e-6, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.change_settle_us(time, [np.ones_like(time)], 500e-6, 400e-6, 1.0)


def change_record(path, code, up_tau, down_tau, up=700e-6, down=1.2e-3, end=1.7e-3):
    time = np.linspace(0, end, 34001)
    high = measure.sink_na(100, code) * 1e-9
    low = measure.sink_na(20, code) * 1e-9
    rising = approach(time, up, low, high, up_tau)
    current = np.where(time < down, rising, approach(time, down, high, low, down_tau))
    write_table(path, ["time", "i0", "i1", "i2", "i3"], [time] + [current] * 4)


def test_range_change_bench_prints_each_run(tmp_path):
    change_record(tmp_path / "range_change_mid.txt", 8, 20e-6, 10e-6)
    change_record(tmp_path / "range_change_zero.txt", 0, 40e-6, 30e-6)
    result = run("range_change", tmp_path, "700e-6", "1.2e-3")
    assert result.returncode == 0, result.stderr
    printed = [line.split(" = ") for line in result.stdout.strip().split("\n")]
    assert [name for name, _ in printed] == ["up_us", "down_us", "up_us", "down_us"]
    values = [float(value) for _, value in printed]
    assert values == pytest.approx([20 * math.log(16), 10 * math.log(80), 40 * math.log(16), 30 * math.log(80)],
                                   abs=0.1)


def test_range_change_bench_fails_without_a_run(tmp_path):
    change_record(tmp_path / "range_change_mid.txt", 8, 20e-6, 10e-6)
    result = run("range_change", tmp_path, "700e-6", "1.2e-3")
    assert result.returncode != 0
    shutil.copy(os.path.join(CASES, "measure", "garbled.txt"), tmp_path / "range_change_zero.txt")
    result = run("range_change", tmp_path, "700e-6", "1.2e-3")
    assert result.returncode != 0


# function and supply in the 100 nA range

def test_range_function_prints_both_runs_and_the_supply(tmp_path):
    time = [0, 1e-4, 2e-3]
    sinks = [[0, 5e-9, 98e-9], [0, 5e-9, 99e-9], [0, 5e-9, 97e-9], [0, 5e-9, 96e-9]]
    write_table(tmp_path / "range_function_a.txt", ["time", "idd", "i0", "i1", "i2", "i3"],
                [time, [0, 1e-7, 450e-9]] + sinks)
    write_table(tmp_path / "range_function_b.txt", ["time", "i0", "i1", "i2", "i3"], [time] + sinks[::-1])
    result = run("range_function", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = [line.split(" = ") for line in result.stdout.strip().split("\n")]
    currents = [float(value) for name, value in printed if name == "iout_na"]
    assert currents == pytest.approx([98, 99, 97, 96, 96, 97, 99, 98])
    assert [float(value) for name, value in printed if name == "idd_na"] == pytest.approx([840.0])


def test_range_function_fails_without_the_supply_column(tmp_path):
    for name in ("range_function_a.txt", "range_function_b.txt"):
        shutil.copy(os.path.join(CASES, "measure", "no_i3.txt"), tmp_path / name)
    assert run("range_function", tmp_path).returncode != 0


# ng time constant of each range

def write_ng(path, tau, current, z0=2e6):
    frequency = np.logspace(-1, 7, 161)
    write_table(path, ["frequency", "z", "idc"],
                [frequency, z0 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2), np.full_like(frequency, current)])


def test_range_ng_reads_each_range_from_its_own_record(tmp_path):
    write_ng(tmp_path / "range_ng_20.txt", 20e-6, 19.6e-9)
    write_ng(tmp_path / "range_ng_100.txt", 6e-6, 97.8e-9)
    result = run("range_ng", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(printed["tau_20na_us"]) == pytest.approx(20, rel=0.01)
    assert float(printed["tau_100na_us"]) == pytest.approx(6, rel=0.01)


def test_range_ng_fails_on_a_dead_operating_point(tmp_path):
    # a 100 nA operating point that settled with the sinks at a third of their current
    write_ng(tmp_path / "range_ng_20.txt", 20e-6, 19.6e-9)
    write_ng(tmp_path / "range_ng_100.txt", 0.2, 35.9e-9, z0=2.4e10)
    result = run("range_ng", tmp_path)
    assert result.returncode != 0
    assert "tau_100na_us" not in result.stdout


def test_range_ng_fails_on_a_flat_or_missing_record(tmp_path):
    frequency = np.logspace(-1, 7, 161)
    write_table(tmp_path / "range_ng_20.txt", ["frequency", "z", "idc"],
                [frequency, np.full_like(frequency, 2e6), np.full_like(frequency, 19.6e-9)])
    write_ng(tmp_path / "range_ng_100.txt", 6e-6, 97.8e-9)
    assert run("range_ng", tmp_path).returncode != 0
    os.remove(tmp_path / "range_ng_20.txt")
    assert run("range_ng", tmp_path).returncode != 0


# idle leakage

def test_range_idle_prints_the_late_mean_of_each_device_group(tmp_path):
    time = np.linspace(0, 1e-3, 2001)
    settle = np.where(time < 500e-6, 1e-9, 0.0)
    columns = [settle + (sink + 1) * 1e-13 for sink in range(4)] + [settle + 7e-13, settle + 2e-15]
    write_table(tmp_path / "range_idle.txt", ["time", "leak0", "leak1", "leak2", "leak3", "leakn", "leakp"],
                [time] + columns)
    result = run("range_idle", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = [line.split(" = ") for line in result.stdout.strip().split("\n")]
    assert [float(value) for name, value in printed if name == "leak_fa"] == pytest.approx([100, 200, 300, 400])
    assert [float(value) for name, value in printed if name == "ng_leak_fa"] == pytest.approx([700])
    assert [float(value) for name, value in printed if name == "pg_leak_fa"] == pytest.approx([2])


def test_range_idle_fails_without_its_columns(tmp_path):
    shutil.copy(os.path.join(CASES, "measure", "no_i3.txt"), tmp_path / "range_idle.txt")
    assert run("range_idle", tmp_path).returncode != 0


@pytest.mark.parametrize("bench", ["range_function", "range_ng", "range_idle"])
def test_range_benches_fail_without_data(tmp_path, bench):
    result = run(bench, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout

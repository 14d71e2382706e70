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


def write_sinks(path, time, currents, names=("time", "i0", "i1", "i2", "i3")):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, *currents):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# reading

@pytest.mark.parametrize("name", ["garbled.txt", "header_only.txt", "no_i3.txt", "short_row.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.sink_table(os.path.join(CASES, "measure", name))


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.sink_table(str(tmp_path / "absent.txt"))


def test_main_fails_without_data(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    script = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")
    for bench in ("function", "tc", "line", "psrr", "supply", "noise", "loop", "startup"):
        result = subprocess.run([sys.executable, script, bench], env=env, capture_output=True, text=True)
        assert result.returncode != 0
        assert "=" not in result.stdout


# function

def test_error_both_sides():
    assert measure.error_pct(21.0) == pytest.approx(5.0)
    assert measure.error_pct(19.0) == pytest.approx(5.0)
    assert measure.error_pct(10.0) == pytest.approx(50.0)


def test_function_reads_last_point(tmp_path, capsys):
    time = [0, 1e-4, 8e-4]
    for name in ("function_a.txt", "function_b.txt"):
        write_sinks(str(tmp_path / name), time, [[0, 5e-9, 20e-9], [0, 5e-9, 21e-9], [0, 5e-9, 19e-9], [0, 5e-9, 18e-9]])
    measure.bench_function(str(tmp_path))
    lines = capsys.readouterr().out.split("\n")
    currents = [float(line.split("=")[1]) for line in lines if line.startswith("iout_na")]
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("err_pct")]
    assert currents == pytest.approx([20, 21, 19, 18] * 2)
    assert errors == pytest.approx([0, 5, 5, 10] * 2)


# temperature coefficient and line

def test_box_tc_known_slope():
    temperature = np.arange(0, 75, 5.0)
    current = 20e-9 * (1 + 100e-6 * (temperature - 35))
    assert measure.box_tc_ppm(temperature, current) == pytest.approx(100, rel=1e-3)
    assert measure.box_tc_ppm(temperature, current[::-1]) == pytest.approx(100, rel=1e-3)


def test_box_tc_bowed_curve():
    temperature = np.arange(0, 75, 5.0)
    current = 20e-9 * (1 + 1e-6 * (temperature - 35) ** 2)
    spread = 35 ** 2 * 1e-6
    assert measure.box_tc_ppm(temperature, current) == pytest.approx(spread / 70 * 1e6, rel=0.02)


def test_box_tc_rejects_dead_and_flat_sweeps():
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([0, 70], [0.0, 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([27, 27], [1e-9, 1e-9])


def test_line_known_slope():
    supply = np.linspace(1.6, 2.0, 9)
    current = 20e-9 * (1 + 0.01 * (supply - 1.8))
    assert measure.line_pct_per_v(supply, current) == pytest.approx(1.0, rel=1e-3)
    assert measure.line_pct_per_v(supply, current[::-1]) == pytest.approx(1.0, rel=1e-3)


# rejection

def test_tone_amplitude_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 30e-6], rng.uniform(0, 30e-6, 20000)]))
    signal = 20e-9 + 0.314e-9 * np.sin(2 * math.pi * 1e6 * time + 0.3) + 0.1e-9 * np.sin(2 * math.pi * 2e6 * time)
    amplitude, mean = measure.tone(time, signal, 1e6, 20)
    assert amplitude == pytest.approx(0.314e-9, rel=0.01)
    assert mean == pytest.approx(20e-9, rel=1e-3)


def test_tone_ignores_a_slow_drift():
    time = np.linspace(0, 20e-6, 40001)
    drift = 20e-9 + 1e-9 * time / 20e-6
    amplitude, mean = measure.tone(time, drift + 5e-12 * np.cos(2 * math.pi * 1e6 * time), 1e6, 20)
    assert amplitude == pytest.approx(5e-12, rel=0.05)
    assert mean == pytest.approx(20.5e-9, rel=1e-3)


def test_tone_needs_twenty_cycles():
    time = np.linspace(0, 10e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.ones_like(time), 1e6, 20)


def test_psrr_known_ratio_and_sign():
    dc = 20e-9
    ripple = 0.05 / 1.8 * dc / 10
    assert measure.psrr_db(0.05, 1.8, ripple, dc) == pytest.approx(20.0)
    assert measure.psrr_db(0.05, 1.8, ripple * 100, dc) == pytest.approx(-20.0)


def write_psrr(folder, flags):
    time = np.linspace(0, 35e-6, 3501)
    sinks = [20e-9 + 0.1e-9 * np.sin(2 * math.pi * 1e6 * time)] * 4
    columns = dict(zip(measure.SINKS, sinks))
    running = {name: np.full_like(time, 1.8 if high else 0.0) for name, high in measure.FLAGS.items()}
    running.update({name: make(time) for name, make in flags.items()})
    columns.update(running)
    write_columns(os.path.join(folder, "psrr.txt"), time, columns)


def test_psrr_counts_kicks_through_mid_supply(tmp_path, capsys):
    def pulse(low, high, start, end):
        return lambda time: np.where((time > start) & (time < end), high, low)

    write_psrr(str(tmp_path), {
        "bias_up": lambda time: np.where(np.sin(2 * math.pi * 1e5 * time) > 0.5, 0.1, 1.7),
        "source_up": pulse(1.8, 0.8, 20e-6, 21e-6),
    })
    measure.bench_psrr(str(tmp_path), 1.8)
    printed = printed_figures(capsys.readouterr().out)
    assert printed["psrr_db"] == pytest.approx([math.log10((0.05 / 1.8) / (0.1 / 20)) * 20] * 4, abs=0.05)
    # bias_up falls to 0.1 V in each of its four cycles and source_up once to 0.8 V, all past 0.9 V
    assert printed["kicks"] == [5]
    write_psrr(str(tmp_path), {"source_up": pulse(1.8, 1.0, 20e-6, 21e-6)})
    measure.bench_psrr(str(tmp_path), 1.8)
    # a dip to 1.0 V stays short of 0.9 V
    assert printed_figures(capsys.readouterr().out)["kicks"] == [0]


def test_psrr_kicks_keep_their_direction(tmp_path, capsys):
    # a running-high flag that rises fires nothing, and one that falls fires once
    write_psrr(str(tmp_path), {"bias_up": lambda time: np.interp(time, [0, 10e-6, 35e-6], [1.8, 1.8, 2.0])})
    measure.bench_psrr(str(tmp_path), 1.8)
    assert printed_figures(capsys.readouterr().out)["kicks"] == [0]
    write_psrr(str(tmp_path), {"source_up": lambda time: np.interp(time, [0, 10e-6, 11e-6], [1.8, 1.8, 0.2])})
    measure.bench_psrr(str(tmp_path), 1.8)
    assert printed_figures(capsys.readouterr().out)["kicks"] == [1]


@pytest.mark.parametrize("column", ["bias_up", "source_up"])
def test_psrr_fails_without_a_flag(tmp_path, capsys, column):
    write_psrr(str(tmp_path), {})
    path = tmp_path / "psrr.txt"
    table = measure.read_table(str(path))
    del table[column]
    write_columns(str(path), table.pop("time"), table)
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(str(tmp_path), 1.8)
    assert "=" not in capsys.readouterr().out


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")
def test_one_femtofarad_reads_its_ripple(tmp_path):
    deck = os.path.join(CASES, "psrr", "one_ff.sp")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    table = measure.sink_table(str(tmp_path / "psrr.txt"))
    amplitude, _ = measure.tone(table["time"], table["i0"], 1e6, 20)
    assert amplitude == pytest.approx(2 * math.pi * 1e6 * 1e-15 * 0.05, rel=0.03)
    quiet, _ = measure.tone(table["time"], table["i1"], 1e6, 20)
    assert quiet < 1e-3 * amplitude


# trim

def test_trim_staircase_picks_code_best_for_worst_sink():
    step, first = 60e-6, 300e-6
    time = np.linspace(0, first + 16 * step, 20001)
    code = np.clip(np.floor((time - first) / step), 0, 15)
    base = 20e-9 * (7 + code) / 15 / 1.1
    currents = [base, base * 1.02, base * 0.99, base * 1.01]
    readings = measure.code_steps(time, currents, step, first)
    assert len(readings) == 16
    assert readings[8][0] == pytest.approx(20 / 1.1, rel=1e-6)
    chosen, values = measure.best_code(readings)
    # code 9 puts the low sink 4.0 % under, code 10 the high sink 5.1 % over
    assert chosen == 9
    assert max(measure.error_pct(value) for value in values) == pytest.approx(4.0, abs=0.05)


def test_best_code_in_both_orders():
    readings = [[19.0, 21.5], [20.5, 20.8], [18.0, 20.0]]
    assert measure.best_code(readings)[0] == 1
    assert measure.best_code([row[::-1] for row in readings])[0] == 1
    assert measure.best_code(readings[::-1])[0] == 1


def test_trim_record_too_short():
    time = np.linspace(0, 500e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.code_steps(time, [np.ones_like(time)] * 4, 60e-6, 300e-6)


# start-up

def startup_record(settle, final=20e-9, drift=0.0, event=10e-6, end=1.21e-3):
    time = np.linspace(0, end, 12101)
    current = np.where(time < event, 0.0, final * (1 + drift * (time - event) / 1.2e-3))
    current = np.where((time >= event) & (time < event + settle), 3 * final, current)
    return time, current


def test_settle_reads_the_last_excursion():
    time, late = startup_record(150e-6)
    _, early = startup_record(40e-6)
    assert measure.settle_us(time, [early, late], 10e-6) == pytest.approx(150, abs=0.3)
    assert measure.settle_us(time, [late, early], 10e-6) == pytest.approx(150, abs=0.3)


def test_settle_fails_a_dead_or_drifting_reference():
    time, dead = startup_record(0, final=0.2e-9)
    assert measure.settle_us(time, [dead], 10e-6) == pytest.approx(1200)
    time, drifting = startup_record(50e-6, drift=0.02)
    assert measure.settle_us(time, [drifting], 10e-6) == pytest.approx(1200)
    time, high = startup_record(50e-6, final=40e-9)
    assert measure.settle_us(time, [high], 10e-6) == pytest.approx(1200)


def test_settle_needs_the_whole_record():
    time, current = startup_record(50e-6, end=0.9e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_us(time, [current], 10e-6)


def test_window_mean_of_a_ringing_current():
    time = np.linspace(0, 1e-3, 2001)
    ringing = np.where(np.arange(time.size) % 2 == 0, 1.31e-9, -0.09e-9)
    assert measure.window_mean(time, ringing, 200e-6) == pytest.approx(0.61e-9, rel=0.02)
    assert measure.window_mean(time, np.full_like(time, 0.4e-9), 200e-6) == pytest.approx(0.4e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, ringing, 2e-3)


STARTUP_TIME = np.linspace(0, 1.21e-3, 12101)


def step(time, at, before, after):
    return np.where(time < at, before, after)


def startup_columns(time=STARTUP_TIME):
    # the bias kick fires at 13.2 and 53.2 us and releases at 30.8 and 70.8 us through 0.72 V
    _, current = startup_record(80e-6)
    bias_up = np.interp(time, [0, 12e-6, 14e-6, 30e-6, 32e-6, 50e-6, 52e-6, 70e-6, 72e-6],
                        [1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 1.8])
    columns = {name: current for name in measure.SINKS}
    columns.update({
        "istartup": np.full_like(time, 0.4e-9),
        "ireplica": np.clip(time / 100e-6, 0, 1) * 50e-9,
        "pc": np.interp(time, [0, 100e-6, 2e-3], [1.8, 0.3, 0.3]),
        "pb": np.full_like(time, 0.57), "pg": np.full_like(time, 0.9), "vb": np.full_like(time, 0.83),
        "nb": np.full_like(time, 0.35), "ng": np.full_like(time, 0.63),
        "bias_up": bias_up,
        "source_up": step(time, 100e-6, 0.0, 1.14),
    })
    return columns


def write_columns(path, time, columns):
    write_sinks(path, time, list(columns.values()), names=("time",) + tuple(columns))


def write_inverter(path, threshold=0.72, supply=1.8):
    source = np.linspace(0, supply, 721)
    output = np.clip(threshold + 20 * (threshold - source), 0, supply)
    write_sinks(path, source / supply, [source, output], names=("v-sweep", "flag_in", "flag_out"))


def write_startup(folder, columns=None):
    write_columns(os.path.join(folder, "startup.txt"), STARTUP_TIME, columns or startup_columns())
    write_inverter(os.path.join(folder, "flag_inverter.txt"))


def printed_figures(text):
    printed = {}
    for line in text.strip().split("\n"):
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def test_startup_bench_prints_every_figure(tmp_path, capsys):
    write_startup(str(tmp_path))
    measure.bench_startup(str(tmp_path), 10e-6, True)
    printed = printed_figures(capsys.readouterr().out)
    assert printed["settle_us"] == pytest.approx([80], abs=0.3)
    assert printed["peak_ratio"] == pytest.approx([3.0])
    assert printed["flag_threshold_v"] == pytest.approx([0.72], abs=1e-4)
    # source_up's running level, 1.14 V, is the closest of the flags to the threshold
    assert printed["flag_margin_v"] == pytest.approx([0.42], abs=1e-3)
    assert printed["kicks"] == [2]
    assert printed["releases"] == [2]
    assert printed["release_pct"] == pytest.approx([30.8, 70.8], abs=0.1)
    assert printed["pc_release_v"] == pytest.approx([1.338, 0.738], abs=2e-3)
    assert printed["startup_na"] == pytest.approx([0.4])
    assert "kicks_after_dip" not in printed


def test_dip_counts_kicks_from_the_dip(tmp_path, capsys):
    write_startup(str(tmp_path))
    measure.bench_startup(str(tmp_path), 10e-6, False, dip=40e-6)
    printed = printed_figures(capsys.readouterr().out)
    assert printed["kicks"] == [2]
    assert printed["kicks_after_dip"] == [1]
    assert "startup_na" not in printed


@pytest.mark.parametrize("column", ["pc", "ng", "ireplica", "bias_up", "source_up"])
def test_startup_bench_fails_without_a_column(tmp_path, capsys, column):
    columns = startup_columns()
    del columns[column]
    write_startup(str(tmp_path), columns)
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path), 10e-6, True)
    assert "=" not in capsys.readouterr().out


def test_startup_bench_fails_on_a_garbled_record(tmp_path, capsys):
    write_startup(str(tmp_path))
    path = tmp_path / "startup.txt"
    lines = path.read_text().split("\n")
    lines[200] = lines[200].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path), 10e-6, True)
    assert "=" not in capsys.readouterr().out


def test_startup_bench_needs_the_inverter_sweep(tmp_path, capsys):
    write_startup(str(tmp_path))
    os.remove(str(tmp_path / "flag_inverter.txt"))
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path), 10e-6, True)
    write_sinks(str(tmp_path / "flag_inverter.txt"), [0, 0.5, 1], [[0, 0.9, 1.8], [1.8, 1.8, 1.8]],
                names=("v-sweep", "flag_in", "flag_out_x"))
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path), 10e-6, True)
    assert "=" not in capsys.readouterr().out


def test_startup_main_reads_the_dip_option(tmp_path):
    write_startup(str(tmp_path))
    script = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script, "startup", "10e-6", "--dip", "40e-6"], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result.stdout)
    assert printed["kicks_after_dip"] == [1]
    assert "startup_na" not in printed


def supply_return(time, off=20e-6, supply=1.8):
    # up in 10 us, down in 10 us from 400 us, off for off, back in 10 us
    return np.interp(time, [0, 10e-6, 400e-6, 410e-6, 410e-6 + off, 420e-6 + off],
                     [0, supply, supply, 0, 0, supply])


def test_return_end_of_the_supply_record():
    time = np.linspace(0, 1.7e-3, 17001)
    assert measure.return_end(time, supply_return(time)) == pytest.approx(440e-6, abs=0.05e-6)
    assert measure.return_end(time, supply_return(time, off=1e-3, supply=1.6)) == pytest.approx(1.42e-3, abs=0.05e-6)
    # a return from half the supply is a dip, not a return from 0 V
    dip = np.interp(time, [0, 10e-6, 400e-6, 401e-6, 450e-6, 451e-6], [0, 1.8, 1.8, 0.9, 0.9, 1.8])
    with pytest.raises(measure.MeasureError):
        measure.return_end(time, dip)
    with pytest.raises(measure.MeasureError):
        measure.return_end(time, supply_return(time) - 1.8)
    # a power-up alone has no return
    with pytest.raises(measure.MeasureError):
        measure.return_end(time, np.interp(time, [0, 10e-6], [0, 1.8]))
    # a record that ends while the supply is off
    short = time[time < 425e-6]
    with pytest.raises(measure.MeasureError):
        measure.return_end(short, supply_return(short))


def test_startup_return_times_from_the_supply(tmp_path):
    # the sinks sit at three times their current up to 550 us, 110 us after the return
    time = np.linspace(0, 1.661e-3, 16611)
    columns = startup_columns(time)
    current = np.where(time < 550e-6, 60e-9, 20e-9)
    columns.update({name: current for name in measure.SINKS})
    columns["supply"] = supply_return(time)
    write_columns(os.path.join(str(tmp_path), "startup.txt"), time, columns)
    write_inverter(os.path.join(str(tmp_path), "flag_inverter.txt"))
    script = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, script, "startup", "return", "--dip", "400e-6"]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result.stdout)
    assert printed["return_end_us"] == pytest.approx([440.0], abs=0.05)
    assert printed["settle_us"] == pytest.approx([110.0], abs=0.3)
    del columns["supply"]
    write_columns(os.path.join(str(tmp_path), "startup.txt"), time, columns)
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_switching_threshold_of_an_inverter():
    for threshold, supply in ((0.72, 1.8), (0.6, 1.6), (1.1, 2.0)):
        source = np.linspace(0, supply, 401)
        output = np.clip(threshold + 15 * (threshold - source), 0, supply)
        assert measure.switching_threshold(source, output) == pytest.approx(threshold, abs=1e-6)
    source = np.linspace(0, 1.8, 11)
    with pytest.raises(measure.MeasureError):
        measure.switching_threshold(source, np.full_like(source, 1.8))
    with pytest.raises(measure.MeasureError):
        measure.switching_threshold(source, np.zeros_like(source))


def test_flag_edges_follow_the_running_level():
    time = np.linspace(0, 100e-6, 1001)
    pulses = np.interp(time, [0, 20e-6, 22e-6, 30e-6, 34e-6, 60e-6, 61e-6, 80e-6, 81e-6],
                       [0, 0, 1.6, 1.6, 0, 0, 1.6, 1.6, 0])
    # a flag that runs low fires on its rising edges and releases on its falling ones
    fires, releases = measure.flag_edges(time, pulses, 0.4, 0.0, False)
    assert fires == pytest.approx([20.5e-6, 60.25e-6], abs=1e-9)
    assert releases == pytest.approx([33e-6, 80.75e-6], abs=1e-9)
    # the same waveform on a flag that runs high: it starts kicked, and the falling edges are its kicks
    fires, releases = measure.flag_edges(time, pulses, 0.4, 0.0, True)
    assert fires == pytest.approx([0.0, 33e-6, 80.75e-6], abs=1e-9)
    assert releases == pytest.approx([20.5e-6, 60.25e-6], abs=1e-9)
    # upside down, it runs high and fires on its falling edges
    fires, releases = measure.flag_edges(time, 1.6 - pulses, 0.4, 0.0, True)
    assert fires == pytest.approx([21.5e-6, 60.75e-6], abs=1e-9)
    assert releases == pytest.approx([31e-6, 80.25e-6], abs=1e-9)


def test_flag_edges_count_a_kick_already_on():
    time = np.linspace(0, 100e-6, 1001)
    hold = np.where((time > 20e-6) & (time < 40e-6), 1.8, 0.0)
    fires, releases = measure.flag_edges(time, hold, 0.7, 30e-6, False)
    assert fires == pytest.approx([30e-6])
    assert len(releases) == 1
    assert measure.flag_edges(time, hold, 0.7, 50e-6, False) == ([], [])
    with pytest.raises(measure.MeasureError):
        measure.flag_edges(time, hold, 0.7, 200e-6, False)


def test_flag_margin_takes_the_closest_flag_in_either_order():
    time = np.linspace(0, 1e-3, 10001)
    near = (step(time, 100e-6, 1.5, 1.7), True)
    far = (step(time, 100e-6, 0.0, 0.1), False)
    # near is 0.8 V from 0.7 V at 12 us and 1.0 V in the end; far 0.7 V and 0.6 V
    assert measure.flag_margin(time, [near, far], 0.7, 10e-6) == pytest.approx(0.6)
    assert measure.flag_margin(time, [far, near], 0.7, 10e-6) == pytest.approx(0.6)
    assert measure.flag_margin(time, [near], 0.7, 10e-6) == pytest.approx(0.8)
    # the kick state counts either side of the threshold, the running state only its own
    low_kick = (step(time, 100e-6, 0.5, 1.8), True)
    assert measure.flag_margin(time, [low_kick], 0.7, 10e-6) == pytest.approx(0.2)
    stuck = (step(time, 100e-6, 0.0, 0.2), True)
    assert measure.flag_margin(time, [stuck], 0.7, 10e-6) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        measure.flag_margin(time[:100], [near], 0.7, 10e-6)


def test_peak_ratio_takes_the_worst_sink_in_either_order():
    time, high = startup_record(50e-6)
    low = np.where(time < 10e-6, 0.0, 20e-9)
    assert measure.peak_ratio(time, [high, low], 10e-6) == pytest.approx(3.0)
    assert measure.peak_ratio(time, [low, high], 10e-6) == pytest.approx(3.0)
    assert measure.peak_ratio(time, [low], 10e-6) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.peak_ratio(time, [np.zeros_like(time)], 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak_ratio(time[:100], [low[:100]], 10e-6)


def test_release_point_against_the_final_replica():
    time = np.linspace(0, 1e-3, 1001)
    replica = 40e-9 * (1 - np.exp(-time / 50e-6))
    assert measure.release_pct(time, replica, 50e-6, 0.0) == pytest.approx(63.2, abs=0.2)
    assert measure.release_pct(time, replica, 25e-6, 0.0) == pytest.approx(39.3, abs=0.2)
    with pytest.raises(measure.MeasureError):
        measure.release_pct(time, -replica, 50e-6, 0.0)


def test_return_ratio_and_its_sign():
    assert measure.return_ratio(20e6, 7e6) == pytest.approx(0.65)
    assert measure.return_ratio(7e6, 14e6) == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError):
        measure.return_ratio(0.0, 7e6)


def test_pole_of_a_single_pole_impedance():
    frequency = np.logspace(-2, 7, 181)
    for tau in (20e-6, 70e-6):
        magnitude = 1e7 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
        assert measure.pole_tau_us(frequency, magnitude) == pytest.approx(tau * 1e6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.pole_tau_us(frequency, np.full_like(frequency, 1e7))


def sink_records(ib=(0.8, 40e-9), sinks=((-1.08, -20e-9),) * 4):
    names = ("ib",) + measure.SINKS
    values = (ib,) + tuple(sinks)
    table = {"frequency": np.array([0.01, 0.1])}
    for name, (change, current) in zip(names, values):
        table[name] = np.array([change, change * 0.9])
        table[f"{name}_dc"] = np.array([current, current])
    return table


def test_sink_gain_over_the_change_of_i_b():
    sinks = ((-1.08, -20e-9), (1.08, -20e-9), (-2.16, -20e-9), (0.54, 10e-9))
    table = sink_records(sinks=sinks)
    gains = [measure.sink_gain(table, name) for name in measure.SINKS]
    assert gains == pytest.approx([2.7, -2.7, 5.4, 2.7])


def test_sink_gain_needs_running_loops():
    with pytest.raises(measure.MeasureError):
        measure.sink_gain(sink_records(ib=(0.8, 0.0)), "i0")
    with pytest.raises(measure.MeasureError):
        measure.sink_gain(sink_records(sinks=((-1.08, 1e-12),) * 4), "i0")
    with pytest.raises(measure.MeasureError):
        measure.sink_gain(sink_records(ib=(0.0, 40e-9)), "i0")


def write_loop_records(folder, frequency):
    def pole(z0, tau):
        return [z0 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)]

    for name, z0, tau in (("vb_closed", 2e7, 70e-6), ("vb_open", 7e6, 7e-6), ("pb_open", 5e6, 20e-6),
                          ("pc_closed", 1.1e7, 24e-6), ("ns_closed", 1.2e6, 0.2e-6), ("ns_open", 1e6, 0.02e-6)):
        write_sinks(os.path.join(folder, f"loop_{name}.txt"), frequency, pole(z0, tau), names=("frequency", "z"))
    table = sink_records(sinks=((-1.08, -20e-9), (-1.08, -20e-9), (-1.2, -20e-9), (-1.08, -20e-9)))
    names = ("frequency", "ib") + measure.SINKS + ("ib_dc",) + tuple(f"{name}_dc" for name in measure.SINKS)
    write_sinks(os.path.join(folder, "loop_sinks.txt"), table["frequency"], [table[name] for name in names[1:]],
                names=names)


def test_loop_bench_prints_both_loops(tmp_path, capsys):
    write_loop_records(str(tmp_path), np.logspace(-2, 7, 181))
    measure.bench_loop(str(tmp_path))
    printed = {}
    for line in capsys.readouterr().out.strip().split("\n"):
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    assert printed["return_ratio"] == pytest.approx([0.65])
    assert printed["tau_us"] == pytest.approx([70], rel=0.01)
    assert printed["tau_pb_us"] == pytest.approx([20], rel=0.01)
    assert printed["tau_vb_us"] == pytest.approx([7], rel=0.01)
    assert printed["tau_pc_us"] == pytest.approx([24], rel=0.01)
    assert printed["sink_gain"] == pytest.approx([2.7, 2.7, 3.0, 2.7], abs=1e-3)
    assert printed["source_return_ratio"] == pytest.approx([1 / 6], abs=1e-4)
    assert printed["source_tau_us"] == pytest.approx([0.2], abs=0.01)


def test_loop_bench_fails_without_its_records(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(str(tmp_path))


@pytest.mark.parametrize("name", ["loop_pb_open.txt", "loop_pc_closed.txt", "loop_sinks.txt"])
def test_loop_bench_fails_without_a_node_record(tmp_path, name):
    write_loop_records(str(tmp_path), np.logspace(-2, 7, 181))
    os.remove(str(tmp_path / name))
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(str(tmp_path))


def test_loop_bench_fails_on_a_garbled_sink_record(tmp_path):
    write_loop_records(str(tmp_path), np.logspace(-2, 7, 181))
    path = tmp_path / "loop_sinks.txt"
    lines = path.read_text().split("\n")
    lines[1] = lines[1].replace("e-08", "e-0x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(str(tmp_path))
    lines[0] = lines[0].replace("ib_dc", "ib_ac")
    lines[1] = lines[2]
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(str(tmp_path))


# supply and noise

def test_supply_adds_the_sinks(tmp_path, capsys):
    write_sinks(str(tmp_path / "supply.txt"), [0, 3e-4], [[0, 100e-9], [0, 20e-9], [0, 21e-9], [0, 19e-9], [0, 20e-9]],
                names=("time", "idd", "i0", "i1", "i2", "i3"))
    measure.bench_supply(str(tmp_path))
    assert capsys.readouterr().out.strip() == "idd_na = 180.000"


def test_noise_ratio_and_dead_operating_point(tmp_path, capsys):
    (tmp_path / "noise.txt").write_text("inoise_total idc\n2e-10 2e-8\n")
    measure.bench_noise(str(tmp_path))
    assert capsys.readouterr().out.strip() == "noise_pct = 1.00000"
    (tmp_path / "noise.txt").write_text("inoise_total idc\n2e-12 1e-13\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(str(tmp_path))


# core

def write_core(path, temperature, current):
    with open(path, "w") as handle:
        handle.write("temp-sweep iout\n")
        for row in zip(temperature, current):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_core(folder):
    script = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, script, "core"], env=env, capture_output=True, text=True)


@pytest.mark.parametrize("slope_ppm", [100.0, 200.0, -200.0])
def test_core_prints_its_slope(tmp_path, slope_ppm):
    temperature = np.arange(0, 75, 5.0)
    write_core(str(tmp_path / "core.txt"), temperature, 2e-9 * (1 + slope_ppm * 1e-6 * (temperature - 35)))
    result = run_core(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"tc_ppm = {abs(slope_ppm):.2f}"


def test_core_fails_without_its_record(tmp_path):
    result = run_core(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_core_fails_on_a_garbled_record(tmp_path):
    shutil.copy(os.path.join(CASES, "measure", "core_garbled.txt"), tmp_path / "core.txt")
    result = run_core(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_core_fails_on_a_dead_or_reversed_current(tmp_path):
    temperature = np.arange(0, 75, 5.0)
    for current in (np.zeros_like(temperature), np.full_like(temperature, -2e-9)):
        write_core(str(tmp_path / "core.txt"), temperature, current)
        result = run_core(tmp_path)
        assert result.returncode != 0
        assert "=" not in result.stdout

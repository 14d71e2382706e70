import os
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


def case(name):
    return os.path.join(CASES, name)


def png_text(path):
    with open(path, "rb") as handle:
        data = handle.read()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    notes = {}
    offset = 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        if kind == b"tEXt":
            key, _, value = data[offset + 8:offset + 8 + length].partition(b"\0")
            notes[key.decode("latin-1")] = value.decode("latin-1")
        offset += 12 + length
    return notes


def write_sinks(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# model csv

def test_model_error_known_answer():
    table = plots.read_model(case("model_tt.csv"))
    assert list(table["temp_c"]) == [0, 35, 70]
    assert plots.model_error_pct(table) == pytest.approx([1.0, -3.0, 0.0])
    assert plots.worst(plots.model_error_pct(table)) == pytest.approx(-3.0)


def test_worst_keeps_the_sign_in_either_order():
    assert plots.worst([1.0, -3.0]) == -3.0
    assert plots.worst([-3.0, 1.0]) == -3.0
    assert plots.worst([3.0, -1.0]) == 3.0
    assert plots.worst([-1.0, 3.0]) == 3.0


@pytest.mark.parametrize("name", ["model_garbled.csv", "model_wrong_header.csv", "model_short_row.csv",
                                  "model_header_only.csv", "model_falling_temperature.csv", "model_nan.csv",
                                  "absent.csv"])
def test_bad_model_csv_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_model(case(name))


def test_model_overlay_writes_its_note(tmp_path):
    output = str(tmp_path / "model.png")
    size = plots.model_overlay({"tt": case("model_tt.csv"), "ss_cold": case("model_tt.csv")}, "abc1234", output)
    assert 0 < size < 150_000
    note = png_text(output)["Comment"]
    assert "doc/plots.py" in note and "abc1234" in note and "model" in note


def test_model_overlay_stops_on_a_bad_corner(tmp_path):
    output = tmp_path / "model.png"
    with pytest.raises(plots.PlotError):
        plots.model_overlay({"tt": case("model_tt.csv"), "ff_hot": case("model_garbled.csv")}, "abc1234",
                            str(output))
    assert not output.exists()


# mismatch csv

def test_mismatch_known_worst():
    table = plots.read_mismatch(case("mismatch_tt.csv"))
    assert len(table["sample"]) == 4
    assert plots.worst(table["tc_ppm"]) == pytest.approx(480)
    assert plots.worst(table["trim_err_pct"]) == pytest.approx(-4.2)


@pytest.mark.parametrize("name", ["mismatch_garbled.csv", "mismatch_repeated_sample.csv",
                                  "mismatch_model_header.csv", "absent.csv"])
def test_bad_mismatch_csv_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_mismatch(case(name))


def test_mismatch_histogram_writes_its_note(tmp_path):
    output = str(tmp_path / "mismatch.png")
    plots.mismatch_histogram({"tt": case("mismatch_tt.csv")}, "abc1234", output)
    assert "abc1234" in png_text(output)["Comment"]


def test_model_plots_need_their_files(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.mismatch_histogram({"tt": case("absent.csv")}, "abc1234", str(tmp_path / "mismatch.png"))
    with pytest.raises(plots.PlotError):
        plots.mismatch_histogram({}, "abc1234", str(tmp_path / "mismatch.png"))
    with pytest.raises(plots.PlotError):
        plots.model_overlay({}, "abc1234", str(tmp_path / "model.png"))


# bench records

def test_bench_timing_from_the_configuration():
    assert plots.trim_timing() == pytest.approx((200e-6, 1.5e-3))
    assert plots.startup_event() == pytest.approx(10e-6)


def test_configuration_without_trim_timing_fails(tmp_path):
    config = tmp_path / "virna.toml"
    config.write_text('[[bench]]\nname = "trim"\npost = "python3 bench/measure.py trim"\n')
    with pytest.raises(plots.PlotError):
        plots.trim_timing(str(config))
    with pytest.raises(plots.PlotError):
        plots.startup_event(str(config))


def test_record_finds_the_corner_folder(tmp_path):
    for name in ("tt_temp_27", "ss_cold_temp_27", "ff_hot"):
        os.makedirs(tmp_path / "spec" / "trim" / name)
    assert plots.record("trim", "tt", folder=str(tmp_path)).endswith(os.path.join("tt_temp_27", "trim.txt"))
    assert plots.record("trim", "ff_hot", folder=str(tmp_path)).endswith(os.path.join("ff_hot", "trim.txt"))
    with pytest.raises(plots.PlotError):
        plots.record("trim", "sf", folder=str(tmp_path))
    os.makedirs(tmp_path / "spec" / "trim" / "tt")
    with pytest.raises(plots.PlotError):
        plots.record("trim", "tt", folder=str(tmp_path))


def test_trim_transfer_reads_each_code(tmp_path):
    step, first = 200e-6, 1.5e-3
    time = np.linspace(0, first + 16 * step, 40001)
    code = np.clip(np.floor((time - first) / step), 0, 15)
    base = 20e-9 * (7 + code) / 15
    path = str(tmp_path / "trim.txt")
    write_sinks(path, ("time", "i0", "i1", "i2", "i3"), zip(time, base, base * 1.01, base * 0.99, base))
    readings = plots.trim_transfer(path, step, first)
    assert readings.shape == (16, 4)
    assert readings[0, 0] == pytest.approx(20 * 7 / 15, rel=1e-6)
    assert readings[8, 1] == pytest.approx(20 * 1.01, rel=1e-6)
    assert readings[15, 2] == pytest.approx(20 * 22 / 15 * 0.99, rel=1e-6)


def test_run_source_needs_its_record(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "run_folder", lambda bench: str(tmp_path))
    with pytest.raises(plots.PlotError):
        plots.run_source("tc")
    (tmp_path / "source.txt").write_text("made at some point\n")
    with pytest.raises(plots.PlotError):
        plots.run_source("tc")
    (tmp_path / "source.txt").write_text("commit = abc1234\n")
    assert plots.run_source("tc") == "abc1234"


def test_tc_plot_from_records(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "run_folder", lambda bench: str(tmp_path))
    (tmp_path / "source.txt").write_text("commit = abc1234\n")
    temperature = np.arange(0, 75, 5.0)
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / "tc" / corner
        os.makedirs(folder)
        current = 20e-9 * (1 + 200e-6 * (temperature - 35))
        write_sinks(str(folder / "tc.txt"), ("temp-sweep", "i0", "i1", "i2", "i3"),
                    zip(temperature, current, current, current, current))
    output = str(tmp_path / "tc.png")
    plots.plot_tc(output)
    note = png_text(output)["Comment"]
    assert "signoff sim signoff/virna.toml tc at commit abc1234" in note


def test_tc_plot_fails_on_a_missing_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "run_folder", lambda bench: str(tmp_path))
    (tmp_path / "source.txt").write_text("commit = abc1234\n")
    os.makedirs(tmp_path / "spec" / "tc" / "tt")
    with pytest.raises((plots.PlotError, plots.measure.MeasureError)):
        plots.plot_tc(str(tmp_path / "tc.png"))


# tables

def test_trim_table_against_code_eight():
    readings = [[20.0 * (7 + code) / 15 * scale for scale in (1.0, 1.02, 0.98, 1.0)] for code in range(16)]
    readings[3] = [value * 1.1 for value in readings[3]]
    rows = plots.trim_table(readings)
    assert len(rows) == 16
    code, ideal, lowest, highest, ratio = rows[8]
    assert (code, ideal, ratio) == (8, pytest.approx(1.0), pytest.approx(1.0))
    assert (lowest, highest) == (pytest.approx(19.6), pytest.approx(20.4))
    assert rows[0][4] == pytest.approx(7 / 15)
    assert rows[3][4] == pytest.approx(10 / 15 * 1.1)
    assert rows[15][1] == pytest.approx(22 / 15)


def test_core_outline_reads_box_and_pins(tmp_path):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("virna_core")
    cell.add(gdstk.rectangle((-1, -2), (30, 40), layer=68, datatype=20))
    cell.add(gdstk.Label("vdd", (29, 39), layer=68, texttype=5))
    cell.add(gdstk.Label("vss", (0, -1), layer=68, texttype=5))
    cell.add(gdstk.Label("note", (5, 5), layer=68, texttype=0))
    path = str(tmp_path / "core.gds")
    library.write_gds(path)
    box, pins = plots.core_outline(path)
    assert np.allclose(box, [(-1, -2), (30, 40)])
    assert sorted(pins) == [("vdd", 29, 39), ("vss", 0, -1)]
    with pytest.raises(plots.PlotError):
        plots.core_outline(path, cell="virna")
    with pytest.raises(plots.PlotError):
        plots.core_outline(str(tmp_path / "absent.gds"))
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    with pytest.raises(plots.PlotError):
        plots.core_outline(str(tmp_path / "garbled.gds"))

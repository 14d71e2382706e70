import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "crossings"))
import table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")
CROSSING = "ss_1v6_70c"


def rows():
    return table.read_config("config.toml", CASES)[0]


def lay_out(folder, log=None, values=None, deck=None, bench="function"):
    run = f"{CROSSING}.{bench}"
    os.makedirs(folder / "logs", exist_ok=True)
    spec = folder / "runs" / run / "spec"
    os.makedirs(spec / bench / CROSSING, exist_ok=True)
    if log:
        shutil.copy(os.path.join(CASES, log), folder / "logs" / f"{run}.log")
    if values:
        shutil.copy(os.path.join(CASES, values), spec / "values.csv")
    if deck:
        shutil.copy(os.path.join(CASES, deck), spec / bench / CROSSING / "run.sp")


def by_row(lines):
    return {line["row"]: line for line in lines}


# configuration

def test_config_reads_includes():
    found, corners = table.read_config("config.toml", CASES)
    assert sorted(row["name"] for row in found) == ["band", "band_mismatch", "centre", "settle"]
    assert sorted(corners) == ["ss_1v6_70c", "tt"]


def test_sample_rows_are_left_out():
    assert [row["name"] for row in table.bench_rows(rows(), "function")] == ["centre", "band"]


def test_notes():
    named = {row["name"]: row for row in rows()}
    assert table.row_note(named["centre"], CROSSING) == "held at tt only"
    assert table.row_note(named["centre"], "tt") == ""
    assert table.row_note(named["band"], CROSSING) == ""
    assert table.row_note(named["settle"], CROSSING) == "stretch"


# one run

def test_figures_and_verdicts(tmp_path):
    lay_out(tmp_path, "function.log", "function.csv")
    lines = by_row(table.collect(str(tmp_path), CROSSING, "function", rows()))
    assert lines["band"]["worst"] == "18.435"
    assert (lines["band"]["least"], lines["band"]["greatest"]) == ("18.435", "19.5")
    assert (lines["centre"]["least"], lines["centre"]["greatest"]) == ("2.5", "7.8264")
    assert lines["band"]["verdict"] == "met on the schematic"
    assert lines["centre"]["verdict"] == "missed on the schematic"
    assert lines["band"]["unit"] == "nA"


def test_miss_of_a_binding_row_counts(tmp_path):
    lay_out(tmp_path, "function_missed.log", "function_missed.csv")
    lines = table.collect(str(tmp_path), CROSSING, "function", rows())
    assert by_row(lines)["band"]["worst"] == "12.5"
    text, bad = table.render(lines, {})
    assert bad
    assert "2 rows, 1 missed, 0 failed" in text


def test_miss_outside_own_corners_is_set_apart(tmp_path):
    lay_out(tmp_path, "function.log", "function.csv")
    text, bad = table.render(table.collect(str(tmp_path), CROSSING, "function", rows()), {})
    assert not bad
    assert "2 rows, 0 missed, 0 failed, 1 missed outside their own corners" in text


@pytest.mark.parametrize("log, values", [
    (None, "function.csv"),
    ("unfinished.log", "function.csv"),
    ("error.log", None),
    ("killed.log", "function.csv"),
    ("no_rows.log", "function.csv"),
    ("not_measured.log", "function.csv"),
    ("function.log", None),
    ("function.log", "garbled.csv"),
    ("function.log", "nan.csv"),
    ("function.log", "short_row.csv"),
    ("function.log", "no_header.csv"),
])
def test_broken_runs_fail(tmp_path, log, values):
    lay_out(tmp_path, log, values)
    lines = table.collect(str(tmp_path), CROSSING, "function", rows())
    assert [line["verdict"] for line in lines] == ["failed", "failed"]
    assert all(line["fault"] and not line["worst"] for line in lines)
    text, bad = table.render(lines, {})
    assert bad
    assert "2 failed" in text


def test_row_without_verdict_fails(tmp_path):
    lay_out(tmp_path, "no_band.log", "no_band.csv")
    lines = by_row(table.collect(str(tmp_path), CROSSING, "function", rows()))
    assert lines["centre"]["verdict"] == "met on the schematic"
    assert lines["band"]["verdict"] == "failed"
    assert "no verdict" in lines["band"]["fault"]


def test_row_without_values_fails(tmp_path):
    lay_out(tmp_path, "function.log", "no_band.csv")
    lines = by_row(table.collect(str(tmp_path), CROSSING, "function", rows()))
    assert lines["band"]["verdict"] == "failed"


def test_bench_without_rows_fails_when_unread(tmp_path):
    lines = table.collect(str(tmp_path), CROSSING, "psrr", rows())
    assert [(line["row"], line["verdict"]) for line in lines] == [("", "failed")]


# decks

def test_deck_conditions():
    assert table.deck_conditions(os.path.join(CASES, "ss_rclow.sp")) == "ss, 1.6 V, 0 C, res low, cap low, ramp 10 ms"
    assert table.deck_conditions(os.path.join(CASES, "tt.sp")) == "tt, 1.8 V, 27 C"


def test_missing_deck():
    assert table.deck_conditions(os.path.join(CASES, "absent.sp")) == "no deck"


# the whole script

def test_main_writes_table_and_fails_on_a_broken_run(tmp_path):
    lay_out(tmp_path, "function.log", "function.csv", "ss_rclow.sp")
    out = tmp_path / "table.md"
    script = os.path.join(os.path.dirname(__file__), "..", "crossings", "table.py")
    result = subprocess.run([sys.executable, script, str(tmp_path), f"{CROSSING}.function", f"{CROSSING}.startup",
                             "--config", "config.toml", "--out", str(out)], cwd=CASES, capture_output=True, text=True)
    assert result.returncode == 1
    assert out.read_text() == result.stdout
    assert "| ss_1v6_70c | startup | settle |  | us |  |  | failed | stretch |" in result.stdout
    assert "| ss_1v6_70c | function | band | 18.435 | nA | 18.435 | 19.5 | met on the schematic |  |" in result.stdout
    assert "ss, 1.6 V, 0 C, res low, cap low, ramp 10 ms / no deck" in result.stdout


def test_main_passes_when_every_binding_row_is_met(tmp_path):
    lay_out(tmp_path, "function.log", "function.csv")
    script = os.path.join(os.path.dirname(__file__), "..", "crossings", "table.py")
    result = subprocess.run([sys.executable, script, str(tmp_path), f"{CROSSING}.function", "--config", "config.toml"],
                            cwd=CASES, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout


def test_main_refuses_an_unknown_corner(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "crossings", "table.py")
    result = subprocess.run([sys.executable, script, str(tmp_path), "ff_9v9_0c.function", "--config", "config.toml"],
                            cwd=CASES, capture_output=True, text=True)
    assert result.returncode != 0

"""The band-edge, reverse-mismatch and threshold-cause benches' decks and reports, without ngspice."""
import io
import re
from pathlib import Path

import pytest

from rectifier import band_edges, model, record, reverse_mismatch, threshold_causes
from rectifier.model_bench import BenchError

CASES = Path(__file__).parent / "cases"


def instances(deck):
    return [line.split()[-1] for line in deck.splitlines() if re.match(r"x\w+ ", line)]


def test_threshold_deck_takes_the_rectifiers_cell_order():
    rectifier = (Path(__file__).parents[1] / "cells" / "rectifier.spice").read_text()
    assert instances(reverse_mismatch.threshold_deck()) == instances(rectifier)


def test_threshold_deck_without_the_offset_cells_fails(monkeypatch):
    monkeypatch.setattr(reverse_mismatch, "deck_body", lambda path: "vvdd store vdd 0\n")
    with pytest.raises(BenchError, match="cell instances"):
        reverse_mismatch.threshold_deck()


def test_reverse_mismatch_report_lists_each_seed_and_the_incomplete_one():
    out = io.StringIO()
    assert reverse_mismatch.report(CASES / "reverse_mismatch", out) == 1
    lines = out.getvalue().splitlines()
    assert lines[1].startswith("1 0.75 0.27 97.1 3.3")
    assert lines[2].startswith("2 -1.25 1.62") and lines[2].endswith("none")
    assert "fast_1khz_reverse_charge_pct: worst 1.62, mean 0.945 over 2 of 2 samples" in lines
    assert "1 of 2 samples are incomplete" in lines


def test_reverse_mismatch_report_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="no sample"):
        reverse_mismatch.report(tmp_path, io.StringIO())


def test_band_edge_report_marks_points_not_run():
    out = io.StringIO()
    assert band_edges.report(CASES / "band_edges", out) == 11
    line = next(line for line in out.getvalue().splitlines() if line.startswith("ss_cold fast_2khz"))
    assert line.split()[2:5] == ["95.838", "95.691", "0.147"]
    assert "11 of 12 points are incomplete" in out.getvalue()


def test_band_edge_command_needs_a_known_point(capsys):
    assert band_edges.main(["fast_5khz"]) == 2
    assert "give one point" in capsys.readouterr().err


def test_threshold_cause_deck_replaces_the_reference():
    deck = threshold_causes.offset_deck(threshold_causes.FORCED.format(current=10))
    assert "xbias" not in deck
    assert "ireference vdd ibias 10n" in deck
    assert instances(deck) == ["comparator", "series_switch"]


def test_threshold_cause_deck_without_the_bias_fails(monkeypatch):
    monkeypatch.setattr(threshold_causes, "deck_body", lambda path: "vvdd store vdd 0\n")
    with pytest.raises(BenchError, match="bias instances"):
        threshold_causes.offset_deck(threshold_causes.MEASURED)


def test_condition_from_the_header():
    assert record.condition(CASES / "threshold_header" / "header.spice") == ("ss", 27.0, 2.0)


def test_condition_from_a_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib cornerMOShv.lib mos_tt\n.param vdd=2.0\n")
    with pytest.raises(record.RecordError, match="no process"):
        record.condition(path)


def test_closed_current_carries_the_output():
    parameters = model.Parameters(r_upper_ohm=20, r_lower_ohm=12, r_switch_ohm=35, v_on_mv=20, v_off_mv=2.5,
                                  offset_mv=0, t_on_us=2, t_off_us=2, noise_uv=0, q_burst_pc=7,
                                  i_vdd_open_na=216, i_vdd_closed_na=532, i_vout_na=359)
    figures = model.efficiency(parameters, 1000, 3.0, 2.0)
    # the switch is closed for part of the time, so its mean current while closed exceeds the mean output
    assert figures["closed_current_ua"] > figures["output_uw"] / 2.0
    assert figures["closed_current_ua"] < 1e3


def switch_only_folder(tmp_path, drop=None):
    for index, corner in enumerate(record.CORNERS):
        run = tmp_path / "spec" / "switch_only_slow" / corner
        run.mkdir(parents=True)
        names = [name for name in record.SWITCH_ONLY_FIGURES if name != drop]
        (run / "post.log").write_text("".join(f"{name} = {index + 1}.5\n" for name in names))
        (run / "run.log").write_text("No. of Data Rows : 10\n")
    return tmp_path


def test_switch_only_corners_reads_each_corners_measurement(tmp_path):
    folder = switch_only_folder(tmp_path / "run")
    record.switch_only_corners(folder, tmp_path, "a named run")
    lines = (tmp_path / "switch_only_corners.csv").read_text().splitlines()
    assert "# run: a named run" in lines
    rows = [line.split(",") for line in lines if line.split(",")[0] in record.CORNERS]
    assert [row[0] for row in rows] == record.CORNERS
    assert rows[2][1:] == ["3.5"] * len(record.SWITCH_ONLY_FIGURES)


def test_switch_only_corners_fails_on_a_missing_figure(tmp_path):
    folder = switch_only_folder(tmp_path / "run", drop="residual_pct")
    with pytest.raises(record.RecordError, match="no residual_pct"):
        record.switch_only_corners(folder, tmp_path, "a named run")

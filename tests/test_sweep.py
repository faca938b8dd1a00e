from pathlib import Path

import pytest

from rectifier import model, record, sweep
from rectifier.model_bench import BenchError
from rectifier.sweep_check import POINTS, point_deck

CASES = Path(__file__).parent / "cases"


# sweep points

def test_points_move_one_condition_from_the_mode_point():
    points = list(sweep.points(2.0, "slow"))
    assert len(points) == len(sweep.VP_RATIOS) + len(sweep.FREQUENCIES) + len(sweep.STORAGES)
    for name, frequency, v_p, storage in points:
        if name == "v_p":
            assert (frequency, storage) == (100.0, 2.0)
        elif name == "frequency":
            assert (v_p, storage) == (3.0, 2.0)
        else:
            assert frequency == 100.0 and v_p == pytest.approx(1.5 * storage)
    assert {v_p for name, _, v_p, _ in points if name == "v_p"} == {ratio * 2.0 for ratio in sweep.VP_RATIOS}


def test_parameters_file_gives_each_corner_and_mode():
    found = sweep.read_parameters(CASES / "model_parameters.csv")
    assert set(found) == {("tt", "slow"), ("tt", "fast")}
    storage, fast = found[("tt", "fast")]
    assert storage == 2.0
    assert (fast.v_off_mv, fast.i_vdd_closed_na) == (2.45, 532)


def test_parameters_file_missing_a_column_fails(tmp_path):
    lines = (CASES / "model_parameters.csv").read_text().splitlines()
    path = tmp_path / "short.csv"
    path.write_text("\n".join(line.replace(",q_burst_pc", "").replace(",8,57", ",57").replace(",6.9,216", ",216")
                              for line in lines) + "\n")
    with pytest.raises(model.ModelError, match="q_burst_pc"):
        sweep.read_parameters(path)


def test_empty_parameters_file_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text((CASES / "model_parameters.csv").read_text().splitlines()[1] + "\n")
    with pytest.raises(model.ModelError, match="no parameter rows"):
        sweep.read_parameters(path)


def test_sweep_writes_a_figure_or_a_reason_for_every_point():
    parameters = sweep.read_parameters(CASES / "model_parameters.csv")
    rows = sweep.sweep({("tt", "slow"): parameters[("tt", "slow")]})
    assert len(rows) == len(list(sweep.points(2.0, "slow")))
    for row in rows:
        assert (row["status"] == "ok") == (row["efficiency_pct"] != "")
    own = [row for row in rows if row["sweep"] == "v_p" and row["v_p_v"] == "3"]
    assert 90 < float(own[0]["efficiency_pct"]) < 100


# transistor decks at sweep points

def test_point_deck_moves_the_transducer_and_the_run_length():
    deck = point_deck("fast", 2000.0, 2.5)
    assert ".param freq=2000 cp=20n vp={2.5*vdd}" in deck
    assert "\ntran 1u 7.5m 0 1u\n" in deck
    assert "freq=1000" not in deck and "15m" not in deck
    slow = point_deck("slow", 200.0, 1.5)
    assert ".param freq=200 " in slow and "\ntran 1u 75m 0 1u\n" in slow


def test_point_deck_without_its_param_line_fails(monkeypatch):
    monkeypatch.setattr("rectifier.sweep_check.deck_body", lambda path: "tran 1u 15m 0 1u\n")
    with pytest.raises(BenchError, match="no single .param or tran line"):
        point_deck("fast", 2000.0, 1.5)


# recording the checked points

def write_check_logs(folder, drop=None):
    for corner in record.CORNERS:
        lines = []
        for point, _, _, _, corners in POINTS:
            if corners is not None and corner not in corners:
                continue
            for key, value in (("model_pct", 97.5), ("transistor_pct", 97.0), ("difference_pp", 0.5),
                               ("model_reverse_pct", 0.3), ("transistor_reverse_pct", 0.4)):
                if f"{point}_{key}" != drop:
                    lines.append(f"{point}_{key} = {value}")
        log = folder / "spec" / "sweep_check" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("\n".join(lines) + "\n")


def test_checked_points_are_recorded_with_their_run(tmp_path):
    write_check_logs(tmp_path / "run")
    record.sweep_checks(tmp_path / "run", tmp_path, "check run")
    lines = (tmp_path / "sweep_check.csv").read_text().splitlines()
    assert lines[1] == "# run: check run"
    rows = [line.split(",") for line in lines[3:]]
    expected = sum(1 for corner in record.CORNERS for *_, corners in POINTS if corners is None or corner in corners)
    assert len(rows) == expected
    assert ["tt", "slow_200hz", "slow", "200", "1.5", "97.5", "97", "0.5", "0.3", "0.4"] in rows


def test_a_missing_checked_figure_stops_the_record(tmp_path):
    write_check_logs(tmp_path / "run", drop="fast_500hz_transistor_pct")
    with pytest.raises(record.RecordError, match="fast_500hz_transistor_pct"):
        record.sweep_checks(tmp_path / "run", tmp_path, "check run")

import shutil
from pathlib import Path

import pytest

from rectifier import wiring

CASES = Path(__file__).parent / "cases" / "wiring"


def test_the_macro_adds_its_straps_over_the_blocks_own_capacitance():
    rows = {net: (own, macro, extra) for net, own, macro, extra in wiring.added(CASES / "rectifier.spice", CASES)}
    assert rows["vrect"] == pytest.approx((280.0, 350.0, 70.0))
    assert rows["vout"] == pytest.approx((70.0, 170.0, 100.0))
    assert rows["cmp"] == pytest.approx((16.0, 22.0, 6.0))
    assert rows["ibias"] == pytest.approx((80.0, 100.0, 20.0))
    # an inner net of one block is compared with that block's own name for it
    assert rows["xswitch_gate"] == pytest.approx((39.0, 42.0, 3.0))


def test_designed_capacitors_are_not_wiring():
    totals = wiring.capacitance(CASES / "rectifier.spice")
    assert "xcomp_sense" not in totals
    assert totals["vss"] == pytest.approx((300 + 120 + 20 + 100 + 40) * 1e-15)


def test_a_net_with_no_capacitor_in_the_macro_fails(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path)
    macro = tmp_path / "rectifier.spice"
    macro.write_text("".join(line for line in macro.read_text().splitlines(keepends=True) if "ibias" not in line))
    with pytest.raises(wiring.WiringError, match="ibias"):
        wiring.added(macro, tmp_path)


def test_a_garbled_value_or_a_missing_block_fails(tmp_path):
    garbled = tmp_path / "rectifier.spice"
    garbled.write_text(".subckt rectifier vrect vss\nC0 vrect vss 3x\n.ends\n")
    with pytest.raises(wiring.WiringError, match="unparsed"):
        wiring.capacitance(garbled)
    with pytest.raises(wiring.WiringError, match="no netlist"):
        wiring.added(CASES / "rectifier.spice", tmp_path)


def test_the_macro_run_is_recorded_with_its_name(tmp_path):
    from rectifier import record

    run = tmp_path / "macro"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nefficiency_fast,tt,98.5,%,layout\n")
    shutil.copy(CASES / "rectifier.spice", run / "netlists")
    out = tmp_path / "data"
    assert record.main(["--macro", str(run), "--macro-name", "a test run", "--blocks", str(CASES), "--out", str(out)]) == 0
    assert "# run: a test run" in (out / "macro_values.csv").read_text()
    assert "vrect,280,350,70" in (out / "macro_wiring.csv").read_text()

    (run / "spec" / "values.csv").unlink()
    assert record.main(["--macro", str(run), "--macro-name", "a test run", "--blocks", str(CASES), "--out", str(out)]) == 1

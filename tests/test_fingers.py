import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def merged_devices(tmp_path):
    target = tmp_path / "pair.spice"
    subprocess.run([sys.executable, "layout/fingers.py", str(CASES / "fingers_magic.spice"), str(target)],
                   check=True, cwd=Path(__file__).parents[1])
    lines = target.read_text().splitlines()
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    return lines, {name: dict(word.split("=") for word in words[6:]) | {"nodes": words[1:5]} for name, words in devices.items()}


def test_fingers_of_one_device_merge_with_their_areas_on_the_side_they_face(tmp_path):
    _, devices = merged_devices(tmp_path)
    first = devices["X0"]
    assert first["nodes"] == ["a", "g", "b", "vss"]
    assert first["ng"] == "3"
    assert float(first["w"]) == pytest.approx(6e-6)
    # X1 faces the other way, so its source side counts as drain
    assert float(first["ad"]) == pytest.approx((1 + 5 + 7) * 1e-12)
    assert float(first["as"]) == pytest.approx((2 + 3 + 11) * 1e-12)
    assert float(first["pd"]) == pytest.approx((4 + 10 + 12) * 1e-6)
    assert float(first["ps"]) == pytest.approx((6 + 8 + 14) * 1e-6)


def test_other_lengths_stay_apart_and_dummies_go(tmp_path):
    lines, devices = merged_devices(tmp_path)
    assert sorted(devices) == ["X0", "X3"]
    assert devices["X3"]["ng"] == "1"
    assert "C0 a vss 1.5f" in lines
    assert lines[-1].startswith(".ends")


def test_a_netlist_not_written_by_magic_is_refused(tmp_path):
    own = tmp_path / "own.spice"
    own.write_text("* pair, extracted by the project\n.subckt pair a b\n.ends pair\n")
    result = subprocess.run([sys.executable, "layout/fingers.py", str(own), str(tmp_path / "out.spice")],
                            cwd=Path(__file__).parents[1], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not Magic's extraction" in result.stderr


def test_an_unreadable_value_fails():
    with pytest.raises(SystemExit):
        fingers.number("2x")

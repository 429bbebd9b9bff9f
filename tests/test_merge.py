import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def devices(lines):
    found = {}
    for line in lines:
        parsed = merge.device(line)
        if parsed:
            name, nets, model, parameters = parsed
            found[name] = (nets, model, parameters)
    return found


def merged_case():
    return devices(merge.merge((CASES / "fingers.spice").read_text().splitlines()))


def test_fingers_become_one_device_with_their_totals():
    found = merged_case()
    nets, model, parameters = found["X0"]
    assert parameters["m"] == "2"
    assert parameters["w"] == "1u" and parameters["l"] == "0.5u"
    # the second finger is written source-first, so its junctions swap sides before the mean
    assert float(parameters["ad"]) * 2 == pytest.approx(0.4e-12)
    assert float(parameters["as"]) * 2 == pytest.approx(0.4e-12)
    assert float(parameters["pd"]) * 2 == pytest.approx(2.8e-6)
    assert float(parameters["ps"]) * 2 == pytest.approx(3.8e-6)
    assert "X1" not in found


def test_other_devices_stay_apart():
    found = merged_case()
    assert "m" not in found["X2"][2]
    # equal nets but another width: not one device
    assert "m" not in found["X4"][2] and "m" not in found["X5"][2]


def test_shorted_dummy_is_dropped_and_capacitors_pass():
    lines = merge.merge((CASES / "fingers.spice").read_text().splitlines())
    assert "X3" not in devices(lines)
    assert "C0 Y VSS 1.5f" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_device_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"),
                             str(CASES / "fingers_garbled.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "unreadable" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_or_empty_input_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    for source in (tmp_path / "absent.spice", empty):
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(source),
                                 str(tmp_path / "out.spice")], capture_output=True, text=True)
        assert result.returncode == 1

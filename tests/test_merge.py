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


def run_merge(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_line_devices_stay_apart_under_a_new_name(tmp_path):
    target = tmp_path / "core_lines.spice"
    result = run_merge("--keep", "xline1_", "--keep", "xline2_", "--name", "core_lines",
                       CASES / "merge_lines.spice", target)
    assert result.returncode == 0, result.stderr
    source = (CASES / "merge_lines.spice").read_text().splitlines()
    lines = target.read_text().splitlines()
    assert lines[1] == ".subckt core_lines A_IN OUT VBN VDD VSS"
    assert lines[-1] == ".ends core_lines"
    for line in source[2:5]:
        assert line in lines
    found = devices(lines)
    assert sorted(found) == ["X0", "X1", "X2", "X3", "X5"]
    # the prefix is a prefix, not a family: line 3 merges
    assert found["X3"][2]["m"] == "2" and found["X5"][2]["m"] == "2"
    assert "C0 xline1_s1n VSS 1.2f" in lines


def test_without_keep_the_line_fingers_merge(tmp_path):
    target = tmp_path / "core_pex.spice"
    assert run_merge(CASES / "merge_lines.spice", target).returncode == 0
    lines = target.read_text().splitlines()
    found = devices(lines)
    assert found["X0"][2]["m"] == "2" and "X1" not in found
    assert lines[1].startswith(".subckt core ") and lines[-1] == ".ends core"


def test_garbled_kept_device_fails(tmp_path):
    result = run_merge("--keep", "xline1_", "--name", "core_lines",
                       CASES / "merge_lines_garbled.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "unreadable" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_prefix_on_no_net_fails(tmp_path):
    result = run_merge("--keep", "xline_", CASES / "merge_lines.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "xline_" in result.stderr
    assert not (tmp_path / "out.spice").exists()

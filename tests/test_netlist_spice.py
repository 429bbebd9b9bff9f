import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import netlist_spice  # noqa: E402

KNOWN = (CASES / "trim_netlist.v").read_text()


@pytest.fixture(scope="module")
def cells():
    return netlist_spice.read_kit(netlist_spice.kit_folder())


def test_known_netlist(cells):
    lines, count, fills = netlist_spice.convert(KNOWN, cells)
    assert lines == (CASES / "trim_netlist.sp").read_text().splitlines()
    assert (count, fills) == (12, 1)


def test_kit_port_order(cells):
    assert cells["sg13g2_dfrbp_1"]["ports"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_dfrbp_1"]["outputs"] == {"Q", "Q_N"}
    assert cells["sg13g2_fill_1"]["devices"] == 0
    assert cells["sg13g2_inv_1"]["devices"] > 0


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_inv_1 _101_", "nokit_inv_1 _101_", "unknown cell"),
    (" .D(RING),\n", " ", "input D"),
    (".B(1'b1)", ".C(1'b1)", "no pin"),
    (" output [4:0] CODE;", " output [3:0] CODE;", "ports"),
    ("sg13g2_fill_2 FILLER_0_0 ();", "sg13g2_fill_2 FILLER_0_0 (.A(net1));", "no pin"),
    (" wire net1;", " wire net1;\n assign TX_EN = net1;", "assign"),
    ("endmodule", "", "endmodule"),
    ("output5 (.A(net1),", "output5 (.A(net1 net2),", "garbled net"),
])
def test_bad_netlist_fails(cells, old, new, message):
    assert old in KNOWN
    text = KNOWN.replace(old, new)
    with pytest.raises(netlist_spice.NetlistError, match=message):
        netlist_spice.convert(text, cells)


def test_name_clash_fails(cells):
    text = KNOWN.replace(" wire net1;", " wire net1;\n wire \\net.1 ;").replace(
        "sg13g2_buf_1 output2 (.A(net1),", "sg13g2_buf_1 output2 (.A(\\net.1 ),").replace(
        "sg13g2_buf_1 output3 (.A(net1),", "sg13g2_buf_1 output3 (.A(net_1),")
    with pytest.raises(netlist_spice.NetlistError, match="clashes"):
        netlist_spice.convert(text, cells)


def test_garbled_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_spice.py"),
                          str(CASES / "trim_netlist_garbled.v"), str(tmp_path / "out.sp")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "garbled" in run.stderr
    assert not (tmp_path / "out.sp").exists()


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_spice.py"),
                          str(tmp_path / "none.v"), str(tmp_path / "out.sp")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.sp").exists()


def test_written_netlist_brings_the_kit_cells(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_spice.py"),
                          str(CASES / "trim_netlist.v"), str(tmp_path / "out.sp")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = (tmp_path / "out.sp").read_text().splitlines()
    assert lines[1].startswith(".include ") and lines[1].endswith('sg13g2_stdcell.spice"')
    assert lines[2].startswith(".subckt trim_ctrl ")

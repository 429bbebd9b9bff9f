import os
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "cells" / "logic_power.sp"
VERILOG = ROOT / "rtl" / "logic_power.sv"
KIT_SPICE = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

SUPPLIES = {"VDD", "VSS"}
# rails on a signal pin become constants in the Verilog
RAILS = {"VDD": "1'b1", "VSS": "1'b0"}


def kit_ports():
    ports = {}
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def spice_cells(text, kit):
    """Ports, kit-cell instances as {name: (cell, {pin: net})}, and transistors, of the one subcircuit."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckt) != 1:
        raise ValueError("expected one .subckt")
    ports = subckt[0].split()[2:]
    cells, transistors = {}, {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        cell, nets = nodes[-1], nodes[:-1]
        if cell.startswith("sg13_lv_"):
            transistors[words[0]] = (cell, nets)
            continue
        if cell not in kit or len(kit[cell]) != len(nets):
            raise ValueError(f"{words[0]}: {cell} does not match the kit")
        pins = {pin: RAILS.get(net, net) for pin, net in zip(kit[cell], nets) if pin not in SUPPLIES}
        cells[words[0]] = (cell, pins)
    return ports, cells, transistors


def verilog_cells(text):
    """Ports, kit-cell instances as {name: (cell, {pin: net})}, and assignments, of the one module."""
    text = re.sub(r"//[^\n]*", "", text)
    header = re.search(r"module\s+logic_power\s*\((.*?)\);", text, re.S)
    if not header:
        raise ValueError("no module logic_power")
    ports = re.findall(r"(?:input|output)\s+wire\s+(\w+)", header.group(1))
    cells = {}
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\((.*?)\);", text, re.S | re.M):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)", body))
        if len(pins) != body.count("."):
            raise ValueError(f"{name}: unreadable connections")
        cells[name] = (cell, pins)
    assigns = dict(re.findall(r"^\s*assign\s+(\w+)\s*=\s*([^;]+);", text, re.M))
    return ports, cells, assigns


def differences(spice_text, verilog_text, kit):
    spice_ports, spice_instances, transistors = spice_cells(spice_text, kit)
    verilog_ports, verilog_instances, assigns = verilog_cells(verilog_text)
    found = []
    if [port for port in spice_ports if port not in SUPPLIES] != verilog_ports:
        found.append(f"ports {spice_ports} against {verilog_ports}")
    for name in sorted(set(spice_instances) | set(verilog_instances)):
        if spice_instances.get(name) != verilog_instances.get(name):
            found.append(f"{name}: {spice_instances.get(name)} against {verilog_instances.get(name)}")

    # the header has no Verilog view: VDD_SW stands for it as a flag, up while PD is low
    if list(transistors) != ["xheader"]:
        found.append(f"transistors {list(transistors)}")
    elif transistors["xheader"] != ("sg13_lv_pmos", ["VDD_SW", "PD", "VDD", "VDD"]):
        found.append(f"header {transistors['xheader']}")
    if assigns != {"VDD_SW": "!PD"}:
        found.append(f"assignments {assigns}")
    return found


@pytest.fixture(scope="module")
def kit():
    return kit_ports()


def test_twin_matches_the_cell(kit):
    assert differences(SPICE.read_text(), VERILOG.read_text(), kit) == []


def test_twin_has_every_cell(kit):
    _, cells, _ = verilog_cells(VERILOG.read_text())
    assert len(cells) == 14
    assert cells["xsync1"] == ("sg13g2_dfrbp_1", {"Q": "sync1", "Q_N": "sync1_n", "CLK": "CLK_SW",
                                                   "D": "1'b1", "RESET_B": "reset_n"})


@pytest.mark.parametrize("old, new", [
    (".B(RST_SW_N));\n  sg13g2_and2_1 xiso3", ".B(PD));\n  sg13g2_and2_1 xiso3"),
    ("sg13g2_and2_1 xreset", "sg13g2_nand2_1 xreset"),
    ("  sg13g2_and2_1 xisook (.X(TRIM_OK), .A(SW_TRIM_OK), .B(RST_SW_N));\n", ""),
    (".D(sync1)", ".D(1'b1)"),
    ("assign VDD_SW = !PD;", "assign VDD_SW = 1'b1;"),
    ("    input  wire SW_CODE4,\n    input  wire SW_CODE3,", "    input  wire SW_CODE3,\n    input  wire SW_CODE4,"),
])
def test_changed_twin_fails(kit, old, new):
    text = VERILOG.read_text()
    assert old in text
    assert differences(SPICE.read_text(), text.replace(old, new), kit)


def test_changed_cell_fails(kit):
    text = SPICE.read_text()
    old = "xsync2 RST_SW_N sync2_n CLK_SW sync1 reset_n"
    assert old in text
    assert differences(text.replace(old, "xsync2 RST_SW_N sync2_n CLK sync1 reset_n"), VERILOG.read_text(), kit)


def test_garbled_files_fail(kit):
    with pytest.raises(ValueError):
        spice_cells(SPICE.read_text().replace("sg13g2_dfrbp_1", "nokit_dfrbp_1"), kit)
    with pytest.raises(ValueError):
        verilog_cells(VERILOG.read_text().replace("module logic_power", "module other"))
    with pytest.raises(ValueError):
        verilog_cells(VERILOG.read_text().replace(".Q_N(sync1_n)", ".Q_N(sync1_n"))

"""Write the flow's final Verilog netlist of trim_ctrl as a SPICE subcircuit of kit cells."""

import argparse
import os
import pathlib
import re
import sys

PORTS = ["CLK", "RST_N", "RING", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0",
         "RING_EN", "TX_EN", "READY", "TRIM_OK"]
SUPPLIES = ["VDD", "VSS"]
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bB][01])|(\d+)|([()\[\].,;:=]))")


class NetlistError(Exception):
    pass


def kit_folder():
    return pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def read_kit(folder):
    """Port order and device count of every kit cell, and the output pins of each."""
    cells = {}
    current = None
    for line in (folder / "spice" / "sg13g2_stdcell.spice").read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "devices": 0, "outputs": set()}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            cells[current]["devices"] += 1

    text = (folder / "verilog" / "sg13g2_stdcell.v").read_text()
    for module, body in re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule", text, re.S | re.M):
        if module in cells:
            for names in re.findall(r"^\s*output\s+([^;]+);", body, re.M):
                cells[module]["outputs"].update(name.strip() for name in names.split(","))
    return cells


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    position = 0
    found = []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unreadable text at line {line}: {text[position:position + 40]!r}")
        found.append(next(group for group in match.groups() if group is not None))
        position = match.end()
    return found


def spice_name(name):
    """A SPICE-safe name: escapes and bus brackets become underscores."""
    name = name.lstrip("\\")
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if match:
        return f"{match.group(1)}{match.group(2)}" if match.group(1) == "CODE" else f"{match.group(1)}_{match.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse(text):
    """Ports and instances (cell, name, {pin: net}) of the one module in a flat netlist."""
    words = tokens(text)
    if len(words) < 3 or words[0] != "module":
        raise NetlistError("no module")
    end = words.index(";")
    statements = []
    current = []
    for word in words[end + 1:]:
        if word == ";":
            statements.append(current)
            current = []
        elif word == "endmodule":
            if current:
                raise NetlistError(f"statement without ';': {' '.join(current)}")
            break
        else:
            current.append(word)
    else:
        raise NetlistError("no endmodule")

    ports = []
    instances = []
    for statement in statements:
        kind = statement[0]
        if kind in ("input", "output"):
            if statement[1] == "[":
                high, low = int(statement[2]), int(statement[4])
                for name in statement[6:]:
                    if name != ",":
                        ports += [f"{name}[{bit}]" for bit in range(high, low - 1, -1)]
            else:
                ports += [name for name in statement[1:] if name != ","]
        elif kind == "wire":
            continue
        elif kind in ("assign", "inout"):
            raise NetlistError(f"'{kind}' is not expected in a routed netlist: {' '.join(statement)}")
        else:
            instances.append(parse_instance(statement))
    return ports, instances


def parse_instance(statement):
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"garbled statement: {' '.join(statement)}")
    cell, name = statement[0], statement[1]
    pins = {}
    body = statement[3:-1]
    index = 0
    while index < len(body):
        if body[index] == ",":
            index += 1
            continue
        if body[index] != "." or index + 3 >= len(body) or body[index + 2] != "(":
            raise NetlistError(f"garbled connection in {name}: {' '.join(body[index:index + 6])}")
        pin = body[index + 1]
        close = body.index(")", index + 3)
        net = body[index + 3:close]
        if len(net) == 4 and net[1] == "[" and net[3] == "]":
            net = [f"{net[0]}[{net[2]}]"]
        if len(net) > 1:
            raise NetlistError(f"garbled net on {name}.{pin}: {' '.join(net)}")
        pins[pin] = net[0] if net else None
        index = close + 1
    return cell, name, pins


def convert(text, cells):
    ports, instances = parse(text)
    names = [spice_name(port) for port in ports]
    if sorted(names) != sorted(PORTS):
        raise NetlistError(f"ports {names} are not trim_ctrl's {PORTS}")

    nets = {}

    def net_of(verilog_net):
        if verilog_net in CONSTANTS:
            return CONSTANTS[verilog_net]
        name = spice_name(verilog_net)
        if name in SUPPLIES or nets.setdefault(name, verilog_net) != verilog_net:
            raise NetlistError(f"net {verilog_net} clashes with {nets.get(name, name)} as {name}")
        return name

    lines = [".subckt trim_ctrl " + " ".join(PORTS + SUPPLIES)]
    fills = 0
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"unknown cell {cell} ({name})")
        kit = cells[cell]
        signal_ports = [port for port in kit["ports"] if port not in SUPPLIES]
        extra = set(pins) - set(signal_ports)
        if extra:
            raise NetlistError(f"{name} ({cell}) has no pin {sorted(extra)}")

        # fill cells hold no devices and connect to the rails alone
        if kit["devices"] == 0:
            if signal_ports or any(pins.values()):
                raise NetlistError(f"{name} ({cell}) has no devices but has signal pins")
            fills += 1

        connections = []
        for port in kit["ports"]:
            if port in SUPPLIES:
                connections.append(port)
            elif pins.get(port):
                connections.append(net_of(pins[port]))
            elif port in kit["outputs"]:
                connections.append(net_of(f"{name}_{port}_open"))
            else:
                raise NetlistError(f"input {port} of {name} ({cell}) is not connected")
        lines.append(f"X{spice_name(name)} {' '.join(connections)} {cell}")
    lines.append(".ends trim_ctrl")
    instance_names = [line.split()[0].lower() for line in lines[1:-1]]
    if len(set(instance_names)) != len(instance_names):
        raise NetlistError("two instances share a SPICE name")
    return lines, len(instances), fills


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    options = parser.parse_args(arguments)

    try:
        lines, count, fills = convert(options.netlist.read_text(), read_kit(kit_folder()))
    except (OSError, NetlistError) as error:
        raise SystemExit(f"netlist_spice: {error}")
    options.output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* trim_ctrl from {options.netlist.name}: {count} cells, {fills} of them fill"
    # The bench names only the kit cells of its own lines, so the netlist brings the kit's
    # cells along. ngspice keeps the first definition of a cell and ignores the repeats.
    kit = f'.include "{kit_folder() / "spice" / "sg13g2_stdcell.spice"}"'
    options.output.write_text("\n".join([header, kit] + lines) + "\n")
    print(f"netlist_spice: {count} cells written to {options.output}", file=sys.stderr)


if __name__ == "__main__":
    main()

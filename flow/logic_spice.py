"""Types the routed marxo_ctl (the flow's 6_final.v) out as a SPICE subcircuit of the kit's standard cells.

Usage: logic_spice.py ROUTED_V STDCELL_SPICE OUT_SPICE PORTS

PORTS is the subcircuit's port order, with commas (EN,CLKRAW,CLK,CLKOK); it must name every port of the module,
and VDD and VSS follow it. Each cell instance gets its pins in the order of the cell's .subckt line in the kit's
SPICE netlist, with VDD and VSS on the subcircuit's own supply ports. Only a netlist of cell instances with named
connections is accepted: an assign, a constant, an open pin or a cell that the kit's netlist lacks stops the
script, and so do two Verilog names that become one SPICE node (ngspice's names ignore case).
"""

import re
import sys
from pathlib import Path

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b(.*)$", re.S)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]+)\s*\)")
PIN = re.compile(r"\.(\w+)\s*\(")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    """The routed netlist or the cells' netlist can't be typed out."""


def cell_pins(spice_text):
    pins = {}
    lines = spice_text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            following = lines[number + 1].lstrip() if number + 1 < len(lines) else ""
            if following.startswith("+"):
                raise NetlistError(f"the .subckt line of {fields[1]} continues on the next line")
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError("no .subckt in the standard cells' netlist")
    return pins


def net_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"[^\w]", "_", name)


class Names:
    """Verilog names against their SPICE nodes; two names on one node (ignoring case) are refused."""

    def __init__(self, reserved):
        self.owner = {node.lower(): node for node in reserved}

    def node(self, verilog):
        verilog = verilog.strip()
        if re.fullmatch(r"\\[A-Za-z_]\w*", verilog):
            verilog = verilog[1:]
        node = net_name(verilog)
        if not node or node == "0":
            raise NetlistError(f"net {verilog!r} has no usable SPICE name")
        owner = self.owner.setdefault(node.lower(), verilog)
        if owner != verilog:
            raise NetlistError(f"{verilog!r} and {owner!r} would be one SPICE node {node}")
        return node


def type_out(verilog_text, pins, port_order):
    match = MODULE.search(COMMENT.sub(" ", verilog_text))
    if not match:
        raise NetlistError("no module in the routed netlist")
    name, header, body = match.groups()
    ports = [port.strip() for port in header.split(",") if port.strip()]
    if not ports:
        raise NetlistError(f"module {name} has no ports")
    if sorted(ports) != sorted(port_order) or len(set(port_order)) != len(port_order):
        raise NetlistError(f"module {name} has the ports {', '.join(ports)}, not {', '.join(port_order)}")

    nets = Names(SUPPLIES)
    for port in port_order:
        nets.node(port)
    instance_names = Names([])
    instances = []
    for statement in (s for s in body.split(";") if s.strip()):
        declared = DECLARATION.match(statement)
        if declared:
            if "=" in statement:
                raise NetlistError(f"a declaration with a value: {statement.strip()}")
            if declared.group(1) != "wire" and "[" in declared.group(2):
                raise NetlistError(f"a bus port: {statement.strip()}")
            continue
        found = INSTANCE.match(statement)
        if not found:
            raise NetlistError(f"not a cell instance: {statement.strip()[:80]}")
        cell, instance, connections = found.groups()
        label = instance.strip()
        if cell not in pins:
            raise NetlistError(f"cell {cell} is not in the standard cells' netlist")
        if "'" in connections:
            raise NetlistError(f"a constant on {label}")
        named = {}
        for pin, net in CONNECTION.findall(connections + " "):
            if pin in named:
                raise NetlistError(f"pin {pin} of {label} is connected twice")
            named[pin] = net
        for pin in PIN.findall(connections):
            if pin not in named:
                raise NetlistError(f"pin {pin} of {label} ({cell}) is open or not a plain net")
        row = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                row.append(pin)
            elif pin in named:
                row.append(nets.node(named.pop(pin)))
            else:
                raise NetlistError(f"pin {pin} of {label} ({cell}) is not connected")
        if named:
            raise NetlistError(f"{label} ({cell}) has no pin {', '.join(named)}")
        instances.append(f"X{instance_names.node(label)} {' '.join(row)} {cell}")
    if not instances:
        raise NetlistError(f"module {name} has no cell instance")

    lines = [f"* {name}, typed out from the routed netlist by flow/logic_spice.py",
             f".subckt {name} {' '.join(port_order + list(SUPPLIES))}"]
    lines += instances
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    port_order = [port for port in argv[4].split(",") if port]
    try:
        text = type_out(Path(argv[1]).read_text(), cell_pins(Path(argv[2]).read_text()), port_order)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

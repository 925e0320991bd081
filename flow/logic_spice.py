"""Types the routed marxo_ctl (the flow's 6_final.v) out as a SPICE subcircuit of the kit's standard cells.

Usage: logic_spice.py ROUTED_V STDCELL_SPICE OUT_SPICE

Each cell instance gets its pins in the order of the cell's .subckt line in the kit's SPICE netlist, with VDD and
VSS on the subcircuit's own supply ports. Only a netlist of cell instances with named connections is accepted:
an assign, a constant or a cell that the kit's netlist lacks stops the script.
"""

import re
import sys
from pathlib import Path

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b")
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]+)\s*\)")
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    """The routed netlist or the cells' netlist can't be typed out."""


def cell_pins(spice_text):
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt in the standard cells' netlist")
    return pins


def net_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"[^\w]", "_", name)


def module_ports(header):
    return [net_name(port) for port in header.split(",") if port.strip()]


def type_out(verilog_text, pins):
    match = MODULE.search(verilog_text)
    if not match:
        raise NetlistError("no module in the routed netlist")
    name, header, body = match.groups()
    ports = module_ports(header)
    if not ports:
        raise NetlistError(f"module {name} has no ports")

    statements = [s for s in body.split(";") if s.strip()]
    instances = []
    for statement in statements:
        if DECLARATION.match(statement):
            if "=" in statement:
                raise NetlistError(f"a declaration with a value: {statement.strip()}")
            continue
        found = INSTANCE.match(statement + ";")
        if not found:
            raise NetlistError(f"not a cell instance: {statement.strip()[:80]}")
        cell, instance, connections = found.groups()
        if cell not in pins:
            raise NetlistError(f"cell {cell} is not in the standard cells' netlist")
        named = {pin: net_name(net) for pin, net in CONNECTION.findall(connections + " ")}
        if "'" in connections:
            raise NetlistError(f"a constant on {instance.strip()}")
        nets = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nets.append(pin)
            elif pin in named:
                nets.append(named.pop(pin))
            else:
                raise NetlistError(f"pin {pin} of {instance.strip()} ({cell}) is not connected")
        if named:
            raise NetlistError(f"{instance.strip()} ({cell}) has no pin {', '.join(named)}")
        instances.append(f"X{net_name(instance)} {' '.join(nets)} {cell}")
    if not instances:
        raise NetlistError(f"module {name} has no cell instance")

    lines = [f"* {name}, typed out from the routed netlist by flow/logic_spice.py",
             f".subckt {name} {' '.join(ports + list(SUPPLIES))}"]
    lines += instances
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        text = type_out(Path(argv[1]).read_text(), cell_pins(Path(argv[2]).read_text()))
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

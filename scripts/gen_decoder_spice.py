#!/usr/bin/env python3
"""Write the routed decoder (the flow's 6_final.v) as a SPICE subcircuit on the kit's cell netlists."""

import argparse
import os
import re
import sys
from pathlib import Path

SUBCIRCUIT = "miyodac_decoder"
# port order of the d_cosim decoder, which the benches instantiate
PORTS = (["clk", "pd", "rst_n"] + [f"code{bit}" for bit in range(8)]
         + [f"t{bit}" for bit in range(15)] + [f"b{bit}" for bit in range(4)] + ["vddd", "vss"])
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
TOKEN = re.compile(r"\s*(\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\[\d+(?::\d+)?\]|\d+'[bhd][0-9a-fA-FxXzZ]+|[().,;:#]|\S)")
SPEF_NET = re.compile(r"\*D_NET\s+(\S+)\s+(\S+)")


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    position = 0
    found = []
    while True:
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise ValueError(f"cannot read the netlist at '{text[position:position + 40]}'")
            return found
        found.append(match.group(1))
        position = match.end()


def identifier(token):
    """Plain name of a Verilog identifier, escaped or not."""
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        raise ValueError(f"'{token}' is not an identifier")
    return token


def bits_of(range_token):
    high, low = (int(value) for value in range_token[1:-1].split(":"))
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


def read_verilog(text):
    """Ports ({name: direction}, one per bit) and cells [(master, instance, {pin: net})] of one flat module."""
    statements, current = [], []
    for token in tokens(text):
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current and current != ["endmodule"]:
        raise ValueError("the netlist ends inside a statement")
    statements = [statement for statement in statements if statement]
    if statements and statements[-1][0] == "endmodule":
        statements[-1] = statements[-1][1:]
        statements = [statement for statement in statements if statement]

    modules = [statement for statement in statements if statement[0] == "module"]
    if len(modules) != 1:
        raise ValueError(f"the netlist holds {len(modules)} modules, not one flat module")

    ports, cells = {}, []
    for statement in statements:
        keyword = statement[0]
        if keyword == "module":
            continue
        if keyword in ("input", "output", "inout", "wire"):
            names = [token for token in statement[1:] if token != ","]
            width = None
            if names and names[0].startswith("["):
                width = bits_of(names.pop(0))
            for name in names:
                name = identifier(name)
                if keyword == "wire":
                    continue
                for bit in width if width is not None else [None]:
                    ports[name if bit is None else f"{name}[{bit}]"] = keyword
            continue
        if keyword == "assign":
            raise ValueError("the netlist has an assign statement, which no cell stands for")
        cells.append(read_cell(statement))
    return ports, cells


def read_cell(statement):
    master, instance = identifier(statement[0]), identifier(statement[1])
    body = statement[2:]
    if not body or body[0] != "(" or body[-1] != ")":
        raise ValueError(f"cell {instance}: expected a list of connections")
    body = body[1:-1]
    connections = {}
    position = 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
            raise ValueError(f"cell {instance}: only named connections are read")
        pin = identifier(body[position + 1])
        end = body.index(")", position + 3)
        net = body[position + 3:end]
        if len(net) == 2 and net[1].startswith("[") and ":" not in net[1]:
            net = f"{identifier(net[0])}{net[1]}"
        elif len(net) == 1:
            if "'" in net[0]:
                raise ValueError(f"cell {instance} pin {pin}: constant {net[0]} where a tie cell belongs")
            net = identifier(net[0])
        elif not net:
            net = None
        else:
            raise ValueError(f"cell {instance} pin {pin}: cannot read the net {' '.join(net)}")
        if pin in connections:
            raise ValueError(f"cell {instance}: pin {pin} connected twice")
        connections[pin] = net
        position = end + 1
    return master, instance, connections


def read_cell_pins(spice_text):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def read_outputs(lef_text):
    """Output pins of every cell in the kit's LEF."""
    outputs, macro, pin = {}, None, None
    for line in lef_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "MACRO":
            macro = fields[1]
            outputs.setdefault(macro, set())
        elif len(fields) >= 2 and fields[0] == "PIN":
            pin = fields[1]
        elif macro and pin and fields[:1] == ["DIRECTION"] and fields[1] == "OUTPUT":
            outputs[macro].add(pin)
    return outputs


def read_spef_caps(text):
    """Total capacitance of every net in pF, by its plain name."""
    names, caps = {}, {}
    units = re.search(r"\*C_UNIT\s+1\s+PF", text)
    if not units:
        raise ValueError("the SPEF does not give capacitance in 1 PF")
    section = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*NAME_MAP":
            section = "map"
            continue
        if section == "map" and fields[0].startswith("*") and fields[0][1:].isdigit() and len(fields) == 2:
            names[fields[0]] = fields[1]
            continue
        section = None
        match = SPEF_NET.match(line)
        if match:
            name = names.get(match.group(1), match.group(1))
            # \[ marks a bracket that belongs to the name, [ a bit of a bus
            caps[name.replace("\\[", "[").replace("\\]", "]")] = float(match.group(2))
    if not caps:
        raise ValueError("the SPEF has no *D_NET")
    return caps


def node(net):
    """SPICE node of a net: ports lose their brackets, inner nets get a prefix."""
    bus = re.fullmatch(r"(code|t|b)\[(\d+)\]", net)
    if bus:
        return f"{bus.group(1)}{bus.group(2)}"
    if net in ("clk", "pd", "rst_n"):
        return net
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def netlist(verilog_text, cell_pins, outputs, caps, cells_file, source):
    ports, cells = read_verilog(verilog_text)
    expected = {port for port in PORTS if port not in ("vddd", "vss")}
    found = {node(name) for name in ports}
    if found != expected or len(ports) != len(expected):
        raise ValueError(f"the module's ports {sorted(found)} differ from the decoder's {sorted(expected)}")

    nodes = {}

    def node_of(net):
        spice = node(net)
        if nodes.setdefault(spice, net) != net:
            raise ValueError(f"nets {nodes[spice]} and {net} both become node {spice}")
        return spice

    lines = [
        f"* {SUBCIRCUIT}: routed netlist of the stock flow on the kit's cell SPICE",
        f"* generated by scripts/gen_decoder_spice.py from {source}; edit the flow, not this file",
        f".include {cells_file}",
        "",
        f".subckt {SUBCIRCUIT} {' '.join(PORTS)}",
    ]
    instances = set()
    for master, instance, connections in cells:
        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if name in instances:
            raise ValueError(f"two cells become instance {name}")
        instances.add(name)
        if master not in cell_pins:
            raise ValueError(f"cell {instance}: the kit has no SPICE for {master}")
        unknown = set(connections) - set(cell_pins[master])
        if unknown:
            raise ValueError(f"cell {instance}: {master} has no pin {', '.join(sorted(unknown))}")
        terminals = []
        for pin in cell_pins[master]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif connections.get(pin) is not None:
                terminals.append(node_of(connections[pin]))
            elif pin in outputs.get(master, ()):
                # an output left open, such as the load cell that balances the clock tree
                terminals.append(node_of(f"{instance}.{pin}.open"))
            else:
                raise ValueError(f"cell {instance}: input {pin} of {master} is not connected")
        lines.append(f"{name} {' '.join(terminals)} {master}")

    lines += ["", "* wire capacitance of the extraction, lumped to vss"]
    for net in sorted(caps):
        if node(net) not in nodes:
            raise ValueError(f"the SPEF net {net} is not in the netlist")
        lines.append(f"cw_{node(net)} {node(net)} vss {caps[net] * 1e3:.4g}f")
    lines += [f".ends {SUBCIRCUIT}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="the flow's 6_final.v")
    parser.add_argument("spef", help="the flow's 6_final.spef")
    parser.add_argument("output")
    arguments = parser.parse_args()

    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS
    cells_file = cells / "spice/sg13g2_stdcell.spice"
    try:
        text = netlist(Path(arguments.verilog).read_text(), read_cell_pins(cells_file.read_text()),
                       read_outputs((cells / "lef/sg13g2_stdcell.lef").read_text()),
                       read_spef_caps(Path(arguments.spef).read_text()), cells_file,
                       Path(arguments.verilog).name)
    except (OSError, ValueError) as error:
        print(f"gen_decoder_spice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

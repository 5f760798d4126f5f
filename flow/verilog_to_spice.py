"""Types a flat gate-level Verilog netlist of sky130_fd_sc_hd cells out as a SPICE subcircuit.

Usage: python3 flow/verilog_to_spice.py GATES.v [-o OUT] [--kit DIR] [--source NAME] [--command TEXT]

The input is what Yosys writes with write_verilog -noattr: one module of scalar ports and wires
and kit cell instances with named connections. The subcircuit's ports are vdd, vss and the
module's ports in their order. Each instance lists the kit cell's ports in the order of its
.subckt line in the kit's SPICE library (DIR/spice/sky130_fd_sc_hd.spice), with VPWR and VPB
on vdd and VGND and VNB on vss; an output left open gets a net of its own, named nc_...
(directions from DIR/verilog/sky130_fd_sc_hd__blackbox.v). The kit's subcircuits are not
copied: the simulation adds the ones a deck uses.

Each net inside the block that is not a port gets a wire capacitor to vss of 1 fF (WIRE_PER_PIN_FF) for
each cell pin on it. The routed tick_ctrl of flow/run.sh (its SPEF, wire only) has 0.07 to
7.2 fF a net, 99 fF over 46 nets with 131 pins: 0.76 fF a pin, rounded up to 1 fF. The port
nets' wires belong to the level above.

Anything that is not such a netlist (a bus, an assign, a constant, an unknown cell or pin, an
input left open, a name that SPICE cannot tell apart from another) stops it with an error.
"""

import argparse
import os
import re
import sys

WIRE_PER_PIN_FF = 1.0
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


# ---- the kit -------------------------------------------------------------------------------


def kit_ports(spice_path):
    """Port order of every .subckt in the kit's SPICE library: {cell: [port, ...]}."""
    ports = {}
    try:
        with open(spice_path) as handle:
            for line in handle:
                if line[:8].lower() == ".subckt ":
                    words = line.split()
                    ports[words[1]] = words[2:]
    except OSError as error:
        raise NetlistError(f"cannot read the kit's SPICE library: {error}") from error
    if not ports:
        raise NetlistError(f"{spice_path} holds no .subckt")
    return ports


def kit_outputs(verilog_path):
    """Output pins of every module in the kit's blackbox Verilog: {cell: {pin, ...}}."""
    try:
        with open(verilog_path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's Verilog: {error}") from error
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\bendmodule\b", text, re.S):
        outputs[match.group(1)] = set(re.findall(r"\boutput\s+(?:wire\s+|reg\s+)?(\w+)\s*;", match.group(2)))
    if not outputs:
        raise NetlistError(f"{verilog_path} holds no module")
    return outputs


# ---- the gate-level Verilog ----------------------------------------------------------------

TOKEN = re.compile(
    r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)|([().,;:=\[\]{}#]))"
)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    out = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return out
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"cannot read the Verilog at: {text[position:position + 40]!r}")
        escaped, name, number, mark = match.groups()
        if escaped:
            out.append(("name", escaped[1:]))
        elif name:
            out.append(("name", name))
        elif number:
            out.append(("number", number))
        else:
            out.append(("mark", mark))
        position = match.end()


class Reader:
    def __init__(self, items):
        self.items = items
        self.at = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else ("end", "")

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end" or (kind and item[0] != kind) or (value and item[1] != value):
            want = value or kind or "more"
            raise NetlistError(f"expected {want}, found {item[1] or 'the end'!r}")
        self.at += 1
        return item[1]


def parse(text):
    """One flat module: (name, ports, directions, instances [(cell, name, {pin: net})])."""
    reader = Reader(tokens(text))
    reader.take("name", "module")
    module = reader.take("name")
    ports = []
    reader.take("mark", "(")
    if reader.peek() != ("mark", ")"):
        while True:
            ports.append(reader.take("name"))
            if reader.peek() == ("mark", ")"):
                break
            reader.take("mark", ",")
    reader.take("mark", ")")
    reader.take("mark", ";")
    directions, wires, instances = {}, set(), []
    while True:
        word = reader.take("name")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            if reader.peek() == ("mark", "["):
                raise NetlistError(f"a bus in '{word}': split the nets (splitnets -ports) first")
            name = reader.take("name")
            reader.take("mark", ";")
            if word == "wire":
                wires.add(name)
            elif word == "inout":
                raise NetlistError(f"inout port {name}")
            else:
                directions[name] = word
            continue
        if word == "assign":
            raise NetlistError("an assign: only cell instances can be typed out")
        if word in ("module", "reg", "always", "initial", "parameter", "localparam"):
            raise NetlistError(f"'{word}' in a gate-level netlist")
        cell = word
        if reader.peek() == ("mark", "#"):
            raise NetlistError(f"parameters on {cell}")
        name = reader.take("name")
        reader.take("mark", "(")
        pins = {}
        if reader.peek() != ("mark", ")"):
            while True:
                reader.take("mark", ".")
                pin = reader.take("name")
                reader.take("mark", "(")
                if reader.peek() != ("mark", ")"):
                    kind, net = reader.peek()
                    if kind != "name":
                        raise NetlistError(f"{name}.{pin} is tied to {net}: constants need tie cells")
                    reader.take()
                    if reader.peek() == ("mark", "["):
                        raise NetlistError(f"{name}.{pin} takes a bit of a bus")
                    if pin in pins:
                        raise NetlistError(f"{name}.{pin} is connected twice")
                    pins[pin] = net
                reader.take("mark", ")")
                if reader.peek() == ("mark", ")"):
                    break
                reader.take("mark", ",")
        reader.take("mark", ")")
        reader.take("mark", ";")
        instances.append((cell, name, pins))
    if reader.peek()[0] != "end":
        raise NetlistError("more than one module")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    for name in directions:
        if name not in ports:
            raise NetlistError(f"{name} is declared {directions[name]} but is not a port")
    known = wires | set(ports)
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if net not in known:
                raise NetlistError(f"{name}.{pin} is on {net}, which is not declared")
    return module, ports, directions, instances


# ---- SPICE ---------------------------------------------------------------------------------


def spice_name(name):
    """A Verilog net or instance name as a SPICE name: bit k of x (x[k]) becomes x_k."""
    match = re.fullmatch(r"([A-Za-z0-9_]+)\[(\d+)\]", name)
    if match:
        return f"{match.group(1)}_{match.group(2)}"
    if re.fullmatch(r"[A-Za-z0-9_]+", name):
        return name
    raise NetlistError(f"the name {name!r} has characters that SPICE does not take")


def unique(names, what):
    """SPICE is blind to case: two names that differ only in case are one."""
    seen = {}
    for original, spice in names:
        key = spice.lower()
        if key in seen and seen[key] != original:
            raise NetlistError(f"{what} {seen[key]!r} and {original!r} are one name in SPICE ({spice})")
        seen[key] = original


def femto(value):
    return f"{value:g}f"


def to_spice(text, ports_of, outputs_of, source, command, wire_per_pin=WIRE_PER_PIN_FF):
    module, ports, directions, instances = parse(text)
    if not instances:
        raise NetlistError(f"module {module} has no cell")
    net = {}
    used = set()
    for cell, name, pins in instances:
        used.update(pins.values())
    for verilog in sorted(used | set(ports)):
        net[verilog] = spice_name(verilog)
    unique([(v, s) for v, s in net.items()] + [("supply vdd", "vdd"), ("supply vss", "vss")], "nets")

    lines = []
    pin_count = {}
    cells = {}
    instance_names = []
    for cell, name, pins in instances:
        if cell not in ports_of:
            raise NetlistError(f"{name}: {cell} is not a cell of the kit")
        order = ports_of[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"{name}: {cell} has no pin {pin}")
            if pin in SUPPLY:
                raise NetlistError(f"{name}: supply pin {pin} is connected in the Verilog")
        instance = "x" + spice_name(name)
        instance_names.append((name, instance))
        nodes = []
        for port in order:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif port in pins:
                nodes.append(net[pins[port]])
                pin_count[pins[port]] = pin_count.get(pins[port], 0) + 1
            elif port in outputs_of.get(cell, ()):
                open_net = f"nc_{spice_name(name)}_{port.lower()}".replace("__", "_")
                nodes.append(open_net)
                instance_names.append((f"{name}.{port} (open)", open_net))
            else:
                raise NetlistError(f"{name}: input {port} of {cell} is left open")
        lines.append(" ".join([instance] + nodes + [cell]))
        cells[cell] = cells.get(cell, 0) + 1
    unique(instance_names + [(v, s) for v, s in net.items()], "names")

    for port in ports:
        if directions[port] == "output" and port not in used:
            raise NetlistError(f"output {port} is driven by no cell")

    wires = []
    for verilog in sorted(pin_count, key=lambda v: net[v].lower()):
        if verilog in ports or pin_count[verilog] < 2:
            continue
        node = net[verilog]
        wires.append(f"cw{node} {node} vss {femto(wire_per_pin * pin_count[verilog])}")

    count = ", ".join(f"{n} {c.removeprefix('sky130_fd_sc_hd__')}" for c, n in sorted(cells.items()))
    head = [
        f"* GENERATED by `{command}`: do not edit",
        f"* {module}: {source} on sky130_fd_sc_hd cells, {len(instances)} instances, typed out by",
        "* flow/verilog_to_spice.py.",
        "* Kit cells are not included here: the simulation adds the kit subcircuits a deck uses.",
        "* Cell ports in the order of the kit's .subckt lines; VPWR and VPB on vdd, VGND and VNB on vss.",
        f"* Cells: {count}",
        f"* Wire load: {wire_per_pin:g} fF to vss for each cell pin on a net that is not a port (the routed",
        "* block of flow/run.sh has 0.76 fF a pin, wire only); the port nets' wires are the level above's.",
        "",
        f".subckt {module} vdd vss {' '.join(net[p] for p in ports)}",
    ]
    tail = ["", "* wire loads (estimated, see above)"] + wires + [f".ends {module}"]
    return "\n".join(head + lines + tail) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", help="SPICE file to write (standard output if left out)")
    parser.add_argument("--kit", help="sky130_fd_sc_hd folder of the kit (default: under $PDK_ROOT)")
    parser.add_argument("--source", help="the RTL named in the header (default: the input)")
    parser.add_argument("--command", help="the command named in the header")
    arguments = parser.parse_args(argv[1:])
    kit = arguments.kit
    if not kit:
        if not os.environ.get("PDK_ROOT"):
            print("verilog_to_spice.py: no --kit and no PDK_ROOT", file=sys.stderr)
            return 2
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd")
    try:
        with open(arguments.verilog) as handle:
            text = handle.read()
        ports_of = kit_ports(os.path.join(kit, "spice", "sky130_fd_sc_hd.spice"))
        outputs_of = kit_outputs(os.path.join(kit, "verilog", "sky130_fd_sc_hd__blackbox.v"))
        spice = to_spice(
            text,
            ports_of,
            outputs_of,
            arguments.source or os.path.basename(arguments.verilog),
            arguments.command or "python3 flow/verilog_to_spice.py " + os.path.basename(arguments.verilog),
        )
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice.py: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(spice)
    else:
        sys.stdout.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

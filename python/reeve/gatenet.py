"""Turn a Yosys gate netlist on sky130_fd_sc_hd into a SPICE subcircuit."""

import argparse
import os
import re
import sys

from reeve import kitcells

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

TOKEN = re.compile(
    r"\\(?P<escaped>\S+)"
    r"|(?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<number>\d+)"
    r"|(?P<symbol>[()\[\]{},;.:=#])"
)


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    tokens = []
    position = 0
    text = strip_comments(text)
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text near {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        tokens.append(("name" if kind == "escaped" else kind, value))
        position = match.end()
    return tokens


def read_kit_cells(path):
    """Pin order of every .subckt in a kit SPICE file."""
    with open(path) as handle:
        cells = read_kit_cells_text(handle.read())
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def joined_lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_kit_cells_text(text):
    cells = {}
    for line in joined_lines(text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    return cells


def subckt_lines(text):
    """(subckt, fields without parameters) of every element line inside a .subckt."""
    cell = None
    for line in joined_lines(text):
        fields = [field for field in line.split() if "=" not in field]
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1]
            yield cell, None
        elif keyword.startswith(".ends"):
            cell = None
        elif cell:
            yield cell, fields


def read_kit_devices_text(text):
    """Transistor count of every .subckt in a kit SPICE text (its X and M lines)."""
    devices = {}
    for cell, fields in subckt_lines(text):
        devices.setdefault(cell, 0)
        if fields and fields[0][0].lower() in "xm":
            devices[cell] += 1
    return devices


def macro_devices(text, kit_devices):
    """Transistors of each project cell, from the kit cells that it holds."""
    devices = {}
    for cell, fields in subckt_lines(text):
        devices.setdefault(cell, 0)
        if fields and fields[0][0].lower() == "x":
            devices[cell] += kit_devices.get(fields[-1], 0)
    return devices


def kit_cells_used(spice):
    """Kit cells that the X lines of a SPICE text instantiate, in order of first use."""
    used = []
    for line in spice.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0].lower().startswith("x") and fields[-1].startswith(kitcells.KIT_PREFIX):
            if fields[-1] not in used:
                used.append(fields[-1])
    return used


def count_devices(spice, devices):
    """Cells and transistors of a converted netlist."""
    cells = transistors = 0
    for line in spice.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if not fields or not fields[0].lower().startswith("x"):
            continue
        cell = fields[-1]
        if not devices.get(cell):
            raise NetlistError(f"no transistor count for {cell}")
        cells += 1
        transistors += devices[cell]
    if cells == 0:
        raise NetlistError("netlist has no cells to count")
    return cells, transistors


def read_outputs(path):
    """Output pins of every cell in a Liberty file."""
    outputs = {}
    cell = None
    pin = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', line)
            if match:
                cell = match.group(1)
                outputs[cell] = set()
                continue
            match = re.match(r'\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)', line)
            if match:
                pin = match.group(1)
                continue
            if cell and pin and re.match(r'\s*direction\s*:\s*"?output"?', line):
                outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"no cell found in {path}")
    return outputs


def constant_value(text):
    """Value of a sized Verilog constant such as 32'sb101 or 8'd5."""
    match = re.fullmatch(r"\d*'[sS]?([bBoOdDhH])([0-9a-fA-F_]+)", text)
    if not match:
        raise NetlistError(f"constant {text} is not a plain number")
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(1).lower()]
    return int(match.group(2).replace("_", ""), base)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index]

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early")
        token = self.tokens[self.index]
        if expected is not None and token[1] != expected:
            raise NetlistError(f"expected {expected!r}, found {token[1]!r}")
        self.index += 1
        return token

    def net(self):
        kind, value = self.take()
        if kind == "const":
            raise NetlistError(f"constant {value} on a net; map it to a tie cell")
        if value == "{":
            raise NetlistError("concatenation on a cell pin is not supported")
        if kind != "name":
            raise NetlistError(f"expected a net name, found {value!r}")
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take()[1]
            if self.peek()[1] == ":":
                raise NetlistError(f"part select of {value} on a scalar pin")
            self.take("]")
            return f"{value}[{bit}]"
        return value

    def bits(self, ranges):
        """Bits of an assign operand, most significant first."""
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = self.bits(ranges)
            while self.peek()[1] == ",":
                self.take(",")
                bits += self.bits(ranges)
            self.take("}")
            return bits
        self.take()
        if kind == "const":
            raise NetlistError(f"constant {value} in an assign; map it to a tie cell")
        if kind != "name":
            raise NetlistError(f"expected a net name, found {value!r}")
        if self.peek()[1] == "[":
            self.take("[")
            high = int(self.take()[1])
            low = high
            if self.peek()[1] == ":":
                self.take(":")
                low = int(self.take()[1])
            self.take("]")
        elif value in ranges:
            high, low = ranges[value]
        else:
            return [value]
        step = -1 if high >= low else 1
        return [f"{value}[{bit}]" for bit in range(high, low + step, step)]

    def parameters(self):
        """Integer parameters of an instance, #(.NAME(value), ...)."""
        self.take("#")
        self.take("(")
        parameters = {}
        while self.peek()[1] != ")":
            self.take(".")
            name = self.take()[1]
            self.take("(")
            kind, value = self.take()
            if kind == "number":
                parameters[name] = int(value)
            elif kind == "const":
                parameters[name] = constant_value(value)
            else:
                raise NetlistError(f"parameter {name} is not a number: {value!r}")
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        return parameters

    def range_width(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = int(self.take()[1])
        self.take(":")
        low = int(self.take()[1])
        self.take("]")
        return (high, low)


def parse_module(text, top=None):
    parser = Parser(tokenize(text))
    while True:
        kind, value = parser.peek()
        if value is None:
            raise NetlistError(f"module {top or ''} not found")
        parser.take()
        if value == "module":
            name = parser.take()[1]
            if top is None or name == top:
                break
    header = []
    parser.take("(")
    while parser.peek()[1] != ")":
        token = parser.take()
        if token[1] != ",":
            header.append(token[1])
    parser.take(")")
    parser.take(";")

    ranges = {}
    directions = {}
    assigns = []
    instances = []
    while True:
        kind, value = parser.peek()
        if value is None:
            raise NetlistError("missing endmodule")
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire"):
            parser.take()
            width = parser.range_width()
            while True:
                net = parser.take()[1]
                if width is not None:
                    ranges[net] = width
                if value != "wire":
                    directions[net] = value
                if parser.take()[1] == ";":
                    break
        elif value == "assign":
            parser.take()
            left = parser.bits(ranges)
            parser.take("=")
            right = parser.bits(ranges)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
            assigns += zip(left, right)
        elif kind == "name":
            cell = parser.take()[1]
            parameters = {}
            if parser.peek()[1] == "#":
                parameters = parser.parameters()
            instance = parser.take()[1]
            pins = {}
            parser.take("(")
            while parser.peek()[1] != ")":
                parser.take(".")
                pin = parser.take()[1]
                parser.take("(")
                pins[pin] = None if parser.peek()[1] == ")" else parser.net()
                parser.take(")")
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins, parameters))
        else:
            raise NetlistError(f"unexpected {value!r} in module {name}")

    ports = []
    for port in header:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        if port in ranges:
            high, low = ranges[port]
            step = -1 if high >= low else 1
            ports += [f"{port}[{bit}]" for bit in range(high, low + step, step)]
        else:
            ports.append(port)
    return name, ports, assigns, instances


def spice_name(net):
    name = re.sub(r"\[(\d+)\]", r"_\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog_text, kit_cells, outputs, top=None, macros=None):
    macros = macros or {}
    name, ports, assigns, instances = parse_module(verilog_text, top)
    port_set = set(ports)

    # merge nets joined by assign, keeping a port's name
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in assigns:
        left_root, right_root = find(left), find(right)
        if left_root == right_root:
            continue
        if left_root in port_set and right_root in port_set:
            raise NetlistError(f"ports {left_root} and {right_root} are shorted by an assign")
        if left_root in port_set:
            parent[right_root] = left_root
        else:
            parent[left_root] = right_root

    names = {}

    def node(net):
        root = find(net)
        spice = spice_name(root)
        if names.setdefault(spice, root) != root:
            raise NetlistError(f"nets {names[spice]} and {root} both become {spice}")
        return spice

    lines = [f".subckt {name} " + " ".join(node(port) for port in ports) + " vdd vss"]
    for cell, instance, pins, parameters in instances:
        order = macros.get(cell) or kit_cells.get(cell)
        if order is None:
            raise NetlistError(f"cell {cell} ({instance}) is not in the kit's SPICE")
        if parameters and cell not in macros:
            raise NetlistError(f"parameterized instance of kit cell {cell}")
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin not in pins and pin in outputs.get(cell, ()):
                nodes.append(spice_name(f"nc_{instance}_{pin}"))
            elif pin not in pins:
                raise NetlistError(f"{instance} leaves pin {pin} of {cell} out")
            elif pins[pin] is None:
                nodes.append(spice_name(f"nc_{instance}_{pin}"))
            else:
                nodes.append(node(pins[pin]))
        settings = "".join(f" {name.lower()}={value}" for name, value in sorted(parameters.items()))
        lines.append(f"x{spice_name(instance)} " + " ".join(nodes) + f" {cell}{settings}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("verilog")
    arguments.add_argument("-o", "--output", required=True)
    arguments.add_argument("--top")
    arguments.add_argument("--cells", help="kit SPICE file, default from PDK_ROOT")
    arguments.add_argument("--liberty", help="kit Liberty file, default from PDK_ROOT")
    arguments.add_argument("--macros", action="append", default=[],
                           help="SPICE file of project cells that the netlist holds, copied into the output")
    arguments.add_argument("--merge-fingers", action="store_true",
                           help="use copies of the kit cells with their parallel fingers merged")
    options = arguments.parse_args(argv)

    cells_path, liberty_path = options.cells, options.liberty
    if cells_path is None or liberty_path is None:
        if "PDK_ROOT" not in os.environ:
            print("gatenet: PDK_ROOT is not set", file=sys.stderr)
            return 1
        cells_path = cells_path or os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        liberty_path = liberty_path or os.path.join(os.environ["PDK_ROOT"], KIT_LIBERTY)
    try:
        with open(options.verilog) as handle:
            text = handle.read()
        with open(cells_path) as handle:
            kit_text = handle.read()
        kit_cells = read_kit_cells_text(kit_text)
        if not kit_cells:
            raise NetlistError(f"no .subckt found in {cells_path}")
        kit_devices = read_kit_devices_text(kit_text)
        macro_text = ""
        for path in options.macros:
            with open(path) as handle:
                macro_text += handle.read()
        macros = read_kit_cells_text(macro_text)
        if options.macros and not macros:
            raise NetlistError(f"no .subckt found in {', '.join(options.macros)}")
        spice = convert(text, kit_cells, read_outputs(liberty_path), options.top, macros)
        devices = dict(kit_devices)
        devices.update(macro_devices(macro_text, kit_devices))
        cells, transistors = count_devices(spice, devices)
        summary = f"{cells} cells, {transistors} transistors"

        copies = ""
        if options.merge_fingers:
            used = kit_cells_used(spice + macro_text)
            renames, copies = kitcells.merge(kitcells.read_cells(kit_text, cells_path), used)
            spice = kitcells.rename_instances(spice, renames)
            macro_text = kitcells.rename_instances(macro_text, renames)
            devices.update(read_kit_devices_text(copies))
            devices.update(macro_devices(macro_text, devices))
            merged = count_devices(spice, devices)[1]
            summary += f" simulated as {merged} devices"
    except (OSError, NetlistError, kitcells.NetlistError) as error:
        print(f"gatenet: {error}", file=sys.stderr)
        return 1

    with open(options.output, "w") as handle:
        handle.write(f"* {os.path.basename(options.output)}: written by reeve.gatenet from "
                     f"{os.path.basename(options.verilog)}, {summary}\n")
        handle.write(spice)
        if macro_text:
            handle.write(f"* project cells, copied from {', '.join(options.macros)}\n")
            handle.write(macro_text)
        if copies:
            handle.write(f"* kit cells with their parallel fingers merged, generated by reeve.kitcells "
                         f"from {os.path.basename(cells_path)}\n")
            handle.write(copies)
    print(f"{os.path.basename(options.output)}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

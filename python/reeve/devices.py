"""Devices of one hand-written subcircuit, with their sizes evaluated."""

import ast
import operator
import re
from dataclasses import dataclass, field

MOS_PREFIXES = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    @property
    def kind(self):
        if self.model.startswith(MOS_PREFIXES):
            return "mos"
        if self.model == MIM_MODEL:
            return "mim"
        return "cell"

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def lvt(self):
        return self.model.endswith("_lvt")

    def size(self, key):
        if key not in self.params:
            raise SchematicError(f"{self.name} has no {key}")
        return self.params[key]

    @property
    def fingers(self):
        return int(round(self.params.get("nf", 1)))

    @property
    def finger_width(self):
        return self.size("w") / self.fingers


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    devices: list = field(default_factory=list)
    estimates: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SchematicError(f"{self.name} has no device {name}")


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SchematicError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def evaluate(text, scope):
    """A size: a number, or an expression in braces over the subcircuit's parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise SchematicError(f"unknown parameter {node.id} in {text}")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise SchematicError(f"unsupported expression {text}")

    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError as error:
        raise SchematicError(f"unreadable expression {text}") from error
    return walk(tree)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SchematicError("continuation before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_params(tokens, scope):
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = evaluate(value, scope)
        elif params:
            raise SchematicError(f"positional field {token} after parameters")
        else:
            positional.append(token)
    return positional, params


def parse(text, overrides=None):
    """The one subcircuit in text, its sizes evaluated with its defaults and overrides."""
    subcircuit = None
    for line in logical_lines(text):
        # keep name=value together when written with spaces around '='
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            if subcircuit is not None:
                raise SchematicError("more than one subcircuit")
            ports, defaults = split_params(tokens[2:], {})
            defaults.update(overrides or {})
            subcircuit = Subcircuit(tokens[1], ports, defaults)
        elif head == ".ends":
            if subcircuit is None:
                raise SchematicError(".ends before .subckt")
            return check(subcircuit)
        elif subcircuit is None:
            raise SchematicError(f"line outside the subcircuit: {line}")
        elif head.startswith("x"):
            positional, params = split_params(tokens[1:], subcircuit.params)
            if len(positional) < 2:
                raise SchematicError(f"instance without nets: {line}")
            subcircuit.devices.append(Device(tokens[0], positional[-1], positional[:-1], params))
        elif head.startswith("c") and len(tokens) == 4:
            subcircuit.estimates.append((tokens[0], tokens[1], tokens[2], number(tokens[3])))
        else:
            raise SchematicError(f"unexpected line: {line}")
    raise SchematicError("no complete subcircuit")


def check(subcircuit):
    for device in subcircuit.devices:
        if device.kind == "mos":
            if len(device.nets) != 4:
                raise SchematicError(f"{device.name} needs four nets")
            for key in ("w", "l"):
                if device.size(key) <= 0:
                    raise SchematicError(f"{device.name} has {key} <= 0")
            if device.fingers < 1:
                raise SchematicError(f"{device.name} has nf < 1")
        elif device.kind == "mim":
            if len(device.nets) != 2:
                raise SchematicError(f"{device.name} needs two nets")
            device.size("w"), device.size("l")
    return subcircuit


def read(path, overrides=None):
    with open(path) as handle:
        return parse(handle.read(), overrides)


def flatten(subcircuit, library):
    """MOS and MIM devices of subcircuit, with instances of library cells expanded.

    Each expanded device is named instance/device and its nets are mapped to the parent's.
    """
    flat = []
    for device in subcircuit.devices:
        if device.kind != "cell":
            flat.append(device)
            continue
        if device.model not in library:
            raise SchematicError(f"{device.name} uses {device.model}, which is not in the library")
        child = parse(library[device.model], device.params)
        if len(child.ports) != len(device.nets):
            raise SchematicError(f"{device.name} has {len(device.nets)} nets for {len(child.ports)} ports")
        mapping = dict(zip(child.ports, device.nets))
        for inner in flatten(child, library):
            nets = [mapping.get(net, f"{device.name}_{net}") for net in inner.nets]
            flat.append(Device(f"{device.name}/{inner.name}", inner.model, nets, dict(inner.params)))
    return flat

"""Merge the exactly parallel MOS fingers of a Magic extraction into multi-finger kit devices."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KEPT_MODEL = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|res_\w+)$")
MOS_PARAMS = ("ad", "pd", "as", "ps", "w", "l")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    @property
    def key(self):
        # Drain and source as an unordered pair, so fingers drawn mirrored land in one group
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)),
                self.params["w"], self.params["l"])


@dataclass
class Subcircuit:
    header: str
    name: str
    fingers: list
    kept: list
    device_count: int = 0


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text, source):
    """Join continuation lines, keeping the number of each line's first physical line."""
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise NetlistError(f"{source}:{index}: continuation follows no device or .subckt line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((index, stripped))
    return lines


def parse_device(line, where):
    tokens = line.split()
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in params:
                raise NetlistError(f"{where}: cannot read parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise NetlistError(f"{where}: too few fields in {line!r}")
    return positional[0], positional[1:-1], positional[-1], params


def parse_mos(name, nets, model, params, where):
    if len(nets) != 4:
        raise NetlistError(f"{where}: {name} has {len(nets)} terminals, a MOS device needs 4")
    if sorted(params) != sorted(MOS_PARAMS):
        raise NetlistError(f"{where}: {name} has parameters {' '.join(sorted(params))}, "
                           f"expected exactly {' '.join(MOS_PARAMS)}")
    values = {key: number(params[key], f"{where}: {name} {key}") for key in MOS_PARAMS}
    if values["w"] <= 0 or values["l"] <= 0:
        raise NetlistError(f"{where}: {name} has no width or length")
    return Finger(name, *nets, model, values)


def parse(text, source="netlist"):
    circuits = []
    current = None
    for index, line in logical_lines(text, source):
        where = f"{source}:{index}"
        lower = line.lower()
        if not line or line.startswith("*"):
            if current is not None:
                current.kept.append(line)
            continue
        if lower.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            fields = line.split()
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subcircuit(line, fields[1], [], [])
            continue
        if lower.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if current.device_count == 0:
                raise NetlistError(f"{where}: subcircuit {current.name} holds no device")
            circuits.append(current)
            current = None
            continue
        if lower == ".end":
            continue
        if current is None:
            raise NetlistError(f"{where}: {line!r} outside a subcircuit")
        first = lower[0]
        if first == "x":
            name, nets, model, params = parse_device(line, where)
            if MOS_MODEL.match(model):
                current.fingers.append(parse_mos(name, nets, model, params, where))
            elif KEPT_MODEL.match(model):
                current.kept.append(line)
            else:
                raise NetlistError(f"{where}: {name} is a {model}, which is neither a MOS, "
                                   f"a MIM capacitor nor a resistor")
        elif first in "cr":
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"{where}: cannot read {line!r}")
            number(fields[3], f"{where}: {fields[0]}")
            current.kept.append(line)
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")
        current.device_count += 1
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ends")
    if not circuits:
        raise NetlistError(f"{source}: no subcircuit")
    return circuits


def spice_number(amount):
    return f"{round(amount, 9):.12g}"


def merge(fingers):
    groups = {}
    for finger in fingers:
        groups.setdefault(finger.key, []).append(finger)

    devices = []
    for group in groups.values():
        first = group[0]

        # Junction area and perimeter follow the net each finger's diffusion touches
        area, perimeter = {}, {}
        for finger in group:
            for net, area_key, perimeter_key in ((finger.drain, "ad", "pd"), (finger.source, "as", "ps")):
                area[net] = area.get(net, 0.0) + finger.params[area_key]
                perimeter[net] = perimeter.get(net, 0.0) + finger.params[perimeter_key]
        if first.drain == first.source:
            drain_area = sum(finger.params["ad"] for finger in group)
            source_area = sum(finger.params["as"] for finger in group)
            drain_perimeter = sum(finger.params["pd"] for finger in group)
            source_perimeter = sum(finger.params["ps"] for finger in group)
        else:
            drain_area, source_area = area[first.drain], area[first.source]
            drain_perimeter, source_perimeter = perimeter[first.drain], perimeter[first.source]

        width = sum(finger.params["w"] for finger in group)
        devices.append(
            f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model}"
            f" w={spice_number(width)} l={spice_number(first.params['l'])} nf={len(group)}"
            f" ad={spice_number(drain_area)} as={spice_number(source_area)}"
            f" pd={spice_number(drain_perimeter)} ps={spice_number(source_perimeter)}")
    return devices


def render(circuits):
    lines = []
    for circuit in circuits:
        devices = merge(circuit.fingers)
        lines.append(f"* {circuit.name}, extracted by Magic, parallel MOS fingers merged")
        lines.append(circuit.header)
        lines.extend(devices)
        lines.extend(line for line in circuit.kept if line)
        lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


def counts(circuit):
    return len(circuit.fingers), len({finger.key for finger in circuit.fingers})


def write_whole(path, text):
    # Written beside the target and renamed, so that a reader never sees half a netlist
    partial = f"{path}.partial"
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(partial, "w") as stream:
        stream.write(text)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reeve.fingers",
                                     description="Merge parallel MOS fingers of a Magic extraction.")
    parser.add_argument("netlist", help="subcircuit extracted by Magic")
    parser.add_argument("-o", "--output", required=True, help="merged subcircuit to write")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        circuits = parse(text, args.netlist)
        merged = render(circuits)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1

    write_whole(args.output, merged)
    for circuit in circuits:
        fingers, devices = counts(circuit)
        print(f"{circuit.name}: {fingers} MOS fingers into {devices} devices, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

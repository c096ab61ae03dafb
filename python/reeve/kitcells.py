"""Copies of kit standard cells with their exactly parallel MOS fingers merged, for simulation."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

from reeve import blockbench
from reeve.fingers import MOS_MODEL, Finger, NetlistError, logical_lines, number, spice_number
from reeve.measure import MeasurementError

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

KIT_PREFIX = "sky130_fd_sc_hd__"
COPY_PREFIX = "reeve_hd__"


@dataclass
class KitCell:
    name: str
    pins: list
    lines: list


def copy_name(cell):
    if not cell.startswith(KIT_PREFIX):
        raise NetlistError(f"{cell} is not a sky130_fd_sc_hd cell")
    return COPY_PREFIX + cell[len(KIT_PREFIX):]


def read_cells(text, source="kit"):
    """Every .subckt of a kit SPICE text, device lines joined."""
    cells = {}
    current = None
    for index, line in logical_lines(text, source):
        where = f"{source}:{index}"
        lower = line.lower()
        if not line or line.startswith("*"):
            continue
        if lower.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            fields = line.split()
            if len(fields) < 3:
                raise NetlistError(f"{where}: .subckt without a name or pins")
            current = KitCell(fields[1], fields[2:], [])
        elif lower.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            cells[current.name] = current
            current = None
        elif current is None:
            raise NetlistError(f"{where}: {line!r} outside a subcircuit")
        elif lower[0] in "xm":
            current.lines.append((where, line))
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ends")
    if not cells:
        raise NetlistError(f"{source}: no subcircuit")
    return cells


def read_finger(line, where):
    """A kit MOS line as a Finger, or None for any other device."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) < 3 or not MOS_MODEL.match(positional[-1]):
        return None
    if len(positional) != 6:
        raise NetlistError(f"{where}: {positional[0]} has {len(positional) - 2} terminals, "
                           f"a MOS device needs 4")
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not key or not value or key.lower() in params:
            raise NetlistError(f"{where}: cannot read parameter {field!r}")
        params[key.lower()] = value
    if sorted(params) != ["l", "w"]:
        raise NetlistError(f"{where}: {positional[0]} has parameters {' '.join(sorted(params))}, "
                           f"expected exactly l w")
    values = {key: number(params[key], f"{where}: {positional[0]} {key}") for key in params}
    if values["w"] <= 0 or values["l"] <= 0:
        raise NetlistError(f"{where}: {positional[0]} has no width or length")
    return Finger(positional[0], *positional[1:5], positional[5], values)


def merged_lines(cell):
    """Device lines of a cell with each set of exactly parallel fingers as one device."""
    groups = {}
    order = []
    for where, line in cell.lines:
        finger = read_finger(line, where)
        if finger is None:
            order.append(line)
            continue
        if finger.key not in groups:
            groups[finger.key] = []
            order.append(finger.key)
        groups[finger.key].append((finger, line))

    lines = []
    for entry in order:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        first, first_line = group[0]
        if len(group) == 1:
            lines.append(first_line)
            continue
        # The kit's MOS wrappers scale the corner threshold shift by narrow-width factors of the
        # instance's w, so a device of summed w and nf fingers moves the corners. m keeps the finger's w
        # in every formula, and mult scales the wrapper's mismatch sigma by the root of the finger count.
        count = len(group)
        lines.append(f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model}"
                     f" w={spice_number(first.params['w'])} l={spice_number(first.params['l'])}"
                     f" mult={count} m={count}")
    return lines


def merge(cells, names):
    """Merged copies of the named kit cells that have parallel fingers, and the name each use becomes."""
    renames = {}
    copies = []
    for name in names:
        if name not in cells:
            raise NetlistError(f"cell {name} is not in the kit's SPICE")
        cell = cells[name]
        lines = merged_lines(cell)
        if len(lines) == len(cell.lines):
            continue
        copy = copy_name(name)
        renames[name] = copy
        copies.append("\n".join([f".subckt {copy} {' '.join(cell.pins)}", *lines, f".ends {copy}"]))
    return renames, "\n".join(copies) + ("\n" if copies else "")


def rename_instances(spice, renames):
    """Point each X line that uses a renamed cell at its copy."""
    if not renames:
        return spice
    pattern = re.compile(r"(?<=\s)(" + "|".join(re.escape(name) for name in renames) + r")(?=\s|$)")
    lines = []
    for line in spice.splitlines():
        if line[:1].lower() == "x":
            line = pattern.sub(lambda match: renames[match.group(1)], line)
        lines.append(line)
    return "\n".join(lines) + ("\n" if spice.endswith("\n") else "")


FIGURES = ("in_rise", "in_fall", "q_rise", "q_fall")
SIDES = ("kit", "merged")


def comparison_deck(cell, pins, copies, vdd, fanout=4):
    """Kit cell and merged copy side by side, each loaded by kit copies of the same cell."""
    outputs = [pin for pin in pins if pin not in ("A", "VGND", "VNB", "VPB", "VPWR")]
    if "A" not in pins or len(outputs) != 1:
        raise NetlistError(f"{cell} is not a one-input cell")
    supply = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}

    def instance(name, model, input_node, output_node):
        nodes = [input_node if pin == "A" else output_node if pin in outputs else supply[pin] for pin in pins]
        return f"x{name} {' '.join(nodes)} {model}"

    lines = ["* merged copies", copies.rstrip(), "", "* supply, bench aid", "vsup vdd 0 {vdd}"]
    for side, model in zip(SIDES, (cell, copy_name(cell))):
        lines += ["", f"* {side} cell with a fan-out of {fanout}",
                  f"v{side} a_{side} 0 pwl(0 0 1n 0 1.1n {{vdd}} 4n {{vdd}} 4.1n 0)"
                  f" $ bench aid, 100 ps edges as from a kit gate",
                  instance(side, model, f"a_{side}", f"y_{side}")]
        lines += [instance(f"{side}_load{index}", cell, f"y_{side}", f"z_{side}{index}")
                  for index in range(fanout)]

    lines += ["", "* 50% delays and the charge each ramp delivers", ".control", "tran 1p 7n",
              f"let half = {vdd / 2}"]
    after_rise, after_fall = ("fall", "rise") if "inv" in cell else ("rise", "fall")
    for side in SIDES:
        lines += [
            f"meas tran {side}_in_rise trig v(a_{side}) val=$&half rise=1 "
            f"targ v(y_{side}) val=$&half {after_rise}=1",
            f"meas tran {side}_in_fall trig v(a_{side}) val=$&half fall=1 "
            f"targ v(y_{side}) val=$&half {after_fall}=1",
            f"meas tran {side}_q_rise integ i(v{side}) from=0.9n to=3.9n",
            f"meas tran {side}_q_fall integ i(v{side}) from=3.9n to=7n",
        ]
        lines += [f"echo \"{side}_{name} = $&{side}_{name}\"" for name in FIGURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(corner, cell, pins, copies):
    """Delays (ps) and input capacitance (fF) of a kit cell and its merged copy at one corner."""
    body = comparison_deck(cell, pins, copies, corner.vdd)
    output = blockbench.run(corner, f"merge_{copy_name(cell)}", f"{cell} against its merged copy", body)
    found = blockbench.figures(output, [f"{side}_{figure}" for side in SIDES for figure in FIGURES])
    result = {}
    for side in SIDES:
        result[f"{side}_in_rise_ps"] = found[f"{side}_in_rise"] * 1e12
        result[f"{side}_in_fall_ps"] = found[f"{side}_in_fall"] * 1e12

        # The source current is negative while the ramp charges the input
        charge = (-found[f"{side}_q_rise"] + found[f"{side}_q_fall"]) / 2
        result[f"{side}_cin_ff"] = charge / corner.vdd * 1e15
    for name, value in result.items():
        if not value > 0:
            raise MeasurementError(f"{cell}: {name} is {value}, not positive")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reeve.kitcells",
                                     description="Compare kit cells with their merged copies at one corner.")
    parser.add_argument("cells", nargs="+", help="kit cells, for example sky130_fd_sc_hd__inv_8")
    args = parser.parse_args(argv)

    try:
        if "PDK_ROOT" not in os.environ:
            raise MeasurementError("PDK_ROOT is not set")
        with open(os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)) as handle:
            kit = read_cells(handle.read(), KIT_SPICE)
        corner = blockbench.Corner.from_environment()
        renames, copies = merge(kit, args.cells)
        unmerged = [cell for cell in args.cells if cell not in renames]
        if unmerged:
            raise NetlistError(f"nothing to merge in {', '.join(unmerged)}")
        print("corner cell rise_ps rise_error_pct fall_ps fall_error_pct cin_ff cin_error_pct")
        for cell in args.cells:
            found = compare(corner, cell, kit[cell].pins, copies)
            row = [corner.name, cell]
            for figure in ("in_rise_ps", "in_fall_ps", "cin_ff"):
                kit_value, merged_value = found[f"kit_{figure}"], found[f"merged_{figure}"]
                row += [f"{kit_value:.2f}", f"{100 * (merged_value / kit_value - 1):+.2f}"]
            print(" ".join(row))
    except (OSError, NetlistError, MeasurementError) as error:
        print(f"kitcells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

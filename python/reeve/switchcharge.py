"""Charge that a switch of each class leaves on its capacitor plate as it opens, per switch unit."""

import argparse
import re
import sys
from typing import NamedTuple

from reeve import blockbench, captable, netlist, otabench
from reeve.common import ORDER
from reeve.measure import MeasurementError

NAME = "switch_charge"
TITLE = "switch_charge: charge left on a plate as its switch opens"
DRIVE_PATH = "rtl/reeve_sequencer_drive.sv"
CLASSES = ("feedback", "top", "top_reversed", "short")
# node prefixes of each class's copies
PREFIXES = {"feedback": "fe", "top": "to", "top_reversed": "tr", "short": "sh"}
HALVES = ("p", "n")
# signal plate of the sampled capacitors, a full-scale sample on each half
LEVEL_V = 0.3
EDGE_NS = 5.0
BEFORE_NS = 4.5
# 20 ns after the edge the plates have long stopped moving and leak far below the resolution
AFTER_NS = EDGE_NS + 1.0 + 20.0
STOP_NS = AFTER_NS + 2.0
STEP_PS = 10.0
PROBE_HZ = 1e6
LINE = re.compile(r"reeve_line\s*#\(\s*\.LINE\((\d+)\)\s*,\s*\.COMPLEMENT\((\d+)\)\s*\)\s*line_(\w+)\s*\(")


def line_drivers(text):
    """{line: (line size, complement size)} of the sequencer's reeve_line instances."""
    found = {name: (int(line), int(complement)) for line, complement, name in LINE.findall(text)}
    if not found:
        raise MeasurementError("no reeve_line instances in the sequencer's drive")
    return found


def inverter(size, balanced=False):
    """The kit cell that reeve_inverter picks for a size."""
    if balanced:
        return "sky130_fd_sc_hd__clkinv_2" if size >= 2 else "sky130_fd_sc_hd__clkinv_1"
    for step in (8, 6, 4, 2):
        if size >= step:
            return f"sky130_fd_sc_hd__inv_{step}"
    return "sky130_fd_sc_hd__inv_1"


def line_units(table):
    """Switch units on each line of the filter netlist, both halves."""
    text, _, _ = netlist.generate(table)
    units = {}
    for line in text.splitlines():
        fields = line.split()
        width = netlist.tgate_units(fields) if fields else 0
        if width:
            units[fields[3]] = units.get(fields[3], 0) + width
    return units


def time_index(time_ns):
    index = time_ns * 1e3 / STEP_PS
    if abs(index - round(index)) > 1e-9:
        raise ValueError(f"{time_ns:g} ns is not on the {STEP_PS:g} ps grid")
    return int(round(index))


def median(items, key):
    ordered = sorted(items, key=key)
    return ordered[(len(ordered) - 1) // 2]


class Case(NamedTuple):
    """One class as the bench draws it: the filter's line, the capacitors on the plate, the width
    of the switch that opens and the widths of the plate's other switches."""
    kind: str
    line: str
    caps: list
    units: int
    other_units: int
    signal_units: list


def cases(table):
    """The three classes, each on a capacitor of the filter's own size.

    feedback: the median of C1 to C5 by value, behind its fbe switch.
    top: the median shared top plate of the state capacitors by total value, opening its vcm
    switch at the end of its sampling phase. The top plates of phase 6 also hold an input
    capacitor, whose signal plates are joined across the halves, so they are left out.
    short: C6 and one of its 1-unit sh6 switches on each plate.
    """
    index = median(range(1, ORDER + 1), key=lambda i: table.integrating(i).value())
    cap = table.integrating(index)
    counts = netlist.switch_counts(cap.value())
    feedback = Case("feedback", f"fb{index}e", [cap], counts.summing, 1, [counts.signal])

    tops = []
    for dump, caps in netlist.dump_groups(table).items():
        widths = netlist.dump_counts(caps)
        for sample, units in widths.samples.items():
            alike = [c for c in caps if netlist.sample_phase(c.source) == sample]
            if all(c.source != "u" for c in alike):
                tops.append((dump, sample, units, alike))
    dump, sample, units, alike = median(tops, key=lambda top: sum(c.value() for c in top[3]))
    top = Case("top", f"vcm{sample}e", alike, units, units,
               [netlist.switch_counts(c.value()).signal for c in alike])
    reversed_top = top._replace(kind="top_reversed")

    output = table.integrating(ORDER + 1)
    counts = netlist.switch_counts(output.value())
    short = Case("short", "sh6", [output], 1, counts.summing, [counts.signal])
    return {case.kind: case for case in (feedback, top, reversed_top, short)}


def half_copy(table, case, half, line, probe=False):
    """One half of a class: its plate t, the capacitors to their far plates, and the switches of
    the filter on both. A probe copy holds the opened state and drives the plate for an AC
    measurement of its capacitance."""
    suffix = "a" if probe else ""
    copy = otabench.Copy(f"{PREFIXES[case.kind]}{half}{suffix}", table, ("on", "off"))
    p = copy.prefix
    if case.kind == "feedback":
        cap, = case.caps
        copy.add(f"* {p}: {cap.name}, {cap.value() * 1e12:.3f} pF, its bottom plate on vcm behind its late switch")
        copy.capacitor("c", "t", "b", cap)
        copy.add(f"* {p}: vcmsrc stands for the OTA's virtual ground on the summing side")
        copy.switch("fbe", "vcmsrc", "t", line, case.units)
        copy.switch("sh", "t", "b", "off", case.other_units)
        copy.switch("fb", "b", "vcmsrc", "on", case.signal_units[0])
    elif case.kind in ("top", "top_reversed"):
        polarity = 1 if (half == "p") == (case.kind == "top") else -1
        level = otabench.VCM_V + polarity * LEVEL_V
        names = ", ".join(cap.name for cap in case.caps)
        copy.add(f"* {p}: shared top plate of {names}, their signal plates at {level:g} V behind the late switches")
        copy.add(f"v{p}_level {copy.net('level')} 0 {level:g}")
        copy.add(f"* {p}: the group's top plate sits near vcm beyond the dump switch")
        copy.switch("dmpe", "vcmsrc", "t", "off", case.other_units)
        copy.switch("vcm", "t", "vcmsrc", line, case.units)
        for cap, units in zip(case.caps, case.signal_units):
            name = cap.name.lower()
            copy.capacitor(name, "t", f"{name}b", cap)
            copy.switch(f"{name}_smp", f"{name}b", "level", "on", units)
            copy.switch(f"{name}_dmp", f"{name}b", "vcmsrc", "off", units)
    elif case.kind == "short":
        cap, = case.caps
        copy.add(f"* {p}: {cap.name}, {cap.value() * 1e12:.3f} pF, both plates to vcm until sh6 opens")
        copy.capacitor("c", "t", "b", cap)
        copy.switch("sht", "t", "vcmsrc", line, case.units)
        copy.switch("shb", "b", "vcmsrc", line, case.units)
        copy.switch("fbe", "vcmsrc", "t", "off", case.other_units)
        copy.switch("fb", "b", "vcmsrc", "off", case.signal_units[0])
    else:
        raise ValueError(f"no switch class {case.kind}")
    if probe:
        copy.add(f"* {p}: the plate driven for its capacitance, at vcm as before the edge")
        copy.add(f"v{p}_drive {copy.net('t')} 0 dc {otabench.VCM_V:g} ac 1")
        if case.kind == "short":
            copy.add(f"v{p}_far {copy.net('b')} 0 dc {otabench.VCM_V:g} ac 0")
    return copy


def driver_lines(case, drivers, filter_units, bench_units):
    """A line as the sequencer drives it, loaded with the rest of the filter's switches on it.

    The source stands for the line's NAND output. The line takes one inverter after it and its
    complement two, as in reeve_line.
    """
    if case.line not in drivers:
        raise MeasurementError(f"the sequencer has no driver for {case.line}")
    size, complement = drivers[case.line]
    line = f"l{case.kind}"
    spare = filter_units.get(case.line, 0) - bench_units
    if spare < 0:
        raise ValueError(f"the bench puts more switch units on {case.line} than the filter has")
    lines = [
        f"* {case.kind}: {case.line} as the sequencer drives it, opening at {EDGE_NS:g} ns",
        f"v{line}_src {line}_src 0 pulse(0 {{vdd}} {EDGE_NS:g}n 1n 1n 1u 2u)",
        f"x{line}_drive {line}_src 0 0 vdd vdd {line} {inverter(size, balanced=True)}",
        f"x{line}_pre {line}_src 0 0 vdd vdd {line}_mid {inverter(2 if complement > 4 else 1)}",
        f"x{line}_drive_b {line}_mid 0 0 vdd vdd {line}_b {inverter(complement)}",
    ]
    if spare:
        lines += [f"* the filter's other {spare} units on {case.line}, as its load",
                  f"xs{line}_rest vcmsrc vcmsrc {line} {line}_b vdd 0 {netlist.tgate(spare)}"]
    return lines


def deck_body(table, drivers):
    filter_units = line_units(table)
    lines = [
        "* the opening switches of three classes, each on both halves from one line, and copies",
        "* held open whose plates an AC source drives to measure their capacitance",
        "* interp puts the saved points on the step grid, so that a plate is read at an index",
        ".option reltol=1e-6 abstol=1e-14 vntol=1e-9 interp",
        "",
        "vsup vdd 0 {vdd}",
        f"vcm vcmsrc 0 {otabench.VCM_V:g}",
        "",
    ] + otabench.static_lines()
    for kind, case in cases(table).items():
        bench_units = 2 * case.units * (2 if kind == "short" else 1)
        lines += [""] + driver_lines(case, drivers, filter_units, bench_units)
        for half in HALVES:
            lines += [""] + half_copy(table, case, half, f"l{kind}").lines
            lines += [""] + half_copy(table, case, half, "off", probe=True).lines

    before, after = time_index(BEFORE_NS), time_index(AFTER_NS)
    lines += [
        "",
        ".control",
        "* print rather than echo, for all ten digits",
        f"tran {STEP_PS:g}p {STOP_NS:g}n",
        f"let time_before = time[{before}]",
        f"let time_after = time[{after}]",
        "print time_before",
        "print time_after",
    ]
    for kind in CLASSES:
        for half in HALVES:
            p = f"{PREFIXES[kind]}{half}"
            lines += [f"let step_{p} = v({p}_t)[{after}] - v({p}_t)[{before}]", f"print step_{p}"]
            if kind == "short":
                lines += [f"let across_{p} = (v({p}_t)[{after}] - v({p}_b)[{after}])"
                          f" - (v({p}_t)[{before}] - v({p}_b)[{before}])", f"print across_{p}"]
    lines += ["", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", "let omega = 2 * pi * real(frequency)"]
    for kind in CLASSES:
        for half in HALVES:
            p = f"{PREFIXES[kind]}{half}a"
            lines += [f"let self_{p} = -imag(i(v{p}_drive)) / omega", f"print self_{p}"]
            if kind == "short":
                # the far plate's current, less the near one's, leaves the plate's own to ground
                lines += [f"let ground_{p} = -imag(i(v{p}_drive) + i(v{p}_far)) / omega", f"print ground_{p}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figure_names():
    names = ["time_before", "time_after"]
    for kind in CLASSES:
        for half in HALVES:
            p = f"{PREFIXES[kind]}{half}"
            names += [f"step_{p}", f"self_{p}a"]
            if kind == "short":
                names += [f"across_{p}", f"ground_{p}a"]
    return names


def plate_charge(step_v, self_f):
    """Charge on an isolated plate node whose far plates are held: C_self dV, C_self being the
    node's whole capacitance, switch junctions and overlaps included."""
    if not self_f > 0:
        raise MeasurementError(f"plate capacitance {self_f} F is not positive")
    return self_f * step_v


def floating_charge(step_v, across_v, self_f, ground_f):
    """Charge on a plate node whose capacitor's far plate floats too.

    The node holds C_ground dV on its own capacitance to everything but the far plate, and
    C_coupling d(V - V_far) on the capacitor, C_coupling being C_self less C_ground.
    """
    coupling_f = self_f - ground_f
    if not (self_f > 0 and ground_f > 0 and coupling_f > 0):
        raise MeasurementError(f"plate capacitances {self_f} and {ground_f} F are not a floating capacitor")
    return ground_f * step_v + coupling_f * across_v


def parse(output, units):
    """{class: (side_c, differential_c)} per switch unit from the deck's output.

    units gives each class's width of the opening switch on the plate.
    """
    values = blockbench.figures(output, figure_names())
    for name, expected_ns in (("time_before", BEFORE_NS), ("time_after", AFTER_NS)):
        if abs(values[name] * 1e9 - expected_ns) > 1e-3 * STEP_PS:
            raise MeasurementError(f"{name} reads {values[name]:g} s, not {expected_ns:g} ns")
    found = {}
    for kind in CLASSES:
        if units[kind] < 1:
            raise ValueError(f"{kind} has {units[kind]} switch units")
        charges = {}
        for half in HALVES:
            p = f"{PREFIXES[kind]}{half}"
            if kind == "short":
                charges[half] = floating_charge(values[f"step_{p}"], values[f"across_{p}"],
                                                values[f"self_{p}a"], values[f"ground_{p}a"])
            else:
                charges[half] = plate_charge(values[f"step_{p}"], values[f"self_{p}a"])
        found[kind] = (charges["p"] / units[kind], (charges["p"] - charges["n"]) / units[kind])
    return found


def switch_charges(corner, table, drive_path=DRIVE_PATH):
    """{class: (side_c, differential_c)} in coulombs per switch unit for feedback, top and short.

    side_c is the charge that the opening switch leaves on the p half's plate node (positive
    when the plate ends above where it was), differential_c the p half's less the n half's.
    The top class samples vcm + 0.3 V on the p half and vcm - 0.3 V on the n half, and
    top_reversed the opposite, so each differential holds the charge's dependence on the signal
    as well as any mismatch (top_split separates them).
    """
    try:
        with open(drive_path) as handle:
            drivers = line_drivers(handle.read())
    except OSError as error:
        raise MeasurementError(f"{drive_path}: {error}") from None
    chosen = cases(table)
    output = blockbench.run(corner, NAME, TITLE, deck_body(table, drivers))
    return parse(output, {kind: case.units for kind, case in chosen.items()})


def top_split(found):
    """The top-plate class as (constant_c, per_volt_c) per unit: its differential charge at no
    signal, and its change per volt of the far plates' differential sample (p less n)."""
    forward, backward = found["top"][1], found["top_reversed"][1]
    sample_v = 2 * LEVEL_V
    return (forward + backward) / 2, (forward - backward) / (2 * sample_v)


def main(argv=None):
    parser = argparse.ArgumentParser(description="switch charges at the corner of the environment")
    parser.add_argument("--table", default=otabench.TABLE_PATH)
    args = parser.parse_args(argv)
    table = captable.load(args.table)
    chosen = cases(table)
    found = switch_charges(blockbench.Corner.from_environment(), table)
    for kind in CLASSES:
        case = chosen[kind]
        side, differential = found[kind]
        names = ", ".join(cap.name for cap in case.caps)
        print(f"{kind}: {side * 1e15:+.4f} fC a unit, p less n {differential * 1e18:+.4f} aC a unit"
              f" ({case.line}, {case.units} units, on {names})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

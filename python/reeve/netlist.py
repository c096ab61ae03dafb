"""Writes design/reeve_filter.spice from the capacitor table."""

import argparse
import sys
from dataclasses import dataclass

from reeve import captable
from reeve.synthesis import ORDER

# Worst on-resistance of one reeve_tgate unit near vcm at ss_cold and 1.62 V. Take it from
# the switch's own on-resistance table whenever the switch is resized.
R_UNIT_SS_COLD_OHM = 1464.0
SETTLE_RC_MAX_S = 5e-9

# In clear the OTA sits in unity feedback. A direct switch from the output to the summing node
# keeps the three switches of the C1 path (fb1, its short, fb1e) out of the loop's pole. Its
# on-resistance against the 1.8 pF of the summing node is a pole beyond the probe at the OTA gates.
# Four units (0.34 kohm at ss_cold with the C1 path) put it near 260 MHz, four times the crossover,
# and the summing node's switch and wire budget has room for no more.
CLEAR_UNITS = 4

# Estimates per unit switch on a node: junction and overlap of one LVT pair (off, from the
# switch's own bench), and wiring
SWITCH_JUNCTION_F = 10e-15
WIRE_PER_CONNECTION_F = 2e-15
OUTPUT_WIRE_F = 50e-15
SUMMING_LIMIT_F = 0.33e-12

TABLE_PATH = "design/reeve_captable.csv"
NETLIST_PATH = "design/reeve_filter.spice"
COMMAND = "PYTHONPATH=python python3 -m reeve.netlist"

LINES = ([f"fb{i}e" for i in range(1, 7)] + [f"fb{i}" for i in range(1, 7)]
         + [f"smp{j}" for j in range(6, 11)] + [f"vcm{j}e" for j in range(6, 11)]
         + [f"dmp{i}" for i in (1, 2, 3, 4, 5, 11)] + [f"dmp{i}e" for i in (1, 2, 3, 4, 5, 11)]
         + ["sh6", "clr", "cm1", "cm2"])
PORTS = (["inp", "inn", "outp", "outn", "vcm", "vbn", "vbcn", "vbp", "vbcp", "vdd", "vss"]
         + [name for line in LINES for name in (line, line + "_b")])

HALVES = {
    "p": dict(summing="sump", straight_out="outn", crossed_out="outp", straight_in="inn", crossed_in="inp"),
    "n": dict(summing="sumn", straight_out="outp", crossed_out="outn", straight_in="inp", crossed_in="inn"),
}


@dataclass
class Counts:
    """Switch widths, in units, on the summing side and signal side of one capacitor."""
    summing: int
    signal: int


@dataclass
class DumpCounts:
    """Switch widths, in units, of a dump group: its switch to the summing node, and the
    switch of each sampling phase's top plate (on the dump line, and the same width to vcm)."""
    group: int
    samples: dict


def sample_phase(source):
    return 6 if source == "u" else 5 + int(source[1:])


def dump_phase(target):
    return 11 if target == "y" else int(target[1:])


def switch_counts(capacitance_f, limit_s=SETTLE_RC_MAX_S, resistance=R_UNIT_SS_COLD_OHM):
    """Cheapest pair of switch widths for RC under the limit, where a summing-side unit
    costs four signal-side units because its junction loads the summing node."""
    best = None
    for summing in range(1, 9):
        for signal in range(1, 17):
            if capacitance_f * resistance * (1.0 / summing + 1.0 / signal) <= limit_s:
                cost = 4 * summing + signal
                if best is None or cost < best[0]:
                    best = (cost, Counts(summing, signal))
    if best is None:
        raise ArithmeticError(f"no switch count settles {capacitance_f * 1e12:.2f} pF")
    return best[1]


def dump_rc(caps, cap, group_units, sample_units, resistance=R_UNIT_SS_COLD_OHM):
    """RC of one capacitor's dump through the group switch, its top plate's switch and its own
    signal-side switch, each switch's resistance times the capacitance it carries."""
    sample = sample_phase(cap.source)
    group_f = sum(other.value() for other in caps)
    sampled_f = sum(other.value() for other in caps if sample_phase(other.source) == sample)
    signal_units = switch_counts(cap.value(), resistance=resistance).signal
    return resistance * (group_f / group_units + sampled_f / sample_units + cap.value() / signal_units)


def series_rc(caps, counts, resistance=R_UNIT_SS_COLD_OHM):
    return max(dump_rc(caps, cap, counts.group, counts.samples[sample_phase(cap.source)], resistance)
               for cap in caps)


def dump_counts(caps, limit_s=SETTLE_RC_MAX_S, resistance=R_UNIT_SS_COLD_OHM):
    """Cheapest group and top-plate widths that keep every capacitor's dump under the limit,
    a group unit costing four top-plate units as in switch_counts."""
    samples = sorted({sample_phase(cap.source) for cap in caps})
    best = None
    for group in range(1, 9):
        widths = {}
        for sample in samples:
            alike = [cap for cap in caps if sample_phase(cap.source) == sample]
            widths[sample] = next((units for units in range(1, 17) if all(
                dump_rc(caps, cap, group, units, resistance) <= limit_s for cap in alike)), None)
        if None in widths.values():
            continue
        cost = 4 * group + sum(widths.values())
        if best is None or cost < best[0]:
            best = (cost, DumpCounts(group, widths))
    if best is None:
        total_f = sum(cap.value() for cap in caps)
        raise ArithmeticError(f"no switch widths settle a dump group of {total_f * 1e12:.2f} pF")
    return best[1]


def dump_groups(table):
    groups = {}
    for cap in table.coefficients():
        groups.setdefault(dump_phase(cap.target), []).append(cap)
    return groups


def worst_series_rc(table):
    return max(series_rc(caps, dump_counts(caps)) for caps in dump_groups(table).values())


def tgate(units):
    return "reeve_tgate" if units == 1 else f"reeve_tgate units={units}"


def tgate_units(fields):
    """Width in units of an instance line split into fields, 0 for anything but reeve_tgate."""
    if fields[-1] == "reeve_tgate":
        return 1
    if len(fields) > 1 and fields[-2] == "reeve_tgate" and fields[-1].startswith("units="):
        return int(fields[-1][len("units="):])
    return 0


class Writer:
    def __init__(self):
        self.lines = []
        self.summing_units = 0
        self.output_units = {"outp": 0, "outn": 0}

    def add(self, text):
        self.lines.append(text)

    def switch(self, name, a, b, line, units):
        self.add(f"xs{name} {a} {b} {line} {line}_b vdd vss {tgate(units)}")
        for node in (a, b):
            if node in ("sump", "sumn"):
                self.summing_units += units
            if node in self.output_units:
                self.output_units[node] += units

    def capacitor(self, name, top, bottom, cap):
        for k in range(cap.units):
            self.add(f"xc{name}_u{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=5 l=5")
        if cap.fraction_w > 0:
            self.add(f"xc{name}_f {top} {bottom} sky130_fd_pr__cap_mim_m3_1"
                     f" w={cap.fraction_w:g} l={cap.fraction_l:g}")


def generate(table, table_path=TABLE_PATH):
    w = Writer()
    integrating = [table.integrating(i) for i in range(1, ORDER + 2)]

    # integrating capacitors, with their clear shorts
    for index, cap in enumerate(integrating, start=1):
        counts = switch_counts(cap.value())
        w.add("")
        w.add(f"* {cap.name}, {cap.value() * 1e12:.3f} pF")
        for half, nets in HALVES.items():
            top, bottom = f"{cap.name.lower()}t{half}", f"{cap.name.lower()}b{half}"
            w.capacitor(f"{cap.name.lower()}{half}", top, bottom, cap)
            w.switch(f"{cap.name.lower()}{half}_fbe", nets["summing"], top, f"fb{index}e", counts.summing)
            w.switch(f"{cap.name.lower()}{half}_fb", bottom, nets["straight_out"], f"fb{index}", counts.signal)
            if index <= ORDER:
                w.switch(f"{cap.name.lower()}{half}_sh", top, bottom, "clr", 1)
            else:
                # Both plates go to vcm. A short alone would leave the charge of the plates' switch
                # capacitance, which the next phase 11 moves onto C6 as a fraction of the last output.
                w.switch(f"{cap.name.lower()}{half}_sht", top, "vcm", "sh6", 1)
                w.switch(f"{cap.name.lower()}{half}_shb", bottom, "vcm", "sh6", 1)
            if index == 1:
                w.switch(f"clr{half}", nets["summing"], nets["straight_out"], "clr", CLEAR_UNITS)

    # coefficient and input capacitors, grouped by dump phase
    # One switch per group reaches the summing node. The capacitors sampled in one phase share a
    # top plate of their own behind a switch of the same dump line, because a top plate that went
    # back to vcm in a later phase would keep the charge that the earlier signal-side switches
    # injected as they opened. A dump then passes two switches in series, so the group switch and
    # the top plates' switches are sized together on the whole path.
    for dump, caps in dump_groups(table).items():
        group_f = sum(cap.value() for cap in caps)
        widths = dump_counts(caps)
        w.add("")
        w.add(f"* dump group of phase {dump}, {group_f * 1e12:.3f} pF")
        for half, nets in HALVES.items():
            group_top = f"g{dump}t{half}"
            w.switch(f"g{dump}{half}_dmpe", nets["summing"], group_top, f"dmp{dump}e", widths.group)
            for sample, units in widths.samples.items():
                top = f"g{dump}s{sample}t{half}"
                w.switch(f"g{dump}s{sample}{half}_dmpe", group_top, top, f"dmp{dump}e", units)
                w.switch(f"g{dump}s{sample}{half}_vcm", top, "vcm", f"vcm{sample}e", units)
        for cap in caps:
            counts = switch_counts(cap.value())
            sample = sample_phase(cap.source)
            name = cap.name.lower()
            sign = "crossed" if cap.sign < 0 else "straight"
            w.add(f"* {cap.name}, {cap.source} to {cap.target}, {sign}, {cap.value() * 1e15:.1f} fF")
            for half, nets in HALVES.items():
                top, bottom = f"g{dump}s{sample}t{half}", f"{name}b{half}"
                w.capacitor(f"{name}{half}", top, bottom, cap)
                if cap.source == "u":
                    w.switch(f"{name}{half}_smp", bottom, nets[f"{sign}_in"], "smp6", counts.signal)
                    w.switch(f"{name}{half}_clr", bottom, "vcm", "clr", 1)
                else:
                    w.switch(f"{name}{half}_smp", bottom, nets[f"{sign}_out"], f"smp{sample}", counts.signal)
                    w.switch(f"{name}{half}_dmp", bottom, "vcm", f"dmp{dump}", counts.signal)
            if cap.source == "u":
                w.switch(f"{name}_dmp", f"{name}bp", f"{name}bn", f"dmp{dump}", counts.signal)

    summing_f = w.summing_units * (SWITCH_JUNCTION_F + WIRE_PER_CONNECTION_F)
    wires = [
        "",
        f"* Estimated wire loads: {WIRE_PER_CONNECTION_F * 1e15:.0f} fF per switch connection"
        f" on the summing nodes, {OUTPUT_WIRE_F * 1e15:.0f} fF of trunk plus"
        f" {WIRE_PER_CONNECTION_F * 1e15:.0f} fF per connection on the outputs",
        f"cwsump sump vss {w.summing_units // 2 * WIRE_PER_CONNECTION_F * 1e15:g}f",
        f"cwsumn sumn vss {w.summing_units // 2 * WIRE_PER_CONNECTION_F * 1e15:g}f",
        f"cwoutp outp vss {(OUTPUT_WIRE_F + w.output_units['outp'] * WIRE_PER_CONNECTION_F) * 1e15:g}f",
        f"cwoutn outn vss {(OUTPUT_WIRE_F + w.output_units['outn'] * WIRE_PER_CONNECTION_F) * 1e15:g}f",
    ]

    header = [
        f"* reeve_filter, generated by `{COMMAND}` from {table_path}; do not edit",
        f".subckt reeve_filter {' '.join(PORTS)}",
        "xota sump sumn outp outn cmc vbn vbcn vbp vbcp vdd vss reeve_ota",
        "xcmfb outp outn cmc vcm vbn cm1 cm1_b cm2 cm2_b vdd vss reeve_cmfb",
    ]
    text = "\n".join(header + w.lines + wires + [".ends reeve_filter", ""])
    return text, w.summing_units // 2, summing_f / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the filter netlist from the capacitor table")
    parser.add_argument("--table", default=TABLE_PATH)
    parser.add_argument("--output", default=NETLIST_PATH)
    args = parser.parse_args(argv)
    table = captable.load(args.table)
    text, units, parasitic_f = generate(table, args.table)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"wrote {args.output}")
    print(f"summing_switch_units = {units} per side")
    print(f"dump_series_rc_ns = {worst_series_rc(table) * 1e9:.3f} worst at ss_cold"
          f" (limit {SETTLE_RC_MAX_S * 1e9:g})")
    print(f"summing_parasitic_ff = {parasitic_f * 1e15:.0f} per side, switches and wiring,"
          f" estimate (limit {SUMMING_LIMIT_F * 1e15:.0f} with the OTA input)")
    if parasitic_f > SUMMING_LIMIT_F:
        print("summing-node parasitic estimate exceeds the limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

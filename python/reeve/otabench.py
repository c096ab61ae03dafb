"""Writes the OTA block benches ota_settle, ota_loop and ota_core from the capacitor table."""

import argparse
import math
import sys
from typing import NamedTuple

from reeve import captable, netlist, synthesis
from reeve.common import MIM_CA_NOM, MIM_DW_NOM, ORDER

TABLE_PATH = "design/reeve_captable.csv"
SETTLE_PATH = "benches/ota_settle/ota_settle.spice"
LOOP_PATH = "benches/ota_loop/ota_loop.spice"
CORE_PATH = "benches/ota_core/ota_core.spice"
COMMAND = "PYTHONPATH=python python3 -m reeve.otabench"

PIN_LOAD_F = 0.1e-12
# Slicer input with its strobe low, from an AC run of reeve_slicer at tt (1.8 V, 27 C, inputs at vcm)
SLICER_INPUT_F = 7.0e-15
PERIOD_NS = 1e3 / 5.5
RESET_PERIODS = 8
EDGE_NS = RESET_PERIODS * PERIOD_NS
UPDATE_NS = 1000.0
GAIN_SWING_PER_SIDE_V = 0.35
VCM_V = 0.9
IREF_A = 10e-6
# CMFB clocks against the clk rising edge that starts each phase, at the 50% points of
# their sources: the latest of each edge that seq_gap measures on the sequencer over
# the four corners, rounded up, so cm2 reaches into the phase as far as it ever does
CM1_FALL_NS = 1.5
CM2_RISE_NS = 2.5
CM2_FALL_NS = 13.5
CM1_RISE_NS = 16.5
# Levels go into the deck rounded to 1 mV, so a level may pass the filter's largest by half of that
LEVEL_ROUNDING_V = 0.5e-3


def update_phase_caps(table, phase):
    """Capacitors whose signal plates sample the OTA output in update phase 6 to 10."""
    state = f"x{phase - 5}"
    return [cap for cap in table.coefficients() if cap.source == state]


def update_load_f(table, phase):
    return sum(cap.value() for cap in update_phase_caps(table, phase))


def heaviest_update_phase(table):
    return max(range(6, 6 + ORDER), key=lambda phase: update_load_f(table, phase))


def lightest_update_phase(table):
    return min(range(6, 6 + ORDER), key=lambda phase: update_load_f(table, phase))


class SettleCase(NamedTuple):
    """An update phase that ota_settle runs, from the start to the end level of its largest
    real jump, in volts differential at the OTA output."""
    phase: int
    start_v: float
    end_v: float

    @property
    def step_v(self):
        return self.end_v - self.start_v


def real_levels(table):
    """Start and end of the largest jump into each phase, the filter's range, and the state held
    highest with its level, from the stimuli that the synthesis simulates."""
    found = synthesis.excursions(table)
    starts, ends, _ = synthesis.worst_jump_levels(found)
    index, level = synthesis.largest_state(found)
    return starts, ends, synthesis.largest_level(found), (index, round(level, 3))


def settle_cases(table, starts=None, ends=None, limit_v=None):
    """Update phases that ota_settle runs, each from the start to the end level of its largest jump.

    The heaviest phase takes the largest jump into it. A lighter phase with a larger jump is added
    when it moves more charge (load times jump) than the heaviest, because it could then slew
    longer; of several, the one that moves the most. Every level is rounded to 1 mV and must lie
    within limit_v, the largest level of the filter, or the bench would leave the filter's range.
    """
    given = [value is None for value in (starts, ends, limit_v)]
    if all(given):
        starts, ends, limit_v, _ = real_levels(table)
    elif any(given):
        raise ValueError("starts, ends and limit_v go together")
    starts, ends = list(starts), list(ends)
    if len(starts) != synthesis.PHASES or len(ends) != synthesis.PHASES:
        raise ValueError(f"expected {synthesis.PHASES} start and end levels, got {len(starts)} and {len(ends)}")
    if not all(math.isfinite(v) for v in starts + ends + [limit_v]) or limit_v <= 0:
        raise ValueError(f"levels {starts}, {ends} or range {limit_v} are not finite")
    for phase, (start, end) in enumerate(zip(starts, ends), start=1):
        if max(abs(round(start, 3)), abs(round(end, 3))) > limit_v + LEVEL_ROUNDING_V:
            raise ValueError(f"phase {phase} runs from {start:.4f} to {end:.4f} V, past the filter's {limit_v:.4f} V")

    case = lambda phase: SettleCase(phase, round(starts[phase - 1], 3), round(ends[phase - 1], 3))
    step = lambda phase: abs(case(phase).step_v)
    charge = lambda phase: update_load_f(table, phase) * step(phase)
    heaviest = heaviest_update_phase(table)
    if step(heaviest) == 0:
        raise ValueError(f"phase {heaviest} has no jump to settle")
    cases = [case(heaviest)]
    lighter = [phase for phase in range(6, 6 + ORDER) if phase != heaviest
               and step(phase) > step(heaviest) and charge(phase) > charge(heaviest)]
    if lighter:
        cases.append(case(max(lighter, key=charge)))
    return cases


def feedback_index(phase):
    """Integrating capacitor in feedback in a phase: C1 to C5 in phases 1 to 5 and again in 6 to 10."""
    if not 1 <= phase <= synthesis.PHASES:
        raise ValueError(f"no phase {phase}")
    return ORDER + 1 if phase == synthesis.PHASES else (phase - 1) % ORDER + 1


def filter_units(table):
    """Switch units that touch sump and outp in the filter, per side."""
    text, _, _ = netlist.generate(table)
    summing = output = 0
    for line in text.splitlines():
        fields = line.split()
        units = netlist.tgate_units(fields) if fields else 0
        if "sump" in fields[1:3]:
            summing += units
        if "outp" in fields[1:3]:
            output += units
    if summing == 0 or output == 0:
        raise ValueError("the filter netlist has no switches on sump or outp")
    return summing, output


def mim_side_um(value_f):
    """Side of the square kit MIM capacitor of value_f at typical, on the 5 nm grid."""
    if not (math.isfinite(value_f) and value_f > 0):
        raise ValueError(f"no MIM capacitor of {value_f} F")
    side = math.sqrt(value_f / MIM_CA_NOM) - MIM_DW_NOM
    side = round(side / 0.005) * 0.005
    if side < 1.0:
        raise ValueError(f"{value_f * 1e15:.2f} fF is under the smallest MIM capacitor")
    return side


class Copy:
    """One OTA with its CMFB, bias, slicer, pin loads and one phase of the network.

    A drawn copy holds only cells that have a layout and kit devices: each switch of several units
    is that many unit instances, and kit MIM capacitors stand for the pin load, the wires and the
    slicer's input.
    """

    def __init__(self, prefix, table, lines, drawn=False):
        self.prefix = prefix
        self.table = table
        self.lines = []
        self.on, self.off = lines
        self.drawn = drawn
        self.used = {"sump": 0, "sumn": 0, "outp": 0, "outn": 0}
        self.tops = set()

    def net(self, name):
        if name in ("vdd", "0", "vcmsrc", "thp", "thn"):
            return name
        return f"{self.prefix}_{name}"

    def add(self, text=""):
        self.lines.append(text)

    def add_lines(self, lines):
        self.lines.extend(lines)

    def switch(self, name, a, b, line, units):
        if self.drawn and units > 1:
            for k in range(units):
                self.add(f"xs{self.prefix}_{name}_u{k} {self.net(a)} {self.net(b)} {line} {line}_b vdd 0 reeve_tgate")
        else:
            self.add(f"xs{self.prefix}_{name} {self.net(a)} {self.net(b)} {line} {line}_b vdd 0 {netlist.tgate(units)}")
        for node in (a, b):
            if node in self.used:
                self.used[node] += units

    def capacitor(self, name, top, bottom, cap):
        for k in range(cap.units):
            self.add(f"xc{self.prefix}_{name}_u{k} {self.net(top)} {self.net(bottom)}"
                     f" sky130_fd_pr__cap_mim_m3_1 w=5 l=5")
        if cap.fraction_w > 0:
            self.add(f"xc{self.prefix}_{name}_f {self.net(top)} {self.net(bottom)} sky130_fd_pr__cap_mim_m3_1"
                     f" w={cap.fraction_w:g} l={cap.fraction_l:g}")

    def core(self, cm1, cm2, gates=("sump", "sumn")):
        p = self.prefix
        self.add(f"* {p}: OTA, CMFB and bias")
        self.add(f"r{p}_vcm vcmsrc {self.net('vcm')} 50")
        self.add(f"i{p}_ref vdd {self.net('iref')} {{iref}}")
        self.add(f"x{p}_bias {self.net('iref')} {self.net('vbn')} {self.net('vbcn')} {self.net('vbp')}"
                 f" {self.net('vbcp')} {self.net('vbs')} vdd 0 reeve_bias")
        self.add(f"x{p}_ota {self.net(gates[0])} {self.net(gates[1])} {self.net('outp')} {self.net('outn')}"
                 f" {self.net('cmc')} {self.net('vbn')} {self.net('vbcn')} {self.net('vbp')} {self.net('vbcp')}"
                 f" vdd 0 reeve_ota")
        self.add(f"x{p}_cmfb {self.net('outp')} {self.net('outn')} {self.net('cmfb')} {self.net('vcm')}"
                 f" {self.net('vbn')} {cm1} {cm1}_b {cm2} {cm2}_b vdd 0 reeve_cmfb")

    def mim(self, name, node, value_f):
        side = mim_side_um(value_f)
        self.add(f"xc{self.prefix}_{name} {self.net(node)} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}")

    def loads(self, pin_f=PIN_LOAD_F):
        summing_units, output_units = filter_units(self.table)
        p = self.prefix
        if self.drawn:
            self.add(f"* {p}: MIM capacitors for the pin loads and the slicer's inputs")
            for side in ("outp", "outn"):
                if pin_f > 0:
                    self.mim(f"pin{side[-1]}", side, pin_f)
                self.mim(f"slicer{side[-1]}", side, SLICER_INPUT_F)
        else:
            self.add(f"* {p}: pin loads and the slicer")
            for side in ("outp", "outn"):
                if pin_f > 0:
                    self.add(f"c{p}_pin{side[-1]} {self.net(side)} 0 {pin_f * 1e12:g}p")
            self.add(f"x{p}_slicer {self.net('outp')} {self.net('outn')} thp thn 0 {self.net('q')} {self.net('q_b')}"
                     f" {self.net('vbs')} vdd 0 reeve_slicer")

        # off switches of the other phases, filling each node to its filter width
        self.add(f"* {p}: switches of the idle capacitors as one pair, their far plates near vcm")
        for node, total in (("sump", summing_units), ("sumn", summing_units),
                            ("outp", output_units), ("outn", output_units)):
            spare = total - self.used[node]
            if spare < 0:
                raise ValueError(f"{p} puts more switch units on {node} than the filter has")
            if spare > 0:
                self.switch(f"idle{node}", node, "vcm", self.off, spare)

        wire = netlist.WIRE_PER_CONNECTION_F
        wires = [(node, summing_units * wire) for node in ("sump", "sumn")]
        wires += [(node, netlist.OUTPUT_WIRE_F + output_units * wire) for node in ("outp", "outn")]
        if self.drawn:
            self.add(f"* {p}: MIM capacitors for the filter netlist's wire load estimates")
            for node, value in wires:
                self.mim(f"w{node}", node, value)
        else:
            self.add(f"* {p}: wire load estimates, as in the filter netlist")
            for node, value in wires:
                self.add(f"cw{p}_{node} {self.net(node)} 0 {value * 1e15:g}f")

    def feedback(self, index, fb_line, short_line):
        cap = self.table.integrating(index)
        counts = netlist.switch_counts(cap.value())
        self.add(f"* {self.prefix}: {cap.name} in feedback, {cap.value() * 1e12:.3f} pF")
        for half, nets in netlist.HALVES.items():
            top, bottom = f"{cap.name.lower()}t{half}", f"{cap.name.lower()}b{half}"
            self.capacitor(f"{cap.name.lower()}{half}", top, bottom, cap)
            self.switch(f"{cap.name.lower()}{half}_fbe", nets["summing"], top, fb_line, counts.summing)
            self.switch(f"{cap.name.lower()}{half}_fb", bottom, nets["straight_out"], fb_line, counts.signal)
            self.switch(f"{cap.name.lower()}{half}_sh", top, bottom, short_line, 1)
            if index == 1:
                self.switch(f"clr{half}", nets["summing"], nets["straight_out"], short_line, netlist.CLEAR_UNITS)
        return cap

    def shared_top(self, cap, vcm_line, dmpe_line):
        """The top plate that cap shares with the capacitors of its group sampled in the same
        phase, behind the group's switch and its own switch on the dump line, as in the filter."""
        dump, sample = netlist.dump_phase(cap.target), netlist.sample_phase(cap.source)
        widths = netlist.dump_counts(netlist.dump_groups(self.table)[dump])
        if dump not in self.tops:
            self.tops.add(dump)
            self.add(f"* {self.prefix}: top plate of dump group {dump}")
            for half, nets in netlist.HALVES.items():
                self.switch(f"g{dump}{half}_dmpe", nets["summing"], f"g{dump}t{half}", dmpe_line, widths.group)
        if (dump, sample) not in self.tops:
            self.tops.add((dump, sample))
            self.add(f"* {self.prefix}: top plate of group {dump} sampled in phase {sample}")
            for half in netlist.HALVES:
                top = f"g{dump}s{sample}t{half}"
                self.switch(f"g{dump}s{sample}{half}_dmpe", f"g{dump}t{half}", top, dmpe_line, widths.samples[sample])
                self.switch(f"g{dump}s{sample}{half}_vcm", top, "vcm", vcm_line, widths.samples[sample])
        return f"g{dump}s{sample}t"

    def sampled(self, cap, smp_line, vcm_line, dmpe_line, dmp_line):
        """A capacitor sampling the output, on its shared top plate."""
        counts = netlist.switch_counts(cap.value())
        top = self.shared_top(cap, vcm_line, dmpe_line)
        sign = "crossed" if cap.sign < 0 else "straight"
        name = cap.name.lower()
        self.add(f"* {self.prefix}: {cap.name}, {cap.source} to {cap.target}, {sign}, {cap.value() * 1e15:.1f} fF")
        for half, nets in netlist.HALVES.items():
            bottom = f"{name}b{half}"
            self.capacitor(f"{name}{half}", top + half, bottom, cap)
            self.switch(f"{name}{half}_smp", bottom, nets[f"{sign}_out"], smp_line, counts.signal)
            self.switch(f"{name}{half}_dmp", bottom, "vcm", dmp_line, counts.signal)

    def dumped_input(self, cap):
        """A capacitor from the input dumping in phase 11: its input plates shorted together."""
        counts = netlist.switch_counts(cap.value())
        top = self.shared_top(cap, self.off, self.on)
        name = cap.name.lower()
        self.add(f"* {self.prefix}: {cap.name} dumping, input plates shorted, {cap.value() * 1e15:.1f} fF")
        for half in netlist.HALVES:
            bottom = f"{name}b{half}"
            self.capacitor(f"{name}{half}", top + half, bottom, cap)
            self.switch(f"{name}{half}_clr", bottom, "vcm", self.off, 1)
        self.switch(f"{name}_dmp", f"{name}bp", f"{name}bn", self.on, counts.signal)
        self.add(f"* The shorted input plates of {cap.name} hold charge only, so 1 Gohm sets their DC.")
        self.add(f"r{self.prefix}_{name}dc {self.net(name + 'bp')} {self.net('vcm')} 1e9")

    def dumped(self, caps):
        """Capacitors dumping into the summing node, their far plates at vcm or, for an input
        capacitor, shorted together."""
        for cap in caps:
            if cap.source == "u":
                self.dumped_input(cap)
            else:
                self.sampled(cap, "off", "off", "on", "on")

    def cmc_aid(self, node="cmfb"):
        p = self.prefix
        self.add("* The SC control node has no DC path, so a 1 Gohm path from a bench source sets the")
        self.add("* charge state that the clocked refresh keeps (cmc - vbn = output CM - vcm).")
        self.add("* Operating-point aid of this block bench only, never part of a whole-circuit bench")
        self.add(f"b{p}_cmdc {self.net('cmdc')} 0 v=(v({self.net('outp')})+v({self.net('outn')}))/2"
                 f"-v({self.net('vcm')})+v({self.net('vbn')})")
        self.add(f"r{p}_cmdc {self.net('cmdc')} {self.net(node)} 1e9")

    def summing_aid(self):
        p = self.prefix
        self.add("* The summing nodes hold charge only, so 1 Gohm from each output sets their DC.")
        self.add(f"r{p}_dcp {self.net('outp')} {self.net('sumn')} 1e9")
        self.add(f"r{p}_dcn {self.net('outn')} {self.net('sump')} 1e9")


def static_lines():
    return [
        "* static switch enables through kit inverters",
        "vlow low 0 0",
        "xion low 0 0 vdd vdd on sky130_fd_sc_hd__inv_2",
        "xioff on 0 0 vdd vdd off sky130_fd_sc_hd__inv_2",
        "xion_b on 0 0 vdd vdd on_b sky130_fd_sc_hd__inv_2",
        "xioff_b off 0 0 vdd vdd off_b sky130_fd_sc_hd__inv_2",
    ]


def lines_of(prefix):
    return {name: f"{name}_{prefix}" for name in ("rst", "prv", "upd", "cm1", "cm2")}


def clock_lines(prefixes):
    period = PERIOD_NS
    edge = RESET_PERIODS * period
    hold = edge + 0.5 * period
    cm2_width = CM2_FALL_NS - CM2_RISE_NS - 1
    cm1_width = period + CM1_FALL_NS - CM1_RISE_NS - 1
    lines = [
        "* phase lines through kit gates, 1 ns edges at the sources, one driver chain for each copy",
        f".param tperiod={period:.4f}n tedge={edge:.4f}n",
        "* The reset stands from the operating point on, so that the operating point is solved with the",
        "* reset's switches closed and the sense capacitors start charged as the reset holds them.",
        "vrst rstsrc 0 pulse({vdd} 0 {tedge-tperiod-3n} 1n 1n 20u 40u)",
        "vprv prvsrc 0 pulse(0 {vdd} {tedge-tperiod+1n} 1n 1n {tperiod-6n} 20u)",
        f"vupd updsrc 0 pulse(0 {{vdd}} {{tedge+1n}} 1n 1n {UPDATE_NS:g}n 20u)",
        "",
        f"* CMFB clocks at the sequencer's latest, cm2 from {CM2_RISE_NS:g} to {CM2_FALL_NS:g} ns after each clk rising",
        f"* edge and cm1 from {CM1_RISE_NS:g} ns until {CM1_FALL_NS:g} ns after the next. They stop with cm1 held after the update",
        "* phase's own clock period, because the phase is lengthened to 1 us only to find the final value.",
        "* cm2 first closes in the second clock period, after cm1 has charged the refresh capacitors, so",
        "* that their charge from the operating point never reaches the outputs.",
        f"vck2 ck2src 0 pulse(0 {{vdd}} {{tperiod+{CM2_RISE_NS - 0.5:g}n}} 1n 1n {cm2_width:g}n {{tperiod}})",
        f"vck1 ck1src 0 pulse(0 {{vdd}} {CM1_RISE_NS - 0.5:g}n 1n 1n {cm1_width:.4f}n {{tperiod}})",
        f"vhold holdsrc 0 pulse(0 {{vdd}} {hold:.4f}n 1n 1n 20u 40u)",
        "xihold holdsrc 0 0 vdd vdd hold_b sky130_fd_sc_hd__inv_2",
        "xgck1 ck1src holdsrc 0 0 vdd vdd ck1 sky130_fd_sc_hd__or2_2",
        "xgck2 ck2src hold_b 0 0 vdd vdd ck2 sky130_fd_sc_hd__and2_2",
    ]
    for prefix in prefixes:
        line = lines_of(prefix)
        lines += [
            f"xirst1_{prefix} rstsrc 0 0 vdd vdd {line['rst']}_b sky130_fd_sc_hd__inv_4",
            f"xirst2_{prefix} {line['rst']}_b 0 0 vdd vdd {line['rst']} sky130_fd_sc_hd__inv_4",
            f"xiprv1_{prefix} prvsrc 0 0 vdd vdd {line['prv']}_b sky130_fd_sc_hd__inv_4",
            f"xiprv2_{prefix} {line['prv']}_b 0 0 vdd vdd {line['prv']} sky130_fd_sc_hd__inv_4",
            f"xiupd1_{prefix} updsrc 0 0 vdd vdd {line['upd']}_b sky130_fd_sc_hd__inv_4",
            f"xiupd2_{prefix} {line['upd']}_b 0 0 vdd vdd {line['upd']} sky130_fd_sc_hd__inv_4",
            f"xick11_{prefix} ck1 0 0 vdd vdd {line['cm1']}_b sky130_fd_sc_hd__inv_2",
            f"xick12_{prefix} {line['cm1']}_b 0 0 vdd vdd {line['cm1']} sky130_fd_sc_hd__inv_2",
            f"xick21_{prefix} ck2 0 0 vdd vdd {line['cm2']}_b sky130_fd_sc_hd__inv_2",
            f"xick22_{prefix} {line['cm2']}_b 0 0 vdd vdd {line['cm2']} sky130_fd_sc_hd__inv_2",
        ]
    return lines + static_lines()


def preset_integrator(copy, index, line, preset, level_v, note):
    """An integrating capacitor switched into feedback by line, and loaded with level_v during reset
    while the OTA is held, its top plates at vcm and its bottom plates at the preset sources."""
    cap = copy.table.integrating(index)
    counts = netlist.switch_counts(cap.value())
    p = copy.prefix
    copy.add(f"* {p}: {cap.name}, {cap.value() * 1e12:.3f} pF, {note}")
    for half, nets in netlist.HALVES.items():
        name = cap.name.lower()
        top, bottom = f"{name}t{half}", f"{name}b{half}"
        copy.capacitor(f"{name}{half}", top, bottom, cap)
        copy.switch(f"{name}{half}_fbe", nets["summing"], top, line, counts.summing)
        copy.switch(f"{name}{half}_fb", bottom, nets["straight_out"], line, counts.signal)
        copy.switch(f"{name}{half}_sh", top, bottom, "off", 1)
        copy.switch(f"{name}{half}_prt", top, "vcm", lines_of(p)["rst"], 1)
        copy.switch(f"{name}{half}_prb", bottom, f"{preset}{half}", lines_of(p)["rst"], 1)

    # the p half's bottom plate drives outn, so it sits below vcm for a positive level
    copy.add(f"v{p}_{preset}sp {copy.net(preset + 'sp')} 0 {VCM_V - level_v / 2:g}")
    copy.add(f"v{p}_{preset}sn {copy.net(preset + 'sn')} 0 {VCM_V + level_v / 2:g}")
    copy.add(f"r{p}_{preset}p {copy.net(preset + 'sp')} {copy.net(preset + 'p')} 1k")
    copy.add(f"r{p}_{preset}n {copy.net(preset + 'sn')} {copy.net(preset + 'n')} 1k")
    return cap


def step_copy(table, case):
    """An update phase after a reset, from the start to the end level of its largest jump."""
    prefix = f"p{case.phase}"
    line = lines_of(prefix)
    previous = feedback_index(case.phase - 1)
    copy = Copy(prefix, table, ("on", "off"))
    copy.core(line["cm1"], line["cm2"])
    preset_integrator(copy, case.phase - 5, line["upd"], "end",
                      case.end_v, f"in feedback in phase {case.phase}, loaded with {case.end_v:g} V")
    copy.add(f"* {prefix}: as in the filter, the capacitor of the phase before holds the output at the start")
    copy.add("* level for the clock period before the update edge.")
    preset_integrator(copy, previous, line["prv"], "start",
                      case.start_v, f"in feedback in phase {case.phase - 1}, loaded with {case.start_v:g} V")
    for sampled in update_phase_caps(table, case.phase):
        copy.sampled(sampled, line["upd"], "on", "off", line["rst"])
    copy.add(f"* {prefix}: OTA held at its input common mode while the capacitors are loaded")
    copy.add(f"xs{prefix}_hldp {copy.net('outp')} {copy.net('sumn')} {line['rst']} {line['rst']}_b vdd 0 reeve_tgate")
    copy.add(f"xs{prefix}_hldn {copy.net('outn')} {copy.net('sump')} {line['rst']} {line['rst']}_b vdd 0 reeve_tgate")
    copy.loads()
    copy.cmc_aid()
    copy.add(f"v{prefix}_cmlink {copy.net('cmfb')} {copy.net('cmc')} 0")
    return copy


HOLD_PREFIX = "hd"


def hold_copy(table, index, level_v):
    """An integrating capacitor holding level_v between its phases, every switch of the filter on
    its plates off, and its far ends at vcm."""
    copy = Copy(HOLD_PREFIX, table, ("on", "off"))
    cap = table.integrating(index)
    counts = netlist.switch_counts(cap.value())
    name = cap.name.lower()
    copy.add(f"* {HOLD_PREFIX}: {cap.name}, {cap.value() * 1e12:.3f} pF, held at {level_v:g} V between its phases")
    copy.add("* The summing node and the output sit at vcm beyond its open switches. The plates start at")
    copy.add("* their levels from .ic, so that no bench switch touches them.")
    for half in netlist.HALVES:
        top, bottom = f"{name}t{half}", f"{name}b{half}"
        copy.capacitor(f"{name}{half}", top, bottom, cap)
        copy.switch(f"{name}{half}_fbe", "vcmsrc", top, "off", counts.summing)
        copy.switch(f"{name}{half}_fb", bottom, "vcmsrc", "off", counts.signal)
        copy.switch(f"{name}{half}_sh", top, bottom, "off", 1)
    plates = {f"{name}tp": VCM_V, f"{name}bp": VCM_V - level_v / 2,
              f"{name}tn": VCM_V, f"{name}bn": VCM_V + level_v / 2}
    copy.add(".ic " + " ".join(f"v({copy.net(node)})={value:g}" for node, value in plates.items()))
    return copy


def hold_measure(table, index, first):
    """Drift of the held capacitor's differential level over the update microsecond."""
    name = table.integrating(index).name.lower()
    p = HOLD_PREFIX
    level = (f"(v({p}_{name}bn) - v({p}_{name}tn)) - (v({p}_{name}bp) - v({p}_{name}tp))")
    end = EDGE_NS + UPDATE_NS - 10
    return [
        f"* {p}: drift of the held capacitor",
        f"let vh = {level}",
        f"meas tran hold_from find vh at=$&tupd_{first}",
        f"meas tran hold_to find vh at={end:.4f}n",
        f"let hold_span_us = ({end:.4f}e-9 - tupd_{first}) * 1e6",
        "let hold_drift = abs(hold_to - hold_from) * 1e3 / hold_span_us",
        "echo \"hold_level_v = $&hold_from\"",
        "echo \"hold_drift_mv_per_us = $&hold_drift\"",
        "",
    ]


def step_measure(prefix):
    """Settling from the 50% point of the update edge, the common mode at the end of the phase's
    clock period and as cm2 opens in it, and the folding nodes over that period."""
    start = EDGE_NS - 5
    period_end = EDGE_NS + PERIOD_NS
    lines = [
        f"* {prefix}: settling",
        f"meas tran tupd_{prefix} when v(upd_{prefix})=$&vhalf rise=1",
        f"let vd_{prefix} = v({prefix}_outp) - v({prefix}_outn)",
        f"let vc_{prefix} = (v({prefix}_outp) + v({prefix}_outn)) / 2",
        f"meas tran vstart_{prefix} find vd_{prefix} at={start:.4f}n",
        f"meas tran vfinal_{prefix} find vd_{prefix} at={EDGE_NS + UPDATE_NS - 10:.4f}n",
        f"echo \"start_{prefix}_v = $&vstart_{prefix}\"",
        f"echo \"end_{prefix}_v = $&vfinal_{prefix}\"",
        f"let band_{prefix} = 1e-3 * abs(vfinal_{prefix} - vstart_{prefix})",
        f"let error_{prefix} = abs(vd_{prefix} - vfinal_{prefix})",
        f"meas tran tlast_{prefix} when error_{prefix}=$&band_{prefix} cross=last",
        f"let settle_{prefix} = (tlast_{prefix} - tupd_{prefix}) * 1e9",
        f"echo \"settle_{prefix}_ns = $&settle_{prefix}\"",
        "",
        f"* {prefix}: common mode",
        f"meas tran cm_before_{prefix} find vc_{prefix} at={start:.4f}n",
        f"meas tran cm_after_{prefix} find vc_{prefix} at={period_end - 4:.4f}n",
        f"let shift_{prefix} = abs(cm_after_{prefix} - cm_before_{prefix}) * 1e3",
        f"echo \"cm_shift_{prefix}_mv = $&shift_{prefix}\"",
        f"meas tran tcm2_{prefix} when v(cm2_{prefix})=$&vhalf fall=1 td=$&tupd_{prefix}",
        f"meas tran cm_cm2_{prefix} find vc_{prefix} at=$&tcm2_{prefix}",
        f"meas tran vcm_cm2_{prefix} find v(vcmsrc) at=$&tcm2_{prefix}",
        f"let cm2_{prefix} = (cm_cm2_{prefix} - vcm_cm2_{prefix}) * 1e3",
        f"echo \"cm_cm2_{prefix}_mv = $&cm2_{prefix}\"",
        "",
        f"* {prefix}: folding nodes",
        f"let tbefore_{prefix} = tupd_{prefix} - 1e-9",
    ]
    for node in FOLDING_NODES:
        probe = f"v(x{prefix}_ota.{node})"
        lines += [
            f"meas tran {node}_before_{prefix} find {probe} at=$&tbefore_{prefix}",
            f"meas tran {node}_low_{prefix} min {probe} from=$&tupd_{prefix} to={period_end:.4f}n",
        ]
    first, second = FOLDING_NODES
    lines += [
        f"let fold_low_{prefix} = min({first}_low_{prefix}, {second}_low_{prefix})",
        f"let fold_drop_{prefix} = max({first}_before_{prefix} - {first}_low_{prefix},"
        f" {second}_before_{prefix} - {second}_low_{prefix}) * 1e3",
        f"echo \"fold_low_{prefix}_v = $&fold_low_{prefix}\"",
        f"echo \"fold_drop_{prefix}_mv = $&fold_drop_{prefix}\"",
        "",
    ]
    return lines


FOLDING_NODES = ("folda", "foldb")


def supply_sources():
    """Reference current, supply and vcm, common to every deck."""
    return [
        "* reference current, a parameter so that a corner can move it",
        f".param iref={IREF_A * 1e6:g}u",
        "vsup vdd 0 {vdd}",
        f"vcm vcmsrc 0 {VCM_V:g}",
    ]


def bench_sources():
    """The supplies and the slicer's threshold pins, common to the settling and loop decks."""
    return supply_sources() + [
        "vthp thpsrc 0 0.95",
        "vthn thnsrc 0 0.85",
        "rthp thpsrc thp 1k",
        "rthn thnsrc thn 1k",
        "",
    ]


def settle_deck(table, table_path=TABLE_PATH, cases=None, hold=None):
    """The settling deck; hold is the index of the integrating capacitor held alongside, and its level."""
    if cases is None or hold is None:
        starts, ends, limit_v, highest = real_levels(table)
        cases = settle_cases(table, starts, ends, limit_v) if cases is None else cases
        hold = highest if hold is None else hold
    copies = [step_copy(table, case) for case in cases]
    prefixes = [copy.prefix for copy in copies]
    phases = " and ".join(str(case.phase) for case in cases)
    held = table.integrating(hold[0]).name
    lines = [
        f"* ota_settle: OTA settling in phase {phases}, generated by `{COMMAND}` from {table_path}; do not edit",
    ]
    for case in cases:
        loads = [cap.name for cap in update_phase_caps(table, case.phase)]
        lines.append(f"* phase {case.phase}: {table.integrating(case.phase - 5).name} in feedback, {', '.join(loads)}"
                     f" sampled ({update_load_f(table, case.phase) * 1e12:.2f} pF per side at typical),"
                     f" from {case.start_v:g} to {case.end_v:g} V")
    lines.append(f"* {held} held at {hold[1]:g} V with its switches off")
    lines += [""] + bench_sources() + clock_lines(prefixes)
    for copy in copies + [hold_copy(table, *hold)]:
        lines += [""] + copy.lines

    probes = []
    for p in prefixes:
        probes += [f"v({p}_outp) v({p}_outn) v(upd_{p}) v(cm2_{p})"]
        probes += [f"v(x{p}_ota.{node})" for node in FOLDING_NODES]
    name = held.lower()
    probes += [f"v({HOLD_PREFIX}_{name}{plate}{half})" for half in netlist.HALVES for plate in "tb"]
    lines += [
        "",
        ".control",
        "save " + " ".join(probes) + " v(vcmsrc) v(vdd)",
        f"tran 0.1n {EDGE_NS + UPDATE_NS:.4f}n",
        "let vhalf = 0.5 * v(vdd)[0]",
        "",
    ]
    for prefix in prefixes:
        lines += step_measure(prefix)
    lines += hold_measure(table, hold[0], prefixes[0])

    lines.append("* worst of the cases")
    for name, pick in (("settle", "max"), ("shift", "max"), ("cm2", "max"), ("fold_low", "min"), ("fold_drop", "max")):
        terms = [f"abs({name}_{prefix})" if name == "cm2" else f"{name}_{prefix}" for prefix in prefixes]
        value = terms[0]
        for term in terms[1:]:
            value = f"{pick}({value}, {term})"
        lines.append(f"let {name} = {value}")
    lines += [
        "echo \"settle_ns = $&settle\"",
        "echo \"cm_shift_mv = $&shift\"",
        "echo \"cm_cm2_mv = $&cm2\"",
        "echo \"fold_low_v = $&fold_low\"",
        "echo \"fold_drop_mv = $&fold_drop\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def loop_text(table, table_path=TABLE_PATH):
    light = lightest_update_phase(table)
    header = [
        f"* ota_loop: OTA loops and gain, generated by `{COMMAND}` from {table_path}; do not edit",
        f"* differential loop in the clear configuration and in phase {light}, common-mode loop in the",
        f"* non-overlap gap and phase {ORDER + 6}, open-loop gain over the output range",
        "",
    ] + bench_sources() + static_lines()
    body = []
    for copy in loop_copies(table):
        body += [""] + copy.lines
    control = [
        "",
        ".control",
    ] + differential_saves(DIFFERENTIAL_COPIES) + [
        "save v(gh_gp) v(gh_gn) v(gh_outp) v(gh_outn) v(gz_gp) v(gz_gn) v(gz_outp) v(gz_outn)",
        "save v(gl_gp) v(gl_gn) v(gl_outp) v(gl_outn)",
    ]
    for prefix in CM_COPIES:
        control.append(f"save v({prefix}_cmc) i(v{prefix}_probe)")
    control += [AC_SWEEP, ""] + differential_voltage_run(DIFFERENTIAL_COPIES) + [
        "",
        "* open-loop gain at 10 kHz, far above the 1 Gohm networks and below the first pole",
    ]
    for name in GAIN_COPIES:
        control.append(f"let g_{name} = db((v({name}_outp) - v({name}_outn)) / (v({name}_gp) - v({name}_gn)))")
    control += [
        "let gain = min(min(g_gh[0], g_gz[0]), g_gl[0])",
        "echo \"dc_gain_db = $&gain\"",
        "",
        "* common-mode loop, voltage injection at the Tian probes",
    ]
    for prefix in CM_COPIES:
        control += [f"let vv_{prefix} = v({prefix}_cmc)", f"let iv_{prefix} = i(v{prefix}_probe)"]
    control += [""] + differential_to_current(DIFFERENTIAL_COPIES) + ["", "* common-mode loop, current injection"]
    for prefix in CM_COPIES:
        control += [f"alter v{prefix}_probe acmag=0", f"alter i{prefix}_probe acmag=1"]
    control += [AC_SWEEP, ""] + differential_loop_gain(DIFFERENTIAL_COPIES) + DIFFERENTIAL_FIGURES + [""]
    worst = []
    for prefix in CM_COPIES:
        control += [
            f"let vi_{prefix} = v({prefix}_cmc)",
            f"let ii_{prefix} = i(v{prefix}_probe)",
        ] + crossing(f"t_{prefix}", f"m_{prefix}", f"p_{prefix}", prefix,
                     tian(f"ac1.vv_{prefix}", f"ac1.iv_{prefix}", f"vi_{prefix}", f"ii_{prefix}"))
        worst.append(f"180 + ph_{prefix}")
    control += [
        f"let cmpm = min({worst[0]}, {worst[1]})",
        f"let cmpm = min(cmpm, {worst[2]})",
        f"let cmpm = min(cmpm, {worst[3]})",
        "echo \"cm_pm_deg = $&cmpm\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(header + body + control)


CM_COPIES = ("gap1", "gap2", "p111", "p112")
GAIN_COPIES = ("gh", "gz", "gl")


def differential_copies(table, drawn=False):
    """The clear configuration and the lightest update phase, each with its loop broken at the OTA gates
    and nothing on the output pins, the lightest load that they allow."""
    light = lightest_update_phase(table)
    copies = []

    reset = Copy("rs", table, ("on", "off"), drawn)
    reset.core("off", "on", gates=("gp", "gn"))
    reset.add_lines(differential_probe("rs"))
    reset.feedback(1, "on", "on")
    reset.cmc_aid()
    reset.add("vrs_cmlink rs_cmfb rs_cmc 0")
    reset.loads(pin_f=0)
    copies.append(reset)

    update = Copy("up", table, ("on", "off"), drawn)
    update.core("off", "on", gates=("gp", "gn"))
    update.add_lines(differential_probe("up"))
    update.feedback(light - 5, "on", "off")
    for cap in update_phase_caps(table, light):
        update.sampled(cap, "on", "on", "off", "off")
    update.summing_aid()
    update.cmc_aid()
    update.add("vup_cmlink up_cmfb up_cmc 0")
    update.loads(pin_f=0)
    copies.append(update)
    return copies


def loop_copies(table):
    copies = differential_copies(table)

    for prefix in CM_COPIES:
        phase11 = prefix.startswith("p11")
        cm1, cm2 = ("on", "off") if prefix.endswith("1") else ("off", "on")
        copy = Copy(prefix, table, ("on", "off"))
        copy.core(cm1, cm2)
        if phase11:
            copy.feedback(ORDER + 1, "on", "off")
            copy.dumped([cap for cap in table.coefficients() if cap.target == "y"])
        copy.summing_aid()
        copy.cmc_aid()
        copy.add(f"v{prefix}_probe {copy.net('cmc')} {copy.net('cmfb')} dc 0 ac 1")
        copy.add(f"i{prefix}_probe 0 {copy.net('cmc')} dc 0 ac 0")
        copy.loads()
        copies.append(copy)

    for name in GAIN_COPIES:
        level = {"gh": 2 * GAIN_SWING_PER_SIDE_V, "gz": 0.0, "gl": -2 * GAIN_SWING_PER_SIDE_V}[name]
        copy = Copy(name, table, ("on", "off"))
        copy.core("off", "on", gates=("gp", "gn"))
        copy.add(f"v{name}_injp {name}_gp {name}_sump dc 0 ac 0.5")
        copy.add(f"v{name}_injn {name}_gn {name}_sumn dc 0 ac -0.5")
        copy.add(f"* 1 Gohm inverting network sets the output level, {level:+g} V differential")
        copy.add(f"r{name}_fbp {name}_outp {name}_sumn 1e9")
        copy.add(f"r{name}_fbn {name}_outn {name}_sump 1e9")
        copy.add(f"v{name}_inp {name}_drvp 0 {VCM_V - level / 2:g}")
        copy.add(f"v{name}_inn {name}_drvn 0 {VCM_V + level / 2:g}")
        copy.add(f"r{name}_inp {name}_drvp {name}_sump 1e9")
        copy.add(f"r{name}_inn {name}_drvn {name}_sumn 1e9")
        copy.cmc_aid()
        copy.add(f"v{name}_cmlink {name}_cmfb {name}_cmc 0")
        copy.loads()
        copies.append(copy)

    return copies


def tian(vv, iv, vi, ii):
    """Tian's loop gain from the probe's node voltage and current with the voltage source driven
    (vv, iv) and with the current source driven (vi, ii)."""
    return f"-1 / (1 - 1 / (2 * ({iv} * {vi} - {vv} * {ii}) + {vv} + {ii}))"


def crossing(gain, magnitude, phase, name, formula):
    """The loop gain as a vector, its 0 dB crossing ugf_NAME and its phase there ph_NAME (degrees)."""
    return [
        f"let {gain} = {formula}",
        f"let {magnitude} = db({gain})",
        f"let {phase} = 180 / pi * cph({gain})",
        f"meas ac ugf_{name} when {magnitude}=0 fall=1",
        f"meas ac ph_{name} find {phase} at=$&ugf_{name}",
    ]


DIFFERENTIAL_COPIES = ("rs", "up")
AC_SWEEP = "ac dec 40 10k 10g"


def differential_probe(prefix):
    """Tian's probe in each side of the loop at the OTA gates, the two sides in antiphase: a voltage
    source from the summing node to the gate and a current source into the gate, both 0.5 a side."""
    return [
        f"* {prefix}: loop broken at the OTA gates by a voltage and a current probe a side",
        f"v{prefix}_injp {prefix}_gp {prefix}_sump dc 0 ac 0.5",
        f"v{prefix}_injn {prefix}_gn {prefix}_sumn dc 0 ac 0.5 180",
        f"i{prefix}_injp 0 {prefix}_gp dc 0 ac 0",
        f"i{prefix}_injn 0 {prefix}_gn dc 0 ac 0 180",
    ]


def differential_saves(prefixes):
    nets = []
    for p in prefixes:
        nets += [f"v({p}_gp)", f"v({p}_gn)", f"i(v{p}_injp)", f"i(v{p}_injn)"]
    return ["save " + " ".join(nets)]


def differential_voltage_run(prefixes):
    """After the first AC run, with the voltage probes driven: the differential gate voltage and
    probe current, kept for the second run by the plot's name."""
    lines = ["* differential loop, voltage injection"]
    for p in prefixes:
        lines += [f"let dvv_{p} = v({p}_gp) - v({p}_gn)", f"let div_{p} = i(v{p}_injp) - i(v{p}_injn)",
                  f"let vunbal_{p} = vecmax(abs(i(v{p}_injp) + i(v{p}_injn))) / vecmax(abs(div_{p}))"]
    return lines


def differential_to_current(prefixes):
    lines = ["* differential loop, current injection"]
    for p in prefixes:
        lines += [
            f"alter v{p}_injp acmag=0",
            f"alter v{p}_injn acmag=0",
            f"alter i{p}_injp acmag=0.5",
            f"alter i{p}_injn acmag=0.5",
            f"alter i{p}_injn acphase=180",
        ]
    return lines


def differential_loop_gain(prefixes):
    """After the second AC run: the loop gain of each copy by Tian's formula, its crossover and its
    phase there (ph_PREFIX, degrees; the margin is 180 more)."""
    lines = []
    for p in prefixes:
        lines += [
            f"let dvi_{p} = v({p}_gp) - v({p}_gn)",
            f"let dii_{p} = i(v{p}_injp) - i(v{p}_injn)",
            f"let unbal_{p} = max(ac1.vunbal_{p}, vecmax(abs(i(v{p}_injp) + i(v{p}_injn))) / vecmax(abs(dii_{p})))",
        ] + crossing(f"l{p}", f"m{p}", f"p{p}", p, tian(f"ac1.dvv_{p}", f"ac1.div_{p}", f"dvi_{p}", f"dii_{p}"))
    return lines


# The formula holds for antiphase injection only, so a probe side that is missing or driven in phase
# leaves the margins unprinted. The slicer's thresholds and the drawn cells leave up to about 2% of
# common-mode current in the probes, a missing side about 87%.
DIFFERENTIAL_FIGURES = [
    "let unbalance = max(unbal_rs, unbal_up)",
    "echo \"probe_unbalance = $&unbalance\"",
    "if unbalance > 0.2",
    "echo \"error: the differential probes are not in antiphase\"",
    "quit 1",
    "end",
    "let pm_clear = 180 + ph_rs",
    "let pm_update = 180 + ph_up",
    "echo \"pm_clear_deg = $&pm_clear\"",
    "echo \"pm_update_deg = $&pm_update\"",
    "let ugf_clear = ugf_rs / 1e6",
    "let ugf_update = ugf_up / 1e6",
    "echo \"ugf_clear_mhz = $&ugf_clear\"",
    "echo \"ugf_update_mhz = $&ugf_update\"",
    "let pm = min(pm_clear, pm_update)",
    "echo \"pm_deg = $&pm\"",
]


def core_text(table, table_path=TABLE_PATH):
    light = lightest_update_phase(table)
    header = [
        f"* ota_core: drawn OTA core loop, generated by `{COMMAND}` from {table_path}; do not edit",
        f"* differential loop in the clear configuration and in phase {light}, with the drawn OTA,",
        "* CMFB, bias and switches and kit MIM capacitors for the rest of the filter and the slicer",
        "",
    ] + supply_sources() + [""] + static_lines()
    body = []
    for copy in differential_copies(table, drawn=True):
        body += [""] + copy.lines
    control = [
        "",
        ".control",
    ] + differential_saves(DIFFERENTIAL_COPIES) + [AC_SWEEP, ""] + differential_voltage_run(DIFFERENTIAL_COPIES) + [
        "",
    ] + differential_to_current(DIFFERENTIAL_COPIES) + [AC_SWEEP, ""] + differential_loop_gain(DIFFERENTIAL_COPIES) + [
        "",
    ] + DIFFERENTIAL_FIGURES + [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(header + body + control)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the OTA block benches from the capacitor table")
    parser.add_argument("--table", default=TABLE_PATH)
    parser.add_argument("--settle", default=SETTLE_PATH)
    parser.add_argument("--loop", default=LOOP_PATH)
    parser.add_argument("--core", default=CORE_PATH)
    args = parser.parse_args(argv)
    table = captable.load(args.table)
    starts, ends, limit_v, hold = real_levels(table)
    cases = settle_cases(table, starts, ends, limit_v)
    decks = ((args.settle, settle_deck(table, args.table, cases, hold)), (args.loop, loop_text(table, args.table)),
             (args.core, core_text(table, args.table)))
    for path, text in decks:
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}")
    for case in cases:
        print(f"ota_settle phase {case.phase}, {update_load_f(table, case.phase) * 1e12:.2f} pF per side,"
              f" from {case.start_v:g} to {case.end_v:g} V")
    print(f"ota_settle holds {table.integrating(hold[0]).name} at {hold[1]:g} V, the filter's range {limit_v:.4f} V")
    print(f"heaviest update phase {heaviest_update_phase(table)}, "
          f"{update_load_f(table, heaviest_update_phase(table)) * 1e12:.2f} pF per side")
    print(f"lightest update phase {lightest_update_phase(table)}, "
          f"{update_load_f(table, lightest_update_phase(table)) * 1e12:.2f} pF per side")
    return 0


if __name__ == "__main__":
    sys.exit(main())

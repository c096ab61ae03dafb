"""Block figures of the OTA for the behavioural model, from decks on a command bench's corner."""

import math

import numpy as np

from reeve import blockbench, measure, netlist, otabench
from reeve.measure import MeasurementError

# Static transfer
TRANSFER_PREFIX = "tf"
COARSE_SPAN_V = 0.1
COARSE_STEPS = 400
FINE_SPAN_V = 2e-3
FINE_STEPS = 2000
DC_CHECK_POINTS = 5
# A .dc point may lie off the swept transfer by a tenth of a uV at the input plus 10 uV at the
# output, the two solutions' tolerance on nodes up to 1.98 V at reltol 1e-6
DC_CHECK_INPUT_V = 0.1e-6
DC_CHECK_OUTPUT_V = 10e-6
MIN_SWING_V = 0.8
# The ends of the sweep count as saturated when their slope is below this fraction of the peak
SATURATED_FRACTION = 0.01
GAIN_FLOOR_DB = 60.0
# with the levels of ota_loop's gain copies, +-0.35 V a side
FIGURE_LEVELS_V = (-0.7, -0.66, -0.33, 0.0, 0.33, 0.66, 0.7)

# Settling
# Largest non-overlap gap of the sequencer, rounded up, by which the sampling switches open
# before the next phase starts
SEQUENCER_GAP_NS = 4.0
SETTLE_BAND = 1e-3
START_LEAD_NS = 5.0
FINAL_LEAD_NS = 10.0
MIN_JUMP_V = 1e-3
# Spread of the residual over reltol 1e-5 and 1e-6 and steps up to 0.2, 0.5 and 1 ns, phases 6
# and 8 at tt, as a fraction of the jump. reltol 1e-4 moves it by 8e-8 and 1e-3 by 1.3e-7.
RESIDUAL_RESOLUTION = 3e-9

# Summing-node capacitance
CAPACITANCE_HZ = 1e6


# Static transfer

def transfer_copy(table):
    """The OTA open loop, with its CMFB, bias and loads, half the differential input on each gate."""
    p = TRANSFER_PREFIX
    copy = otabench.Copy(p, table, ("on", "off"))
    copy.core("off", "on")
    copy.add(f"* {p}: bench sources, the differential input v(vin) about vcm, half on each gate")
    copy.add(f"e{p}_inp {p}_sump vcmsrc vin 0 0.5")
    copy.add(f"e{p}_inn {p}_sumn vcmsrc vin 0 -0.5")
    copy.cmc_aid()
    copy.add(f"v{p}_cmlink {p}_cmfb {p}_cmc 0")
    copy.loads()
    return copy


def transfer_deck(table, start_v, stop_v, steps, checks):
    """The transfer from start_v to stop_v in steps, and a .dc at the check inputs."""
    if not (math.isfinite(start_v) and math.isfinite(stop_v) and start_v < stop_v and steps > 1):
        raise ValueError(f"no sweep from {start_v} to {stop_v} V in {steps} steps")
    checks = list(checks)
    if len(checks) < 2 or np.any(np.diff(checks) <= 0) or checks[0] < start_v or checks[-1] > stop_v:
        raise ValueError(f"check inputs {checks} are not evenly spaced inside the sweep")
    p = TRANSFER_PREFIX
    check_step = (checks[-1] - checks[0]) / (len(checks) - 1)
    lines = [
        f"* OTA static transfer, differential input from {start_v * 1e3:.6g} to {stop_v * 1e3:.6g} mV"
        f" in {steps} steps",
        "",
        "* tolerances for sub-mV inputs against node voltages near vcm",
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "* Every .dc point of this OTA fails its first Newton solve and needs gmin stepping, about",
        "* 80 ms a point, so the sweep runs as backward-Euler steps of 1 s, each solved from the point",
        "* before. The slowest node, cmc through its 1 Gohm aid, settles in a few ms, so every step",
        "* is a DC point. A .dc at a few inputs checks the sweep.",
        ".option method=gear maxord=1",
        f"vin vin 0 dc 0 pwl(0 {start_v:.9g} {steps} {stop_v:.9g})",
        "",
    ] + otabench.bench_sources() + otabench.static_lines() + [""] + transfer_copy(table).lines + [
        "",
        ".control",
        f"save v({p}_sump) v({p}_sumn) v({p}_outp) v({p}_outn)",
        f"tran 1 {steps} 0 1",
        f"let vi = v({p}_sump) - v({p}_sumn)",
        f"let vo = v({p}_outp) - v({p}_outn)",
        "wrdata sweep.txt vi vo",
        "",
        "* check points",
        f"dc vin {checks[0]:.9g} {checks[-1]:.9g} {check_step:.9g}",
        f"let vi = v({p}_sump) - v({p}_sumn)",
        f"let vo = v({p}_outp) - v({p}_outn)",
        "wrdata check.txt vi vo",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_sweep(path):
    """Input and output of a sweep file, in increasing input, repeated inputs dropped."""
    _, columns = measure.read_wrdata(path, ["vi", "vo"])
    input_v, output_v = columns["vi"], columns["vo"]
    order = np.argsort(input_v, kind="stable")
    input_v, output_v = input_v[order], output_v[order]
    keep = np.concatenate(([True], np.diff(input_v) > 0))
    return input_v[keep], output_v[keep]


def check_monotonic(input_v, output_v):
    input_v, output_v = np.asarray(input_v, dtype=float), np.asarray(output_v, dtype=float)
    if input_v.ndim != 1 or input_v.shape != output_v.shape or input_v.size < 3:
        raise MeasurementError("the transfer needs at least three points of input and output")
    if not (np.all(np.isfinite(input_v)) and np.all(np.isfinite(output_v))):
        raise MeasurementError("the transfer holds values that are not finite")
    if np.any(np.diff(input_v) <= 0):
        raise MeasurementError("the transfer's input does not increase")
    falls = np.diff(output_v)
    if np.any(falls < 0):
        at = int(np.argmin(falls))
        raise MeasurementError(f"the output falls by {-falls[at] * 1e6:.3g} uV at {input_v[at] * 1e3:.4f} mV input")
    return input_v, output_v


def segment_slopes(input_v, output_v):
    """Slope of each rising segment, labelled with the output at its middle."""
    rise = np.diff(output_v)
    slope = rise / np.diff(input_v)
    middle = (output_v[1:] + output_v[:-1]) / 2
    rising = rise > 0
    return middle[rising], slope[rising]


def crossing(x, y, level):
    """x at which the increasing y first reaches level, linearly interpolated."""
    above = np.nonzero(y >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasurementError(f"the output does not cross {level:+.3f} V inside the sweep")
    k = above[0]
    return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])


def zero_crossing(input_v, output_v):
    input_v, output_v = check_monotonic(input_v, output_v)
    return crossing(input_v, output_v, 0.0)


def merge_sweeps(coarse, fine):
    """The fine sweep, with the coarse points more than half a coarse step outside it."""
    coarse_in, coarse_out = check_monotonic(*coarse)
    fine_in, fine_out = check_monotonic(*fine)
    margin = np.median(np.diff(coarse_in)) / 2
    outside = (coarse_in < fine_in[0] - margin) | (coarse_in > fine_in[-1] + margin)
    input_v = np.concatenate((coarse_in[outside], fine_in))
    output_v = np.concatenate((coarse_out[outside], fine_out))
    order = np.argsort(input_v, kind="stable")
    return check_monotonic(input_v[order], output_v[order])


def chord_error(input_v, output_v, at_v):
    """Largest error of linear interpolation inside the segment that holds each point, from the
    change of slope between its neighbours: a curve whose slope changes by ds over a segment of
    length h lies within ds h / 8 of its chord, doubled here for the estimate of ds."""
    segment = np.clip(np.searchsorted(input_v, at_v) - 1, 0, len(input_v) - 2)
    slopes = np.diff(output_v) / np.diff(input_v)
    before = slopes[np.clip(segment - 1, 0, len(slopes) - 1)]
    after = slopes[np.clip(segment + 1, 0, len(slopes) - 1)]
    length = input_v[segment + 1] - input_v[segment]
    return np.abs(after - before) * length / 4


def check_dc_points(sweep, points, input_v=DC_CHECK_INPUT_V, output_v=DC_CHECK_OUTPUT_V):
    """Each .dc point must lie on the swept transfer, within input_v at the input plus output_v
    plus the interpolation error of the sweep's segment where it bends (chord_error)."""
    sweep_in, sweep_out = check_monotonic(*sweep)
    check_in, check_out = np.asarray(points[0], dtype=float), np.asarray(points[1], dtype=float)
    if check_in.size == 0 or check_in.shape != check_out.shape:
        raise MeasurementError("no .dc check points")
    if check_in.min() < sweep_in[0] or check_in.max() > sweep_in[-1]:
        raise MeasurementError("a .dc check point lies outside the sweep")
    slope = np.interp(check_in, sweep_in, np.gradient(sweep_out, sweep_in))
    error = np.abs(np.interp(check_in, sweep_in, sweep_out) - check_out)
    allowed = input_v * slope + output_v + chord_error(sweep_in, sweep_out, check_in)
    if np.any(error > allowed):
        at = int(np.argmax(error / allowed))
        raise MeasurementError(f"the sweep misses the .dc point at {check_in[at] * 1e3:.4f} mV by"
                               f" {error[at] * 1e6:.3g} uV at the output, where the slope is {slope[at]:.4g}")
    return float(np.max(error / allowed))


def check_range(input_v, output_v, min_swing_v=MIN_SWING_V, saturated=SATURATED_FRACTION):
    """The sweep must reach both saturations, each beyond min_swing_v."""
    input_v, output_v = check_monotonic(input_v, output_v)
    slope = np.diff(output_v) / np.diff(input_v)
    peak = np.max(slope)
    if not peak > 0:
        raise MeasurementError("the output never rises")
    for end, name in ((slope[0], "negative"), (slope[-1], "positive")):
        if end > saturated * peak:
            raise MeasurementError(f"the sweep ends before {name} saturation, its slope there is"
                                   f" {end / peak:.3g} of the peak")
    if output_v[0] > -min_swing_v or output_v[-1] < min_swing_v:
        raise MeasurementError(f"the output saturates at {output_v[0]:+.3f} and {output_v[-1]:+.3f} V,"
                               f" inside +-{min_swing_v:g} V")


def transfer_figures(input_v, output_v, levels=FIGURE_LEVELS_V, floor_db=GAIN_FLOOR_DB):
    """Offset, slope gain at each output level and the output range with the gain above floor_db,
    printed and returned."""
    input_v, output_v = check_monotonic(input_v, output_v)
    offset_v = crossing(input_v, output_v, 0.0)
    middle, slope = segment_slopes(input_v, output_v)
    gains = {}
    for level in levels:
        if not middle[0] <= level <= middle[-1]:
            raise MeasurementError(f"the output does not reach {level:+.2f} V")
        gains[level] = 20 * math.log10(float(np.interp(level, middle, slope)))

    # the run of segments above the floor that holds the zero crossing
    floor = 10 ** (floor_db / 20)
    centre = int(np.searchsorted(middle, 0.0))
    centre = min(max(centre, 0), len(middle) - 1)
    if slope[centre] < floor:
        raise MeasurementError(f"the gain at zero output is under {floor_db:g} dB")
    low = centre
    while low > 0 and slope[low - 1] >= floor:
        low -= 1
    high = centre
    while high < len(slope) - 1 and slope[high + 1] >= floor:
        high += 1
    if low == 0 or high == len(slope) - 1:
        raise MeasurementError(f"the gain stays above {floor_db:g} dB up to an end of the sweep")
    edge = lambda inside, outside: middle[outside] + (floor - slope[outside]) * (
        middle[inside] - middle[outside]) / (slope[inside] - slope[outside])
    range_v = (float(edge(low, low - 1)), float(edge(high, high + 1)))

    print(f"offset = {offset_v * 1e3:.5f} mV")
    for level, gain in gains.items():
        print(f"gain at {level:+.2f} V = {gain:.2f} dB")
    print(f"gain above {floor_db:g} dB from {range_v[0]:+.3f} to {range_v[1]:+.3f} V")
    return {"offset_v": float(offset_v), "gain_db": gains, "range_v": range_v}


def run_transfer(corner, table, name, start_v, stop_v, steps, checks):
    body = transfer_deck(table, start_v, stop_v, steps, checks)
    blockbench.run(corner, name, f"reeve_ota static transfer at {corner.name}", body)
    folder = corner.directory / name
    sweep = read_sweep(folder / "sweep.txt")
    check_dc_points(sweep, read_sweep(folder / "check.txt"))
    return sweep


def transfer(corner, table):
    """Differential output against differential input, in volts, by a coarse sweep over
    +-COARSE_SPAN_V and a fine one over +-FINE_SPAN_V about the zero crossing."""
    coarse_checks = np.linspace(-COARSE_SPAN_V, COARSE_SPAN_V, DC_CHECK_POINTS)
    coarse = run_transfer(corner, table, "ota_transfer_coarse", -COARSE_SPAN_V, COARSE_SPAN_V,
                          COARSE_STEPS, coarse_checks)
    centre = zero_crossing(*coarse)
    fine_checks = centre + np.linspace(-FINE_SPAN_V / 2, FINE_SPAN_V / 2, DC_CHECK_POINTS)
    fine = run_transfer(corner, table, "ota_transfer_fine", centre - FINE_SPAN_V, centre + FINE_SPAN_V,
                        FINE_STEPS, fine_checks)
    input_v, output_v = merge_sweeps(coarse, fine)
    check_range(input_v, output_v)
    return input_v, output_v


# Settling

def settle_case(table, phase, levels=None):
    """The largest real jump into an update phase, rounded as ota_settle rounds it."""
    starts, ends, limit_v, _ = otabench.real_levels(table) if levels is None else levels
    # refuses levels past the filter's range
    otabench.settle_cases(table, starts, ends, limit_v)
    if not 6 <= phase < 6 + otabench.ORDER:
        raise ValueError(f"phase {phase} is not an update phase")
    case = otabench.SettleCase(phase, round(float(starts[phase - 1]), 3), round(float(ends[phase - 1]), 3))
    if case.step_v == 0:
        raise ValueError(f"phase {phase} has no jump to settle")
    return case


def settling_deck(table, cases):
    """The update phase of each case after a reset, as ota_settle runs it, each in its own copy."""
    copies = [otabench.step_copy(table, case) for case in cases]
    prefixes = [copy.prefix for copy in copies]
    stop_ns = otabench.EDGE_NS + otabench.UPDATE_NS
    lines = [f"* OTA settling in update phase {' and '.join(str(case.phase) for case in cases)}"]
    for case in cases:
        lines.append(f"* phase {case.phase}: from {case.start_v:g} to {case.end_v:g} V,"
                     f" {otabench.update_load_f(table, case.phase) * 1e12:.2f} pF per side sampled")
    lines += [
        "",
        "* The residual is a few 1e-6 of the jump. reltol 1e-5 with steps up to 1 ns reads it within",
        "* 3e-9, as reltol 1e-6 or 0.2 ns steps do, and the default reltol is 1.3e-7 off.",
        ".option reltol=1e-5",
        "",
    ] + otabench.bench_sources() + otabench.clock_lines(prefixes)
    for copy in copies:
        lines += [""] + copy.lines
    saves = " ".join(f"v({p}_outp) v({p}_outn) v(upd_{p})" for p in prefixes)
    lines += ["", ".control", f"save {saves}", f"tran 0.1n {stop_ns:.4f}n 0 1n"]
    for p in prefixes:
        lines += [f"let vd_{p} = v({p}_outp) - v({p}_outn)", f"let upd_{p} = v(upd_{p})",
                  f"wrdata settle_{p}.txt vd_{p} upd_{p}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def residual(time, output_v, update_v, vdd):
    """Signed fraction of the jump left at the end of the phase's settling window, and the
    0.1% settling time from the update edge in seconds.

    The window ends one clock period less the sequencer's gap after the 50% point of the update
    line. The jump runs from the output just before the edge to the output at the end of the
    lengthened phase.
    """
    time = np.asarray(time, dtype=float)
    output_v, update_v = np.asarray(output_v, dtype=float), np.asarray(update_v, dtype=float)
    if time.ndim != 1 or time.shape != output_v.shape or time.shape != update_v.shape or time.size < 3:
        raise MeasurementError("time, output and update line differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output_v)) and np.all(np.isfinite(update_v))):
        raise MeasurementError("the settling record holds values that are not finite")
    edges = measure.rising_edges(time, update_v, vdd / 2)
    if len(edges) != 1:
        raise MeasurementError(f"expected one update edge, found {len(edges)}")
    edge = edges[0]
    start_t = otabench.EDGE_NS * 1e-9 - START_LEAD_NS * 1e-9
    final_t = (otabench.EDGE_NS + otabench.UPDATE_NS - FINAL_LEAD_NS) * 1e-9
    end_t = edge + (otabench.PERIOD_NS - SEQUENCER_GAP_NS) * 1e-9
    if not (time[0] <= start_t < edge < end_t < final_t <= time[-1]):
        raise MeasurementError(f"the record from {time[0]:.4g} to {time[-1]:.4g} s misses the update edge"
                               f" at {edge:.4g} s or its window")
    start_v = np.interp(start_t, time, output_v)
    final_v = np.interp(final_t, time, output_v)
    step_v = start_v - final_v
    if abs(step_v) < MIN_JUMP_V:
        raise MeasurementError(f"the output jumps by only {abs(step_v) * 1e3:.3g} mV")
    left = (np.interp(end_t, time, output_v) - final_v) / step_v
    settled = measure.settling_time(time, output_v, final_t, SETTLE_BAND * abs(step_v))
    return float(left), float(settled - edge)


def settling(corner, table):
    """Residual of the heaviest and the lightest update phase, {phase: fraction of the jump left}."""
    levels = otabench.real_levels(table)
    phases = sorted({otabench.heaviest_update_phase(table), otabench.lightest_update_phase(table)})
    cases = [settle_case(table, phase, levels) for phase in phases]
    name = "ota_residual"
    blockbench.run(corner, name, f"reeve_ota settling residual at {corner.name}", settling_deck(table, cases))
    found = {}
    for case in cases:
        prefix = f"p{case.phase}"
        time, columns = measure.read_wrdata(corner.directory / name / f"settle_{prefix}.txt", ["vd", "upd"])
        left, settle_s = residual(time, columns["vd"], columns["upd"], corner.vdd)
        found[case.phase] = left
        print(f"phase {case.phase}: residual {left:.3e} (resolution {RESIDUAL_RESOLUTION:.0e}),"
              f" settled to {SETTLE_BAND:.1%} in {settle_s * 1e9:.2f} ns")
    return found


# Summing-node capacitance

def summing_lines(phase):
    """Summing-side lines high in a phase of the sequencer."""
    if 1 <= phase <= otabench.ORDER:
        return {f"fb{phase}e", f"dmp{phase}e"}
    if otabench.ORDER < phase <= 2 * otabench.ORDER:
        return {f"fb{phase - otabench.ORDER}e"}
    if phase == 2 * otabench.ORDER + 1:
        return {f"fb{otabench.ORDER + 1}e", f"dmp{2 * otabench.ORDER + 1}e"}
    raise ValueError(f"no phase {phase}")


def summing_units_on(table):
    """Switch units on sump that conduct in each phase of the filter netlist."""
    text, _, _ = netlist.generate(table)
    switches = []
    for line in text.splitlines():
        fields = line.split()
        if fields and netlist.tgate_units(fields) and "sump" in fields[1:3]:
            switches.append((fields[3], netlist.tgate_units(fields)))
    if not switches:
        raise ValueError("the filter netlist has no switches on sump")
    phases = range(1, 2 * otabench.ORDER + 2)
    return {phase: sum(units for line, units in switches if line in summing_lines(phase)) for phase in phases}


def capacitance_copy(table, on_units, ota=True):
    """The OTA biased, its summing nodes loaded as the filter has them with on_units conducting
    and the capacitors left out, and a differential AC source at the summing nodes. Without ota,
    the OTA's gates sit on vcm instead, so that the summing nodes carry the switches alone."""
    p = f"{'cs' if ota else 'sw'}{on_units}"
    copy = otabench.Copy(p, table, ("on", "off"))
    copy.core("off", "on", gates=("sump", "sumn") if ota else ("vcmsrc", "vcmsrc"))
    if on_units:
        copy.add(f"* {p}: summing-side switches of the phase, on, their far plates without capacitors")
        copy.switch("phasep", "sump", "farp", "on", on_units)
        copy.switch("phasen", "sumn", "farn", "on", on_units)
    copy.add(f"* {p}: bench aids. The summing nodes take their DC through 1 Gohm behind the AC sources,")
    copy.add("* so that each source carries only the current of its own summing node.")
    copy.add(f"v{p}_acp {p}_aidp {p}_sump dc 0 ac 0.5")
    copy.add(f"v{p}_acn {p}_aidn {p}_sumn dc 0 ac -0.5")
    if ota:
        copy.add(f"r{p}_dcp {p}_outp {p}_aidn 1e9")
        copy.add(f"r{p}_dcn {p}_outn {p}_aidp 1e9")
    else:
        copy.add(f"r{p}_dcp {p}_vcm {p}_aidn 1e9")
        copy.add(f"r{p}_dcn {p}_vcm {p}_aidp 1e9")
    copy.cmc_aid()
    copy.add(f"v{p}_cmlink {p}_cmfb {p}_cmc 0")
    copy.loads()
    return copy


def capacitance_prefixes(on_counts):
    return [f"{kind}{units}" for units in on_counts for kind in ("cs", "sw")]


def capacitance_deck(table, on_counts, frequency_hz=CAPACITANCE_HZ):
    copies = []
    for units in on_counts:
        copies += [capacitance_copy(table, units), capacitance_copy(table, units, ota=False)]
    lines = [
        f"* OTA summing-node capacitance at {frequency_hz / 1e6:g} MHz with"
        f" {', '.join(str(units) for units in on_counts)} switch units on, with the OTA and without it",
        "",
    ] + otabench.bench_sources() + otabench.static_lines()
    for copy in copies:
        lines += [""] + copy.lines
    lines += ["", ".control", f"ac lin 1 {frequency_hz:g} {frequency_hz:g}"]
    for copy in copies:
        p = copy.prefix
        for side in "pn":
            lines += [
                f"let i_{p}{side} = i(v{p}_ac{side})",
                f"let v_{p}{side} = v({p}_sum{side})",
                f"let ire_{p}{side} = real(i_{p}{side})",
                f"let iim_{p}{side} = imag(i_{p}{side})",
                f"let vre_{p}{side} = real(v_{p}{side})",
                f"let vim_{p}{side} = imag(v_{p}{side})",
            ]
            lines += [f"echo \"{name}_{p}{side} = $&{name}_{p}{side}\"" for name in ("ire", "iim", "vre", "vim")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_names(prefixes):
    return [f"{name}_{p}{side}" for p in prefixes for side in "pn" for name in ("ire", "iim", "vre", "vim")]


def differential_capacitance(current_p, current_n, voltage_p, voltage_n, frequency_hz):
    """Capacitance to ground per side of a pair of nodes driven in opposition, from the phasors of
    the current into each node and of its voltage."""
    values = (current_p, current_n, voltage_p, voltage_n)
    if not (frequency_hz > 0 and all(math.isfinite(part) for value in values for part in (value.real, value.imag))):
        raise MeasurementError(f"no capacitance from {values} at {frequency_hz} Hz")
    if abs(voltage_p - voltage_n) == 0:
        raise MeasurementError("the nodes do not move apart")
    admittance = (current_p - current_n) / (voltage_p - voltage_n)
    capacitance = admittance.imag / (2 * math.pi * frequency_hz)
    if not capacitance > 0:
        raise MeasurementError(f"the nodes' susceptance {admittance.imag:.3g} S is not capacitive")
    if abs(admittance.real) > abs(admittance.imag):
        raise MeasurementError(f"the nodes are more resistive ({admittance.real:.3g} S) than capacitive")
    return capacitance


def capacitances(figures, prefixes, frequency_hz=CAPACITANCE_HZ):
    """Capacitance per side of the summing nodes of each copy, {prefix: farads}.

    The AC sources run from the 1 Gohm side to the summing nodes, so their current flows into them.
    """
    missing = [name for name in capacitance_names(prefixes) if name not in figures]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    found = {}
    for p in prefixes:
        phasor = lambda name, side: complex(figures[f"{name}re_{p}{side}"], figures[f"{name}im_{p}{side}"])
        found[p] = differential_capacitance(phasor("i", "p"), phasor("i", "n"), phasor("v", "p"), phasor("v", "n"),
                                            frequency_hz)
    return found


def largest_by_phase(per_phase):
    """The phase with the largest capacitance, and that capacitance."""
    if not per_phase:
        raise MeasurementError("no phases measured")
    phase = max(per_phase, key=per_phase.get)
    return phase, per_phase[phase]


def summing_capacitance(corner, table):
    """Capacitance of each summing node to ground in farads, everything but the filter's own
    capacitors, in the phase where it is largest."""
    on_by_phase = summing_units_on(table)
    on_counts = sorted(set(on_by_phase.values()))
    prefixes = capacitance_prefixes(on_counts)
    name = "ota_summing"
    output = blockbench.run(corner, name, f"reeve_ota summing-node capacitance at {corner.name}",
                            capacitance_deck(table, on_counts))
    found = capacitances(blockbench.figures(output, capacitance_names(prefixes)), prefixes)
    summing, _ = otabench.filter_units(table)
    wire_f = summing * netlist.WIRE_PER_CONNECTION_F
    for units in on_counts:
        total_f, switches_f = found[f"cs{units}"], found[f"sw{units}"]
        phases = ", ".join(str(k) for k, v in on_by_phase.items() if v == units)
        print(f"{units} of {summing} switch units on (phase {phases}): {total_f * 1e15:.1f} fF per side,"
              f" OTA input {(total_f - switches_f) * 1e15:.1f} fF, switch units {(switches_f - wire_f) * 1e15:.1f} fF,"
              f" wires {wire_f * 1e15:.1f} fF")
    phase, largest_f = largest_by_phase({phase: found[f"cs{units}"] for phase, units in on_by_phase.items()})
    print(f"summing-node capacitance {largest_f * 1e15:.1f} fF per side, largest in phase {phase}")
    return largest_f

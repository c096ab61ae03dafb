"""Noise of the OTA in each of the eleven phases, referred to its input, for the behavioural model."""

import argparse
import math
import re
import sys
from typing import NamedTuple

from reeve import blockbench, captable, netlist, otabench, synthesis
from reeve.common import ORDER
from reeve.measure import MeasurementError

NAME = "ota_noise"
START_HZ = 100.0
STOP_HZ = 10e9
POINTS_PER_DECADE = 20
DENSITY_HZ = 10e6
GAIN_HZ = 1e3
PHASES = range(1, synthesis.PHASES + 1)
GROUPS = ("input_pair", "folding_sources", "sinks", "cascodes", "tail")
RESISTOR_AID = re.compile(r"^r(\S+) (\S+) (\S+) 1e9$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def frequency_index(frequency_hz):
    """Index of a frequency on the logarithmic sweep, which must fall on one of its points."""
    steps = math.log10(frequency_hz / START_HZ) * POINTS_PER_DECADE
    if abs(steps - round(steps)) > 1e-9 or not 0 <= steps <= math.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE:
        raise ValueError(f"{frequency_hz:g} Hz is not a point of the sweep")
    return int(round(steps))


def dump_phase_of(phase):
    """The dump group that a phase moves into the summing node, None in an update phase."""
    if 1 <= phase <= ORDER:
        return phase
    if phase == synthesis.PHASES:
        return synthesis.PHASES
    if ORDER < phase < synthesis.PHASES:
        return None
    raise ValueError(f"no phase {phase}")


def dumped_caps(table, phase):
    dump = dump_phase_of(phase)
    return [] if dump is None else netlist.dump_groups(table)[dump]


def summing_parasitic_f(table):
    """The filter netlist's estimate of each summing node's switches and wiring."""
    return netlist.generate(table)[2]


def noise_gain(table, phase, parasitic_f=None):
    """Low-frequency noise gain (C_f + C_node) / C_f of a phase, per side at typical.

    C_node is the capacitance dumped into the summing node plus its parasitic, by default
    the filter netlist's estimate. The OTA's own input capacitance is not in it, so an input
    variance divided by this gain keeps that capacitance's share inside the OTA.
    """
    if parasitic_f is None:
        parasitic_f = summing_parasitic_f(table)
    if not (math.isfinite(parasitic_f) and parasitic_f >= 0):
        raise ValueError(f"summing parasitic {parasitic_f} F is not a capacitance")
    feedback_f = table.integrating(otabench.feedback_index(phase)).value()
    node_f = sum(cap.value() for cap in dumped_caps(table, phase)) + parasitic_f
    return (feedback_f + node_f) / feedback_f


class QuietCopy(otabench.Copy):
    """A copy whose 1 Gohm operating-point aids carry no thermal noise.

    A 1 Gohm resistor gives 4 fA/rtHz, which the summing node's few pF turn into a large
    output noise below a few hundred hertz. Each aid becomes a VCCS across its own nodes,
    the same 1 nS and noiseless.
    """

    def add(self, text=""):
        found = RESISTOR_AID.match(text)
        if found:
            name, a, b = found.groups()
            text = f"g{name} {a} {b} {a} {b} 1n"
        super().add(text)


def phase_copy(table, phase):
    """The OTA in one phase's capacitor configuration, with a noise input in series with its
    gate on sump, and the CMFB as it stands at the phase's end (cm1 closed, cm2 open)."""
    feedback = otabench.feedback_index(phase)
    copy = QuietCopy(f"p{phase}", table, ("on", "off"))
    p = copy.prefix
    copy.core("on", "off", gates=("gp", "sumn"))
    copy.add(f"* {p}: noise input of the analysis, 0 V in series with the OTA gate on sump")
    copy.add(f"v{p}_nin {copy.net('gp')} {copy.net('sump')} dc 0 ac 1")
    copy.feedback(feedback, "on", "off")
    if dump_phase_of(phase) is None:
        for cap in otabench.update_phase_caps(table, phase):
            copy.sampled(cap, "on", "on", "off", "off")
    else:
        copy.dumped(dumped_caps(table, phase))
    copy.summing_aid()
    copy.cmc_aid()
    copy.add(f"v{p}_cmlink {copy.net('cmfb')} {copy.net('cmc')} 0")
    copy.loads()
    return copy


def ota_devices(cells_text):
    """Transistors of reeve_ota by role, as {group: [(instance, model)]}, from a cell netlist.

    Roles follow the gate and the nets that a device joins, so the extracted and the
    schematic netlists sort alike. Dummies with drain and source on one net are left out.
    """
    inside, groups = False, {group: [] for group in GROUPS}
    for line in cells_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == "reeve_ota":
            inside = True
            continue
        if fields[0].lower() == ".ends" and inside:
            break
        if not inside or not fields[0].lower().startswith("x") or len(fields) < 6 or "fet" not in fields[5]:
            continue
        name, drain, gate, source, _, model = fields[:6]
        if drain == source:
            continue
        channel = {drain, source}
        if gate in ("inp", "inn"):
            group = "input_pair"
        elif gate == "vbp":
            group = "folding_sources"
        elif gate in ("vbn", "cmc") and channel & {"sinka", "sinkb"}:
            group = "sinks"
        elif gate in ("vbcp", "vbcn"):
            group = "cascodes"
        elif gate == "vbn" and "tail" in channel:
            group = "tail"
        else:
            raise MeasurementError(f"reeve_ota device {name} fits no noise group")
        groups[group].append((name.lower(), model))
    if not inside:
        raise MeasurementError("the cell netlist has no reeve_ota")
    empty = [group for group, devices in groups.items() if not devices]
    if empty:
        raise MeasurementError(f"reeve_ota has no devices for {', '.join(empty)}")
    return groups


def contribution_vector(prefix, instance, model):
    return f"onoise.m.x{prefix}_ota.{instance}.m{model}"


def deck_body(table, devices, phase):
    """One phase's deck. Each phase runs on its own, because a noise analysis of one copy in a deck
    of eleven solves all eleven at every point."""
    density = frequency_index(DENSITY_HZ)
    gain = frequency_index(GAIN_HZ)
    p = f"p{phase}"
    lines = [
        f"* OTA, CMFB and bias in the capacitor configuration of phase {phase}",
        "* The operating-point aids are 1 nS VCCS rather than 1 Gohm resistors, so that they add no noise.",
        "",
    ] + otabench.supply_sources() + [
        "* slicer threshold pins straight on their sources, so that no bench resistor adds noise",
        "vthp thp 0 0.95",
        "vthn thn 0 0.85",
        "",
    ] + otabench.static_lines() + [""] + phase_copy(table, phase).lines + [
        "",
        ".control",
        "set sqrnoise",
        "",
        "* integrated output noise, then its spectrum; the summary count of 1 keeps each device's part",
        f"noise v({p}_outp,{p}_outn) v{p}_nin dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g} 1",
        "let total = onoise_total",
        f"echo \"noise_total_{p} = $&total\"",
        "setplot noise1",
        "let lowest = vecmin(onoise_spectrum)",
        f"echo \"spectrum_min_{p} = $&lowest\"",
        f"let gain = sqrt(onoise_spectrum[{gain}] / inoise_spectrum[{gain}])",
        f"echo \"gate_gain_{p} = $&gain\"",
        f"let density = inoise_spectrum[{density}]",
        f"echo \"input_density_{p} = $&density\"",
        f"let point = frequency[{density}]",
        f"echo \"density_hz_{p} = $&point\"",
        f"let output = onoise_spectrum[{density}]",
        f"echo \"output_density_{p} = $&output\"",
        "",
        f"* OTA devices at {DENSITY_HZ / 1e6:g} MHz",
    ]
    for group in GROUPS:
        for instance, model in devices[group]:
            lines += [f"let part = {contribution_vector(p, instance, model)}[{density}]",
                      f"echo \"part_{instance}_{p} = $&part\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class PhaseFigures(NamedTuple):
    """One phase's integrated output noise (V^2), low-frequency gain from the gate source, input
    density at 10 MHz (V^2/Hz) and the shares of the output noise there by OTA device group."""
    output_variance: float
    gate_gain: float
    input_density: float
    shares: dict


def read_figures(output, names):
    """Figures printed as 'name = number', each once; a nan or inf raises."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{name} is printed as {text}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {text}")
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found


def parse_phase(output, phase, devices):
    p = f"p{phase}"
    kinds = ("noise_total", "spectrum_min", "gate_gain", "input_density", "density_hz", "output_density")
    parts = {instance: f"part_{instance}_{p}" for group in GROUPS for instance, _ in devices[group]}
    values = read_figures(output, [f"{kind}_{p}" for kind in kinds] + list(parts.values()))

    # The kit can give a device negative thermal noise, which reads as a low or negative total.
    negative = [name for name, value in values.items() if value < 0]
    if negative:
        raise MeasurementError(f"negative noise: {', '.join(negative)}")
    for kind in ("noise_total", "spectrum_min", "output_density", "input_density", "gate_gain"):
        if values[f"{kind}_{p}"] <= 0:
            raise MeasurementError(f"phase {phase}: {kind} is zero")
    if abs(values[f"density_hz_{p}"] / DENSITY_HZ - 1) > 1e-6:
        raise MeasurementError(f"phase {phase}: the density point lies at {values[f'density_hz_{p}']:g} Hz")

    output_density = values[f"output_density_{p}"]
    shares = {group: sum(values[parts[instance]] for instance, _ in devices[group]) / output_density
              for group in GROUPS}
    if sum(shares.values()) > 1 + 1e-6:
        raise MeasurementError(f"phase {phase}: the OTA's devices carry {sum(shares.values()):.4f} of the output noise")
    return PhaseFigures(values[f"noise_total_{p}"], values[f"gate_gain_{p}"], values[f"input_density_{p}"], shares)


class NoiseFigures(NamedTuple):
    """Each phase's figures, noise gain from the capacitors and input variance (V^2)."""
    phases: dict
    gains: dict
    variances: dict


def referred(found, table, parasitic_f=None):
    """Input variances of the phases' figures, each output variance over its noise gain squared."""
    if parasitic_f is None:
        parasitic_f = summing_parasitic_f(table)
    gains = {phase: noise_gain(table, phase, parasitic_f) for phase in found}
    variances = {phase: figures.output_variance / gains[phase] ** 2 for phase, figures in found.items()}
    return NoiseFigures(found, gains, variances)


def measure(corner, table, phases=PHASES):
    """All the figures of the noise decks at a corner."""
    if not corner.netlist.is_file():
        raise MeasurementError(f"no file {corner.netlist}")
    devices = ota_devices(corner.netlist.read_text())
    found = {}
    for phase in phases:
        name = f"{NAME}_p{phase}"
        output = blockbench.run(corner, name, f"{name}: OTA output noise in phase {phase}",
                                deck_body(table, devices, phase))
        found[phase] = parse_phase(output, phase, devices)
    return referred(found, table)


def phase_noise(corner, table):
    """{phase: input variance in V^2}, differential, for phases 1 to 11.

    Each is the integrated differential output noise that the phase's end freezes, from 100 Hz
    to 10 GHz, over the phase's low-frequency noise gain (noise_gain) squared.
    """
    return measure(corner, table).variances


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA noise per phase at the corner of the environment")
    parser.add_argument("--table", default=otabench.TABLE_PATH)
    args = parser.parse_args(argv)
    table = captable.load(args.table)
    figures = measure(blockbench.Corner.from_environment(), table)
    for phase in PHASES:
        found = figures.phases[phase]
        print(f"phase {phase:2d}: input {math.sqrt(figures.variances[phase]) * 1e6:7.2f} uV rms,"
              f" output {math.sqrt(found.output_variance) * 1e6:7.2f} uV rms,"
              f" noise gain {figures.gains[phase]:.4f}, from the gate source {found.gate_gain:.4f}")
    heaviest = otabench.heaviest_update_phase(table)
    found = figures.phases[heaviest]
    print(f"phase {heaviest}: input density at {DENSITY_HZ / 1e6:g} MHz"
          f" {math.sqrt(found.input_density) * 1e9:.2f} nV/rtHz, shares of the output noise there:")
    for group in GROUPS:
        print(f"  {group} {found.shares[group]:.3f}")
    print(f"  the rest {1 - sum(found.shares.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The model's parameters from the block benches of one corner."""

import os
import time
from pathlib import Path

import numpy as np

from reeve import blockbench, model, modelrows, offsets, otanoise, otaparams, switchcharge
from reeve.common import MIM_CA_HIGH, MIM_CA_LOW, MIM_CA_NOM, MIM_DW_HIGH, MIM_DW_LOW, MIM_DW_NOM
from reeve.measure import MeasurementError

MIM_CORNERS = {
    "typ": (MIM_CA_NOM, MIM_DW_NOM),
    "high": (MIM_CA_HIGH, MIM_DW_HIGH),
    "low": (MIM_CA_LOW, MIM_DW_LOW),
}
# The capacitor draws of a mismatch sample follow its seed, offset from the stopband draws
CAP_SEED_BASE = 1000


def mim_corner(name):
    if name not in MIM_CORNERS:
        raise MeasurementError(f"no MIM corner {name!r}")
    return MIM_CORNERS[name]


class Stopwatch:
    def __init__(self):
        self.times = {}

    def run(self, name, function, *args):
        start = time.process_time()
        children = _children_time()
        result = function(*args)
        self.times[name] = time.process_time() - start + _children_time() - children
        return result


def _children_time():
    times = os.times()
    return times.children_user + times.children_system


def parameters(corner, table, log=print):
    """Runs every block bench at the corner and returns the model's Parameters."""
    watch = Stopwatch()
    input_v, output_v = watch.run("transfer", otaparams.transfer, corner, table)
    residual = watch.run("settling", otaparams.settling, corner, table)
    summing_f = watch.run("summing", otaparams.summing_capacitance, corner, table)
    noise = watch.run("noise", otanoise.measure, corner, table)
    charges = watch.run("charges", switchcharge.switch_charges, corner, table)
    ota_offset_v, slicer_offset_v = watch.run("offsets", offsets.offsets, corner)
    ca, dw = mim_corner(corner.cap)
    top_constant, top_per_v = switchcharge.top_split(charges)

    errors = {}
    if corner.mismatch:
        rng = np.random.default_rng(CAP_SEED_BASE + int(corner.seed))
        errors = model.draw_cap_errors(table, rng, ca, dw)

    found = model.Parameters(
        transfer_in_v=input_v,
        transfer_out_v=output_v,
        settle_residual=residual,
        switch_charge_c={"feedback": charges["feedback"][1], "top": top_constant, "short": charges["short"][1]},
        switch_charge_per_v={"top": top_per_v},
        summing_f=summing_f,
        noise_input_v2=otanoise.referred(noise.phases, table, summing_f).variances,
        temperature_c=corner.temp_c,
        ca=ca,
        dw=dw,
        cap_errors=errors,
        slicer_offset_v=slicer_offset_v,
    )
    describe(found, charges, ota_offset_v, log)
    for name, seconds in watch.times.items():
        log(f"{name} block bench: {seconds:.1f} s of CPU")
    return found


def slope_gain_db(input_v, output_v, level_v):
    """Gain of the transfer's segment that holds the output level, dB."""
    slopes = np.diff(output_v) / np.diff(input_v)
    middle = (output_v[1:] + output_v[:-1]) / 2
    return 20 * np.log10(np.interp(level_v, middle, slopes))


def describe(found, charges, ota_offset_v, log=print):
    """The block figures behind the model, for the run's record."""
    inputs, outputs = found.transfer_in_v, found.transfer_out_v
    crossing = float(np.interp(0.0, outputs, inputs))
    gains = ", ".join(f"{slope_gain_db(inputs, outputs, level):.2f} dB at {level:+.2f} V"
                      for level in (-0.66, -0.33, 0.0, 0.33, 0.66))
    log(f"OTA transfer: offset {crossing * 1e3:.4f} mV, gain {gains}, output from {outputs[0]:+.3f} to"
        f" {outputs[-1]:+.3f} V")
    log(f"OTA offset in unity feedback (offset deck) {ota_offset_v * 1e3:.4f} mV,"
        f" slicer offset {found.slicer_offset_v * 1e3:.4f} mV")
    log("settling residual " + ", ".join(f"{r:+.3e} in phase {p}" for p, r in sorted(found.settle_residual.items())))
    log(f"summing-node parasitic {found.summing_f * 1e15:.1f} fF per side")
    log("switch charge per unit, p half and p less n: " + ", ".join(
        f"{name} {side * 1e15:+.4f} fC and {difference * 1e18:+.2f} aC" for name, (side, difference) in charges.items()))
    log(f"top-plate charge per unit {found.switch_charge_c['top'] * 1e18:+.2f} aC and"
        f" {found.switch_charge_per_v['top'] * 1e18:+.2f} aC per volt of the sample")
    log("OTA noise referred to its input, uVrms: " + ", ".join(
        f"p{p} {np.sqrt(v) * 1e6:.1f}" for p, v in sorted(found.noise_input_v2.items())))
    if found.cap_errors:
        worst = max(found.cap_errors, key=lambda name: abs(found.cap_errors[name]))
        log(f"capacitor draw: largest error {found.cap_errors[worst] * 100:+.4f} % on {worst}")


def corner_of_deck_run(environ=None):
    """The corner of a deck bench's run, for its post script.

    signoff gives a post script SIGNOFF_HEADER, but writes the header into the deck itself and not
    into that file, so the header is taken from the top of run.sp, up to its cells.
    """
    environ = os.environ if environ is None else environ
    corner = blockbench.Corner.from_environment(environ)
    if corner.header.is_file():
        return corner
    deck = corner.directory / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"neither {corner.header} nor {deck} exists")
    lines = deck.read_text().splitlines()
    cells = next((k for k, line in enumerate(lines) if line.split()[:1] == [".include"]
                  and Path(line.split()[1]).name == corner.netlist.name), None)
    if cells is None:
        raise MeasurementError(f"{deck} does not include {corner.netlist.name}")
    header = corner.directory / "model_header.spice"
    header.write_text("\n".join(lines[:cells]) + "\n")
    corner.header = header
    return corner


def figures(table, parameters, design):
    """The model's figures at the corner of parameters, in the order the bench prints them."""
    found = {}
    for frequency in modelrows.GAIN_FREQUENCIES_HZ:
        found[f"gain_dev_{frequency / 1e3:.0f}k_db"] = modelrows.gain_deviation_db(table, parameters, frequency,
                                                                                 design)
    found["stopband_yield_pct"], found["stopband_worst_db"] = modelrows.stopband_yield_pct(table, parameters)
    found["thd_20k_dbc"] = modelrows.thd_dbc(table, parameters)
    found["noise_uvrms"] = modelrows.noise_uvrms(table, parameters)
    terms = model.noise_terms(table, parameters, modelrows.switches(table))
    ota = sum(value for name, value in terms.items() if name[0] == "ota")
    found["noise_ktc_uvrms"] = float(np.sqrt(sum(terms.values()) - ota) * 1e6)
    found["noise_ota_uvrms"] = float(np.sqrt(ota) * 1e6)
    found["ook_bits_correct"] = modelrows.ook_bits_correct(table, parameters)
    levels, _, _ = modelrows.ook_decisions(table, parameters)
    threshold = modelrows.SLICER_THRESHOLD_V + parameters.slicer_offset_v
    found["ook_margin_mv"] = float(np.min(np.abs(levels - threshold)) * 1e3)
    return found

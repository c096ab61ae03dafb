"""Step agreement: strobed transistor samples against the behavioural model at the same corner."""

import os
import sys
from pathlib import Path

import numpy as np

from reeve import captable, gaps, measure, model, modelbench, modelrows

# 24 samples judged from the first that the step reaches, sample 3
SAMPLES = 24
# the deck's gap window holds the rising clk edges of one whole sample and the next p1, and its first
# window the eleven that end the phases of the first running sample
GAP_BOUNDARIES = 12
FIRST_GAP_BOUNDARIES = 11
# First strobe by the phase count: the 87th clk edge, clk rising from the end of the 1 us supply
# ramp (benches/common/reeve_fixture.spice), about 1 ns after the edge
FIRST_STROBE = 1e-6 + 86 * measure.CLOCK_PERIOD + 1e-9
STEP_VOLTS = 0.4
STEP_SAMPLE = 2
STEP_PHASE = 8
FIRST_JUDGED = STEP_SAMPLE + 1
# Output is read this long before the strobe rises, late in phase 11.
READ_LEAD = 2e-9


def step_errors(measured, expected):
    """Worst error over the samples that the step reaches, and over those before it, in mV."""
    if len(measured) != FIRST_JUDGED + SAMPLES:
        raise measure.MeasurementError(f"{len(measured)} samples, {FIRST_JUDGED + SAMPLES} expected")
    after = measure.worst_error_mv(measured[FIRST_JUDGED:], expected[FIRST_JUDGED:])
    before = measure.worst_error_mv(measured[:FIRST_JUDGED], expected[:FIRST_JUDGED])
    return after, before


def main(run_dir, table_path):
    time, signals = measure.read_wrdata(run_dir / "step.txt", ["out", "strobe", "input", "common"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    strobes = measure.rising_edges(time, signals["strobe"], vdd / 2)
    measure.check_first_strobe(strobes, FIRST_STROBE)
    count = FIRST_JUDGED + SAMPLES
    measure.check_strobe_period(strobes, count)
    strobes = strobes[:count]

    # the step must start within the first quarter of phase 8 of sample 2
    edges = measure.rising_edges(time, signals["input"], STEP_VOLTS / 2)
    if len(edges) != 1:
        raise measure.MeasurementError(f"found {len(edges)} input steps, expected one")
    start = measure.phase_start(strobes, STEP_SAMPLE, STEP_PHASE)
    if not start <= edges[0] <= start + measure.CLOCK_PERIOD / 4:
        raise measure.MeasurementError(f"input step at {edges[0]:.4e} s, phase 8 of sample 2 starts at {start:.4e} s")

    measured = measure.sample_before(time, signals["out"], strobes, READ_LEAD)
    inputs = np.where(np.arange(count) >= FIRST_JUDGED, STEP_VOLTS, 0.0)
    table = captable.load(table_path)
    parameters = modelbench.parameters(modelbench.corner_of_deck_run(), table)
    expected = model.simulate(table, inputs, parameters, modelrows.switches(table))
    ideal = model.simulate(table, inputs)
    np.savetxt(run_dir / "step_samples.txt", np.column_stack([measured, expected, ideal]),
               header="transistors model ideal")
    print(f"ideal_step_error_mv = {step_errors(measured, ideal)[0]:.3f}")
    after, before = step_errors(measured, expected)
    print(f"step_error_mv = {after:.3f}")
    print(f"before_step_error_mv = {before:.3f}")
    common = measure.sample_before(time, signals["common"], strobes, READ_LEAD)
    print(f"startup_cm_mv = {abs(common[0] - measure.VCM) * 1e3:.3f}")
    print(f"cm_strobe_mv = {measure.common_mode_error_mv(common):.3f}")
    gaps.print_figures(gaps.judge_wrdata(run_dir / "first_lines.txt", vdd / 2, FIRST_GAP_BOUNDARIES), "first_")
    gaps.print_figures(gaps.judge_wrdata(run_dir / "lines.txt", vdd / 2, GAP_BOUNDARIES))


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]), Path("design/reeve_captable.csv"))
    except (KeyError, ValueError, measure.MeasurementError) as error:
        print(f"filter_step: {error}", file=sys.stderr)
        sys.exit(1)

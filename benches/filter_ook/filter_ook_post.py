"""Bits of the OOK pattern as the sequencer's data output gives them."""

import os
import sys
from pathlib import Path

import numpy as np

from reeve import captable, gaps, measure, model, ook

PATTERN = [1, 0, 1, 1]
SAMPLES_PER_BIT = 10
BIT_PERIOD = 20e-6
# the deck's first bit edge, 0.4 of a clock into phase 8 of sample 1
BIT_OFFSET = 7.4 * measure.CLOCK_PERIOD
# least distance of a bit edge from a phase boundary
GRID_MARGIN = 20e-9
RESPONSE_SAMPLES = 60
# the deck's gap window holds the rising clk edges of one whole sample and the next p1
GAP_BOUNDARIES = 12
# common mode read this long before each strobe rises, late in phase 11
READ_LEAD = 2e-9


def decision_samples(strobes, table):
    """Decision sample of each bit: its first sample plus the model's settled step delay."""
    response = model.simulate(table, np.ones(RESPONSE_SAMPLES))
    delay = ook.decision_delay(response, SAMPLES_PER_BIT)
    samples = []
    for bit in range(len(PATTERN)):
        edge = strobes[0] + BIT_OFFSET + bit * BIT_PERIOD
        if ook.boundary_distance(strobes, edge) < GRID_MARGIN:
            raise measure.MeasurementError(f"bit {bit} starts {edge:.4e} s, on a phase boundary")
        samples.append(ook.first_sample_seeing(strobes, edge) + delay)
    return samples, delay


def main(run_dir, table_path):
    time, signals = measure.read_wrdata(run_dir / "ook.txt", ["data", "strobe", "out", "common"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    strobes = measure.rising_edges(time, signals["strobe"], vdd / 2)
    samples, delay = decision_samples(strobes, captable.load(table_path))
    measure.check_strobe_period(strobes, samples[-1] + 1)
    print(f"decision {delay} samples after each bit's first sample: samples {samples}")

    # data takes the slicer's decision one clock after the strobe rises
    instants = [strobes[sample] + 2 * measure.CLOCK_PERIOD for sample in samples]
    levels = measure.sample_before(time, signals["data"], instants, 0.0)
    print(f"bits_correct = {measure.bits_correct(list(levels), PATTERN, vdd)}")
    common = measure.sample_before(time, signals["common"], strobes, READ_LEAD)
    print(f"cm_strobe_mv = {measure.common_mode_error_mv(common):.3f}")
    gaps.print_figures(gaps.judge_wrdata(run_dir / "lines.txt", vdd / 2, GAP_BOUNDARIES))


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]), Path("design/reeve_captable.csv"))
    except (KeyError, measure.MeasurementError) as error:
        print(f"filter_ook: {error}", file=sys.stderr)
        sys.exit(1)

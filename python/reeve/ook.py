"""Where the OOK bench decides each bit: which sample first sees a bit, and how long after it."""

import numpy as np

from reeve.measure import CLOCK_PERIOD, MeasurementError, phase_start

# The input capacitors sample u in phase 6, so a sample sees an input that is there when phase 6 ends.
SAMPLING_PHASE = 6


def decision_delay(response, samples_per_bit):
    """Samples after a bit's first sample at which the step response is nearest its final value.

    response is the filter's output for a unit step seen first by sample 0, long enough to show
    its final value as its last entry.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size <= samples_per_bit or not np.all(np.isfinite(response)):
        raise MeasurementError("the step response must be finite and longer than one bit")
    if samples_per_bit < 1:
        raise MeasurementError("a bit must last at least one sample")
    final = response[-1]
    if abs(final) < 1e-6:
        raise MeasurementError("the step response has no final value")
    return int(np.argmin(np.abs(response[:samples_per_bit] - final)))


def first_sample_seeing(strobes, instant):
    """First sample whose input sampling ends after instant; sample 0 ends at the first strobe."""
    sample = 1
    while phase_start(strobes, sample, SAMPLING_PHASE + 1) <= instant:
        sample += 1
        if sample > len(strobes):
            raise MeasurementError(f"no strobe follows the instant {instant:.4e} s")
    return sample


def boundary_distance(strobes, instant):
    """Time from instant to the nearest phase boundary of the strobe grid."""
    offset = (instant - strobes[0]) % CLOCK_PERIOD
    return min(offset, CLOCK_PERIOD - offset)

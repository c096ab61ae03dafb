"""Output common mode at the first strobe after clear, and when the CMFB and bias settled."""

import os
import sys
from pathlib import Path

from reeve import gaps, measure

READ_LEAD = 2e-9
# First strobe by the phase count: the 87th clk edge, clk rising from the end of the 1 us supply
# ramp (benches/common/reeve_fixture.spice), about 1 ns after the edge
FIRST_STROBE = 1e-6 + 86 * measure.CLOCK_PERIOD + 1e-9
# Bands for settled: the output common mode against the 20 mV row, the biases to a few mV
BANDS_V = {"common": 5e-3, "vbn": 2e-3, "vbp": 2e-3}
# the deck's gap window holds the eleven rising clk edges that end the phases of the first running sample
GAP_BOUNDARIES = 11


def main(run_dir):
    time, signals = measure.read_wrdata(run_dir / "startup.txt", ["common", "strobe", "vdd", "vbn", "vbp", "clr"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    strobes = measure.rising_edges(time, signals["strobe"], vdd / 2)
    measure.check_first_strobe(strobes, FIRST_STROBE)
    common = measure.sample_before(time, signals["common"], strobes[:1], READ_LEAD)[0]
    supply_up = measure.rising_edges(time, signals["vdd"], 0.99 * vdd)
    if len(supply_up) == 0:
        raise measure.MeasurementError("the supply never reaches 99% of vdd")
    print(f"startup_cm_mv = {abs(common - measure.VCM) * 1e3:.3f}")
    print(f"first_strobe_us = {strobes[0] * 1e6:.4f}")

    # Start-up is judged up to two clocks before clr falls. The windows close again one clock
    # before it, and the lines switching from there kick the outputs and biases.
    clear_end = measure.falling_edges(time, signals["clr"], vdd / 2)
    if len(clear_end) == 0:
        raise measure.MeasurementError("clr never falls")
    until = clear_end[-1] - 2 * measure.CLOCK_PERIOD
    # Each node twice: as it is, within the band of its value at that instant, and as its mean over
    # one clock, which the CMFB's clocked kicks leave alone (vbn ripples by 2.4 mV at ff_cold, more
    # than its band, so only its mean says when it settled).
    for name in ("common", "vbn", "vbp"):
        settled = measure.settling_time(time, signals[name], until, BANDS_V[name])
        print(f"{name}_settle_us = {(settled - supply_up[0]) * 1e6:.3f}")
        grid, mean = measure.clock_average(time, signals[name], measure.CLOCK_PERIOD)
        settled = measure.settling_time(grid, mean, until, BANDS_V[name])
        print(f"{name}_mean_settle_us = {(settled - supply_up[0]) * 1e6:.3f}")

    gaps.print_figures(gaps.judge_wrdata(run_dir / "lines.txt", vdd / 2, GAP_BOUNDARIES))


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, measure.MeasurementError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)

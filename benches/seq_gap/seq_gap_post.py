"""Gap, early lead and strobe lead of the seq_gap run, from its wrdata file."""

import os
import sys
from pathlib import Path

from reeve import gaps
from reeve.measure import MeasurementError, read_wrdata, rising_edges

BOUNDARIES = 12
CMFB_EVENTS = (
    ("cm1 off", ("cm1", "falling"), ("cm1_b", "rising")),
    ("cm2 on", ("cm2", "rising"), ("cm2_b", "falling")),
    ("cm2 off", ("cm2", "falling"), ("cm2_b", "rising")),
    ("cm1 on", ("cm1", "rising"), ("cm1_b", "falling")),
)


def cmfb_spans(time, waves, threshold, edges):
    """Earliest and latest crossing of each CMFB event after the rising clk, over every edge."""
    spans = []
    for label, *signals in CMFB_EVENTS:
        delays = []
        for edge in edges:
            for name, direction in signals:
                rising, falling = gaps.crossings(time, waves[name], threshold, edge, edge + gaps.WINDOW)
                found = rising if direction == "rising" else falling
                delays.extend(found[:1] - edge)
        if not delays:
            raise MeasurementError(f"no {label} crossing after any judged edge")
        spans.append((label, min(delays), max(delays)))
    return spans


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = [name + suffix for name in gaps.EARLY_LINES + gaps.LATE_LINES for suffix in ("", "_b")]
    names = ["clk", "strobe"] + lines + ["cm1", "cm1_b", "cm2", "cm2_b"]
    time, waves = read_wrdata(run / "seq_gap.txt", names)

    edges = rising_edges(time, waves["clk"], vdd / 2)
    if len(edges) != BOUNDARIES:
        raise MeasurementError(f"found {len(edges)} rising clk edges in the saved window, need {BOUNDARIES}")

    result = gaps.judge(time, waves, vdd / 2, edges)
    for index, boundary in enumerate(result.boundaries):
        print(f"boundary {index} at {boundary.edge * 1e9:.2f} ns: gap {boundary.gap_min * 1e9:.3f} "
              f"to {boundary.gap_max * 1e9:.3f} ns, early lead {boundary.lead * 1e9:.3f} ns")
    spans = cmfb_spans(time, waves, vdd / 2, edges)
    print("cmfb after the rising clk: " + ", ".join(
        f"{label} {first * 1e9:.2f} to {last * 1e9:.2f} ns" for label, first, last in spans))
    if result.strobe_lead is None:
        raise MeasurementError("fb6e falls at none of the judged edges")
    print(f"gap_min_ns = {result.gap_min * 1e9:.3f}")
    print(f"gap_max_ns = {result.gap_max * 1e9:.3f}")
    print(f"lead_min_ns = {result.lead_min * 1e9:.3f}")
    print(f"strobe_lead_ns = {result.strobe_lead * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"seq_gap_post: {error}", file=sys.stderr)
        sys.exit(1)

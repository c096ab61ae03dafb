"""Non-overlap gap, early lead and strobe lead of the phase lines at the switch gates."""

from dataclasses import dataclass

import numpy as np

from reeve.measure import MeasurementError, read_wrdata, rising_edges

EARLY_LINES = (
    "fb1e", "fb2e", "fb3e", "fb4e", "fb5e", "fb6e",
    "vcm6e", "vcm7e", "vcm8e", "vcm9e", "vcm10e",
    "dmp1e", "dmp2e", "dmp3e", "dmp4e", "dmp5e", "dmp11e",
)
LATE_LINES = (
    "fb1", "fb2", "fb3", "fb4", "fb5", "fb6",
    "smp6", "smp7", "smp8", "smp9", "smp10",
    "dmp1", "dmp2", "dmp3", "dmp4", "dmp5", "dmp11",
    "sh6", "clr",
)
WINDOW = 40e-9


@dataclass
class Boundary:
    edge: float
    gap_min: float
    gap_max: float
    lead: float
    strobe_lead: float | None


@dataclass
class Gaps:
    boundaries: list
    gap_min: float
    gap_max: float
    lead_min: float
    strobe_lead: float | None


def crossings(time, wave, threshold, start, stop):
    """Rising and falling crossings of threshold in [start, stop), interpolated between points."""
    above = wave >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    inside = (at >= start) & (at < stop)
    rising = above[index + 1] & inside
    falling = ~above[index + 1] & inside
    return at[rising], at[falling]


def check_input(time, waves, threshold, edges, window):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be a finite, strictly increasing vector")
    names = [name + suffix for name in EARLY_LINES + LATE_LINES for suffix in ("", "_b")]
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasurementError(f"missing lines: {' '.join(missing)}")
    checked = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasurementError(f"{name}: not a finite vector of {time.size} points")
        checked[name] = wave
    if not np.isfinite(threshold) or threshold <= 0:
        raise MeasurementError(f"threshold {threshold} is not a positive voltage")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or np.any(np.diff(edges) <= window):
        raise MeasurementError("edges must be a list of instants at least one window apart")
    if edges[0] < time[0] or edges[-1] + window > time[-1]:
        raise MeasurementError("a judged window lies outside the simulated time")
    return time, checked, edges


def judge_boundary(time, waves, threshold, edge, window=WINDOW):
    """Gap, lead and strobe lead of the boundary at one clock edge.

    A late line turns its switch off falling and its complement rising. Any line of either kind
    turns its switch on rising, and its complement falling.
    """
    late_off, early_off, turn_on = [], [], []
    for names, off in ((LATE_LINES, late_off), (EARLY_LINES, early_off)):
        for name in names:
            rising, falling = crossings(time, waves[name], threshold, edge, edge + window)
            off.extend(falling)
            turn_on.extend(rising)
            rising, falling = crossings(time, waves[name + "_b"], threshold, edge, edge + window)
            off.extend(rising)
            turn_on.extend(falling)
    for what, found in (("late line turning off", late_off), ("early line turning off", early_off),
                        ("line turning on", turn_on)):
        if not found:
            raise MeasurementError(f"boundary at {edge * 1e9:.3f} ns: no {what}")

    strobe_lead = None
    _, fb6e_falls = crossings(time, waves["fb6e"], threshold, edge, edge + window)
    if "strobe" in waves and len(fb6e_falls):
        strobe_rises, _ = crossings(time, waves["strobe"], threshold, edge, edge + window)
        if not len(strobe_rises):
            raise MeasurementError(f"boundary at {edge * 1e9:.3f} ns: fb6e falls but strobe does not rise")
        strobe_lead = fb6e_falls[0] - strobe_rises[0]

    return Boundary(edge=edge, gap_min=min(turn_on) - max(late_off), gap_max=max(turn_on) - min(late_off),
                    lead=min(late_off) - max(early_off), strobe_lead=strobe_lead)


def judge(time, waves, threshold, edges, window=WINDOW):
    """Every boundary and the worst of each figure over them."""
    time, waves, edges = check_input(time, waves, threshold, edges, window)
    boundaries = [judge_boundary(time, waves, threshold, edge, window) for edge in edges]
    strobe_leads = [b.strobe_lead for b in boundaries if b.strobe_lead is not None]
    if "strobe" in waves and not strobe_leads:
        raise MeasurementError("strobe is given but fb6e falls at none of the judged edges")
    return Gaps(
        boundaries=boundaries,
        gap_min=min(b.gap_min for b in boundaries),
        gap_max=max(b.gap_max for b in boundaries),
        lead_min=min(b.lead for b in boundaries),
        strobe_lead=min(strobe_leads) if strobe_leads else None,
    )


SAVED_LINES = [name + suffix for name in EARLY_LINES + LATE_LINES + ("cm1", "cm2") for suffix in ("", "_b")]


def judge_wrdata(path, threshold, boundaries):
    """Judge the lines that a whole-circuit run wrote over a window of `boundaries` rising clk edges."""
    time, waves = read_wrdata(path, ["clk", "strobe"] + SAVED_LINES)
    edges = rising_edges(time, waves["clk"], threshold)
    if len(edges) != boundaries:
        raise MeasurementError(f"{path.name}: found {len(edges)} rising clk edges, need {boundaries}")
    return judge(time, waves, threshold, edges)


def print_figures(result, prefix=""):
    print(f"{prefix}gap_min_ns = {result.gap_min * 1e9:.3f}")
    print(f"{prefix}gap_max_ns = {result.gap_max * 1e9:.3f}")
    print(f"{prefix}lead_min_ns = {result.lead_min * 1e9:.3f}")
    print(f"{prefix}strobe_lead_ns = {result.strobe_lead * 1e9:.3f}")

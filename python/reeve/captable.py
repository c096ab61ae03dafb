"""Capacitor table of the filter: whole MIM units plus at most one fraction per capacitor."""

import csv
import math
from dataclasses import dataclass

import numpy as np

from reeve.common import (FRACTION_MIN_UM, MIM_CA_NOM, MIM_DW_NOM, ORDER, SAMPLE_RATE, UNIT_F,
                          UNIT_SIDE_UM, delta_response, mim_capacitance)

COLUMNS = ["name", "role", "from", "to", "sign", "units", "fraction_w_um", "fraction_l_um",
           "value_ff", "coefficient"]
RATIO_TOLERANCE = 1e-3
GRID_UM = 0.005
STATES = [f"x{i + 1}" for i in range(ORDER)]


@dataclass
class Capacitor:
    name: str
    role: str
    source: str
    target: str
    sign: int
    units: int
    fraction_w: float
    fraction_l: float
    coefficient: float

    def value(self, ca=MIM_CA_NOM, dw=MIM_DW_NOM):
        total = self.units * mim_capacitance(UNIT_SIDE_UM, UNIT_SIDE_UM, ca, dw)
        if self.fraction_w > 0:
            total += mim_capacitance(self.fraction_w, self.fraction_l, ca, dw)
        return total


class Table:
    def __init__(self, capacitors):
        self.capacitors = list(capacitors)
        self.by_name = {c.name: c for c in self.capacitors}
        for i in range(1, ORDER + 2):
            if f"C{i}" not in self.by_name:
                raise ValueError(f"capacitor table has no C{i}")

    def integrating(self, i):
        return self.by_name[f"C{i}"]

    def coefficients(self):
        """Capacitors that move charge: every role except the integrating capacitors."""
        return [c for c in self.capacitors if c.role != "integrating"]

    def state_space(self, ca=MIM_CA_NOM, dw=MIM_DW_NOM):
        """A, b, c, d as built, from the capacitor values."""
        a = np.zeros((ORDER, ORDER))
        b = np.zeros(ORDER)
        c = np.zeros(ORDER)
        d = 0.0
        output = self.integrating(ORDER + 1).value(ca, dw)
        for cap in self.coefficients():
            if cap.target == "y":
                ratio = cap.sign * cap.value(ca, dw) / output
                if cap.source == "u":
                    d += ratio
                else:
                    c[STATES.index(cap.source)] += ratio
                continue
            i = STATES.index(cap.target)
            ratio = cap.sign * cap.value(ca, dw) / self.integrating(i + 1).value(ca, dw)
            if cap.source == "u":
                b[i] += ratio
            else:
                a[i, STATES.index(cap.source)] += ratio
        return a, b, c, d

    def response(self, frequency_hz, sample_rate=SAMPLE_RATE, ca=MIM_CA_NOM, dw=MIM_DW_NOM):
        a, b, c, d = self.state_space(ca, dw)
        z = np.exp(2j * np.pi * np.atleast_1d(frequency_hz) / sample_rate)
        return delta_response(a, b, c, d, z)


# Rounding to units and one fraction

def fraction_for(value_f, ca=MIM_CA_NOM, dw=MIM_DW_NOM):
    """Grid-snapped w, l of a MIM with the given value, or None if under the kit minimum."""
    if value_f < mim_capacitance(FRACTION_MIN_UM, FRACTION_MIN_UM, ca, dw):
        return None
    side = max(FRACTION_MIN_UM, math.sqrt(value_f / ca) - dw)
    width = max(FRACTION_MIN_UM, round(side / GRID_UM) * GRID_UM)
    length = value_f / (ca * (width + dw)) - dw
    length = round(length / GRID_UM) * GRID_UM
    if length < FRACTION_MIN_UM or width > UNIT_SIDE_UM or length > UNIT_SIDE_UM:
        return None
    return round(width, 3), round(length, 3)


def realize(target_f, tolerance=RATIO_TOLERANCE / 2):
    """Units and fraction for a target value, or None when the rounding cannot hold."""
    unit = UNIT_F
    units = int(math.floor(target_f / unit))
    for whole in (units, units + 1):
        if whole > 0 and abs(whole * unit - target_f) <= tolerance * target_f:
            return whole, 0.0, 0.0
    fraction = fraction_for(target_f - units * unit)
    if fraction is None:
        return None
    built = units * unit + mim_capacitance(*fraction)
    if abs(built - target_f) > tolerance * target_f:
        return None
    return units, fraction[0], fraction[1]


def _row(name, role, source, target, coefficient, reference_f):
    placed = realize(abs(coefficient) * reference_f)
    if placed is None:
        return None
    sign = 1 if coefficient >= 0 else -1
    return Capacitor(name, role, source, target, sign, placed[0], placed[1], placed[2], coefficient)


def build(realization, sizing, search=8):
    """Table of the realization, moving each integrating capacitor up by whole units
    until every capacitor of its row rounds within tolerance."""
    a, b, c, d = realization.a, realization.b, realization.c, realization.d
    unit = UNIT_F
    rows = []
    for i in range(ORDER):
        base = int(round(sizing.integrating_f[i] / unit))
        for units in range(base, base + search):
            reference = units * unit
            row = [Capacitor(f"C{i + 1}", "integrating", STATES[i], STATES[i], 1, units, 0.0, 0.0, 1.0)]
            for j in range(ORDER):
                if a[i, j] != 0:
                    row.append(_row(f"Ca{i + 1}{j + 1}", "state", STATES[j], STATES[i], a[i, j], reference))
            if b[i] != 0:
                row.append(_row(f"Cb{i + 1}", "input", "u", STATES[i], b[i], reference))
            if None not in row:
                break
        else:
            raise ArithmeticError(f"no size of C{i + 1} rounds its row within tolerance")
        rows += row

    base = int(round(sizing.output_f / unit))
    for units in range(base, base + search):
        reference = units * unit
        row = [Capacitor("C6", "integrating", "y", "y", 1, units, 0.0, 0.0, 1.0)]
        for j in range(ORDER):
            if c[j] != 0:
                row.append(_row(f"Cc{j + 1}", "readout", STATES[j], "y", c[j], reference))
        row.append(_row("Cd", "direct", "u", "y", d, reference))
        if None not in row:
            break
    else:
        raise ArithmeticError("no size of C6 rounds the output row within tolerance")
    rows += row
    return Table(rows)


# File form

HEADER = ("# Generated by `PYTHONPATH=python python3 -m reeve.synthesis --table "
          "design/reeve_captable.csv` (python/reeve/synthesis.py); do not edit.")


def write(table, path, header=HEADER):
    with open(path, "w", newline="") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for cap in table.capacitors:
            writer.writerow([cap.name, cap.role, cap.source, cap.target, f"{cap.sign:+d}", cap.units,
                             f"{cap.fraction_w:.3f}", f"{cap.fraction_l:.3f}",
                             f"{cap.value() * 1e15:.3f}", f"{cap.coefficient:.6f}"])


def load(path):
    """Read a capacitor table; anything missing or malformed raises ValueError."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no capacitor table")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or [f.strip() for f in reader.fieldnames] != COLUMNS:
        raise ValueError(f"{path}: columns are {reader.fieldnames}, expected {COLUMNS}")
    capacitors = []
    valid_plates = set(STATES) | {"u", "y"}
    for number, record in enumerate(reader, start=2):
        try:
            if None in record or any(record[k] is None for k in COLUMNS):
                raise ValueError("wrong number of fields")
            cap = Capacitor(record["name"].strip(), record["role"].strip(), record["from"].strip(),
                            record["to"].strip(), int(record["sign"]), int(record["units"]),
                            float(record["fraction_w_um"]), float(record["fraction_l_um"]),
                            float(record["coefficient"]))
            if cap.sign not in (1, -1) or cap.units < 0:
                raise ValueError("bad sign or unit count")
            if cap.source not in valid_plates or cap.target not in valid_plates:
                raise ValueError("unknown plate")
            if cap.fraction_w > 0 and min(cap.fraction_w, cap.fraction_l) < FRACTION_MIN_UM:
                raise ValueError("fraction under the kit minimum")
            if cap.units == 0 and cap.fraction_w <= 0:
                raise ValueError("empty capacitor")
            stated = float(record["value_ff"]) * 1e-15
            if abs(stated - cap.value()) > 1e-3 * cap.value() + 1e-18:
                raise ValueError("value does not match its units and fraction")
        except (ValueError, TypeError, KeyError, AttributeError) as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        capacitors.append(cap)
    return Table(capacitors)

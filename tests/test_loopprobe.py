"""The differential Tian probe of ota_loop and ota_core on loops whose gain is known in closed form."""

import cmath
import math
import re
import subprocess

import numpy as np
import pytest

from reeve import otabench


def toy_copy(prefix, gm, r_out, c_out, r_back, c_sum, c_gate):
    """A differential transconductor closed through r_back onto capacitive summing nodes, crossed as
    the OTA's feedback is, with c_gate on each gate beyond the probe."""
    p = prefix
    return otabench.differential_probe(p) + [
        f"g{p}_n {p}_outn 0 {p}_gp {p}_gn {gm}",
        f"g{p}_p {p}_outp 0 {p}_gn {p}_gp {gm}",
        f"r{p}_on {p}_outn 0 {r_out}",
        f"r{p}_op {p}_outp 0 {r_out}",
        f"c{p}_on {p}_outn 0 {c_out}",
        f"c{p}_op {p}_outp 0 {c_out}",
        f"r{p}_bp {p}_outn {p}_sump {r_back}",
        f"r{p}_bn {p}_outp {p}_sumn {r_back}",
        f"c{p}_sp {p}_sump 0 {c_sum}",
        f"c{p}_sn {p}_sumn 0 {c_sum}",
        f"c{p}_gp {p}_gp 0 {c_gate}",
        f"c{p}_gn {p}_gn 0 {c_gate}",
    ]


def return_ratio(f, gm, r_out, c_out, r_back, c_sum, c_gate):
    """Loop gain of the differential half: the gate's current source 2 gm into the output, the
    feedback divider r_back to the summing node and gate together."""
    s = 2j * math.pi * f
    z_out = r_out / (1 + s * r_out * c_out)
    z_in = 1 / (s * (c_sum + c_gate))
    return 2 * gm * z_out * z_in / (z_out + r_back + z_in)


def margin(values):
    freqs = np.logspace(4, 10, 200001)
    gains = np.array([abs(return_ratio(f, *values)) for f in freqs])
    cross = freqs[np.argmax(gains < 1)]
    return 180 + math.degrees(cmath.phase(return_ratio(cross, *values))), cross


def run(tmp_path, lines):
    deck = tmp_path / "loop.spice"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures


def deck(clear, update):
    copies = otabench.DIFFERENTIAL_COPIES
    body = toy_copy("rs", *clear) + toy_copy("up", *update)
    control = [".control"] + otabench.differential_saves(copies) + ["save v(rs_sump) v(rs_sumn)", otabench.AC_SWEEP]
    control += otabench.differential_voltage_run(copies)
    control += ["let vinj = -(v(rs_sump) - v(rs_sumn)) / (v(rs_gp) - v(rs_gn))",
                "let mv = db(vinj)", "let pv = 180 / pi * cph(vinj)",
                "meas ac ugf_v when mv=0 fall=1", "meas ac ph_v find pv at=$&ugf_v",
                "let pm_voltage = 180 + ph_v", "echo \"pm_voltage = $&pm_voltage\""]
    control += otabench.differential_to_current(copies) + [otabench.AC_SWEEP]
    control += otabench.differential_loop_gain(copies) + otabench.DIFFERENTIAL_FIGURES
    control += ["let g1 = db(lrs[80])", "echo \"gain_1meg_db = $&g1\"", ".endc", ".end"]
    return ["* differential Tian probe on a known loop"] + body + control


# 3 mS a side into 2 pF, closed through 600 ohm onto 1.7 pF, crosses near 210 MHz with 54 degrees;
# voltage injection at the gate misses the back path's pole
CLEAR = (3e-3, 1e6, 2e-12, 600, 0.3e-12, 1.4e-12)
UPDATE = (2e-3, 1e6, 2e-12, 100, 2e-12, 1.4e-12)


def test_margin_of_a_known_loop(tmp_path):
    figures = run(tmp_path, deck(CLEAR, UPDATE))
    clear_pm, clear_cross = margin(CLEAR)
    update_pm, _ = margin(UPDATE)
    assert clear_pm < update_pm
    assert figures["pm_clear_deg"] == pytest.approx(clear_pm, abs=0.3)
    assert figures["pm_update_deg"] == pytest.approx(update_pm, abs=0.3)
    assert figures["ugf_clear_mhz"] == pytest.approx(clear_cross / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(clear_pm, abs=0.3)
    # 1 MHz is the 81st point of 40 a decade from 10 kHz
    expected = 20 * math.log10(abs(return_ratio(1e6, *CLEAR)))
    assert figures["gain_1meg_db"] == pytest.approx(expected, abs=0.05)
    # voltage injection alone reads the same loop 15 degrees or more too high
    assert figures["pm_voltage"] > clear_pm + 15


def test_worst_copy_in_either_order(tmp_path):
    figures = run(tmp_path, deck(UPDATE, CLEAR))
    clear_pm, _ = margin(CLEAR)
    assert figures["pm_update_deg"] == pytest.approx(clear_pm, abs=0.3)
    assert figures["pm_deg"] == pytest.approx(clear_pm, abs=0.3)


@pytest.mark.parametrize("probe", ["irs_injn", "iup_injp"])
def test_missing_current_probe_gives_no_margin(tmp_path, probe):
    lines = [line for line in deck(CLEAR, UPDATE) if not line.startswith(probe)]
    figures = run(tmp_path, lines)
    assert figures["probe_unbalance"] > 0.5
    assert "pm_deg" not in figures and "pm_clear_deg" not in figures


def test_probe_in_phase_gives_no_margin(tmp_path):
    lines = [line.replace(" ac 0.5 180", " ac 0.5") if line.startswith("vrs_injn") else line
             for line in deck(CLEAR, UPDATE)]
    assert "pm_deg" not in run(tmp_path, lines)

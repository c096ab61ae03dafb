import math

import numpy as np
import pytest

from reeve import biasstart, captable
from reeve.measure import MeasurementError

TABLE = "design/reeve_captable.csv"
VDD = 1.8
TAU_S = 0.5e-6


def record(overrides=None, stop_s=10e-6):
    time = np.arange(0.0, stop_s, 2e-9)
    after = np.clip(time - 1e-6, 0.0, None)
    signals = {
        "vdd": np.minimum(time / 1e-6, 1.0) * VDD,
        "vbn": 0.7 + 0.1 * np.exp(-after / TAU_S),
        "vbp": 0.8 - 0.1 * np.exp(-after / (2 * TAU_S)),
        "vbcn": np.full(time.shape, 0.93),
        "vbcp": np.full(time.shape, 0.62),
        "vbs": np.full(time.shape, 0.72),
        "common": np.full(time.shape, 0.9),
    }
    signals.update(overrides or {})
    return time, signals


def test_settling_from_above_and_below():
    found = biasstart.figures(*record(), VDD)
    # 100 mV into 2 mV takes ln(50) time constants from the end of the ramp, 10 ns after 99%
    expected = TAU_S * math.log(50) * 1e6 + 0.01
    assert found["vbn_settle_us"] == pytest.approx(expected, abs=0.01)
    assert found["vbp_settle_us"] == pytest.approx(2 * expected - 0.01, abs=0.01)
    assert expected < found["vbn_mean_settle_us"] < expected + 0.2
    assert found["vbn_v"] == pytest.approx(0.7, abs=1e-4)
    assert found["vbp_v"] == pytest.approx(0.8, abs=1e-4)
    assert found["vbcn_settle_us"] < 0


def test_unsettled_node_fails():
    time, signals = record()
    signals["vbs"] = 0.72 + 0.05 * time / time[-1]
    with pytest.raises(MeasurementError):
        biasstart.figures(time, signals, VDD)


def test_supply_short_of_99_percent_fails():
    time, signals = record()
    signals["vdd"] = signals["vdd"] * 0.98
    with pytest.raises(MeasurementError):
        biasstart.figures(time, signals, VDD)


def test_missing_node_fails():
    time, signals = record()
    del signals["vbcp"]
    with pytest.raises(MeasurementError):
        biasstart.figures(time, signals, VDD)


NETLIST = """* cells
.subckt reeve_ota a b
x1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends reeve_ota
.subckt reeve_bias iref vbn vbcn vbp vbcp vbs vdd vss
X41 vdd vbn vbcn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
X44 vbcn vbcp vbp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
X63 vbcn vbcn vbcn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
.ends reeve_bias
"""


def test_bias_renamed_and_start_up_devices_found_either_way_round():
    lines = biasstart.renamed(NETLIST)
    assert lines[0].startswith(f".subckt {biasstart.UNDER_TEST} iref")
    assert lines[-1] == f".ends {biasstart.UNDER_TEST}"
    assert len(lines) == 5
    assert biasstart.startup_devices(lines) == {"lift": ("x41", "sky130_fd_pr__nfet_01v8_lvt"),
                                                "share": ("x44", "sky130_fd_pr__nfet_01v8_lvt")}


def test_bias_missing_or_cut_short_fails():
    with pytest.raises(ValueError):
        biasstart.renamed(".subckt reeve_ota a b\n.ends reeve_ota\n")
    with pytest.raises(ValueError):
        biasstart.renamed(NETLIST.split(".ends reeve_bias")[0])
    twice = NETLIST.replace("X63 vbcn vbcn", "X70 vbp vbcp vbcn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nX63 vbcn vbcn")
    with pytest.raises(ValueError):
        biasstart.startup_devices(biasstart.renamed(twice))


def test_committed_deck_is_current():
    table = captable.load(TABLE)
    with open(biasstart.DECK_PATH) as handle:
        assert handle.read() == biasstart.deck(table, TABLE)


def test_deck_probes_the_bias_under_test():
    table = captable.load(TABLE)
    lines = biasstart.renamed(NETLIST)
    text = biasstart.deck(table, TABLE, bias=NETLIST, devices=biasstart.startup_devices(lines))
    assert f"xst_bias st_iref st_vbn st_vbcn st_vbp st_vbcp st_vbs vdd 0 {biasstart.UNDER_TEST}" in text
    assert "@m.xst_bias.x44.msky130_fd_pr__nfet_01v8_lvt[id]" in text
    assert "echo \"lift_current_a = $&lift_end\"" in text

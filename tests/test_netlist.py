import collections
import re

import pytest

from reeve import captable, netlist

TABLE = "design/reeve_captable.csv"
NETLIST = "design/reeve_filter.spice"

EXPECTED_PORTS = """inp inn outp outn vcm vbn vbcn vbp vbcp vdd vss
fb1e fb1e_b fb2e fb2e_b fb3e fb3e_b fb4e fb4e_b fb5e fb5e_b fb6e fb6e_b
fb1 fb1_b fb2 fb2_b fb3 fb3_b fb4 fb4_b fb5 fb5_b fb6 fb6_b
smp6 smp6_b smp7 smp7_b smp8 smp8_b smp9 smp9_b smp10 smp10_b
vcm6e vcm6e_b vcm7e vcm7e_b vcm8e vcm8e_b vcm9e vcm9e_b vcm10e vcm10e_b
dmp1 dmp1_b dmp2 dmp2_b dmp3 dmp3_b dmp4 dmp4_b dmp5 dmp5_b dmp11 dmp11_b
dmp1e dmp1e_b dmp2e dmp2e_b dmp3e dmp3e_b dmp4e dmp4e_b dmp5e dmp5e_b dmp11e dmp11e_b
sh6 sh6_b clr clr_b cm1 cm1_b cm2 cm2_b""".split()


@pytest.fixture(scope="module")
def text():
    with open(NETLIST) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_port_order(text):
    subckt = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0].split()[1:] == ["reeve_filter"] + EXPECTED_PORTS


def test_ota_instance(text):
    ota = [fields for fields in instances(text) if fields[-1] == "reeve_ota"]
    assert ota == ["xota sump sumn outp outn cmc vbn vbcn vbp vbcp vdd vss reeve_ota".split()]


def test_cmfb_instance(text):
    cmfb = [fields for fields in instances(text) if fields[-1] == "reeve_cmfb"]
    assert cmfb == ["xcmfb outp outn cmc vcm vbn cm1 cm1_b cm2 cm2_b vdd vss reeve_cmfb".split()]


def test_no_multiplier(text):
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_unit_counts_match_table(text, table):
    units = collections.Counter()
    fractions = {}
    for fields in instances(text):
        if fields[3] != "sky130_fd_pr__cap_mim_m3_1":
            continue
        name = fields[0][2:]
        owner, kind = name.rsplit("_", 1)
        if kind == "f":
            fractions[owner] = (float(fields[4][2:]), float(fields[5][2:]))
        else:
            assert fields[4:] == ["w=5", "l=5"]
            units[owner] += 1
    for cap in table.capacitors:
        for half in "pn":
            owner = f"{cap.name.lower()}{half}"
            assert units[owner] == cap.units
            if cap.fraction_w > 0:
                assert fractions[owner] == (cap.fraction_w, cap.fraction_l)
            else:
                assert owner not in fractions
    assert sum(units.values()) == 2 * sum(c.units for c in table.capacitors)


def test_top_plates_face_the_summing_side(text):
    tops = {fields[1] for fields in instances(text) if fields[3] == "sky130_fd_pr__cap_mim_m3_1"}
    summing_side = set()
    for fields in instances(text):
        if fields[-1] == "reeve_tgate" and fields[3] in netlist.LINES and (
                fields[1] in ("sump", "sumn") or fields[3].endswith("e")):
            summing_side.update(fields[1:3])
    assert tops <= summing_side


def test_switch_lines_are_complements(text):
    switches = [fields for fields in instances(text) if fields[-1] == "reeve_tgate"]
    assert switches
    for fields in switches:
        assert len(fields) == 8
        assert fields[3] in netlist.LINES
        assert fields[4] == fields[3] + "_b"
        assert fields[5:7] == ["vdd", "vss"]


def test_coefficient_signs_pick_the_output(text, table):
    smp = {fields[0]: fields[2] for fields in instances(text) if fields[-1] == "reeve_tgate"}
    for cap in table.coefficients():
        if cap.source == "u":
            straight, crossed = "inn", "inp"
        else:
            straight, crossed = "outn", "outp"
        name = f"xs{cap.name.lower()}p_smp"
        found = smp.get(name) or smp.get(name + "_0")
        assert found == (straight if cap.sign > 0 else crossed)


def test_committed_netlist_is_current(text, table):
    fresh, _, _ = netlist.generate(table, TABLE)
    assert text == fresh


def test_summing_parasitic_estimate_within_limit(table):
    _, units, parasitic = netlist.generate(table, TABLE)
    assert parasitic == pytest.approx(units * (netlist.SWITCH_JUNCTION_F + netlist.WIRE_PER_CONNECTION_F))
    assert parasitic < netlist.SUMMING_LIMIT_F


def test_switch_counts_hold_rc():
    for value in (0.05e-12, 1e-12, 2.1e-12, 3.2e-12):
        counts = netlist.switch_counts(value)
        rc = value * netlist.R_UNIT_SS_COLD_OHM * (1 / counts.summing + 1 / counts.signal)
        assert rc <= 5e-9
    assert netlist.switch_counts(0.05e-12) == netlist.Counts(1, 1)
    with pytest.raises(ArithmeticError):
        netlist.switch_counts(100e-12)


def test_rejects_garbled_table(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("name,role\nC1,integrating\n")
    with pytest.raises(ValueError):
        netlist.main(["--table", str(path), "--output", str(tmp_path / "out.spice")])


def test_shared_top_plates_sample_in_one_phase(text):
    # A top plate that went back to vcm after a signal plate opened would keep that switch's charge.
    lines_at = collections.defaultdict(set)
    for fields in instances(text):
        if fields[-1] == "reeve_tgate" and fields[3].startswith("vcm"):
            lines_at[fields[1]].add(fields[3])
    assert lines_at
    assert all(len(lines) == 1 for lines in lines_at.values())


def test_output_capacitor_clears_to_vcm(text):
    cleared = {fields[1] for fields in instances(text) if fields[-1] == "reeve_tgate" and fields[3] == "sh6"}
    assert cleared == {"c6tp", "c6bp", "c6tn", "c6bn"}
    assert all(fields[2] == "vcm" for fields in instances(text) if fields[-1] == "reeve_tgate" and fields[3] == "sh6")

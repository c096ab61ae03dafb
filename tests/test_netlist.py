import collections
import re
from dataclasses import dataclass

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


def switches(text):
    return [fields for fields in instances(text) if netlist.tgate_units(fields)]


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
    for fields in switches(text):
        if fields[3] in netlist.LINES and (fields[1] in ("sump", "sumn") or fields[3].endswith("e")):
            summing_side.update(fields[1:3])
    assert tops <= summing_side


def test_switch_lines_are_complements(text):
    assert switches(text)
    for fields in switches(text):
        assert len(fields) == (8 if fields[-1] == "reeve_tgate" else 9)
        assert fields[3] in netlist.LINES
        assert fields[4] == fields[3] + "_b"
        assert fields[5:7] == ["vdd", "vss"]


def test_coefficient_signs_pick_the_output(text, table):
    smp = {fields[0]: fields[2] for fields in switches(text)}
    for cap in table.coefficients():
        if cap.source == "u":
            straight, crossed = "inn", "inp"
        else:
            straight, crossed = "outn", "outp"
        assert smp[f"xs{cap.name.lower()}p_smp"] == (straight if cap.sign > 0 else crossed)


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
    for fields in switches(text):
        if fields[3].startswith("vcm"):
            lines_at[fields[1]].add(fields[3])
    assert lines_at
    assert all(len(lines) == 1 for lines in lines_at.values())


def test_output_capacitor_clears_to_vcm(text):
    cleared = {fields[1] for fields in switches(text) if fields[3] == "sh6"}
    assert cleared == {"c6tp", "c6bp", "c6tn", "c6bn"}
    assert all(fields[2] == "vcm" for fields in switches(text) if fields[3] == "sh6")


def test_one_pair_per_switch(text):
    places = [(frozenset(fields[1:3]), fields[3]) for fields in switches(text)]
    assert len(places) == len(set(places))
    assert all(not re.search(r"_\d+$", fields[0]) for fields in switches(text))


def test_widths_match_the_counts(text, table):
    widths = {fields[0]: netlist.tgate_units(fields) for fields in switches(text)}
    for cap in table.coefficients():
        assert widths[f"xs{cap.name.lower()}p_smp"] == netlist.switch_counts(cap.value()).signal
    for dump, caps in netlist.dump_groups(table).items():
        counts = netlist.dump_counts(caps)
        assert widths[f"xsg{dump}p_dmpe"] == counts.group
        for sample, units in counts.samples.items():
            assert widths[f"xsg{dump}s{sample}p_dmpe"] == units
            assert widths[f"xsg{dump}s{sample}p_vcm"] == units


def test_summing_units_are_widths(text):
    _, units, _ = netlist.generate(captable.load(TABLE), TABLE)
    assert sum(netlist.tgate_units(fields) for fields in switches(text) if "sump" in fields[1:3]) == units
    assert re.search(rf"^cwsump sump vss {units * 2:g}f$", text, re.MULTILINE)


@dataclass
class Plain:
    source: str
    target: str
    farads: float

    def value(self):
        return self.farads


# 1.2 pF sampled in phase 6 and 0.3 pF in phase 7, dumping together. Each capacitor alone needs one
# signal-side unit (1464 ohm times 1.2 pF times 2 is 3.51 ns). With one group unit, 1.2 pF needs two
# units on its top plate, 1464 * (1.5 + 1.2 / 2 + 1.2) pF = 4.831 ns, at a cost of 4 + 2 + 1 = 7,
# against 8 + 1 + 1 = 10 for two group units.
GROUP = [Plain("x1", "x1", 1.2e-12), Plain("x2", "x1", 0.3e-12)]


def test_dump_rc_by_hand():
    rc = netlist.dump_rc(GROUP, GROUP[0], 1, 2, resistance=1464.0)
    assert rc == pytest.approx(1464.0 * 3.3e-12, rel=1e-9)
    assert netlist.dump_rc(GROUP, GROUP[1], 1, 1, resistance=1464.0) == pytest.approx(1464.0 * 2.1e-12, rel=1e-9)


def test_dump_counts_by_hand():
    counts = netlist.dump_counts(GROUP, resistance=1464.0)
    assert counts == netlist.DumpCounts(1, {6: 2, 7: 1})
    assert netlist.series_rc(GROUP, counts, resistance=1464.0) == pytest.approx(4.8312e-9, rel=1e-4)


def test_dump_counts_reject_what_no_width_settles():
    with pytest.raises(ArithmeticError):
        netlist.dump_counts([Plain("x1", "x1", 20e-12), Plain("x2", "x1", 20e-12)])


def test_every_dump_path_holds_rc(table):
    for caps in netlist.dump_groups(table).values():
        assert netlist.series_rc(caps, netlist.dump_counts(caps)) <= netlist.SETTLE_RC_MAX_S
    assert netlist.worst_series_rc(table) <= netlist.SETTLE_RC_MAX_S


def test_series_pair_sized_on_single_switches_fails(table):
    # Phase 11 with one group unit and one top-plate unit, each sized as if it were the only switch
    caps = netlist.dump_groups(table)[11]
    single = netlist.DumpCounts(1, {6: 1, 10: 1})
    assert netlist.series_rc(caps, single) > 7.5e-9
    assert netlist.series_rc(caps, netlist.dump_counts(caps)) <= 5e-9


def test_tgate_scales_as_one_stripe():
    with open("design/reeve_tgate.spice") as handle:
        text = handle.read().replace("\n+", "")
    devices = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert [fields[5] for fields in devices] == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"]
    for units in (1, 2, 5):
        for fields, unit_width in zip(devices, (5, 16)):
            sizes = {key: eval(value.strip("{}"), {"__builtins__": {}}, {"units": units}) for key, value in
                     (item.split("=") for item in fields[6:])}
            assert sizes["w"] == pytest.approx(unit_width * units)
            assert sizes["ad"] == sizes["as"] == pytest.approx(0.29 * sizes["w"])
            assert sizes["pd"] == sizes["ps"] == pytest.approx(2 * sizes["w"] + 2 * 0.29)


WHOLE_DECKS = ["benches/common/reeve_fixture.spice", "benches/startup/startup.spice",
               "benches/filter_step/filter_step.spice", "benches/filter_ook/filter_ook.spice",
               "design/reeve_top.spice"]


def test_cmc_is_driven_by_the_cmfb_alone(text):
    on_cmc = [fields for fields in (line.split() for line in text.splitlines())
              if fields and fields[0][0] not in "*." and "cmc" in fields[1:]]
    assert [fields[0] for fields in on_cmc] == ["xota", "xcmfb"]
    assert on_cmc[1][3] == "cmc"        # the CMFB's output pin, not a sense input


@pytest.mark.parametrize("deck", WHOLE_DECKS)
def test_whole_circuit_decks_set_no_source_on_cmc(deck):
    with open(deck) as handle:
        lines = [line for line in handle.read().splitlines() if line and line[0] not in "*+"]
    assert lines, deck
    assert not [line for line in lines if re.search(r"\bcmc\b", line, re.IGNORECASE)
                and line[0].lower() in "vibegfh"]

import re

import pytest

from reeve import captable, netlist, otabench, synthesis

TABLE = "design/reeve_captable.csv"


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_committed_decks_are_current(table):
    with open(otabench.SETTLE_PATH) as handle:
        assert handle.read() == otabench.settle_deck(table, TABLE)
    with open(otabench.LOOP_PATH) as handle:
        assert handle.read() == otabench.loop_text(table, TABLE)
    with open(otabench.CORE_PATH) as handle:
        assert handle.read() == otabench.core_text(table, TABLE)


def test_phase_choice(table):
    # phase 8 samples x3: Ca13 to Ca53, 5.24 pF per side at typical
    assert otabench.heaviest_update_phase(table) == 8
    assert [cap.name for cap in otabench.update_phase_caps(table, 8)] == ["Ca13", "Ca23", "Ca33", "Ca43", "Ca53"]
    assert otabench.update_load_f(table, 8) == pytest.approx(5.24e-12, abs=0.01e-12)
    assert otabench.lightest_update_phase(table) == 6
    assert otabench.update_load_f(table, 6) < otabench.update_load_f(table, 7)


def switches(text):
    return [(fields, netlist.tgate_units(fields)) for fields in instances(text) if netlist.tgate_units(fields)]


def test_settle_deck_switch_counts(table):
    text = otabench.settle_deck(table, TABLE)
    summing, output = otabench.filter_units(table)
    # every node carries the filter's own width, plus the bench's hold switch
    for prefix in ("p8", "p9"):
        for node, count in ((f"{prefix}_sump", summing), (f"{prefix}_outp", output)):
            assert sum(units for fields, units in switches(text) if node in fields[1:3]) == count + 1
    widths = {fields[0]: units for fields, units in switches(text)}
    for cap in otabench.update_phase_caps(table, 8):
        assert widths[f"xsp8_{cap.name.lower()}p_smp"] == netlist.switch_counts(cap.value()).signal


def test_benches_hold_no_parallel_copies(table):
    for text in (otabench.settle_deck(table, TABLE), otabench.loop_text(table, TABLE)):
        places = [(frozenset(fields[1:3]), fields[3]) for fields, _ in switches(text)]
        assert len(places) == len(set(places))
        assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_sampled_caps_dump_through_the_series_pair(table):
    text = otabench.settle_deck(table, TABLE)
    widths = {fields[0]: (fields[1:4], units) for fields, units in switches(text)}
    for cap in otabench.update_phase_caps(table, 8):
        dump = netlist.dump_phase(cap.target)
        counts = netlist.dump_counts(netlist.dump_groups(table)[dump])
        assert widths[f"xsp8_g{dump}p_dmpe"] == (["p8_sump", f"p8_g{dump}tp", "off"], counts.group)
        assert widths[f"xsp8_g{dump}s8p_dmpe"] == ([f"p8_g{dump}tp", f"p8_g{dump}s8tp", "off"], counts.samples[8])
        assert widths[f"xsp8_g{dump}s8p_vcm"] == ([f"p8_g{dump}s8tp", "p8_vcm", "on"], counts.samples[8])


def test_sampled_signs_pick_the_output(table):
    text = otabench.settle_deck(table, TABLE)
    smp = {fields[0]: fields[2] for fields, _ in switches(text)}
    for phase in (8, 9):
        for cap in otabench.update_phase_caps(table, phase):
            found = smp[f"xsp{phase}_{cap.name.lower()}p_smp"]
            assert found == (f"p{phase}_outn" if cap.sign > 0 else f"p{phase}_outp")


def test_loop_deck_prints_its_figures(table):
    text = otabench.loop_text(table, TABLE)
    for figure in ("pm_deg", "cm_pm_deg", "dc_gain_db"):
        assert f'echo "{figure} = ' in text
    for prefix in otabench.CM_COPIES:
        assert f"v{prefix}_probe {prefix}_cmc {prefix}_cmfb dc 0 ac 1" in text


def test_gain_copies_span_the_output_range(table):
    # the 1 Gohm inverting networks drive the outputs to vcm and vcm +- 0.35 V per side
    text = otabench.loop_text(table, TABLE)
    drives = {fields[0]: float(fields[3]) for fields in (line.split() for line in text.splitlines())
              if fields and re.fullmatch(r"vg[hzl]_in[pn]", fields[0])}
    assert drives == pytest.approx({"vgh_inp": 0.55, "vgh_inn": 1.25, "vgz_inp": 0.9, "vgz_inn": 0.9,
                                    "vgl_inp": 1.25, "vgl_inn": 0.55})
    assert "rgh_fbp gh_outp gh_sumn 1e9" in text and "rgh_inp gh_drvp gh_sump 1e9" in text

def test_too_many_switches_rejected(table):
    copy = otabench.Copy("bad", table, ("on", "off"))
    copy.used["outp"] = 10_000
    with pytest.raises(ValueError):
        copy.loads()


def test_rejects_garbled_table(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("name,role\nC1,integrating\n")
    with pytest.raises(ValueError):
        otabench.main(["--table", str(path), "--settle", str(tmp_path / "s.spice"),
                       "--loop", str(tmp_path / "l.spice")])


@pytest.fixture(scope="module")
def levels(table):
    return otabench.real_levels(table)


def test_settle_cases_of_the_committed_table(table, levels):
    # phase 8 takes its largest jump, 0.708 V on a 100 kHz sine, and phase 9 moves more charge
    # with 0.968 V into 4.75 pF; both run between levels of the synthesis, inside its 0.661 V
    starts, ends, limit_v, hold = levels
    assert otabench.settle_cases(table) == [(8, -0.361, 0.347), (9, -0.482, 0.486)]
    assert limit_v == pytest.approx(0.661, abs=5e-4)
    assert hold == (5, 0.661)
    for case in otabench.settle_cases(table):
        assert (case.start_v, case.end_v) == pytest.approx((starts[case.phase - 1], ends[case.phase - 1]), abs=5e-4)


def _levels(**into):
    """Start and end levels of every phase, 0 to 0.1 V unless given as pN=(start, end)."""
    starts, ends = [0.0] * synthesis.PHASES, [0.1] * synthesis.PHASES
    for phase, (start, end) in into.items():
        starts[int(phase[1:]) - 1], ends[int(phase[1:]) - 1] = start, end
    return starts, ends


def test_settle_cases_known_answers(table):
    # a larger jump into a much lighter phase moves less charge and is left out
    assert otabench.settle_cases(table, *_levels(p8=(-0.3, 0.4), p6=(0.5, -0.5)), 0.6) == [(8, -0.3, 0.4)]
    # a smaller jump into a lighter phase is left out
    assert otabench.settle_cases(table, *_levels(p8=(0.3, -0.4), p9=(0.0, 0.6), p10=(0.1, 0.6)), 0.6) \
        == [(8, 0.3, -0.4)]
    # of two lighter phases that move more charge, the one that moves the most, in either order
    assert otabench.settle_cases(table, *_levels(p8=(0.0, 0.5), p9=(-0.4, 0.5), p10=(0.3, -0.4)), 0.6) \
        == [(8, 0.0, 0.5), (9, -0.4, 0.5)]
    assert otabench.settle_cases(table, *_levels(p8=(0.0, 0.5), p9=(0.3, -0.4), p10=(-0.4, 0.5)), 0.6) \
        == [(8, 0.0, 0.5), (10, -0.4, 0.5)]
    # levels go in rounded to 1 mV, and the step is the signed difference
    case = otabench.settle_cases(table, *_levels(p8=(-0.36149, 0.34651)), 0.6)[0]
    assert case == (8, -0.361, 0.347) and case.step_v == pytest.approx(0.708)


def test_settle_cases_refuse_a_jump_past_the_range(table):
    # the old bench's phase 9, from 0 to 0.969 V, is past the filter's 0.661 V
    with pytest.raises(ValueError, match="past the filter"):
        otabench.settle_cases(table, *_levels(p9=(0.0, -0.969)), 0.661)
    with pytest.raises(ValueError, match="past the filter"):
        otabench.settle_cases(table, *_levels(p8=(-0.663, 0.3)), 0.661)
    # within the rounding it is taken
    assert otabench.settle_cases(table, *_levels(p8=(-0.6614, 0.3)), 0.661)[0] == (8, -0.661, 0.3)


def test_settle_cases_reject_garbled_levels(table):
    starts, ends = _levels()
    with pytest.raises(ValueError):
        otabench.settle_cases(table, starts[:10], ends[:10], 0.6)
    with pytest.raises(ValueError):
        otabench.settle_cases(table, *_levels(p8=(float("nan"), 0.3)), 0.6)
    with pytest.raises(ValueError):
        otabench.settle_cases(table, starts, ends, float("nan"))
    with pytest.raises(ValueError):
        otabench.settle_cases(table, starts, ends)
    with pytest.raises(ValueError):
        otabench.settle_cases(table, *_levels(p8=(0.2, 0.2)), 0.6)


def test_feedback_index():
    assert [otabench.feedback_index(phase) for phase in range(1, 12)] == [1, 2, 3, 4, 5, 1, 2, 3, 4, 5, 6]
    for bad in (0, 12):
        with pytest.raises(ValueError):
            otabench.feedback_index(bad)


def _sources(text):
    return {fields[0]: float(fields[3]) for fields in (line.split() for line in text.splitlines())
            if len(fields) == 4 and fields[0].startswith("v") and fields[1].endswith(("sp", "sn"))}


def test_settle_deck_runs_each_case_between_its_levels(table):
    cases = [otabench.SettleCase(8, -0.3, 0.5), otabench.SettleCase(10, 0.4, -0.2)]
    text = otabench.settle_deck(table, TABLE, cases, (5, 0.6))
    sources = _sources(text)
    # the p half's bottom plate drives outn, so a positive level puts it below vcm
    assert sources["vp8_endsp"] == pytest.approx(0.65) and sources["vp8_endsn"] == pytest.approx(1.15)
    assert sources["vp8_startsp"] == pytest.approx(1.05) and sources["vp8_startsn"] == pytest.approx(0.75)
    assert sources["vp10_endsp"] == pytest.approx(1.0) and sources["vp10_startsp"] == pytest.approx(0.7)
    assert "p9_" not in text
    fields = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("xs")}
    # phase 8 ends on C3, switched in by the update line; C2 of phase 7 holds the start before it
    assert fields["xsp8_c3p_fb"][:3] == ["p8_c3bp", "p8_outn", "upd_p8"]
    assert fields["xsp8_c2p_fb"][:3] == ["p8_c2bp", "p8_outn", "prv_p8"]
    assert fields["xsp8_c2n_fbe"][:3] == ["p8_sumn", "p8_c2tn", "prv_p8"]
    assert fields["xsp8_c2p_prb"][:3] == ["p8_c2bp", "p8_startp", "rst_p8"]
    assert fields["xsp8_c3p_prb"][:3] == ["p8_c3bp", "p8_endp", "rst_p8"]
    # phase 10's phase before is phase 9, with C4
    assert fields["xsp10_c4p_fb"][:3] == ["p10_c4bp", "p10_outn", "prv_p10"]


def test_settle_deck_takes_the_synthesis_levels(table, levels):
    starts, ends, _, _ = levels
    sources = _sources(otabench.settle_deck(table, TABLE))
    for phase in (8, 9):
        assert sources[f"vp{phase}_startsn"] - sources[f"vp{phase}_startsp"] == pytest.approx(starts[phase - 1], abs=5e-4)
        assert sources[f"vp{phase}_endsn"] - sources[f"vp{phase}_endsp"] == pytest.approx(ends[phase - 1], abs=5e-4)


def test_previous_phase_line_fills_the_period_before_the_update():
    lines = {line.split()[0]: line for line in otabench.clock_lines(["p8"]) if line}
    # the reset is high from the operating point on and falls 3 to 4 ns ahead of the previous phase
    assert "pulse({vdd} 0 {tedge-tperiod-3n} 1n 1n 20u 40u)" in lines["vrst"]
    assert "pulse(0 {vdd} {tedge-tperiod+1n} 1n 1n {tperiod-6n} 20u)" in lines["vprv"]
    assert "pulse(0 {vdd} {tedge+1n} 1n 1n" in lines["vupd"]
    assert "xiprv2_p8" in lines


def test_settle_deck_measures(table):
    text = otabench.settle_deck(table, TABLE)
    for figure in ("settle_ns", "cm_shift_mv", "cm_cm2_mv", "fold_low_v", "fold_drop_mv", "hold_drift_mv_per_us"):
        assert text.count(f'echo "{figure} = ') == 1
    for prefix in ("p8", "p9"):
        for figure in ("settle", "cm_shift", "cm_cm2", "fold_drop"):
            assert f'echo "{figure}_{prefix}_mv = ' in text or f'echo "{figure}_{prefix}_ns = ' in text
        assert f'echo "fold_low_{prefix}_v = ' in text
        # the folding nodes are probed inside the OTA from the update edge to the end of its clock period
        for node in ("folda", "foldb"):
            assert f"v(x{prefix}_ota.{node})" in text.split("\n.control\n")[1].splitlines()[0]
            assert (f"meas tran {node}_low_{prefix} min v(x{prefix}_ota.{node}) from=$&tupd_{prefix}"
                    f" to={otabench.EDGE_NS + otabench.PERIOD_NS:.4f}n") in text
            assert f"meas tran {node}_before_{prefix} find v(x{prefix}_ota.{node}) at=$&tbefore_{prefix}" in text
        assert f"let tbefore_{prefix} = tupd_{prefix} - 1e-9" in text
        assert f"let fold_drop_{prefix} = max(folda_before_{prefix} - folda_low_{prefix}, foldb_before_{prefix}" \
               f" - foldb_low_{prefix}) * 1e3" in text
        # the common mode as cm2 opens in the update phase, against vcm
        assert f"meas tran tcm2_{prefix} when v(cm2_{prefix})=$&vhalf fall=1 td=$&tupd_{prefix}" in text
        assert f"let cm2_{prefix} = (cm_cm2_{prefix} - vcm_cm2_{prefix}) * 1e3" in text
        # the band is 0.1% of the step from the measured start to the measured end
        assert f"let band_{prefix} = 1e-3 * abs(vfinal_{prefix} - vstart_{prefix})" in text
    assert "let settle = max(settle_p8, settle_p9)" in text
    assert "let shift = max(shift_p8, shift_p9)" in text
    assert "let cm2 = max(abs(cm2_p8), abs(cm2_p9))" in text
    assert "let fold_low = min(fold_low_p8, fold_low_p9)" in text
    assert "let fold_drop = max(fold_drop_p8, fold_drop_p9)" in text


def test_held_integrator(table):
    text = otabench.settle_deck(table, TABLE, [otabench.SettleCase(8, -0.3, 0.5)], (5, 0.6))
    switches_on_plates = [(fields, units) for fields, units in switches(text) if fields[0].startswith("xshd_")]
    counts = netlist.switch_counts(table.integrating(5).value())
    widths = {fields[0]: (fields[1:4], units) for fields, units in switches_on_plates}
    # the filter's own switch units on both plates, every one off
    assert widths["xshd_c5p_fbe"] == (["vcmsrc", "hd_c5tp", "off"], counts.summing)
    assert widths["xshd_c5p_fb"] == (["hd_c5bp", "vcmsrc", "off"], counts.signal)
    assert widths["xshd_c5n_sh"] == (["hd_c5tn", "hd_c5bn", "off"], 1)
    assert len(widths) == 6
    # preset to the level, n side's bottom plate high, with no bench switch
    assert ".ic v(hd_c5tp)=0.9 v(hd_c5bp)=0.6 v(hd_c5tn)=0.9 v(hd_c5bn)=1.2" in text
    assert "let vh = (v(hd_c5bn) - v(hd_c5tn)) - (v(hd_c5bp) - v(hd_c5tp))" in text
    assert "meas tran hold_from find vh at=$&tupd_p8" in text
    assert "let hold_drift = abs(hold_to - hold_from) * 1e3 / hold_span_us" in text


def _midpoints(line):
    """50% rise and fall of a pulse source with 1 ns edges, in ns."""
    delay, rise, fall, width = (float(v.rstrip("n")) for v in line.split("(")[1].split()[2:6])
    assert rise == fall == 1.0
    return delay + rise / 2, delay + rise + width + fall / 2


def test_cmfb_clocks_follow_the_sequencer(table):
    text = otabench.settle_deck(table, TABLE)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("vck")}
    # cm2 first closes in the second clock period, after the first cm1
    assert "pulse(0 {vdd} {tperiod+2n} 1n 1n" in sources["vck2"]
    cm2 = _midpoints(sources["vck2"].replace("{tperiod}", "").replace("{tperiod+2n}", "2n"))
    cm1 = _midpoints(sources["vck1"].replace("{tperiod}", ""))
    assert cm2 == pytest.approx((2.5, 13.5))
    assert cm1 == pytest.approx((16.5, otabench.PERIOD_NS + 1.5))
    # cm1 ends after the next edge, still ahead of cm2, and starts after cm2 ends
    assert cm1[1] - otabench.PERIOD_NS < cm2[0] and cm2[1] < cm1[0]
    assert re.search(r"vck[12] \S+ 0 pulse\(0 \{vdd\} \S+ 1n 1n \S+ \{tperiod\}\)", sources["vck1"])
    # cm1 is held high and cm2 low after the update phase's own clock period
    assert "xgck1 ck1src holdsrc 0 0 vdd vdd ck1 sky130_fd_sc_hd__or2_2" in text
    assert "xgck2 ck2src hold_b 0 0 vdd vdd ck2 sky130_fd_sc_hd__and2_2" in text
    # each CMFB takes cm1 and cm2 in its port order
    for phase in (8, 9):
        assert (f"xp{phase}_cmfb p{phase}_outp p{phase}_outn p{phase}_cmfb p{phase}_vcm p{phase}_vbn"
                f" cm1_p{phase} cm1_p{phase}_b cm2_p{phase} cm2_p{phase}_b vdd 0 reeve_cmfb") in text


def test_operating_point_aid_only_in_block_benches(table):
    for text in (otabench.settle_deck(table, TABLE), otabench.loop_text(table, TABLE), otabench.core_text(table)):
        lines = text.splitlines()
        aids = [k for k, line in enumerate(lines) if line.startswith("b")]
        assert aids
        for k in aids:
            assert "_cmdc" in lines[k]
            assert lines[k - 1].startswith("* Operating-point aid of this block bench")


def test_core_deck_holds_only_drawn_cells_and_kit_devices(table):
    text = otabench.core_text(table, TABLE)
    cells = {next(field for field in reversed(fields) if "=" not in field) for fields in instances(text)}
    assert cells == {"reeve_bias", "reeve_ota", "reeve_cmfb", "reeve_tgate", "sky130_fd_sc_hd__inv_2",
                     "sky130_fd_pr__cap_mim_m3_1"}
    assert "units=" not in text
    assert not [line for line in text.splitlines() if line.startswith("c")]
    assert 'echo "pm_deg = ' in text


def test_core_deck_keeps_the_filter_widths(table):
    # every unit of the loop bench's switches is one instance here, on the same nodes
    core = otabench.core_text(table, TABLE)
    loop = otabench.loop_text(table, TABLE)
    for node in ("rs_sump", "rs_outp", "up_sump", "up_outn"):
        drawn = sum(1 for fields in instances(core) if fields[-1] == "reeve_tgate" and node in fields[1:3])
        schematic = sum(units for fields, units in switches(loop) if node in fields[1:3])
        assert drawn == schematic > 10


def test_mim_side_known_answers():
    # C = 2 fF/um2 (w + 0.15)^2 at typical
    assert otabench.mim_side_um(100e-15) == pytest.approx(6.92, abs=0.003)
    assert otabench.mim_side_um(7e-15) == pytest.approx(1.72, abs=0.003)
    assert otabench.mim_side_um(400e-15) > 2 * otabench.mim_side_um(100e-15) - 0.2


@pytest.mark.parametrize("value", [0.0, -1e-15, float("nan"), 1e-15])
def test_mim_side_rejects_bad_values(value):
    with pytest.raises(ValueError):
        otabench.mim_side_um(value)


def test_reference_current_is_a_parameter(table):
    for text in (otabench.settle_deck(table, TABLE), otabench.loop_text(table, TABLE), otabench.core_text(table, TABLE)):
        assert text.count(".param iref=10u") == 1
        sources = [line.split() for line in text.splitlines() if re.match(r"i\w+_ref ", line)]
        assert sources and all(fields[1] == "vdd" and fields[3] == "{iref}" for fields in sources)

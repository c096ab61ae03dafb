import os
from pathlib import Path

import pytest

from reeve import blockbench, gatenet, kitcells

CELLS = """* hand-written cells in the kit's style
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=650000u l=150000u
X5 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_3 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=180000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
XR0 Y VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 Y VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""


def merged(name):
    renames, copies = kitcells.merge(kitcells.read_cells(CELLS), [name])
    return renames, copies.splitlines()


def test_parallel_fingers_become_one_device_each():
    renames, lines = merged("sky130_fd_sc_hd__inv_4")
    assert renames == {"sky130_fd_sc_hd__inv_4": "reeve_hd__inv_4"}
    assert lines == [
        ".subckt reeve_hd__inv_4 A VGND VNB VPB VPWR Y",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=4 m=4",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=4 m=4",
        ".ends reeve_hd__inv_4",
    ]


def test_series_stack_keeps_the_kit_cell():
    # The two nfets share gate B but not their diffusion nets; the pfets share the nets but not the gate
    assert merged("sky130_fd_sc_hd__nand2_1") == ({}, [])


def test_other_width_length_or_model_is_not_merged():
    cell = kitcells.read_cells(CELLS)["sky130_fd_sc_hd__inv_3"]
    assert kitcells.merged_lines(cell) == [line for _, line in cell.lines]
    assert len(cell.lines) == 7
    assert merged("sky130_fd_sc_hd__inv_3") == ({}, [])


def test_unknown_or_empty_cell():
    with pytest.raises(kitcells.NetlistError, match="inv_16"):
        merged("sky130_fd_sc_hd__inv_16")
    assert merged("sky130_fd_sc_hd__fill_1") == ({}, [])


FINGER = "X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


@pytest.mark.parametrize("garbled", [
    "X6 VGND A Y sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
    "X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=wide l=150000u",
    "X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u",
    "X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u nf=2",
    "X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0 l=150000u",
    "X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u w=650000u l=150000u",
])
def test_garbled_device_fails(garbled):
    cells = kitcells.read_cells(CELLS.replace(FINGER, garbled))
    with pytest.raises(kitcells.NetlistError):
        kitcells.merge(cells, ["sky130_fd_sc_hd__inv_4"])


def test_garbled_file_fails():
    for text in (CELLS.replace(".ends\n.subckt sky130_fd_sc_hd__nand2_1", ".subckt sky130_fd_sc_hd__nand2_1"),
                 CELLS.rstrip().rsplit(".ends", 1)[0],
                 "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n",
                 "+ w=1\n" + CELLS,
                 CELLS.replace("X5 VPWR", "C5 VPWR"),
                 "* nothing\n"):
        with pytest.raises(kitcells.NetlistError):
            kitcells.read_cells(text)


def test_instances_point_at_the_copies():
    spice = ("xa in vss vss vdd vdd out sky130_fd_sc_hd__inv_4\n"
             "xb in in vss vss vdd vdd out sky130_fd_sc_hd__nand2_1\n"
             "* sky130_fd_sc_hd__inv_4 in a comment\n")
    renamed = kitcells.rename_instances(spice, {"sky130_fd_sc_hd__inv_4": "reeve_hd__inv_4"})
    assert renamed.splitlines() == ["xa in vss vss vdd vdd out reeve_hd__inv_4",
                                    "xb in in vss vss vdd vdd out sky130_fd_sc_hd__nand2_1",
                                    "* sky130_fd_sc_hd__inv_4 in a comment"]


NETLIST = """
module small(a, y);
  input a;
  output y;
  wire mid;
  sky130_fd_sc_hd__inv_4 _1_ (.A(a), .Y(mid));
  sky130_fd_sc_hd__nand2_1 _2_ (.A(mid), .B(a), .Y(y));
endmodule
"""


def test_gatenet_writes_the_copies(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    liberty = tmp_path / "cells.lib"
    liberty.write_text('cell ("sky130_fd_sc_hd__inv_4") {\n pin ("Y") {\n direction : "output";\n }\n}\n')
    verilog = tmp_path / "small.v"
    verilog.write_text(NETLIST)
    output = tmp_path / "small.spice"
    status = gatenet.main([str(verilog), "-o", str(output), "--cells", str(cells), "--liberty", str(liberty),
                           "--merge-fingers"])
    assert status == 0
    assert "2 cells, 12 transistors simulated as 6 devices" in capsys.readouterr().out
    lines = output.read_text().splitlines()
    assert lines[0].endswith("2 cells, 12 transistors simulated as 6 devices")
    assert "x_1_ a vss vss vdd vdd mid reeve_hd__inv_4" in lines
    assert "x_2_ mid a vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in lines
    assert lines.index(".ends small") < lines.index(".subckt reeve_hd__inv_4 A VGND VNB VPB VPWR Y")
    assert any(line.startswith("* kit cells with their parallel fingers merged") for line in lines)


def test_gatenet_fails_on_a_garbled_kit_cell(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.replace("X6 VGND A Y VNB", "X6 VGND A Y"))
    verilog = tmp_path / "small.v"
    verilog.write_text(NETLIST)
    liberty = tmp_path / "cells.lib"
    liberty.write_text('cell ("sky130_fd_sc_hd__inv_4") {\n pin ("Y") {\n direction : "output";\n }\n}\n')
    output = tmp_path / "small.spice"
    status = gatenet.main([str(verilog), "-o", str(output), "--cells", str(cells), "--liberty", str(liberty),
                           "--merge-fingers"])
    assert status == 1
    assert "terminals" in capsys.readouterr().err
    assert not output.exists()


def test_comparison_deck_needs_one_input():
    pins = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(kitcells.NetlistError, match="one-input"):
        kitcells.comparison_deck("sky130_fd_sc_hd__nand2_1", pins, "", 1.8)


def corner_models(process, temp, vdd):
    return [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {{root}}/sky130A/libs.tech/combined/{name}" for name in (
            f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
            f"corners/{process}.spice", "rescap/res_typical__cap_typical.spice")),
        f".temp {temp}", f".param vdd={vdd}",
    ]


# At ss and ff the kit scales the corner's threshold shift by narrow-width factors of the instance's w,
# which a copy of summed w and nf fingers would miss by 2 to 4% of delay.
@pytest.mark.parametrize("process, temp, vdd", [("tt", 27, 1.8), ("ss", 85, 1.62)])
def test_merged_inv_8_matches_the_kit(tmp_path, process, temp, vdd):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    header = tmp_path / "header.spice"
    header.write_text("\n".join(line.replace("{root}", root) for line in corner_models(process, temp, vdd)) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no project cells\n")
    corner = blockbench.Corner(process, process, vdd, float(temp), "typ", "", header, netlist, tmp_path / "bench")

    kit = kitcells.read_cells(Path(root, kitcells.KIT_SPICE).read_text())
    cell = "sky130_fd_sc_hd__inv_8"
    _, copies = kitcells.merge(kit, [cell])
    found = kitcells.compare(corner, cell, kit[cell].pins, copies)

    # A fan-out of 4 inv_8: about 49 ps rising input, 97 ps falling, 16.5 fF in at tt, 63 and 119 ps at ss, 85 C
    assert 40 < found["kit_in_rise_ps"] < 70
    assert 80 < found["kit_in_fall_ps"] < 130
    assert 14 < found["kit_cin_ff"] < 19
    for figure in ("in_rise_ps", "in_fall_ps", "cin_ff"):
        assert found[f"merged_{figure}"] == pytest.approx(found[f"kit_{figure}"], rel=1e-3)

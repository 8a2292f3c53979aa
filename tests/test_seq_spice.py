"""Junction areas added to the kit's cell transistors."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import seq_spice


def test_junction_areas_follow_width():
    line = "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u"
    assert seq_spice.with_junctions(line) == line + " ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def test_wider_device_gets_larger_area():
    narrow = seq_spice.with_junctions("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u")
    wide = seq_spice.with_junctions("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u")
    assert "ad=0.1218 " in narrow
    assert "ad=0.2436 " in wide


def test_other_lines_unchanged():
    for line in (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
                 "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u ad=1 as=1 pd=1 ps=1",
                 "R0 VPWR HI sky130_fd_pr__res_generic_po w=480000u l=45000u"):
        assert seq_spice.with_junctions(line) == line

"""Tests of the kit-cell extraction."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "kit_cells"
sys.path.insert(0, str(ROOT / "flow"))

import kit_cells  # noqa: E402
import routed_to_spice  # noqa: E402

CELL = "sky130_fd_sc_hd__inv_1"


def kit():
    return kit_cells.kit_devices(CASE / "kit.spice")[CELL]


def magic_text():
    return (CASE / "inv_1.magic.spice").read_text()


def test_kit_sizes_in_um():
    ports, devices = kit()
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sorted(devices) == [("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
                               ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]


def test_convert_takes_kit_port_order_and_keeps_junctions():
    lines = kit_cells.convert(CELL, magic_text(), *kit())
    print("\n".join(lines))
    assert lines[0] == f".subckt {CELL} A VGND VNB VPB VPWR Y"
    assert lines[-1] == f".ends {CELL}"
    assert "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15" in lines
    # The bare zero is dropped, the floating note is cut, units stay femtofarads
    assert not any(line.startswith("C1 ") for line in lines)
    assert "C2 a_1_1# VNB 0.0961f" in lines
    assert "C3 Y VPWR 0.12759f" in lines


def test_missing_port_fails():
    text = magic_text().replace(" VPB VNB\n", " VNB\n", 1)
    with pytest.raises(routed_to_spice.RoutedError, match="ports"):
        kit_cells.convert(CELL, text, *kit())


def test_resized_device_fails():
    text = magic_text().replace("w=0.65", "w=1.3")
    with pytest.raises(routed_to_spice.RoutedError, match="transistors"):
        kit_cells.convert(CELL, text, *kit())


def test_lost_device_fails():
    text = "\n".join(line for line in magic_text().splitlines() if not line.startswith("X1 "))
    with pytest.raises(routed_to_spice.RoutedError, match="transistors"):
        kit_cells.convert(CELL, text, *kit())


def test_device_without_junctions_fails():
    text = magic_text().replace(" ad=0.26 pd=2.52 as=0.26 ps=2.52", "")
    with pytest.raises(routed_to_spice.RoutedError, match="lacks ad"):
        kit_cells.convert(CELL, text, *kit())


def test_capacitor_without_unit_fails():
    text = magic_text().replace("0.12759f", "0.12759")
    with pytest.raises(routed_to_spice.RoutedError, match="unit"):
        kit_cells.convert(CELL, text, *kit())


def test_garbled_line_fails():
    text = magic_text().replace("C3 Y VPWR", "C3 Y")
    with pytest.raises(routed_to_spice.RoutedError, match="unparsed"):
        kit_cells.convert(CELL, text, *kit())


def test_magic_extracts_the_kit_layout(tmp_path):
    output = tmp_path / "cells.spice"
    assert kit_cells.main([str(CASE / "top.v"), str(output)]) == 0
    text = output.read_text()
    print(text)
    assert f".subckt {CELL} A VGND VNB VPB VPWR Y" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 2
    assert all(" ad=" in line and " ps=" in line for line in devices)
    # The cell's own wiring: output to supply capacitance, about 0.1 fF
    wiring = [float(line.split()[3][:-1]) for line in text.splitlines()
              if line.startswith("C") and {"Y", "VPWR"} <= set(line.split()[1:3])]
    assert wiring and 0.05 < wiring[0] < 0.3


def test_routed_netlist_carries_the_extracted_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(kit_cells.convert(CELL, magic_text(), *kit())) + "\n")
    spef = tmp_path / "top.spef"
    spef.write_text("*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 FF\n\n*D_NET a 1.5\n*END\n*D_NET y 2.5\n*END\n")
    rtl = tmp_path / "top.sv"
    rtl.write_text("module top (\n  input logic a,\n  output logic y\n);\nendmodule\n")
    output = tmp_path / "top.spice"
    status = routed_to_spice.main([str(CASE / "top.v"), str(spef), str(output), "--rtl", str(rtl),
                                   "--top", "top", "--cells", str(cells)])
    assert status == 0
    text = output.read_text()
    print(text)
    assert "xu1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in text
    assert text.index(".ends top") < text.index(f".subckt {CELL} A VGND VNB VPB VPWR Y")


def test_routed_netlist_fails_without_the_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    spef = tmp_path / "top.spef"
    spef.write_text("*C_UNIT 1 FF\n*D_NET a 1.5\n*D_NET y 2.5\n")
    rtl = tmp_path / "top.sv"
    rtl.write_text("module top (\n  input logic a,\n  output logic y\n);\nendmodule\n")
    status = routed_to_spice.main([str(CASE / "top.v"), str(spef), str(tmp_path / "top.spice"),
                                   "--rtl", str(rtl), "--top", "top", "--cells", str(cells)])
    assert status == 1

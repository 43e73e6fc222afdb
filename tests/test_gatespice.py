import json
import os
from pathlib import Path

import pytest

from rfdac import gatespice

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
.ends
"""


def netlist(cell_type="sky130_fd_sc_hd__inv_1"):
    return {"modules": {
        "top": {
            "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
            "cells": {"u1": {"type": cell_type, "connections": {"A": [2], "Y": [3]}}},
            "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}},
        },
        "sky130_fd_sc_hd__inv_1": {"ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}},
    }}


def files(tmp_path, design):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "top.json").write_text(json.dumps(design))
    return tmp_path / "top.json", tmp_path / "kit.spice"


def test_kit_port_order_with_continuation(tmp_path):
    _, kit = files(tmp_path, netlist())
    orders = gatespice.kit_port_orders(kit)
    assert orders["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_instance_pins_follow_the_kit(tmp_path):
    text = gatespice.convert(*files(tmp_path, netlist()), "top", "vdd vss a y")
    lines = text.splitlines()
    assert lines[0] == ".subckt top vdd vss a y"
    assert lines[1] == "x1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1"


def test_unknown_cell_and_port_fail(tmp_path):
    with pytest.raises(ValueError):
        gatespice.convert(*files(tmp_path, netlist("sky130_fd_sc_hd__nand9_1")), "top")
    with pytest.raises(ValueError):
        gatespice.convert(*files(tmp_path, netlist()), "top", "vdd vss a b")


def test_real_kit_has_the_flip_flop_order():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    orders = gatespice.kit_port_orders(path)
    assert orders["sky130_fd_sc_hd__dfrtp_1"][:3] == ["CLK", "D", "RESET_B"]


def test_kit_subckt_takes_one_whole_cell(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    text = gatespice.kit_subckt(tmp_path / "kit.spice", "sky130_fd_sc_hd__dfrtp_1")
    assert text.splitlines()[0].startswith(".subckt sky130_fd_sc_hd__dfrtp_1")
    assert text.splitlines()[1] == "+ Q"
    assert text.splitlines()[-1] == ".ends"
    assert "inv_1" not in text


def test_kit_subckt_missing_cell_fails(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    with pytest.raises(ValueError):
        gatespice.kit_subckt(tmp_path / "kit.spice", "sky130_fd_sc_hd__buf_1")


def test_kit_subckt_without_ends_fails(tmp_path):
    (tmp_path / "kit.spice").write_text(".subckt sky130_fd_sc_hd__buf_1 A X\nx1 A X inv\n")
    with pytest.raises(ValueError):
        gatespice.kit_subckt(tmp_path / "kit.spice", "sky130_fd_sc_hd__buf_1")

import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "spice_netlist.py"

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def library(*cells):
    ports = {
        "sky130_fd_sc_hd__inv_1": {"A": "input", "Y": "output"},
        "sky130_fd_sc_hd__conb_1": {"HI": "output", "LO": "output"},
        "sky130_fd_sc_hd__dfrtp_1": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
    }
    return {
        name: {"ports": {pin: {"direction": direction, "bits": []} for pin, direction in ports[name].items()}}
        for name in cells
    }


def netlist(cells, ports=None, netnames=None):
    top = {
        "ports": ports or {
            "clk": {"direction": "input", "bits": [2]},
            "rst_n": {"direction": "input", "bits": [3]},
            "q": {"direction": "output", "bits": [4, 5]},
        },
        "cells": cells,
        "netnames": netnames or {"inner": {"hide_name": 0, "bits": [6]}, "$auto$7": {"hide_name": 1, "bits": [7]}},
    }
    modules = {"top": top}
    modules.update(library("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1"))
    return {"modules": modules}


def cell(kind, **connections):
    return {"hide_name": 0, "type": kind, "connections": connections}


class Netlist(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        (self.path / "kit.spice").write_text(KIT)

    def tearDown(self):
        self.folder.cleanup()

    def convert(self, design):
        (self.path / "design.json").write_text(json.dumps(design))
        out = self.path / "design.spice"
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(self.path / "design.json"), str(self.path / "kit.spice"), "top", str(out)],
            capture_output=True,
            text=True,
        )
        return result, out.read_text().splitlines() if out.exists() else []

    def test_port_order_and_supplies(self):
        design = netlist({
            "cell2": cell("sky130_fd_sc_hd__dfrtp_1", CLK=[2], D=[6], RESET_B=[3], Q=[4]),
            "cell10": cell("sky130_fd_sc_hd__inv_1", A=[4], Y=[5]),
            "cell1": cell("sky130_fd_sc_hd__inv_1", A=[5], Y=[6]),
        })
        result, lines = self.convert(design)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(lines[0], ".subckt top VDD VSS clk rst_n q0 q1")
        self.assertEqual(lines[1], "xcell1 q1 VSS VSS VDD VDD inner sky130_fd_sc_hd__inv_1")
        self.assertEqual(lines[2], "xcell2 clk inner rst_n VSS VSS VDD VDD q0 sky130_fd_sc_hd__dfrtp_1")
        self.assertEqual(lines[3], "xcell10 q0 VSS VSS VDD VDD q1 sky130_fd_sc_hd__inv_1")
        self.assertEqual(lines[-1], ".ends top")

    def test_open_output_of_a_tie_cell(self):
        design = netlist({
            "tie": cell("sky130_fd_sc_hd__conb_1", HI=[7]),
            "cell1": cell("sky130_fd_sc_hd__dfrtp_1", CLK=[2], D=[7], RESET_B=[3], Q=[4]),
            "cell2": cell("sky130_fd_sc_hd__inv_1", A=[4], Y=[5]),
        })
        result, lines = self.convert(design)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("xtie VSS VSS VDD VDD n7 tie_lo_open sky130_fd_sc_hd__conb_1", lines)

    def test_constant_on_a_pin_fails(self):
        design = netlist({"cell1": cell("sky130_fd_sc_hd__dfrtp_1", CLK=[2], D=["1"], RESET_B=[3], Q=[4])})
        result, _ = self.convert(design)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not one net", result.stderr)

    def test_open_input_fails(self):
        design = netlist({"cell1": cell("sky130_fd_sc_hd__dfrtp_1", CLK=[2], RESET_B=[3], Q=[4])})
        result, _ = self.convert(design)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("pin D", result.stderr)

    def test_cell_outside_the_kit_fails(self):
        design = netlist({"cell1": cell("sky130_fd_sc_hd__buf_1", A=[2], X=[4])})
        result, _ = self.convert(design)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not in", result.stderr)

    def test_two_ports_on_one_net_fail(self):
        ports = {
            "clk": {"direction": "input", "bits": [2]},
            "q": {"direction": "output", "bits": [4, 4]},
        }
        result, _ = self.convert(netlist({}, ports=ports))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("shares a net", result.stderr)


if __name__ == "__main__":
    unittest.main()

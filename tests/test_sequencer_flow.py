"""Known-answer tests of the sequencer flow's output trace (flow/sequencer/registered_outputs.tcl)."""

import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "sequencer" / "output_trace.v"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LEF = FLOW_HOME / "platforms" / "sky130hd" / "lef"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def trace(netlist):
    """openroad's exit code and output for the trace of one netlist."""
    script = f"""read_lef {LEF / "sky130_fd_sc_hd.tlef"}
read_lef {LEF / "sky130_fd_sc_hd_merged.lef"}
read_liberty {LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
read_verilog {netlist}
link_design top
source {ROOT / "flow" / "sequencer" / "registered_outputs.tcl"}
puts "unregistered_outputs = [unregistered_outputs]"
exit 0
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "trace.tcl"
        path.write_text(script)
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)], cwd=folder,
                             capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def reasons(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("unregistered output "):
            name, reason = line[len("unregistered output "):].split(": ", 1)
            found[name] = reason
    return found


class OutputTrace(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.code, cls.text = trace(CASE)

    def test_known_count(self):
        self.assertEqual(self.code, 0, self.text)
        self.assertIn("8 outputs traced", self.text)
        self.assertIn("unregistered_outputs = 5", self.text)

    def test_each_port_judged(self):
        found = reasons(self.text)
        self.assertEqual(sorted(found), ["b", "e", "f", "g", "i"])
        self.assertIn("and2_1", found["b"])
        self.assertIn("inv_1", found["e"])
        self.assertIn("also drives g", found["f"])
        self.assertIn("also drives f", found["g"])

    def test_garbled_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.v"
            path.write_text(CASE.read_text().replace("sky130_fd_sc_hd__inv_1", "nokit_inv_1"))
            code, text = trace(path)
        self.assertNotEqual(code, 0, text)
        self.assertNotIn("unregistered_outputs =", text)

    def test_missing_netlist_fails(self):
        code, text = trace(ROOT / "tests" / "cases" / "sequencer" / "absent.v")
        self.assertNotEqual(code, 0, text)
        self.assertNotIn("unregistered_outputs =", text)


if __name__ == "__main__":
    unittest.main()

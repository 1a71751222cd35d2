# Resistor TC restore tests

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "restore_tc.py"
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import restore_tc  # noqa: E402

COLD = 1.0634375
HOT = 0.8943175


def scaled(length, factor):
    return (length - 0.0592) * factor + 0.0592


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def lengths(text):
    """The l value of every res_xhigh_po instance ahead of any control block, as text."""
    lines = [restore_tc.COMMENT.sub("", line) for line in text.split(".control")[0].splitlines()]
    found = []
    for group in restore_tc._statements(lines):
        statement = [lines[index] for index in group]
        if any(restore_tc.MODEL.search(line) for line in statement):
            found += [match[1] for line in statement for match in restore_tc.LENGTH.finditer(line)]
    return found


class TestFactor(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("\nrestore_tc: body factor and lengths", file=sys.stderr)

    def test_body_factor(self):
        self.assertAlmostEqual(restore_tc.body_factor(0), COLD, places=9)
        self.assertAlmostEqual(restore_tc.body_factor(25), 1.0, places=12)
        self.assertAlmostEqual(restore_tc.body_factor(70), HOT, places=9)
        self.assertAlmostEqual(restore_tc.body_factor(-40), 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2, places=9)

    def test_sheet_moves_tc1(self):
        self.assertAlmostEqual(restore_tc.tc1(2000), -2.47e-3, places=12)
        self.assertAlmostEqual(restore_tc.tc1(2300), -2.62e-3, places=12)
        self.assertAlmostEqual(restore_tc.tc1(1700), -2.32e-3, places=12)
        self.assertAlmostEqual(restore_tc.body_factor(70, 1700), 1 - 2.32e-3 * 45 + 2.7e-6 * 45 ** 2, places=9)

    def test_sheet_from_header(self):
        cases = ROOT / "tests" / "cases" / "restore_tc"
        self.assertAlmostEqual(restore_tc.sheet_resistance(cases / "header_high.spice"), 2300.0, places=9)
        with self.assertRaises(restore_tc.RestoreError):
            restore_tc.sheet_resistance(cases / "header_two_corners.spice")

    def test_length_forms(self):
        cases = {
            "462": f"{scaled(462, HOT):.9g}",
            "462u": f"{scaled(462, HOT):.9g}u",
            "462U": f"{scaled(462, HOT):.9g}u",
            "4.62e-4": f"{scaled(462, HOT) * 1e-6:.9g}",
            "0.462m": f"{scaled(462, HOT) * 1e-6:.9g}",
            "{462}": f"{{{scaled(462, HOT):.9g}}}",
            "'462'": f"'{scaled(462, HOT):.9g}'",
            "{ 462 }": f"{{{scaled(462, HOT):.9g}}}",
        }
        for text, expected in cases.items():
            with self.subTest(text):
                self.assertEqual(restore_tc.scale_length(text, HOT), expected)
        self.assertAlmostEqual(float(restore_tc.scale_length("100", HOT)), 89.4380064, places=6)
        self.assertAlmostEqual(float(restore_tc.scale_length("100", COLD)), 106.339995, places=5)

    def test_unreadable_length(self):
        for text in ("{lr1}", "{2*231}", "462um", "abc", "0.05", "''"):
            with self.subTest(text), self.assertRaises(restore_tc.RestoreError):
                restore_tc.scale_length(text, HOT)


NETLIST = """\
* lt_vout test cell
.subckt lt_vout vref vss
XR2a vref n1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=462 mult=1
XR2b n1 n2 vss SKY130_FD_PR__RES_XHIGH_PO W = 0.69 L = 231u
* the next instance runs over three lines
XR2c n2 n3
+ vss sky130_fd_pr__res_xhigh_po
* l on the last line, after a comment
+ w=0.69 l={120} ; l=5 is not its length
XR2d n3 n4 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.62e-4 mult=1
XR9 n4 n5 vss sky130_fd_pr__res_high_po w=0.69 l=50
XQ3 n5 vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XM1 n5 n5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends lt_vout
.control
echo sky130_fd_pr__res_xhigh_po l=1
.endc
"""


class TestNetlist(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("\nrestore_tc: netlists", file=sys.stderr)

    def test_every_form(self):
        text, count = restore_tc.restore(NETLIST, 70)
        self.assertEqual(count, 4)
        self.assertEqual(lengths(text), [f"{scaled(462, HOT):.9g}", f"{scaled(231, HOT):.9g}u",
                                         f"{{{scaled(120, HOT):.9g}}}", f"{scaled(462, HOT) * 1e-6:.9g}"])

        # Check that nothing else moved
        before, after = NETLIST.splitlines(), text.splitlines()
        self.assertEqual(len(before), len(after))
        changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
        self.assertEqual(changed, [2, 3, 8, 9])
        self.assertIn("; l=5 is not its length", after[8])
        self.assertIn("l=50", text)
        self.assertIn("w=1 l=0.5", text)
        self.assertIn("echo sky130_fd_pr__res_xhigh_po l=1", text)

    def test_extracted_form(self):
        # The form that Magic's extraction writes: the fixed-width cell with l alone, after the sub pin
        text = (ROOT / "tests" / "cases" / "restore_tc" / "extracted.spice").read_text()
        restored, count = restore_tc.restore(text, 70)
        self.assertEqual(count, 3)
        self.assertEqual(lengths(restored), [f"{scaled(100, HOT):.9g}", f"{scaled(100, HOT):.9g}",
                                             f"{scaled(50, HOT):.9g}"])

        # Leave the transistors, the capacitor and the wiring as they were
        changed = [old for old, new in zip(text.splitlines(), restored.splitlines()) if old != new]
        self.assertEqual([line.split()[0] for line in changed], ["X0", "X1", "X3"])
        self.assertIn("w=2 l=8", restored)
        self.assertIn("l=25 w=25", restored)

    def test_cold_and_nominal(self):
        text, _ = restore_tc.restore(NETLIST, 0)
        self.assertEqual(lengths(text)[0], f"{scaled(462, COLD):.9g}")
        text, count = restore_tc.restore(NETLIST, 25)
        self.assertEqual(count, 4)
        self.assertEqual([float(value.strip("{}u")) for value in lengths(text)], [462, 231, 120, 4.62e-4])

    def test_crlf(self):
        text, count = restore_tc.restore(NETLIST.replace("\n", "\r\n"), 70)
        self.assertEqual(count, 4)
        self.assertIn(f"l={scaled(462, HOT):.9g} mult=1\r\n", text)

    def test_unreadable_instance(self):
        cases = {
            "parameter": "XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l={lr1}\n",
            "no length": "XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69\n",
            "two lengths": "XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=10\n+ l=20\n",
            "length in a comment": "XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 $ l=10\n",
        }
        for case, text in cases.items():
            with self.subTest(case), self.assertRaisesRegex(restore_tc.RestoreError, "XR1"):
                restore_tc.restore(text, 70)


class TestCommand(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("\nrestore_tc: command line", file=sys.stderr)

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        (self.path / "in.spice").write_text(NETLIST)
        done = run_cli(self.path / "in.spice", self.path / "out.spice", 70)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("scaled 4 res_xhigh_po instances for 70 C", done.stdout)
        self.assertEqual((self.path / "out.spice").read_text(), restore_tc.restore(NETLIST, 70)[0])
        done = run_cli(self.path / "in.spice", self.path / "cold.spice", -40)
        self.assertEqual(done.returncode, 0, done.stderr)

    def test_failures(self):
        (self.path / "none.spice").write_text("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5\n")
        done = run_cli(self.path / "none.spice", self.path / "out.spice", 70)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no res_xhigh_po", done.stderr)
        self.assertFalse((self.path / "out.spice").exists())
        done = run_cli(self.path / "none.spice", self.path / "out.spice", 70, "--allow-none")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("scaled 0", done.stdout)

        done = run_cli(self.path / "missing.spice", self.path / "out2.spice", 70)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error:", done.stderr)
        (self.path / "bad.spice").write_text("XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l={lr1}\n")
        done = run_cli(self.path / "bad.spice", self.path / "out3.spice", 70)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("XR1", done.stderr)
        self.assertFalse((self.path / "out3.spice").exists())


CELL = """\
.subckt rcell a b
XR1 a b 0 sky130_fd_pr__res_xhigh_po w=0.69 l=100
.ends rcell
"""


class TestNgspice(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("\nrestore_tc: one res_xhigh_po in ngspice, 0 to 70 C", file=sys.stderr)

    def test_restored_resistance(self):
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
        self.assertTrue(library.exists(), f"{library} is missing")
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
            (folder / "cell.spice").write_text(CELL)

            # Make one copy of the cell for each temperature
            for temp in (0, 25, 70):
                done = run_cli(folder / "cell.spice", folder / f"cell_{temp}.spice", temp)
                self.assertEqual(done.returncode, 0, done.stderr)
                copy = folder / f"cell_{temp}.spice"
                copy.write_text(copy.read_text().replace("rcell", f"rcell_{temp}"))

            # Drive each copy from 1 V and sweep the temperature
            deck = ["res_xhigh_po with its TC restored", f".lib {library} tt"]
            for temp in (0, 25, 70):
                deck += [f".include cell_{temp}.spice", f"v{temp} p{temp} 0 1", f"x{temp} p{temp} 0 rcell_{temp}"]
            deck += [".control", "dc temp 0 70 5", "wrdata currents.txt i(v0) i(v25) i(v70)", ".endc", ".end"]
            (folder / "deck.cir").write_text("\n".join(deck) + "\n")
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
            done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=300)
            self.assertEqual(done.returncode, 0, done.stdout[-2000:] + done.stderr[-2000:])
            data = measure.read_wrdata(folder / "currents.txt", ["i0", "i25", "i70"])

        # Read each copy at its own temperature
        temps = data["time"]
        resistance = {temp: -1 / measure.value_at(temps, data[f"i{temp}"], temp) for temp in (0, 25, 70)}
        print(f"restore_tc: {resistance[25] / 1e3:.3f} kOhm at 25 C, "
              f"{resistance[0] / resistance[25]:.4f} at 0 C, {resistance[70] / resistance[25]:.4f} at 70 C",
              file=sys.stderr)
        self.assertAlmostEqual(resistance[25] / 315.45e3, 1.0, delta=0.01)
        self.assertAlmostEqual(resistance[0] / resistance[25] / 1.063, 1.0, delta=0.005)
        self.assertAlmostEqual(resistance[70] / resistance[25] / 0.894, 1.0, delta=0.005)

        # The unscaled copy must stay flat, or the kit has its TC back and the scaling would count it twice
        flat = [-1 / current for current in data["i25"]]
        self.assertLess((max(flat) - min(flat)) / resistance[25], 1e-3)


if __name__ == "__main__":
    unittest.main(verbosity=2)

import tempfile
import unittest
from pathlib import Path

from whinchat import extracted
from whinchat.extracted import ExtractionError

NETLIST = """* extracted cdac_array
.subckt cdac_array topp topn bridgep bridgen vss
X0 bridgep ep5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
X1 bridgep topp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
C0 bridgep vss 4.5f
C1 topp bridgep 0.8f
C2 bridgen vss 2e-15
C3 bridgep ep5
+ 1.2fF
C4 topp vss 60f
.ends
"""


def write(text):
    path = Path(tempfile.mkdtemp()) / "cdac_array.spice"
    path.write_text(text)
    return path


class Number(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(extracted.number("1.5f"), 1.5e-15)
        self.assertAlmostEqual(extracted.number("2e-15"), 2e-15)
        self.assertAlmostEqual(extracted.number("3.2p"), 3.2e-12)
        self.assertAlmostEqual(extracted.number("4.7fF"), 4.7e-15)
        self.assertAlmostEqual(extracted.number("2meg"), 2e6)

    def test_garbled_values_fail(self):
        for text in ("f1", "1.2q", "", "1..2f"):
            with self.assertRaises(ExtractionError):
                extracted.number(text)


class Parasitics(unittest.TestCase):
    def test_known_node(self):
        # 4.5 + 0.8 + 1.2 fF on bridgep, 0.8 fF of it to topp; the MIM units do not count
        total, coupling = extracted.parasitics(write(NETLIST), "bridgep", "topp")
        self.assertAlmostEqual(total, 6.5e-15)
        self.assertAlmostEqual(coupling, 0.8e-15)

    def test_coupling_in_either_order(self):
        swapped = NETLIST.replace("C1 topp bridgep", "C1 bridgep topp")
        self.assertEqual(extracted.parasitics(write(swapped), "bridgep", "topp"),
                         extracted.parasitics(write(NETLIST), "bridgep", "topp"))

    def test_other_node_is_apart(self):
        total, coupling = extracted.parasitics(write(NETLIST), "bridgen", "topn")
        self.assertAlmostEqual(total, 2e-15)
        self.assertEqual(coupling, 0)

    def test_missing_and_garbled_netlists_fail(self):
        for text in (NETLIST.replace("4.5f", "x"), NETLIST.replace("bridgep", "bp"), "* empty\n",
                     NETLIST.replace("C2 bridgen vss 2e-15", "C2 bridgen")):
            with self.assertRaises(ExtractionError):
                extracted.parasitics(write(text), "bridgep", "topp")
        with self.assertRaises(ExtractionError):
            extracted.parasitics(Path(tempfile.mkdtemp()) / "absent.spice", "bridgep", "topp")


if __name__ == "__main__":
    unittest.main()

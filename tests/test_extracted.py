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


class Couplings(unittest.TestCase):
    def test_known_node(self):
        # 4.5 fF to vss, 0.8 to topp and 1.2 to ep5 on bridgep; the MIM units do not count
        found = extracted.couplings(write(NETLIST), "bridgep")
        self.assertEqual(sorted(found), ["ep5", "topp", "vss"])
        self.assertAlmostEqual(found["vss"], 4.5e-15)
        self.assertAlmostEqual(found["topp"], 0.8e-15)
        self.assertAlmostEqual(found["ep5"], 1.2e-15)

    def test_coupling_in_either_order(self):
        swapped = NETLIST.replace("C1 topp bridgep", "C1 bridgep topp")
        self.assertEqual(extracted.couplings(write(swapped), "bridgep"), extracted.couplings(write(NETLIST), "bridgep"))

    def test_capacitors_between_one_pair_add_up(self):
        doubled = NETLIST.replace(".ends", "C5 vss bridgep 1.5f\n.ends")
        self.assertAlmostEqual(extracted.couplings(write(doubled), "bridgep")["vss"], 6e-15)

    def test_other_node_is_apart(self):
        self.assertEqual(list(extracted.couplings(write(NETLIST), "bridgen")), ["vss"])

    def test_missing_and_garbled_netlists_fail(self):
        for text in (NETLIST.replace("4.5f", "x"), NETLIST.replace("bridgep", "bp"), "* empty\n",
                     NETLIST.replace("C2 bridgen vss 2e-15", "C2 bridgen")):
            with self.assertRaises(ExtractionError):
                extracted.couplings(write(text), "bridgep")
        with self.assertRaises(ExtractionError):
            extracted.couplings(Path(tempfile.mkdtemp()) / "absent.spice", "bridgep")


if __name__ == "__main__":
    unittest.main()

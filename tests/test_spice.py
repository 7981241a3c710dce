import tempfile
import unittest
from pathlib import Path

from whinchat import spice
from whinchat.spice import SimulationError


class Values(unittest.TestCase):
    log = "Doing analysis\nmin_topp            =  6.593692e-01 at=  2.04e-06\nmax_topp = 1.5\nmax_topp = 1.25\n"

    def test_reads_the_last_value_of_each_name(self):
        self.assertEqual(spice.values(self.log, ["min_topp", "max_topp"]), {"min_topp": 0.6593692, "max_topp": 1.25})

    def test_missing_name_fails(self):
        with self.assertRaises(SimulationError):
            spice.values(self.log, ["min_topn"])

    def test_failed_measure_gives_no_value(self):
        with self.assertRaises(SimulationError):
            spice.values("min_topp = failed\n", ["min_topp"])

    def test_failed_rerun_does_not_keep_the_earlier_value(self):
        with self.assertRaises(SimulationError):
            spice.values("max_topp = 1.5\nmax_topp = failed\n", ["max_topp"])
        with self.assertRaises(SimulationError):
            spice.values("max_topp = 1.5\nmax_topp =\n", ["max_topp"])


class Table(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "data.txt"
        path.write_text(text)
        return path

    def test_columns_follow_the_time(self):
        found = spice.table(self.write("0 1 2\n1e-9 3 4\n"), ["a", "b"])
        self.assertEqual(list(found["time"]), [0, 1e-9])
        self.assertEqual(list(found["a"]), [1, 3])
        self.assertEqual(list(found["b"]), [2, 4])

    def test_missing_garbled_and_short_files_fail(self):
        for path in (Path(tempfile.mkdtemp()) / "absent.txt", self.write("0 1 x\n1 2 3\n"),
                     self.write("0 1 2\n"), self.write("0 1\n1 2\n"),
                     self.write("0 1 nan\n1 2 3\n")):
            with self.assertRaises(SimulationError):
                spice.table(path, ["a", "b"])


class Run(unittest.TestCase):
    def test_an_error_in_the_deck_fails(self):
        folder = tempfile.mkdtemp()
        with self.assertRaises(SimulationError):
            spice.run(folder, "broken", "* broken\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.tran 1n 10n\n.end\n")

    def test_a_clean_deck_runs(self):
        folder = tempfile.mkdtemp()
        deck = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
        self.assertAlmostEqual(spice.values(spice.run(folder, "divider", deck), ["v(b)"])["v(b)"], 1.0)


class Setting(unittest.TestCase):
    def test_outside_signoff_fails(self):
        with self.assertRaises(SimulationError):
            spice.Setting({})

    def test_temperature_and_seed_of_a_sample(self):
        folder = Path(tempfile.mkdtemp())
        for name in ("header.spice", "cells.spice"):
            (folder / name).write_text("*\n")
        environment = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "10003"}
        setting = spice.Setting(environment)
        self.assertEqual((setting.temperature_c, setting.seed), (-40.0, 10003))
        del environment["SIGNOFF_TEMP"], environment["SIGNOFF_SEED"]
        setting = spice.Setting(environment)
        self.assertEqual((setting.temperature_c, setting.seed), (None, None))


if __name__ == "__main__":
    unittest.main()

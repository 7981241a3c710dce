import json
import tempfile
import unittest
from pathlib import Path

from whinchat import figures


def fake_run(root, values="row,where,value,unit,netlist\nbit_weight,tt,0.0877,LSB,layout\nbit_weight,ff_hot,0.109,LSB,layout\n"):
    folder = Path(root) / "whinchat"
    (folder / "spec" / "gamma" / "tt_sample_1").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {"cdac_array.area_um2": 26047.7}}))
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "gamma" / "tt_sample_1" / "command.log").write_text(
        "gamma_code8 = 0.99006\nnoise in the log\ntrim_code = 6\n")


class Collect(unittest.TestCase):
    def test_rows_values_and_printed_figures(self):
        with tempfile.TemporaryDirectory() as root:
            fake_run(root)
            found = figures.Figures(figures.collect([("whinchat", Path(root) / "whinchat")]))
        self.assertEqual(found.value("whinchat", "run", "verdict", ""), "OPEN")
        self.assertEqual(found.values("whinchat", "spec", "bit_weight"), {"tt": 0.0877, "ff_hot": 0.109})
        self.assertEqual(found.value("whinchat", "gamma", "trim_code", "tt_sample_1"), 6.0)
        self.assertAlmostEqual(found.value("whinchat", "gamma", "gamma_code8", "tt_sample_1"), 0.99006)
        self.assertEqual(found.netlist("whinchat", "bit_weight"), "layout")
        self.assertAlmostEqual(found.value("whinchat", "report", "cdac_array.area_um2", ""), 26047.7)

    def test_simulation_without_a_report(self):
        with tempfile.TemporaryDirectory() as root:
            fake_run(root)
            (Path(root) / "whinchat" / "report.json").unlink()
            found = figures.Figures(figures.collect([("gamma_56", Path(root) / "whinchat")]))
        self.assertEqual(found.value("gamma_56", "gamma", "trim_code", "tt_sample_1"), 6.0)
        with self.assertRaises(figures.FiguresError):
            found.values("gamma_56", "run", "verdict")

    def test_write_and_read_back(self):
        with tempfile.TemporaryDirectory() as root:
            fake_run(root)
            rows = figures.collect([("whinchat", Path(root) / "whinchat")])
            figures.write(rows, Path(root) / "figures.csv", "0123456789ab")
            commit, back = figures.read(Path(root) / "figures.csv")
        self.assertEqual(commit, "0123456789ab")
        self.assertEqual(back, [{key: str(value) for key, value in row.items()} for row in rows])

    def test_missing_run_and_figure_fail(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(figures.FiguresError):
                figures.collect([("whinchat", Path(root) / "whinchat")])
            fake_run(root)
            found = figures.Figures(figures.collect([("whinchat", Path(root) / "whinchat")]))
        with self.assertRaises(figures.FiguresError):
            found.values("whinchat", "spec", "model_sndr")
        with self.assertRaises(figures.FiguresError):
            found.value("whinchat", "spec", "bit_weight", "ss_cold")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as root:
            fake_run(root, "row,where,value,unit,netlist\nbit_weight,tt,lots,LSB,layout\n")
            with self.assertRaises(ValueError):
                figures.collect([("whinchat", Path(root) / "whinchat")])

    def test_printed_figures_and_commit_of_a_sweep(self):
        with tempfile.TemporaryDirectory() as root:
            fake_run(root)
            (Path(root) / "whinchat" / "commit.txt").write_text("0123456789ab\n")
            floorplan = Path(root) / "floorplan.txt"
            floorplan.write_text("core_area_um2 = 81234\nwire_dec_ff = 31.5\n")
            found = figures.Figures(figures.collect([("sweep", Path(root) / "whinchat"), ("floorplan", floorplan)]))
        self.assertEqual(found.value("sweep", "run", "commit", ""), "0123456789ab")
        self.assertEqual(found.value("floorplan", "floorplan", "core_area_um2", ""), 81234.0)
        self.assertEqual(found.value("floorplan", "floorplan", "wire_dec_ff", ""), 31.5)

    def test_garbled_or_missing_figures_file_fails(self):
        with tempfile.TemporaryDirectory() as root:
            path = Path(root) / "floorplan.txt"
            with self.assertRaises(figures.FiguresError):
                figures.collect([("floorplan", path)])
            path.write_text("core_area_um2 = 81234\nthe area is large\n")
            with self.assertRaises(figures.FiguresError):
                figures.collect([("floorplan", path)])

    def test_rows_kept_from_an_earlier_file(self):
        with tempfile.TemporaryDirectory() as root:
            earlier = Path(root) / "figures.csv"
            rows = [dict(configuration=label, bench="run", where="", name="commit", value=commit, unit="", netlist="")
                    for label, commit in (("spectrum", "49d08ac"), ("power_sweep", "8b1dfbf"))]
            rows.append(dict(configuration="spectrum", bench="spectrum", where="tt_chunk_0", name="code1", value="512",
                             unit="", netlist=""))
            figures.write(rows, earlier, "49d08ac")
            kept = figures.collect([("spectrum", earlier)])
            self.assertEqual([(row["name"], row["value"]) for row in kept], [("commit", "49d08ac"), ("code1", "512")])
            with self.assertRaises(figures.FiguresError):
                figures.collect([("floorplan", earlier)])
            with self.assertRaises(figures.FiguresError):
                figures.collect([("spectrum", Path(root) / "missing.csv")])

    def test_file_of_another_kind_fails(self):
        with tempfile.TemporaryDirectory() as root:
            path = Path(root) / "figures.csv"
            path.write_text("configuration,bench\n")
            with self.assertRaises(figures.FiguresError):
                figures.read(path)


if __name__ == "__main__":
    unittest.main()

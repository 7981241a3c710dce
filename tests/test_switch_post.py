import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "switch_post.py"
LSB = 3.2 / 1024


def post(text):
    folder = tempfile.mkdtemp()
    if text is not None:
        (Path(folder) / "switch_levels.txt").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def levels(held):
    inputs = np.linspace(-1.6, 1.6, len(held))
    return "input_v held\n" + "".join(f"{x:.6f} {y:.9f}\n" for x, y in zip(inputs, held))


class SwitchPost(unittest.TestCase):
    def test_bow_of_known_height(self):
        inputs = np.linspace(-1.6, 1.6, 17)
        bow = 0.1 * LSB * (1 - (inputs / 1.6) ** 2)  # 0.1 LSB at mid scale
        done = post(levels(0.998 * inputs + 2e-3 + bow))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"nonlinearity_lsb = 0\.100\d")

    def test_twice_the_bow_gives_twice_the_figure(self):
        inputs = np.linspace(-1.6, 1.6, 17)
        done = post(levels(inputs + 0.2 * LSB * (1 - (inputs / 1.6) ** 2)))
        self.assertRegex(done.stdout, r"nonlinearity_lsb = 0\.200\d")

    def test_missing_and_garbled_files_fail(self):
        inputs = np.linspace(-1.6, 1.6, 17)
        for text in (None, "", "input_v held\n0 0\n", levels(inputs).replace("0.400000", "x"),
                     levels(inputs[:16]), levels(inputs).replace("1.600000 ", "1.600000 nan "),
                     levels(inputs).replace("input_v held", "held input_v")):
            done = post(text)
            self.assertNotEqual(done.returncode, 0, text)
            self.assertNotIn("nonlinearity_lsb", done.stdout)


if __name__ == "__main__":
    unittest.main()

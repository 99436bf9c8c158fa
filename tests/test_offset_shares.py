# Offset sigma a device group: refusals, and one run on the chosen sizes
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sizing" / "check" / "offset_shares.sh"
SIZES = ROOT / "sizing" / "dda_sizes.tcl"
GROUPS = ["all", "quad", "follower_a", "follower_a_source", "follower_c", "follower_c_source",
          "mirror", "other"]


def run(*arguments, environment=None):
    result = subprocess.run([str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                            timeout=900, env=environment)
    return result.returncode, result.stdout + result.stderr


class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="offset_shares_")

    def test_sample_counts(self):
        for samples in ["0", "1", "x", "4.5", "-3"]:
            with self.subTest(samples=samples):
                status, output = run(SIZES, self.folder, samples)
                self.assertNotEqual(status, 0, output)
                self.assertIn("is not a count", output)

    def test_missing_sizes(self):
        status, output = run(Path(self.folder) / "none.tcl", self.folder)
        self.assertNotEqual(status, 0, output)
        self.assertIn("no sizes file", output)

    def test_garbled_sizes(self):
        sizes = Path(self.folder) / "garbled.tcl"
        text, changed = re.subn(r"quad_cascode (bias|diode) ", "quad_cascode 1 ", SIZES.read_text())
        self.assertEqual(changed, 1)
        sizes.write_text(text)
        status, output = run(sizes, self.folder)
        self.assertNotEqual(status, 0, output)
        self.assertIn("netlist:", output)

    def test_no_kit(self):
        environment = dict(os.environ, PDK_ROOT=str(Path(self.folder) / "nokit"))
        status, output = run(SIZES, self.folder, 2, environment=environment)
        self.assertNotEqual(status, 0, output)


class ChosenSizes(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="offset_shares_"))
        cls.status, cls.output = run(SIZES, cls.folder, 40)
        cls.sigma = {}
        for line in (cls.folder / "shares.txt").read_text().splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0] in GROUPS:
                cls.sigma[fields[0]] = float(fields[1])

    def test_runs(self):
        self.assertEqual(self.status, 0, self.output)
        self.assertNotIn("FAIL", self.output)

    def test_every_group(self):
        self.assertEqual(sorted(self.sigma), sorted(GROUPS), self.output)
        for group in GROUPS:
            self.assertGreater(self.sigma[group], 0, group)

    # The groups are independent, so their root sum of squares is a second
    # estimate of the whole; 40 samples a group leave each within about 25%
    def test_groups_add_up(self):
        total = sum(self.sigma[group] ** 2 for group in GROUPS if group != "all") ** 0.5
        self.assertLess(abs(total / self.sigma["all"] - 1), 0.3, self.sigma)

    # Bias lines, tails, cascodes and the second stage sit outside the signal's
    # matched paths, and a device with mm_ok=0 must draw no mismatch at all
    def test_other_is_small(self):
        self.assertLess(self.sigma["other"], 0.1 * self.sigma["all"], self.sigma)

    def test_switched_off(self):
        netlist = (self.folder / "share_quad" / "dda.spice").read_text().splitlines()
        for line in netlist:
            if re.match(r"^X\S+ .* sg13_hv_[np]mos ", line):
                self.assertEqual(line.startswith("XQ"), not line.endswith(" mm_ok=0"), line)


if __name__ == "__main__":
    unittest.main(verbosity=2)

"""Tests of bench/op_table.py: the limits of current and saturation headroom
just inside and just past, the order of devices, and netlists that must be
refused. No simulation is run."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import op_table  # noqa: E402
import dda_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def row(name, ids, vds, vdss):
    values = {"ids": ids, "vgs": 1.0, "vds": vds, "vth": 0.6, "vdss": vdss, "gm": 1e-4}
    return (name, "sg13_hv_nmos", "10u", "1u", values)


class Limits(unittest.TestCase):
    def kinds(self, rows):
        return sorted(kind for kind, _ in op_table.problems(rows))

    def test_current_just_above_and_below_1_ua(self):
        self.assertEqual(self.kinds([row("xm1", 1.01e-6, 1.0, 0.2)]), [])
        self.assertEqual(self.kinds([row("xm1", 0.99e-6, 1.0, 0.2)]), ["op_current"])

    def test_pmos_current_is_read_by_its_size(self):
        self.assertEqual(self.kinds([row("xm1", -0.99e-6, -1.0, -0.2)]), ["op_current"])
        self.assertEqual(self.kinds([row("xm1", -1.01e-6, -1.0, -0.2)]), [])

    def test_headroom_just_above_and_below_50_mv(self):
        self.assertEqual(self.kinds([row("xm1", 1e-5, 0.251, 0.2)]), [])
        self.assertEqual(self.kinds([row("xm1", 1e-5, 0.249, 0.2)]), ["op_headroom"])
        self.assertEqual(self.kinds([row("xm1", -1e-5, -0.249, -0.2)]), ["op_headroom"])

    def test_the_failing_device_is_named_in_either_order(self):
        good, bad = row("xgood", 1e-5, 1.0, 0.2), row("xbad", 1e-5, 0.21, 0.2)
        for rows in ([good, bad], [bad, good]):
            found = op_table.problems(rows)
            self.assertEqual(len(found), 1)
            self.assertIn("xbad", found[0][1])


class Inputs(unittest.TestCase):
    def test_missing_netlist_is_refused(self):
        with self.assertRaises(dda_bench.RunError):
            op_table.devices(os.path.join(CASES, "no_such_netlist.spice"))

    def test_netlist_without_the_dda_is_refused(self):
        with self.assertRaises(dda_bench.RunError):
            op_table.devices(os.path.join(CASES, "cmrr_ideal.spice"))

    def test_device_without_its_length_is_refused(self):
        with self.assertRaises(dda_bench.RunError):
            op_table.devices(os.path.join(CASES, "dda_netlist_garbled.spice"))

    def test_roles_read_from_the_schematic(self):
        roles = op_table.roles(os.path.join(os.path.dirname(CASES), "..", "xschem", "dda", "dda.sch"))
        self.assertEqual(roles["xmqa1"], "quad")
        self.assertEqual(roles["xmml"], "stage2_load")
        self.assertEqual(roles["xcnc"], "gate_bypass")
        self.assertEqual(len(roles), 49)


if __name__ == "__main__":
    unittest.main()

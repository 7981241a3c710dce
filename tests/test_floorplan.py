import unittest

from whinchat import floorplan
from whinchat.floorplan import Box, Leaf


def leaves():
    array = Leaf(Box(-100, -50, 100, 40), {"sample": (0, -45)},
                 {"topp": Box(-90, -30, -2, 30), "topn": Box(2, -30, 90, 30)})
    drivers = Leaf(Box(0, 0, 160, 100), {})
    switch = Leaf(Box(0, 0, 20, 30), {"top": (10, 0), "sample": (5, 30)})
    comparator = Leaf(Box(0, 0, 30, 20), {"inp": (10, 0), "inn": (20, 0), "clk": (15, 20), "dec": (25, 20)})
    return array, drivers, switch, comparator


class Capacitance(unittest.TestCase):
    def test_known_answer(self):
        # 100 um of met3, 0.3 um wide: 100 (0.3 x 12.37 + 2 x 40.99) aF
        self.assertAlmostEqual(floorplan.wire_capacitance_ff("met3", 100), 8.5691, places=4)

    def test_twice_the_length_twice_the_load(self):
        self.assertAlmostEqual(floorplan.wire_capacitance_ff("met2", 80), 2 * floorplan.wire_capacitance_ff("met2", 40))

    def test_unknown_layer_and_negative_length_fail(self):
        with self.assertRaises(floorplan.FloorplanError):
            floorplan.wire_capacitance_ff("poly", 10)
        with self.assertRaises(floorplan.FloorplanError):
            floorplan.wire_capacitance_ff("met3", -1)


class Placement(unittest.TestCase):
    def test_switches_mirror_about_the_axis(self):
        placed = floorplan.place(*leaves())
        p, n = placed["switch_p"].outline, placed["switch_n"].outline
        self.assertAlmostEqual(p.x0, -n.x1)
        self.assertAlmostEqual(p.x1, -n.x0)
        self.assertAlmostEqual(placed["switch_p"].pin("top")[0], -placed["switch_n"].pin("top")[0])
        self.assertAlmostEqual(placed["comparator"].outline.x0, -placed["comparator"].outline.x1)
        self.assertAlmostEqual(placed["dac_drivers"].outline.y1, -60)

    def test_top_plates_see_the_same_wiring(self):
        wires = floorplan.routes(floorplan.place(*leaves()))
        self.assertAlmostEqual(wires["topp"][1], wires["topn"][1])
        # switch pin 4 um and comparator pin 4 um above the array's edge, which is 10 um above the sheet
        self.assertAlmostEqual(wires["topp"][1], 2 * (4 + 10))

    def test_missing_pin_fails(self):
        array, drivers, switch, comparator = leaves()
        del comparator.pins["dec"]
        with self.assertRaises(floorplan.FloorplanError):
            floorplan.routes(floorplan.place(array, drivers, switch, comparator))

    def test_outline_holds_every_leaf(self):
        placed = floorplan.place(*leaves())
        outline = floorplan.core_outline(placed)
        for placement in placed.values():
            box = placement.outline
            self.assertTrue(outline.x0 <= box.x0 and box.x1 <= outline.x1 and outline.y0 <= box.y0
                            and box.y1 <= outline.y1)


if __name__ == "__main__":
    unittest.main()

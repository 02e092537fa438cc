# ============================================================================
# test_rhigh_layers.py  Tests of the rhigh nSD and EXTBlock mend
# ============================================================================

import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import rhigh_layers  # noqa: E402


def write(cells, folder):
    """cells: {name: [((layer, datatype), x1, y1, x2, y2) in um]}, placed in TOP"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(10, 0))))
    path = os.path.join(folder, "case.gds")
    layout.write(path)
    return path


def boxes(path, cell_name, layer):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*layer)
    if index is None:
        return []
    cell = layout.cell(cell_name)
    return [shape.dbox for shape in cell.shapes(index).each()]


BODY = [(rhigh_layers.POLYRES, -0.25, -80.0, 0.25, 80.0),
        (rhigh_layers.GATPOLY, -0.25, 80.0, 0.25, 80.43),
        (rhigh_layers.GATPOLY, -0.25, -80.43, 0.25, -80.0)]


class Mend(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_box_around_body_and_heads(self):
        path = write({"rhigh_A": BODY}, self.folder)
        self.assertEqual(rhigh_layers.mend(path), 1)
        for layer in (rhigh_layers.NSD, rhigh_layers.EXTBLOCK):
            found = boxes(path, "rhigh_A", layer)
            self.assertEqual(len(found), 1)
            self.assertAlmostEqual(found[0].left, -0.43, delta=0.001)
            self.assertAlmostEqual(found[0].right, 0.43, delta=0.001)
            self.assertAlmostEqual(found[0].bottom, -80.61, delta=0.001)
            self.assertAlmostEqual(found[0].top, 80.61, delta=0.001)

    def test_other_cells_untouched(self):
        path = write({"rhigh_A": BODY, "sg13_lv_nmos_B": BODY}, self.folder)
        self.assertEqual(rhigh_layers.mend(path), 1)
        self.assertEqual(boxes(path, "sg13_lv_nmos_B", rhigh_layers.NSD), [])

    def test_rhigh_without_poly_fails(self):
        path = write({"rhigh_A": [((8, 0), 0, 0, 1, 1)]}, self.folder)
        with self.assertRaises(SystemExit):
            rhigh_layers.mend(path)

    def test_missing_file_fails(self):
        with self.assertRaises(Exception):
            rhigh_layers.mend(os.path.join(self.folder, "none.gds"))


if __name__ == "__main__":
    unittest.main()

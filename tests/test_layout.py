"""The kit's rule diff/tap.22 on the drawn core, which signoff's DRC of bgr_core does not run.

diff/tap.22: the thick-oxide marker (hvi, 75/20) encloses every diffusion and tap that it marks by at
least 0.18 um. The core is drawn afresh by layout/bgr_core.py, and once more from a copy with a planted
bug, whose three markers the check must find.
"""

import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
ENCLOSURE_NM = 180


def draw(script, folder):
    gds = folder / "bgr_core.gds"
    subprocess.run([sys.executable, str(script), str(gds)], check=True, capture_output=True, text=True, timeout=300)
    return gds


def enclosure_markers(gds):
    """The centres, in um, of the diffusion and tap edges closer than 0.18 um to the marker's edge or outside it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    hvi = region(75, 20)
    marked = (region(65, 20) + region(65, 44)).merged()
    if hvi.is_empty() or marked.is_empty():
        raise AssertionError(f"{gds} has no thick-oxide marker or no diffusion, so the rule can't be judged")
    markers = [pair.first.bbox().center() for pair in marked.enclosed_check(hvi, ENCLOSURE_NM).each()]
    markers += [polygon.bbox().center() for polygon in (marked - hvi).each()]
    return sorted((point.x / 1000, point.y / 1000) for point in markers)


class EnclosureByHviTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_drawn_core(self):
        self.assertEqual(enclosure_markers(draw(ROOT / "layout" / "bgr_core.py", self.folder)), [])

    def test_marker_on_the_footprint(self):
        copy = self.folder / "copy"
        (copy / "layout").mkdir(parents=True)
        shutil.copy(ROOT / "layout" / "bgr_core.py", copy / "layout")
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "hvi_on_footprint.patch")], cwd=copy, check=True)
        markers = enclosure_markers(draw(copy / "layout" / "bgr_core.py", self.folder))
        self.assertEqual([(x, y) for x, y in markers if x in (0.0, 146.22) or y == 0.0], markers)
        self.assertEqual(len(markers), 3)


if __name__ == "__main__":
    unittest.main()

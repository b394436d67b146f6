import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VICTILE = os.path.join(ROOT, "target", "release", "victile")
CHECK = os.path.join(ROOT, "checks", "one_net.py")


def run_check(gds, *nets):
    result = subprocess.run([sys.executable, CHECK, gds, *(nets or ("a",))], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout


class OneNet(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="one_net_")
        self.gds = os.path.join(self.folder, "stack.gds")
        subprocess.run(
            [VICTILE, "vias", "--from", "Metal1", "--to", "Metal3", "--w", "2.0", "-o", os.path.join(self.folder, "stack")],
            check=True,
            capture_output=True,
        )

    def edited(self, change):
        layout = db.Layout()
        layout.read(self.gds)
        change(layout, layout.top_cell())
        path = os.path.join(self.folder, "edited.gds")
        layout.write(path)
        return path

    def test_the_stack_is_one_net(self):
        code, out = run_check(self.gds)
        self.assertEqual(code, 0, out)
        self.assertIn("nets = 1", out)

    def test_a_missing_via_layer_opens_the_stack(self):
        path = self.edited(lambda layout, top: top.shapes(layout.layer(29, 0)).clear())
        code, out = run_check(path)
        self.assertEqual(code, 1, out)
        self.assertIn("2 nets", out)

    def test_a_wrong_name_fails(self):
        code, out = run_check(self.gds, "b")
        self.assertEqual(code, 1, out)

    def test_an_unlabelled_stack_fails(self):
        def unlabel(layout, top):
            for layer in ((8, 25), (30, 25)):
                top.shapes(layout.layer(*layer)).clear()

        code, out = run_check(self.edited(unlabel))
        self.assertEqual(code, 1, out)

    def test_missing_and_garbled_files_are_errors(self):
        code, out = run_check(os.path.join(self.folder, "none.gds"))
        self.assertEqual(code, 2, out)
        garbled = os.path.join(self.folder, "garbled.gds")
        with open(garbled, "wb") as f:
            f.write(b"not a layout")
        code, out = run_check(garbled)
        self.assertEqual(code, 2, out)


class Spirals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="one_net_spiral_")

    def spiral(self, *args):
        stem = os.path.join(self.folder, args[0])
        subprocess.run([VICTILE, *args, "-o", stem], check=True, capture_output=True)
        return stem + ".gds"

    def side_removed(self, gds):
        layout = db.Layout()
        layout.read(gds)
        # the third side, inside the path from a to b
        shapes = layout.top_cell().shapes(layout.layer(134, 0))
        shapes.erase(list(shapes.each())[2])
        path = os.path.join(self.folder, "side_removed.gds")
        layout.write(path)
        return path

    def test_the_square_spiral_is_one_net(self):
        gds = self.spiral("square", "--len", "150", "--w", "8", "--s", "2", "--turns", "3")
        code, out = run_check(gds, "a", "b")
        self.assertEqual(code, 0, out)
        code, out = run_check(self.side_removed(gds), "a", "b")
        self.assertEqual(code, 1, out)
        self.assertIn("2 nets", out)

    def test_the_symmetric_spiral_is_one_net(self):
        gds = self.spiral("symsq", "--len", "150", "--w", "8", "--s", "2", "--turns", "2", "--ilen", "15", "--org", "100,100")
        code, out = run_check(gds, "a", "b", "ct")
        self.assertEqual(code, 0, out)
        code, out = run_check(gds, "a", "b")
        self.assertEqual(code, 1, out)
        code, out = run_check(self.side_removed(gds), "a", "b", "ct")
        self.assertEqual(code, 1, out)
        self.assertIn("2 nets", out)


if __name__ == "__main__":
    unittest.main()

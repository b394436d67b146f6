import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VICTILE = os.path.join(ROOT, "target", "release", "victile")
CHECK = os.path.join(ROOT, "checks", "one_net.py")


def run_check(gds, net="a"):
    result = subprocess.run([sys.executable, CHECK, gds, net], capture_output=True, text=True, timeout=60)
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


if __name__ == "__main__":
    unittest.main()

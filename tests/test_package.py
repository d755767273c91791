"""The wheel that the project's build backend makes for caplux_cal."""

import base64
import hashlib
import sys
import tempfile
import unittest
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import wheel_backend  # noqa: E402


class Wheel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            cls.name = wheel_backend.build_wheel(folder)
            with zipfile.ZipFile(Path(folder) / cls.name) as archive:
                cls.files = {name: archive.read(name) for name in archive.namelist()}

    def test_name_and_contents(self):
        self.assertEqual(self.name, "caplux_cal-1.1.0-py3-none-any.whl")
        info = "caplux_cal-1.1.0.dist-info"
        self.assertEqual(set(self.files), {"caplux_cal/__init__.py", "caplux_cal/__main__.py",
                                           f"{info}/METADATA", f"{info}/RECORD", f"{info}/WHEEL",
                                           f"{info}/entry_points.txt"})
        self.assertEqual(self.files["caplux_cal/__init__.py"], (ROOT / "caplux_cal" / "__init__.py").read_bytes())
        self.assertIn(b"caplux-cal = caplux_cal.__main__:main", self.files[f"{info}/entry_points.txt"])
        metadata = self.files[f"{info}/METADATA"].decode()
        self.assertIn("Name: caplux-cal\n", metadata)
        self.assertNotIn("Requires-Dist", metadata)

    def test_record_matches_every_file(self):
        record = self.files["caplux_cal-1.1.0.dist-info/RECORD"].decode().splitlines()
        self.assertEqual(len(record), len(self.files))
        for line in record:
            path, digest, size = line.rsplit(",", 2)
            if path.endswith("/RECORD"):
                self.assertEqual((digest, size), ("", ""))
                continue
            data = self.files[path]
            expected = base64.urlsafe_b64encode(hashlib.sha256(data).digest()).rstrip(b"=").decode()
            self.assertEqual((digest, int(size)), (f"sha256={expected}", len(data)), path)

    def test_builds_with_nothing_installed(self):
        self.assertEqual(wheel_backend.get_requires_for_build_wheel(), [])


if __name__ == "__main__":
    unittest.main()

"""Build backend for caplux_cal: a pure-Python wheel from the standard library alone, so that
`pip install .` fetches nothing, not even a build tool."""

import base64
import hashlib
import tomllib
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _project():
    with open(ROOT / "pyproject.toml", "rb") as handle:
        return tomllib.load(handle)["project"]


def _names(project):
    name = project["name"]
    return name, name.replace("-", "_"), project["version"]


def _metadata(project):
    name, _, version = _names(project)
    lines = ["Metadata-Version: 2.1", f"Name: {name}", f"Version: {version}",
             f"Summary: {project['description']}", f"Requires-Python: {project['requires-python']}"]
    for requirement in project.get("dependencies", []):
        lines.append(f"Requires-Dist: {requirement}")
    return "\n".join(lines) + "\n"


def _entry_points(project):
    scripts = project.get("scripts", {})
    return "[console_scripts]\n" + "".join(f"{name} = {target}\n" for name, target in scripts.items())


def _digest(data):
    return "sha256=" + base64.urlsafe_b64encode(hashlib.sha256(data).digest()).rstrip(b"=").decode()


def _files(project):
    """(path in the wheel, bytes) of every file but RECORD."""
    _, module, version = _names(project)
    files = [(path.relative_to(ROOT).as_posix(), path.read_bytes())
             for path in sorted((ROOT / module).glob("*.py"))]
    if not files:
        raise RuntimeError(f"no Python files in {ROOT / module}")
    info = f"{module}-{version}.dist-info"
    files += [(f"{info}/METADATA", _metadata(project).encode()),
              (f"{info}/WHEEL", b"Wheel-Version: 1.0\nGenerator: caplux wheel_backend\nRoot-Is-Purelib: true\n"
                                b"Tag: py3-none-any\n"),
              (f"{info}/entry_points.txt", _entry_points(project).encode())]
    return info, files


def build_wheel(wheel_directory, config_settings=None, metadata_directory=None):
    project = _project()
    _, module, version = _names(project)
    info, files = _files(project)
    wheel = f"{module}-{version}-py3-none-any.whl"
    record = "".join(f"{path},{_digest(data)},{len(data)}\n" for path, data in files) + f"{info}/RECORD,,\n"
    with zipfile.ZipFile(Path(wheel_directory) / wheel, "w", zipfile.ZIP_DEFLATED) as archive:
        for path, data in files:
            archive.writestr(path, data)
        archive.writestr(f"{info}/RECORD", record)
    return wheel


def get_requires_for_build_wheel(config_settings=None):
    return []

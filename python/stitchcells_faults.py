"""Planted faults applied to a copy of the sources, and GDS shapes compared."""

import os
import shutil
import struct
import subprocess
from pathlib import Path

# GDSII record types and data types read here
BOUNDARY, LAYER, DATATYPE, XY, ENDEL = 0x08, 0x0D, 0x0E, 0x10, 0x11
HEADER_LINE = "deliberate test bug"


class FaultError(Exception):
    pass


def boundaries(path):
    """Every boundary of a flat GDS as (layer, datatype, points), sorted."""
    data = Path(path).read_bytes()
    shapes, current, offset = [], None, 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise FaultError(f"{path}: record header cut off at byte {offset}")
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or offset + length > len(data):
            raise FaultError(f"{path}: record of length {length} at byte {offset}")
        body = data[offset + 4:offset + length]
        if kind == BOUNDARY:
            current = {"layer": None, "datatype": None, "xy": None}
        elif current is not None and kind == LAYER:
            current["layer"] = struct.unpack(">h", body)[0]
        elif current is not None and kind == DATATYPE:
            current["datatype"] = struct.unpack(">h", body)[0]
        elif current is not None and kind == XY:
            current["xy"] = struct.unpack(f">{len(body) // 4}i", body)
        elif current is not None and kind == ENDEL:
            if None in current.values():
                raise FaultError(f"{path}: boundary without layer, datatype or points")
            shapes.append((current["layer"], current["datatype"], current["xy"]))
            current = None
        offset += length
    if not shapes:
        raise FaultError(f"{path}: no boundary found")
    return sorted(shapes)


def tracked_copy(repo, folder):
    """The tracked files of the repository, copied into `folder`."""
    listing = subprocess.run(
        ["git", "ls-files", "-z"], cwd=repo, capture_output=True, check=True
    ).stdout.decode().split("\0")
    for name in filter(None, listing):
        target = Path(folder) / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(Path(repo) / name, target)
    return Path(folder)


def apply_patch(patch, folder):
    """Applies a fault patch, which must say on its first line what it is."""
    first = Path(patch).read_text().splitlines()[0].lower()
    if HEADER_LINE not in first:
        raise FaultError(f"{patch}: its first line does not say it is a {HEADER_LINE}")
    result = subprocess.run(
        ["patch", "-p1", "--forward", "--batch", "-i", str(Path(patch).resolve())],
        cwd=folder, capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise FaultError(f"{patch} does not apply:\n{result.stdout}{result.stderr}")


def build_views(folder, out, target_dir):
    """Runs the generator of the sources in `folder`, writing views to `out`."""
    env = dict(os.environ, CARGO_TARGET_DIR=str(target_dir))
    result = subprocess.run(
        ["cargo", "run", "--release", "--locked", "--offline", "--quiet",
         "--bin", "stitchcells", "--", "build", "--out", str(out)],
        cwd=folder, env=env, capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise FaultError(f"the build in {folder} failed:\n{result.stderr}")
    return Path(out) / "gds"

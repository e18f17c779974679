#!/usr/bin/env python3
"""Picture of the block's layout for the datasheet, rendered by KLayout from the built GDS."""

import argparse
import hashlib
import os
import struct
import subprocess
import sys
import zlib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GDS = Path("build/gds/cccdta.gds")
PICTURE = Path("doc/cccdta_plots/layout.png")
CELL = "cccdta"
WIDTH_PX = 1000

# the sources that the generator draws the GDS from
LAYOUT_SOURCES = ("src", "Cargo.toml", "Cargo.lock", "rust-toolchain.toml")

SIGNATURE = b"\x89PNG\r\n\x1a\n"
TEXT_CHUNKS = (b"tEXt", b"zTXt", b"iTXt", b"tIME")


class PictureError(Exception):
    pass


# PNG text chunks

def _chunks(data):
    if not data.startswith(SIGNATURE):
        raise PictureError("not a PNG file")
    offset = len(SIGNATURE)
    while offset < len(data):
        if offset + 8 > len(data):
            raise PictureError("PNG chunk header cut short")
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        end = offset + 12 + length
        if end > len(data):
            raise PictureError(f"PNG chunk {kind!r} cut short")
        yield kind, data[offset + 8:offset + 8 + length], data[offset:end]
        offset = end


def png_text(path):
    """The tEXt entries of a PNG as a dict of keyword to text."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise PictureError(f"cannot read {path}: {error}") from error
    entries = {}
    for kind, body, _ in _chunks(data):
        if kind == b"tEXt":
            keyword, _, text = body.partition(b"\0")
            entries[keyword.decode("latin-1")] = text.decode("latin-1")
    return entries


def with_text(data, entries):
    """The PNG bytes with their text and time chunks replaced by entries, placed after IHDR."""
    kept = [(kind, whole) for kind, _, whole in _chunks(data) if kind not in TEXT_CHUNKS]
    if not kept or kept[0][0] != b"IHDR":
        raise PictureError("PNG does not start with IHDR")
    added = []
    for keyword, text in entries.items():
        body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
        added.append(struct.pack(">I", len(body)) + b"tEXt" + body
                     + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF))
    return SIGNATURE + kept[0][1] + b"".join(added) + b"".join(whole for _, whole in kept[1:])


# Rendering

def checkout():
    """Commit of the checkout, with a word when the layout's sources differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()

    try:
        commit = git("rev-parse", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=all", "--", *LAYOUT_SOURCES)
    except (OSError, subprocess.CalledProcessError) as error:
        raise PictureError(f"cannot read the checkout's commit: {error}") from error
    return commit + (" with uncommitted changes to the layout's sources" if changed else "")


# The klayout module is in $PYTHON_EXE and not in the venv, so it is imported here and the datasheet
# can still read the text chunks above from the venv
def render(gds, picture, layer_properties, width_px=WIDTH_PX):
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        raise PictureError(f"the klayout module is missing ({error}); run this under $PYTHON_EXE") from error

    layout = db.Layout()
    layout.read(str(gds))
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [CELL]:
        raise PictureError(f"{gds} has the top cells {tops}, not {CELL} alone")
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{gds} draws nothing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_box(box)
    height_px = round(width_px * box.height() / box.width())
    view.save_image_with_options(str(picture), width_px, height_px, 0, 2, 0, box, False)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the block's layout for the datasheet.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=PICTURE)
    args = parser.parse_args(argv)

    try:
        if "PDK_ROOT" not in os.environ:
            raise PictureError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
        layer_properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
        if not layer_properties.is_file():
            raise PictureError(f"no layer properties at {layer_properties}")
        if not args.gds.is_file():
            raise PictureError(f"no GDS at {args.gds}; run make views first")

        args.out.parent.mkdir(parents=True, exist_ok=True)
        box = render(args.gds, args.out, layer_properties)
        picture = args.out.read_bytes()
        entries = {
            "Title": "layout of cccdta",
            "Description": f"Generated by characterise.layout_picture from {args.gds}; do not edit.",
            "Source": f"{args.gds}, md5 {hashlib.md5(args.gds.read_bytes()).hexdigest()}",
            "Commit": checkout(),
            "Date": date.today().isoformat(),
            "Command": " ".join(["$PYTHON_EXE python/characterise/layout_picture.py", *(argv or sys.argv[1:])]),
            "Box": f"{box.width():.2f} um by {box.height():.2f} um",
        }
        args.out.write_bytes(with_text(picture, entries))
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {entries['Box']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# test_layout_png.py - tests of the layout picture writer
# ----------------------------------------------------------------------------

import struct

import klayout.db as db
import klayout.lay as lay
import pytest

from tools.layout_png import render

WHITE = 0xFFFFFF


def write_box_gds(path):
    """One 2 x 1 um box on metal1 (68/20) in a top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(path))


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def outline(buffer):
    """First and last fully inked column and row: the box's frame."""
    width, height = buffer.width(), buffer.height()
    ink = [[buffer.pixel(x, y) & WHITE != WHITE for x in range(width)] for y in range(height)]
    rows = [y for y in range(height) if sum(ink[y]) > 0.9 * width]
    columns = [x for x in range(width) if sum(ink[y][x] for y in range(height)) > 0.5 * height]
    blank = [y for y in range(height) if not any(ink[y])]
    return rows, columns, blank


def test_picture_has_requested_size_and_the_box(tmp_path):
    gds = tmp_path / "probe.gds"
    png = tmp_path / "probe.png"
    write_box_gds(gds)

    render(str(gds), str(png), width=400, height=300)

    assert png_size(png) == (400, 300)
    rows, columns, blank = outline(lay.PixelBuffer.read_png(str(png)))

    # The 2:1 box spans the width, so its frame is two rows and two columns
    # and the bands above and below it stay blank.
    assert len(rows) == 2 and len(columns) == 2
    aspect = (columns[1] - columns[0]) / (rows[1] - rows[0])
    assert aspect == pytest.approx(2.0, rel=0.03)
    assert columns[1] - columns[0] > 0.9 * 400
    assert 0 in blank and 299 in blank


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        render(str(tmp_path / "absent.gds"), str(tmp_path / "absent.png"))
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        render(str(gds), str(tmp_path / "garbled.png"))


def test_empty_top_cell_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(gds))
    with pytest.raises(ValueError):
        render(str(gds), str(tmp_path / "empty.png"))

"""Floorplan pictures of small synthetic layouts, drawn with KLayout's Python."""

import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "floorplan.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# Written with KLayout's Python, because the test venv has no klayout module.
BUILDER = """
import sys
import klayout.db as kdb

folder = sys.argv[1]

SKY130 = [
    ((64, 20), (0, 0, 20, 10)),
    ((65, 20), (2, 2, 8, 8)),
    ((93, 44), (1, 1, 9, 9)),
    ((66, 20), (4, 1, 5, 9)),
    ((66, 13), (6, 1, 7, 9)),
    ((68, 20), (0, 0, 20, 1)),
    ((70, 20), (11, 1, 19, 9)),
    ((89, 44), (12, 2, 18, 8)),
]
SG13G2 = [
    ((31, 0), (0, 0, 20, 10)),
    ((1, 0), (2, 2, 8, 8)),
    ((5, 0), (4, 1, 5, 9)),
    ((8, 0), (0, 0, 20, 1)),
    ((30, 0), (11, 1, 19, 9)),
    ((36, 0), (12, 2, 18, 8)),
]
IMPLANTS = [
    ((93, 44), (0, 0, 20, 10)),
    ((94, 20), (0, 0, 10, 10)),
]


def write(name, cells):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for cell_name, shapes in cells:
        cell = layout.create_cell(cell_name)
        for (layer, datatype), box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(*box))
        cell.shapes(layout.layer(68, 5)).insert(kdb.DText("VDD", 1, 1))
    layout.write(f"{folder}/{name}.gds")


# the same shapes on their side and stretched to 10 x 40 um
TALL = [(layer, (y1, 2 * x1, y2, 2 * x2)) for layer, (x1, y1, x2, y2) in SKY130]

write("sky130", [("PAIR", SKY130)])
write("tall", [("PAIR", TALL)])
write("sg13g2", [("PAIR", SG13G2)])
write("two_tops", [("PAIR", SKY130), ("SPARE", SKY130)])
write("implants", [("PAIR", IMPLANTS)])
"""

COLOURS = """
import sys
import klayout.lay as klay

pixels = klay.PixelBuffer.read_png(sys.argv[1]).to_bytes()
print(len(set(memoryview(pixels)[8:].cast("I"))))
"""


def run(*arguments, environment=None):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60, env=environment)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    return struct.unpack(">II", data[16:24])


def colour_count(path):
    counted = subprocess.run([PYTHON_EXE, "-c", COLOURS, str(path)],
                             capture_output=True, text=True, timeout=60)
    assert counted.returncode == 0, counted.stderr
    return int(counted.stdout)


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floorplan")
    built = subprocess.run([PYTHON_EXE, "-c", BUILDER, str(folder)],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr
    return folder


# pictures

@pytest.mark.parametrize("case, kit, width", [
    ("sky130", "sky130A", 640),
    ("sg13g2", "ihp-sg13g2", 1200),
])
def test_cell_is_drawn_at_the_asked_width(cases, tmp_path, case, kit, width):
    picture = tmp_path / f"{case}.png"
    result = run(cases / f"{case}.gds", picture, "--kit", kit, "--width", width)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PAIR 20.00 x 10.00 um" in result.stdout

    picture_width, picture_height = png_size(picture)
    assert picture_width == width
    assert 0 < picture_height < width
    assert picture.stat().st_size < 300_000
    assert colour_count(picture) > 2


def test_default_width_is_1200(cases, tmp_path):
    picture = tmp_path / "sky130.png"
    result = run(cases / "sky130.gds", picture, "--kit", "sky130A")
    assert result.returncode == 0, result.stdout + result.stderr
    assert png_size(picture)[0] == 1200


def test_tall_cell_is_turned_unless_upright(cases, tmp_path):
    picture = tmp_path / "tall.png"
    result = run(cases / "tall.gds", picture, "--kit", "sky130A", "--width", 400)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PAIR 10.00 x 40.00 um" in result.stdout
    width, height = png_size(picture)
    assert width == 400 and height < 300

    result = run(cases / "tall.gds", picture, "--kit", "sky130A", "--width", 400, "--upright")
    assert result.returncode == 0, result.stdout + result.stderr
    assert png_size(picture) == (400, 400)


def test_fixed_colours_stand_in_for_missing_kit_files(cases, tmp_path):
    picture = tmp_path / "sky130.png"
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run(cases / "sky130.gds", picture, "--kit", "sky130A", "--width", 400,
                 environment=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fixed colours" in result.stderr
    assert colour_count(picture) > 2


def test_named_cell_resolves_two_tops(cases, tmp_path):
    picture = tmp_path / "two_tops.png"
    result = run(cases / "two_tops.gds", picture, "--kit", "sky130A")
    assert result.returncode != 0
    assert "several top cells (PAIR, SPARE)" in result.stderr
    assert not picture.exists()

    result = run(cases / "two_tops.gds", picture, "--kit", "sky130A", "--cell", "SPARE")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "SPARE 20.00 x 10.00 um" in result.stdout


# failures

def test_missing_file_fails(tmp_path):
    picture = tmp_path / "missing.png"
    result = run(tmp_path / "missing.gds", picture, "--kit", "sky130A")
    assert result.returncode != 0
    assert "layout file not found" in result.stderr
    assert not picture.exists()


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 50, bytes(range(256)) * 8])
def test_garbled_file_fails(tmp_path, content):
    layout = tmp_path / "garbled.gds"
    layout.write_bytes(content)
    picture = tmp_path / "garbled.png"
    result = run(layout, picture, "--kit", "sky130A")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not picture.exists()


def test_truncated_file_fails(cases, tmp_path):
    layout = tmp_path / "truncated.gds"
    data = (cases / "sky130.gds").read_bytes()
    layout.write_bytes(data[:len(data) // 2])
    picture = tmp_path / "truncated.png"
    result = run(layout, picture, "--kit", "sky130A")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not picture.exists()


def test_unknown_kit_fails(cases, tmp_path):
    picture = tmp_path / "nokit.png"
    result = run(cases / "sky130.gds", picture, "--kit", "nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not picture.exists()


@pytest.mark.parametrize("case, kit", [
    ("implants", "sky130A"),
    ("sky130", "ihp-sg13g2"),
])
def test_nothing_to_draw_fails(cases, tmp_path, case, kit):
    picture = tmp_path / f"{case}.png"
    result = run(cases / f"{case}.gds", picture, "--kit", kit)
    assert result.returncode != 0
    assert f"no shapes on the {kit} floorplan layers" in result.stderr
    assert not picture.exists()


def test_unwritable_picture_fails(cases, tmp_path):
    result = run(cases / "sky130.gds", tmp_path / "no_folder" / "sky130.png", "--kit", "sky130A")
    assert result.returncode != 0
    assert "cannot write" in result.stderr

    result = run(cases / "sky130.gds", tmp_path, "--kit", "sky130A")
    assert result.returncode != 0
    assert "cannot write" in result.stderr


@pytest.mark.parametrize("width", [0, 100, 5000])
def test_width_out_of_range_fails(cases, tmp_path, width):
    picture = tmp_path / "sky130.png"
    result = run(cases / "sky130.gds", picture, "--kit", "sky130A", "--width", width)
    assert result.returncode != 0
    assert "--width" in result.stderr
    assert not picture.exists()

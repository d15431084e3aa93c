# ------------------------------------------------------------------
# test_lef.py  Tests of the LEF abstract writer
# ------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

WRITER = Path(__file__).resolve().parent.parent / "layout" / "lef.py"
LI, MET1, MET2, MET3, MET4 = 67, 68, 69, 70, 71
NAMES = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4"}

# Frame from (-5, -2) to (15, 8), with A on met3 at the left edge and B on
# met4 at the right edge.
PIN_A = (-5.0, 2.0, -3.0, 4.0)
PIN_B = (13.0, 2.0, 15.0, 4.0)


def rect(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=20)


def label(layer, text, x, y):
    return gdstk.Label(text, (x, y), layer=layer, texttype=5)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def build_box(folder, extra=()):
    """Write box.gds and return its path."""
    inner = gdstk.Cell("inner")
    inner.add(rect(MET2, 2.0, 1.0, 8.0, 5.0))
    inner.add(rect(LI, 2.0, 1.0, 3.0, 2.0))
    # a leaf's own port label, away from the edge, which must be ignored
    inner.add(label(MET2, "A", 5.0, 3.0))

    box = gdstk.Cell("box")
    box.add(gdstk.rectangle((-5.0, -2.0), (15.0, 8.0), layer=64, datatype=20))
    box.add(gdstk.Reference(inner))
    box.add(rect(MET1, 0.0, 0.0, 10.0, 6.0))
    box.add(rect(MET3, *PIN_A), label(MET3, "A", *centre(PIN_A)))
    box.add(rect(MET3, -3.0, 2.5, 6.0, 3.5))
    box.add(rect(MET4, *PIN_B), label(MET4, "B", *centre(PIN_B)))
    box.add(rect(MET4, 4.0, 2.5, 13.0, 3.5))
    box.add(*extra)

    library = gdstk.Library()
    library.add(box, inner)
    path = folder / "box.gds"
    library.write_gds(path)
    return path


def write_lef(folder, gds, ports=("A", "B")):
    output = folder / "box.lef"
    result = subprocess.run([sys.executable, str(WRITER), str(gds), "box", "--ports", *ports,
                             "--output", str(output)],
                            cwd=folder, capture_output=True, text=True)
    return result, output


def read_lef(path):
    """SIZE, ORIGIN, and RECTs by pin (or OBS) and layer."""
    text = path.read_text()
    size = tuple(float(value) for value in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    origin = tuple(float(value) for value in re.search(r"ORIGIN (\S+) (\S+) ;", text).groups())
    shapes = {}
    owner = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = tuple(float(value) for value in words[1:5])
            shapes.setdefault(owner, {}).setdefault(layer, []).append(box)
    return size, origin, shapes


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def boxes(rects):
    return [gdstk.rectangle(box[:2], box[2:]) for box in rects]


# ------------------------------------------------------------------
# abstract of a good box
# ------------------------------------------------------------------

@pytest.fixture
def good(tmp_path):
    gds = build_box(tmp_path)
    result, output = write_lef(tmp_path, gds)
    assert result.returncode == 0, result.stderr
    return gds, read_lef(output)


def test_size_is_the_bounding_box_and_origin_moves_its_corner_to_zero(good):
    _, (size, origin, _) = good
    assert size == (20.0, 10.0)
    assert origin == (5.0, 2.0)


def test_pins_are_the_labelled_rectangles_on_their_own_metal(good):
    _, (_, _, shapes) = good
    assert shapes["A"] == {"met3": [PIN_A]}
    assert shapes["B"] == {"met4": [PIN_B]}


def test_obstructions_cover_every_metal_and_spare_the_pins(good):
    gds, (_, _, shapes) = good
    top = gdstk.read_gds(gds)["box"]
    obstructions = shapes["OBS"]
    assert set(obstructions) == {"li1", "met1", "met2", "met3", "met4"}

    for number, name in NAMES.items():
        metal = top.get_polygons(layer=number, datatype=20)
        pins = [box for pin in ("A", "B") for box in shapes[pin].get(name, [])]
        covered = boxes(obstructions[name]) + boxes(pins)
        assert area(gdstk.boolean(metal, covered, "not")) == pytest.approx(0.0, abs=1e-9)
        assert area(gdstk.boolean(boxes(obstructions[name]), boxes(pins), "and")) \
            == pytest.approx(0.0, abs=1e-9)


def test_obstructions_are_few_rectangles(good):
    _, (_, _, shapes) = good
    # the frame less one edge pin takes three bands
    assert len(shapes["OBS"]["met3"]) == 3
    assert len(shapes["OBS"]["met1"]) == 1


# ------------------------------------------------------------------
# failures
# ------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result, output = write_lef(tmp_path, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds is missing" in result.stderr
    assert not output.exists()


def test_port_without_label_fails(tmp_path):
    result, output = write_lef(tmp_path, build_box(tmp_path), ports=("A", "B", "C"))
    assert result.returncode != 0
    assert "port C has no label" in result.stderr
    assert not output.exists()


def test_label_without_metal_under_it_fails(tmp_path):
    gds = build_box(tmp_path, [label(MET2, "C", -4.5, 7.5)])
    result, _ = write_lef(tmp_path, gds, ports=("A", "B", "C"))
    assert result.returncode != 0
    assert "label C at -4.500 7.500 on met2 has no metal under it" in result.stderr


def test_label_on_metal_away_from_the_edge_fails(tmp_path):
    gds = build_box(tmp_path, [rect(MET3, 8.0, 5.0, 10.0, 7.0), label(MET3, "C", 9.0, 6.0)])
    result, _ = write_lef(tmp_path, gds, ports=("A", "B", "C"))
    assert result.returncode != 0
    assert "label C at 9.000 6.000 on met3 lies on metal 1.000 um inside" in result.stderr

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kit  # noqa: E402


def drawn(**options):
    """The layers' merged regions of one resistor from (1, 2), and its heads."""
    cell = kit.start("resistor")
    heads = kit.res_high_po(1.0, 2.0, **options)
    layers = {}
    for polygon in cell.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return {layer: gdstk.boolean(shapes, [], "or") for layer, shapes in layers.items()}, heads


def bounds(region):
    (x0, y0), (x1, y1) = gdstk.Cell("b").add(*region).bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def area(region):
    return round(sum(polygon.area() for polygon in region), 4)


def test_straight_along_y():
    layers, (first, last) = drawn(w=2.85, l=5.2)
    assert bounds(layers[kit.POLY]) == (-0.425, 2.0, 2.425, 11.36)
    assert bounds(layers[kit.POLY_RES]) == (-0.425, 4.08, 2.425, 9.28)
    assert area(layers[kit.LICON]) == round(2 * 4 * 0.19 * 2.0, 4)
    assert kit.MCON not in layers and kit.MET1 not in layers
    assert first.metal is None and last.metal is None
    assert first.li == pytest.approx((-0.425, 2.0, 2.425, 4.16))
    assert last.li == pytest.approx((-0.425, 9.2, 2.425, 11.36))
    assert first.middle == (1.0, 3.04) and last.middle == (1.0, 10.32)


def test_along_x_is_along_y_turned():
    along_y, heads_y = drawn(w=1.41, l=17.03, legs=2, metal="cuts")
    along_x, heads_x = drawn(w=1.41, l=17.03, legs=2, metal="cuts", along="x")
    assert set(along_x) == set(along_y)
    for layer, region in along_x.items():
        turned = [polygon.copy().translate(-1, -2).mirror((0, 0), (1, 1)).translate(1, 2) for polygon in region]
        assert not gdstk.boolean(turned, along_y[layer], "xor"), layer
    for head_x, head_y in zip(heads_x, heads_y):
        assert head_x.middle == (head_y.middle[1] - 1.0, head_y.middle[0] + 1.0)


def test_meander_length_and_heads():
    layers, (first, last) = drawn(w=0.35, l=230, legs=22, gap=0.4, metal="head", split=True)
    leg = (230 - 21 * 0.05) / 22
    assert bounds(layers[kit.POLY_RES]) == pytest.approx((0.825, 4.08, 0.825 + 21 * 0.75 + 0.35, 4.08 + leg), abs=0.005)
    # an even number of legs ends beside the first head, at the same height
    assert first.middle == (1.0, 3.04) and last.middle == (1.0 + 21 * 0.75, 3.04)
    split, _ = drawn(w=0.35, l=230, legs=22, gap=0.4, metal="head", split=False)
    assert not gdstk.boolean(layers[kit.POLY], split[kit.POLY], "xor")


def test_metal_styles():
    _, cut_heads = drawn(w=1.41, l=3.3, metal="cuts")
    _, head_heads = drawn(w=1.41, l=3.3, metal="head")
    # four mcon columns, 1.25 um, with 0.06 um round them, against the head's 1.41 um less 0.1 um
    assert cut_heads[0].metal[2] - cut_heads[0].metal[0] == pytest.approx(1.37)
    assert head_heads[0].metal[2] - head_heads[0].metal[0] == pytest.approx(1.31)
    assert head_heads[1].metal[1] > head_heads[0].metal[3]


@pytest.mark.parametrize("options", [{"metal": "met1"}, {"along": "z"}, {"legs": 0}])
def test_unknown_options_fail(options):
    with pytest.raises(ValueError):
        drawn(w=0.35, l=9.0, **options)

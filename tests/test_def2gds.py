"""The minimum area patches of flow/def2gds.py, on small layouts (no DEF, no kit)."""
import pya                      # the klayout package that .ci/run installs
import pytest

from helpers import def2gds as load_def2gds, gds as layout, merged

def2gds = load_def2gds()
M2, M3 = (10, 0), (30, 0)


def metal(ly, top, layer):
    return list(merged(ly, top, layer[0]).each())


ISLAND = (0, 0, 210, 290)         # two stacked vias' Metal2: 0.061 um2


def test_island_grows_along_metal2_to_the_area():
    ly, top = layout((M2, ISLAND))
    assert def2gds.patch_min_area(ly, top) == 1
    [poly] = metal(ly, top, M2)
    box = poly.bbox()
    assert poly.area() >= def2gds.AREA_MIN and box.width() == 210        # vertical: width kept
    assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top))


def test_island_grows_along_metal3_sideways():
    ly, top = layout((M3, ISLAND))
    assert def2gds.patch_min_area(ly, top) == 1
    [poly] = metal(ly, top, M3)
    assert poly.area() >= def2gds.AREA_MIN and poly.bbox().height() == 290


def test_area_at_the_limit_is_left_alone_and_just_under_is_patched():
    ly, top = layout((M2, (0, 0, 200, 720)))                              # 0.144 um2
    assert def2gds.patch_min_area(ly, top) == 0
    ly, top = layout((M2, (0, 0, 200, 715)))
    assert def2gds.patch_min_area(ly, top) == 1


# "below": the patch must go below the island, the neighbour being above it
@pytest.mark.parametrize("other, side", [((0, 600, 210, 2000), "below"), ((0, -2000, 210, -300), "above")])
def test_a_neighbour_on_one_side_pushes_the_patch_to_the_other(other, side):
    ly, top = layout((M2, ISLAND), (M2, other))
    assert def2gds.patch_min_area(ly, top) == 1
    polys = metal(ly, top, M2)
    assert len(polys) == 2                                                  # nothing merged
    grown = [p for p in polys if p.bbox().contains(pya.Point(105, 145))][0]
    assert grown.area() >= def2gds.AREA_MIN
    gap = pya.Region(grown).separation_check(pya.Region(pya.Box(*other)), def2gds.SPACE)
    assert gap.is_empty()
    assert (grown.bbox().bottom < 0) if side == "below" else (grown.bbox().top > 290)


def test_no_room_fails():
    ly, top = layout((M2, ISLAND), (M2, (0, 600, 210, 2000)), (M2, (0, -2000, 210, -310)))
    with pytest.raises(def2gds.NoRoom, match="no room"):
        def2gds.patch_min_area(ly, top)

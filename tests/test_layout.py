# ----------------------------------------------------------------------------
# test_layout.py    Substrate ties of the drawn driver (the kit's rule LU.b)
# ----------------------------------------------------------------------------

# The kit's rule LU.b: no part of N+Activ in PWell lies more than 20 um from
# a pSD-PWell tie. The kit's KLayout deck flags an N+Activ shape only when no
# part of it comes within 20 um of a tie, so a long finger with ties at its
# ends passes that deck while its middle lies too far. These tests measure
# each part, on the GDS that `make layout` writes (build/layout).

from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
LU_B_UM = 20.0

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


def far_from_ties(layout, top, reach_um=LU_B_UM):
    """Parts of N+Activ in PWell farther than reach_um from every tie, as boxes in um."""
    cell = layout.cell(top)

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    dbu = layout.dbu
    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    pwell = db.Region(cell.bbox().enlarged(int(2 * reach_um / dbu))) - region(PWELL_BLOCK) - nwell
    ties = (activ & psd) & pwell
    n_activ = (activ - psd - region(NSD_BLOCK)) & pwell
    # A 64-gon inside the circle of the reach: what it leaves out is at
    # most 0.12 % of the reach nearer than the circle, so the test is strict
    reach = int(round(reach_um / dbu))
    disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 64)
    near = ties.minkowski_sum(disc).merged()
    far = (n_activ - near).merged()
    return [(round(b.left * dbu, 3), round(b.bottom * dbu, 3), round(b.right * dbu, 3), round(b.top * dbu, 3))
            for b in (shape.bbox() for shape in far.each())]


def built(name):
    path = LAYOUT / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make layout first"
    layout = db.Layout()
    layout.read(str(path))
    assert layout.has_cell(name), f"{path} has no cell {name}"
    return layout


@pytest.mark.parametrize("name", ["driver_unit", "driver"])
def test_every_part_of_n_activ_lies_within_20_um_of_a_substrate_tie(name):
    far = far_from_ties(built(name), name)
    assert far == [], f"{len(far)} parts of N+Activ more than {LU_B_UM} um from a tie, first {far[:3]}"


def finger_between_ties(length_um):
    """A 1 um wide N+Activ finger of the given length, with a tie strip 0.5 um above and below it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("finger")
    um = lambda v: int(round(v * 1000))
    top.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, um(1), um(length_um)))
    for y in (-1.0, length_um + 0.5):
        tie = db.Box(um(-2), um(y), um(3), um(y + 0.5))
        top.shapes(layout.layer(*ACTIV)).insert(tie)
        top.shapes(layout.layer(*PSD)).insert(tie)
    return layout


def test_a_50_um_finger_with_ties_at_its_ends_is_too_far_in_its_middle():
    far = far_from_ties(finger_between_ties(50.0), "finger")
    assert len(far) == 1
    left, bottom, right, top = far[0]
    assert (left, right) == (0.0, 1.0)
    assert bottom == pytest.approx(19.5, abs=0.05) and top == pytest.approx(30.5, abs=0.05)


def test_a_25_um_finger_with_ties_at_its_ends_is_near_enough():
    assert far_from_ties(finger_between_ties(25.0), "finger") == []

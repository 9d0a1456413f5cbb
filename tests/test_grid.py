import klayout.db as kdb
import pytest

from cases import grid_spread as spread
from tiles import build
from tiles.checks.grid import GridCheckError, off_grid
from tiles.kits import KITS, load
from tiles.primitives.diffpair import diffpair
from tiles.primitives.draw import new_layout
from tiles.primitives.guardring import guardring
from tiles.primitives.mirror import mirror
from tiles.primitives.resarray import resarray

DRAWERS = {
    "diffpair": lambda kit: [diffpair(kit, pair) for pair in spread.pairs(kit)],
    "guardring": lambda kit: [guardring(kit, *ring) for ring in spread.rings(kit)],
    "mirror": lambda kit: [mirror(kit, spec) for spec in spread.mirrors(kit)],
    "resarray": lambda kit: [resarray(kit, spec) for spec in spread.resarrays(kit)],
}


# EVERY PRIMITIVE AT ODD AND EVEN SIZES

def test_spread_covers_every_built_primitive(tmp_path):
    for name in KITS:
        built = build.build_primitives(load(name), tmp_path / name)
        kinds = {cell.split("_")[0] for cell in built}
        assert kinds <= set(DRAWERS), f"no grid spread for {sorted(kinds - set(DRAWERS))} on {name}"


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("primitive", sorted(DRAWERS))
def test_every_vertex_is_on_the_grid(kit_name, primitive):
    kit = load(kit_name)
    misses = {}
    for layout, cell in DRAWERS[primitive](kit):
        found = off_grid(layout, cell, kit.grid)
        if found:
            misses[cell.name] = found[:3]
    assert not misses, f"{len(misses)} cells off the {kit.grid} um grid: {misses}"


# THE CHECK ITSELF

def one_box(x0, y0, x1, y1, label=None):
    layout = new_layout()
    cell = layout.create_cell("gridtest")
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(x0, y0, x1, y1))
    if label:
        cell.shapes(layout.layer(68, 5)).insert(kdb.Text("b", kdb.Trans(*label)))
    return layout, cell


def test_box_on_the_grid_passes():
    assert off_grid(*one_box(0, 0, 170, 5), 0.005) == []


def test_box_one_nm_off_is_reported():
    found = off_grid(*one_box(0, 0, 171, 5), 0.005)
    assert sorted((layer, round(x, 3), round(y, 3)) for layer, x, y in found) == [
        ("68/20", 0.171, 0.0), ("68/20", 0.171, 0.005)]


def test_box_half_a_step_off_is_reported():
    assert len(off_grid(*one_box(0, 2, 170, 7), 0.005)) == 4


def test_label_off_the_grid_is_reported():
    found = off_grid(*one_box(0, 0, 170, 170, label=(85, 82)), 0.005)
    assert [layer for layer, _, _ in found] == ["68/5"]


def test_subcell_placed_off_the_grid_is_reported():
    layout, child = one_box(0, 0, 170, 170)
    top = layout.create_cell("gridtop")
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Vector(2, 0))))
    assert len(off_grid(layout, top, 0.005)) == 4
    assert off_grid(layout, child, 0.005) == []


def test_polygon_with_an_off_grid_hole_is_reported():
    layout = new_layout()
    cell = layout.create_cell("gridtest")
    ring = kdb.Region(kdb.Box(0, 0, 1000, 1000)) - kdb.Region(kdb.Box(300, 300, 701, 700))
    cell.shapes(layout.layer(65, 44)).insert(ring)
    assert len(off_grid(layout, cell, 0.005)) == 2


def test_missing_cell_fails():
    layout = new_layout()
    with pytest.raises(GridCheckError, match="no cell"):
        off_grid(layout, layout.cell("absent"), 0.005)


def test_empty_cell_fails():
    layout = new_layout()
    with pytest.raises(GridCheckError, match="no shapes"):
        off_grid(layout, layout.create_cell("empty"), 0.005)


def test_grid_finer_than_the_database_unit_fails():
    with pytest.raises(GridCheckError, match="whole number"):
        off_grid(*one_box(0, 0, 170, 170), 0.0025)

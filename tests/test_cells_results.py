import shutil

import pytest

from tiles.logamp import allowance
from tiles.logamp.studies import cells, cells_doc, sensitivity

KITS = ["sky130", "sg13g2"]


def copy_inputs(kit, root):
    for pattern in (*cells.INPUTS, "doc/studies/cells/{kit}.json"):
        source = cells.pathlib.Path(pattern.format(kit=kit))
        target = root / source
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)


# THE RESULTS AGAINST THEIR INPUTS
@pytest.mark.parametrize("kit", KITS)
def test_the_results_were_made_from_todays_inputs(kit):
    assert cells.stale(kit) == []


def test_a_planted_change_makes_the_results_stale(tmp_path):
    copy_inputs("sky130", tmp_path)
    assert cells.stale("sky130", tmp_path) == []
    path = tmp_path / "sizing" / "sky130.toml"
    path.write_text(path.read_text() + "\n# a planted change\n")
    assert cells.stale("sky130", tmp_path) == ["sizing/sky130.toml"]


def test_missing_results_or_inputs_fail(tmp_path):
    copy_inputs("sg13g2", tmp_path)
    (tmp_path / "tiles" / "primitives" / "mirror.py").unlink()
    with pytest.raises(cells.CellError, match="no input"):
        cells.stale("sg13g2", tmp_path)
    copy_inputs("sg13g2", tmp_path)
    results = tmp_path / cells.RESULTS / "sg13g2.json"
    results.write_text("{}")
    with pytest.raises(cells.CellError, match="record no inputs"):
        cells.stale("sg13g2", tmp_path)
    results.unlink()
    with pytest.raises(cells.CellError, match="no results"):
        cells.stale("sg13g2", tmp_path)


# THE ALLOWANCE FILES
@pytest.mark.parametrize("kit", KITS)
def test_each_allowance_file_is_the_results_own(kit):
    results = cells.read_results(kit)
    found = allowance.load(allowance.path_of(kit))
    first = allowance.path_of(kit).read_text().splitlines()[0]
    assert first.startswith(f"# written by python3 -m tiles.logamp.studies.cells --kit {kit}")
    for name, entry in results["classes"].items():
        assert found[name].in_cell_ff == pytest.approx(max(entry["in_cell_ff"], 0.0), abs=0.006)
        assert found[name].routing_ff == allowance.ROUTING_FF[name]


# THE NOTE
def test_the_note_holds_the_tables_of_todays_results():
    text = cells_doc.DOC.read_text()
    found = {kit: cells.read_results(kit) for kit in cells.KITS}
    sensitivities = {kit: sensitivity.read_results(kit) for kit in cells.KITS}
    block = "\n".join(cells_doc.render(found, sensitivities))
    assert block in text


def test_a_note_without_its_markers_is_refused(tmp_path):
    for kit in KITS:
        for name in (f"{kit}.json", f"{kit}_sensitivity.json"):
            target = tmp_path / cells.RESULTS / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(cells.RESULTS / name, target)
    for name in ("logamp_sky130.limits.toml", "logamp_sg13g2.limits.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        shutil.copy(f"signoff/{name}", tmp_path / "signoff" / name)
    (tmp_path / cells_doc.DOC).write_text(f"Title\n\n{cells_doc.BEGIN}\nformer tables\n")
    with pytest.raises(cells.CellError, match="needs one line"):
        cells_doc.write(tmp_path)
    (tmp_path / cells_doc.DOC).write_text(f"Title\n\n{cells_doc.BEGIN}\nformer tables\n{cells_doc.END}\nrest\n")
    cells_doc.write(tmp_path)
    text = (tmp_path / cells_doc.DOC).read_text()
    assert text.startswith(f"Title\n\n{cells_doc.BEGIN}") and text.endswith(f"{cells_doc.END}\nrest\n")
    assert "former tables" not in text


@pytest.mark.parametrize("value, bounds, missed", [
    (99.99, (100, None), True), (100.0, (100, None), False),
    (20.01, (None, 20), True), (20.0, (None, 20), False),
    (0.84, (0.85, 1.15), True), (1.16, (0.85, 1.15), True), (1.0, (0.85, 1.15), False),
])
def test_a_figure_past_its_limit_is_marked(value, bounds, missed):
    assert cells_doc.missed(value, bounds) is missed
    assert cells_doc.mark("x", value, bounds) == ("**x**" if missed else "x")

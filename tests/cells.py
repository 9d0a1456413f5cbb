import pytest

from tiles import build
from tiles.checks.rings import check_ring
from tiles.kits import load
from tiles.primitives import sweep
from tiles.primitives.draw import ParameterError


def assert_refused(tmp_path, monkeypatch, name, spec, words, draw, netlist, listing, good):
    """The check refuses spec in the drawing, in the netlist, and in a build of a sweep that
    holds it beside a good cell, and the build writes nothing."""
    kit = load(name)
    with pytest.raises(ParameterError, match=words):
        draw(kit, spec)
    with pytest.raises(ParameterError, match=words):
        netlist(kit, spec)
    monkeypatch.setattr(sweep, listing, lambda kit: [good(kit), spec])
    assert build.main(["--kit", name, "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()


def closed_ring(folder, kit, layout, cell, region, flavour):
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return check_ring(path, cell.name, region, "b", flavour, kit=kit.name)

import pytest

from tiles import build
from tiles.checks.rings import check_ring
from tiles.kits import load
from tiles.primitives import sweep
from tiles.primitives.draw import ParameterError
from tiles.primitives.guardring import RING, device_region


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


def assert_drawn_in_its_ring(folder, kit, spec, draw, netlist):
    """spec draws and netlists, and its ring is closed around its devices."""
    layout, cell = draw(kit, spec)
    netlist(kit, spec)
    result = closed_ring(folder, kit, layout, cell, device_region(kit, layout, cell), RING[spec.device])
    assert result.ok, result.reason


def assert_refused_for_tap_distance(kit, spec, draw, netlist):
    """The check refuses spec for the latch-up tap distance, and the drawing and the netlist
    refuse it in the check's words, before the ring would refuse it in words of its own."""
    words = rf"ring's hole would be [\d.]+ x [\d.]+ um, .* latch-up tap distance of {kit.latchup_tap_distance:g} um"
    with pytest.raises(ParameterError, match=words):
        spec.check(kit)
    with pytest.raises(ParameterError, match=words):
        draw(kit, spec)
    with pytest.raises(ParameterError, match=words):
        netlist(kit, spec)

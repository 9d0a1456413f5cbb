import pathlib
import re
import subprocess
import tomllib

import pytest

from tiles.checks import junctions
from tiles.kits import KITS, load
from tiles.logamp import circuit
from tiles.logamp.studies import cells
from tiles.primitives import sweep
from tiles.primitives.devices import junction_sizes, row_junctions
from tiles.primitives.diffpair import DiffPair, diffpair, diffpair_netlist
from tiles.primitives.mirror import Mirror, mirror, mirror_netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "junctions"
RENDERED = (CASES / "rendered.sp").read_text()
EXTRACTED = (CASES / "extracted.sp").read_text()
DRAWN = {DiffPair: (diffpair, diffpair_netlist), Mirror: (mirror, mirror_netlist)}


def scaled(text, net, quantity, factor):
    """The text with a net's area or perimeter times factor: ad or pd on every MOS line whose
    drain is on the net, as or ps on every one whose source is."""
    keys = junctions.QUANTITIES[quantity]
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            for position, key in zip((1, 3), keys):
                if junctions.port(words[position]) == net:
                    line = re.sub(rf" {key}=(\S+)", lambda found: f" {key}={float(found.group(1)) * factor:.9g}",
                                  line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# THE COMPARISON
def test_equal_junctions_pass():
    rows = junctions.compare(RENDERED, EXTRACTED, "pair")
    assert {(row.net, row.quantity) for row in rows} == {(net, quantity) for net in ("d1", "d2", "s")
                                                         for quantity in ("area", "perimeter")}
    assert all(row.difference < 1e-9 for row in rows)
    totals = {(row.net, row.quantity): row.extracted for row in rows}
    assert totals["s", "area"] == pytest.approx(3.92)
    assert totals["d1", "perimeter"] == pytest.approx(13.68)


@pytest.mark.parametrize("quantity", ["area", "perimeter"])
@pytest.mark.parametrize("side, factor, passes", [
    ("rendered", 1.049, True),
    ("rendered", 1.051, False),
    ("extracted", 1 / 0.951, True),
    ("extracted", 1 / 0.949, False),
], ids=["rendered 4.9 % over", "rendered 5.1 % over", "extracted 4.9 % over", "extracted 5.1 % over"])
def test_tolerance_is_five_percent_of_the_extraction_both_ways(quantity, side, factor, passes):
    rendered, extracted = RENDERED, EXTRACTED
    if side == "rendered":
        rendered = scaled(rendered, "d1", quantity, factor)
    else:
        extracted = scaled(extracted, "d1", quantity, factor)
    if passes:
        row = junctions.worst(junctions.compare(rendered, extracted, "pair"))
        assert (row.net, row.quantity, round(row.difference, 6)) == ("d1", quantity, 0.049)
        return
    with pytest.raises(junctions.JunctionError, match=rf"pair: net d1: {quantity} .* 5\.10 % off, over 5 %"):
        junctions.compare(rendered, extracted, "pair")


@pytest.mark.parametrize("case, words", [
    ("other_cell", "the extraction holds no cell pair"),
    ("no_d2", "pair: net d2 only in the rendered netlist"),
    ("extra_net", "pair: net d0 only in the extraction"),
    ("garbled", "line 8: cannot read X5 as drain, gate, source, body and model"),
    ("no_ps", "line 9: X6 has no ps"),
    ("bad_number", "line 10: '0.2.8' is no number"),
])
def test_a_bad_extraction_fails(case, words):
    with pytest.raises(junctions.JunctionError, match=re.escape(words)):
        junctions.compare(RENDERED, (CASES / f"{case}.sp").read_text(), "pair")


def test_a_bad_rendered_netlist_fails():
    with pytest.raises(junctions.JunctionError, match="rendered netlist: pair: line 3: XA has no ad"):
        junctions.compare(RENDERED.replace(" ad=0.28 as=0.28 pd=2.28 ps=2.28 m=4", " m=4", 1), EXTRACTED, "pair")
    with pytest.raises(junctions.JunctionError, match="rendered netlist holds no cell other"):
        junctions.compare(RENDERED, EXTRACTED, "other")


def test_a_net_off_on_both_quantities_names_each():
    rendered = scaled(scaled(RENDERED, "s", "area", 1.2), "s", "perimeter", 0.8)
    with pytest.raises(junctions.JunctionError) as failure:
        junctions.compare(rendered, EXTRACTED, "pair")
    assert "net s: area" in str(failure.value) and "net s: perimeter" in str(failure.value)


@pytest.mark.parametrize("order", [1, -1], ids=["larger last", "larger first"])
def test_worst_is_the_largest_difference_in_either_order(order):
    rows = [junctions.Row("pair", "d1", "area", 1.0, 1.0, 0.01), junctions.Row("pair", "s", "perimeter", 1.0, 1.0, 0.03)]
    assert junctions.worst(rows[::order]).net == "s"


def test_the_command_line_exits_1_on_a_failure(tmp_path, capsys):
    assert junctions.main([str(CASES / "rendered.sp"), str(CASES / "extracted.sp")]) == 0
    assert "pair: net" in capsys.readouterr().out
    assert junctions.main([str(CASES / "rendered.sp"), str(CASES / "no_ps.sp")]) == 1
    assert junctions.main([str(CASES / "rendered.sp"), str(tmp_path)]) == 1
    assert "no extraction of pair" in capsys.readouterr().err
    (tmp_path / "pair.spice").write_text(EXTRACTED)
    assert junctions.main([str(CASES / "rendered.sp"), str(tmp_path), "--cell", "pair"]) == 0
    assert junctions.main([str(tmp_path / "missing.sp"), str(tmp_path)]) == 1


# THE SHARES OF A ROW
def test_a_row_needs_one_net_more_than_its_fingers():
    with pytest.raises(ValueError, match="2 fingers need 3 terminal nets"):
        row_junctions(load("sky130"), 2000, [500, 500], ["s", "d1"])


def test_a_line_whose_fingers_miss_its_drain_is_refused():
    kit = load("sky130")
    fingers = row_junctions(kit, 2000, [500], ["s", "d1"])
    with pytest.raises(ValueError, match="no terminal on drain d2"):
        junction_sizes(kit, fingers, "d2")
    with pytest.raises(ValueError, match="no finger"):
        junction_sizes(kit, [], "d1")


# HAND CALCULATION
def test_a_sky130_pair_by_hand():
    # terminal: licon.1 0.17 + 2 x licon.11 0.055 = 0.28 um, over poly.2 0.21 beside a 0.5 um gate
    # and poly.7 0.25; one finger's share of an inner terminal 0.28 x 2 / 2 = 0.28 um^2 and
    # (0.28 + 2) = 2.28 um, an end terminal's whole 0.56 um^2 and 4.56 um. A dummy at the row's end
    # has the end terminal on s, one in the middle an inner one.
    text = diffpair_netlist(load("sky130"), DiffPair("nmos", 2.0, 0.5, 4))
    model = "sky130_fd_pr__nfet_01v8 w=2 l=0.5"
    assert text.splitlines()[1:-1] == [
        f"XA d1 g1 s b {model} ad=0.28 as=0.28 pd=2.28 ps=2.28 m=4 mult=4",
        f"XB d2 g2 s b {model} ad=0.28 as=0.28 pd=2.28 ps=2.28 m=4 mult=4",
        f"XD1 d1 s s b {model} ad=0.28 as=0.42 pd=2.28 ps=3.42 m=2 mult=2",
        f"XD2 d2 s s b {model} ad=0.28 as=0.42 pd=2.28 ps=3.42 m=2 mult=2",
    ]


def test_an_sg13g2_mirror_by_hand():
    # terminal: Cnt.a 0.16 + 2 x Cnt.f 0.11 = 0.38 um, over Act.c 0.23; an inner share
    # 0.38 x 1 / 2 = 0.19 um^2 (written 0.19p) and 1.38 um. Each dummy has both terminals on s
    # and takes its left one alone: the left dummy the row's end (0.38, 2.76), the right dummy an
    # inner terminal (0.19, 1.38), averaged over the two.
    text = mirror_netlist(load("sg13g2"), Mirror("pmos", 1.0, 1.0, (1, 2)))
    model = "sg13_lv_pmos w=1u l=1u"
    assert text.splitlines()[1:-1] == [
        f"Xd0 d0 g s b {model} ad=0.19p as=0.19p pd=1.38u ps=1.38u m=2",
        f"Xd1 d1 g s b {model} ad=0.19p as=0.19p pd=1.38u ps=1.38u m=4",
        f"XDS s s s b {model} ad=0.285p as=0 pd=2.07u ps=0 m=2",
    ]


# AGAINST SIGNOFF'S EXTRACTION
def compared_cells(kit_name):
    """Every pair and mirror of the primitive sweep and of the amplifier, once each."""
    kit = load(kit_name)
    specs = [*sweep.pairs(kit), *sweep.mirrors(kit)]
    specs += [instance.spec for instance in circuit.logamp(circuit.Sizing.load(kit_name))
              if instance.kind in ("diffpair", "mirror")]
    return list({spec.name: spec for spec in specs}.values())


@pytest.fixture(scope="module")
def extractions(tmp_path_factory):
    """Each kit's compared cells drawn and extracted by signoff in one call a kit: {kit: folder}."""
    found = {}
    for kit_name in KITS:
        kit = load(kit_name)
        folder = tmp_path_factory.mktemp(f"junctions_{kit_name}")
        for sub in ("gds", "spice"):
            (folder / sub).mkdir()
        specs = compared_cells(kit_name)
        for spec in specs:
            draw, netlist = DRAWN[type(spec)]
            layout, _ = draw(kit, spec)
            layout.write(str(folder / "gds" / f"{spec.name}.gds"))
            (folder / "spice" / f"{spec.name}.spice").write_text(netlist(kit, spec))

        # kind and kit as in the primitives' locked limits; the cells are drawn here, not in build/
        limits = tomllib.loads((ROOT / "signoff" / f"primitives_{kit_name}.limits.toml").read_text())
        names = ", ".join(f'"{spec.name}"' for spec in specs)
        config = folder / f"junctions_{kit_name}.toml"
        config.write_text("\n".join([
            f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', f'name = "junctions_{kit_name}"', "",
            "[library]", f"cells = [{names}]", f'layout = "{folder}/gds/{{cell}}.gds"',
            f'schematic = "{folder}/spice/{{cell}}.spice"', 'parasitics = "rc"', ""]))
        result = subprocess.run(["signoff", "extract", str(config), "--to", str(folder / "extracted"),
                                 "--out", str(folder / "log"), "-j", "3"],
                                cwd=ROOT, capture_output=True, text=True, timeout=1200)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        found[kit_name] = folder
    return found


CELLS = [pytest.param(kit_name, spec.name, id=f"{kit_name}-{spec.name}")
         for kit_name in KITS for spec in compared_cells(kit_name)]


@pytest.mark.parametrize("kit_name, cell", CELLS)
def test_rendered_junctions_match_the_extraction(extractions, kit_name, cell):
    folder = extractions[kit_name]
    rendered = (folder / "spice" / f"{cell}.spice").read_text()
    assert junctions.compare(rendered, junctions.extraction_of(folder / "extracted", cell), cell)


# THE CAPACITANCE-ONLY EXTRACTION
# The amplifier is extracted with capacitance only, signoff's default, and the extracted-cell
# study takes its cells from that extraction. Its junctions differ from the resistance
# extraction's on fingers whose two terminals share a net.
def capacitance_only_cells(kit_name):
    """The amplifier's summing pair and first bias mirror, once each."""
    instances = circuit.logamp(circuit.Sizing.load(kit_name))
    return {instance.spec.name: instance for instance in instances if instance.name in ("sum1", "bias1")}


@pytest.fixture(scope="module")
def capacitance_only(tmp_path_factory):
    found = {}
    for kit_name in KITS:
        folder = tmp_path_factory.mktemp(f"capacitance_only_{kit_name}")
        chosen = capacitance_only_cells(kit_name)
        cells.draw(load(kit_name), chosen, folder)
        cells.extract(kit_name, list(chosen), folder, 2, ROOT)
        found[kit_name] = folder
    return found


@pytest.mark.xfail(strict=True, reason="tool: signoff extract with capacitance only writes a net's whole drawn "
                                       "diffusion once more on one finger whose two terminals lie on that net "
                                       "(as=8.085 ps=53.62 on a SKY130 summing pair's d1 and d2, on top of every "
                                       "finger's share), where the extraction with resistance writes 0 there")
@pytest.mark.parametrize("kit_name, cell", [pytest.param(kit_name, name, id=f"{kit_name}-{name}")
                                            for kit_name in KITS for name in capacitance_only_cells(kit_name)])
def test_rendered_junctions_match_the_capacitance_only_extraction(capacitance_only, kit_name, cell):
    folder = capacitance_only[kit_name]
    rendered = (folder / "spice" / f"{cell}.spice").read_text()
    assert junctions.compare(rendered, junctions.extraction_of(folder / "extracted", cell), cell)

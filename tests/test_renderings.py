"""The one netlist on two kits: both renderings of the amplifier hold the same nets, instances,
primitives and connections, and only kit devices."""
import re

import pytest

from tiles.checks import renderings
from tiles.checks.elements import NetlistError, foreign_elements, kit_devices
from tiles.kits import load
from tiles.logamp import circuit

TOP = "logamp"


@pytest.fixture(scope="module")
def texts(logamp_sky130, logamp_sg13g2):
    return {kit: (folder / "spice" / f"{TOP}.spice").read_text()
            for kit, folder in (("sky130", logamp_sky130), ("sg13g2", logamp_sg13g2))}


def moved(text, instance, old, new):
    """Copy of a rendering with one net of one instance moved."""
    line = re.search(rf"^{instance} .*$", text, re.M).group(0)
    words = line.split()
    index = words.index(old)
    words[index] = new
    return text.replace(line, " ".join(words), 1)


# SAME BLOCK
def test_both_kits_render_the_same_block(texts):
    assert renderings.differences(texts["sky130"], texts["sg13g2"], TOP) == []
    _, instances = renderings.structure(texts["sg13g2"], TOP)
    # eight gain stages (five of them two cells), their arrays, four matching and five tail
    # capacitors, four summing pairs, the output array, the tail mirror, four column bias cells,
    # the core with its diode, and the start-up
    assert len(instances) == 13 + 8 + 4 + 5 + 4 + 1 + 1 + 4 + 4 + 2
    assert renderings.nets(texts["sky130"], TOP) == renderings.nets(texts["sg13g2"], TOP)


def test_only_models_and_sizes_differ(texts):
    assert "sg13_" not in texts["sky130"] and "rppd" not in texts["sky130"]
    assert "sky130_fd_pr" not in texts["sg13g2"]
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"} <= set(re.findall(r"\b(sg13_lv_\w+|rppd)\b", texts["sg13g2"]))
    # the sizes differ, so the cells that the instances call have other names
    _, sky = renderings.structure(texts["sky130"], TOP)
    assert texts["sky130"] != texts["sg13g2"] and "Xs1p4" in sky


def test_both_sizings_write_one_neutral_netlist():
    neutral = {kit: circuit.neutral_netlist(sizing, circuit.logamp(sizing))
               for kit, sizing in ((kit, circuit.Sizing.load(kit)) for kit in ("sky130", "sg13g2"))}
    assert neutral["sky130"] == neutral["sg13g2"]


# CASES THAT MUST FAIL
def test_a_moved_connection_is_found(texts):
    planted = moved(texts["sg13g2"], "Xsum3", "p3p", "p2p")
    assert planted != texts["sg13g2"]
    assert renderings.differences(texts["sky130"], planted, TOP) == ["Xsum3: g1 on p3p against p2p"]
    assert renderings.differences(planted, texts["sky130"], TOP) == ["Xsum3: g1 on p2p against p3p"]


def test_a_dropped_instance_is_found(texts):
    line = re.search(r"^Xcp1 .*\n", texts["sg13g2"], re.M).group(0)
    planted = texts["sg13g2"].replace(line, "", 1)
    assert renderings.differences(texts["sky130"], planted, TOP) == ["Xcp1 only in the first"]
    assert renderings.differences(planted, texts["sky130"], TOP) == ["Xcp1 only in the second"]


def test_another_primitive_is_found(texts):
    line = re.search(r"^Xcorek .*$", texts["sg13g2"], re.M).group(0)
    cell = line.split()[-1]
    flipped = cell.replace("mirror_n_", "mirror_p_", 1)
    planted = texts["sg13g2"].replace(f" {cell}\n", f" {flipped}\n").replace(f".subckt {cell} ", f".subckt {flipped} ")
    planted = planted.replace(f".ends {cell}\n", f".ends {flipped}\n")
    found = renderings.differences(texts["sky130"], planted, TOP)
    assert found and all("mirror_n against a mirror_p" in line for line in found)


def test_other_ports_are_found(texts):
    planted = texts["sg13g2"].replace(f".subckt {TOP} vinp vinn", f".subckt {TOP} vinn vinp", 1)
    assert renderings.differences(texts["sky130"], planted, TOP) == \
        ["ports vinp vinn voutp voutn ibias vdd vss against vinn vinp voutp voutn ibias vdd vss"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f".subckt {TOP} ", ".subckt other ", 1), "no subcircuit logamp"),
    (lambda text: re.sub(r"^(Xsum1 \S+) \S+ ", r"\1 ", text, count=1, flags=re.M), "gives 5 nets"),
    (lambda text: re.sub(r"^(Xsum1 .*) (\S+)$", r"\1 nocell", text, count=1, flags=re.M), "not defined here"),
    (lambda text: text.replace(f".ends {TOP}\n", f"Rplanted vinp vinn 1k\n.ends {TOP}\n"), "no instance"),
])
def test_a_garbled_rendering_fails(texts, change, message):
    planted = change(texts["sg13g2"])
    assert planted != texts["sg13g2"]
    with pytest.raises(NetlistError, match=message):
        renderings.differences(texts["sky130"], planted, TOP)


def test_command_line(texts, tmp_path, capsys):
    paths = {}
    for name, text in (("sky130", texts["sky130"]), ("sg13g2", texts["sg13g2"]),
                       ("moved", moved(texts["sg13g2"], "Xsum3", "p3p", "p2p"))):
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text(text)
    assert renderings.main([str(paths["sky130"]), str(paths["sg13g2"]), "--top", TOP]) == 0
    assert renderings.main([str(paths["sky130"]), str(paths["moved"]), "--top", TOP]) == 1
    assert "Xsum3: g1 on p3p against p2p" in capsys.readouterr().out
    assert renderings.main([str(paths["sky130"]), str(tmp_path / "missing.spice"), "--top", TOP]) == 2


# KIT DEVICES ONLY ON SG13G2
def test_sg13g2_rendering_holds_kit_devices_only(texts):
    assert foreign_elements(texts["sg13g2"], TOP, kit_devices(load("sg13g2"))) == []


@pytest.mark.parametrize("line, why", [
    ("Rplanted d1 d2 1k", "ideal resistor"),
    ("Cplanted d1 0 1p", "ideal capacitor"),
    ("Xplanted d1 g1 s b sg13_hv_nmos w=1u l=1u", "neither defined here nor a kit device"),
])
def test_a_planted_ideal_element_is_found_on_sg13g2(texts, line, why):
    text = texts["sg13g2"]
    cell = re.search(r"^\.subckt (diffpair_n\S*) ", text, re.M).group(1)
    planted = text.replace(f".ends {cell}\n", f"{line}\n.ends {cell}\n", 1)
    assert planted != text
    found = foreign_elements(planted, TOP, kit_devices(load("sg13g2")))
    assert len(found) == 1 and why in found[0], found

import dataclasses
import math
import re

import pytest

from tiles.kits import load
from tiles.primitives import sweep
from tiles.primitives.devices import AREA_UNITS
from tiles.primitives.diffpair import DiffPair, diffpair_netlist
from tiles.primitives.guardring import guardring_netlist
from tiles.primitives.mirror import mirror_netlist
from tiles.primitives.resarray import ResArray, resarray_netlist

SKY130 = load("sky130")
SG13G2 = load("sg13g2")

# legal on both kits
SHARED_PAIRS = (
    DiffPair("nmos", 2.0, 0.5, 4),
    DiffPair("pmos", 2.0, 0.5, 4, rows=2, dummies=2),
    DiffPair("nmos", 0.42, 0.15, 4, rows=2, dummies=0, bus_width=0.32),
    DiffPair("pmos", 3.635, 0.155, 8, rows=2, dummies=4, bus_width=0.505),
)


class NetlistError(ValueError):
    pass


# PARSING

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_instance(line):
    tokens = line.split()
    name = tokens[0]
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key in parameters:
                raise NetlistError(f"{name}: bad parameter '{token}'")
            parameters[key] = value
        elif parameters:
            raise NetlistError(f"{name}: '{token}' after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{name}: needs nodes and a model, got '{line}'")
    return name, (positional[:-1], positional[-1], parameters)


def parse_subckt(text):
    """Ports and instances of a netlist's one subcircuit.

    Returns (ports, {instance: (nodes, model, parameters)}), parameters as written.
    """
    lines = joined_lines(text)
    if not lines:
        raise NetlistError("empty netlist")
    head = lines[0].split()
    if head[0].lower() != ".subckt" or len(head) < 2:
        raise NetlistError(f"netlist opens with '{lines[0]}', not a .subckt line")
    name, ports = head[1], head[2:]
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{name}: a port is listed twice")
    tail = lines[-1].split()
    if len(lines) < 2 or tail[0].lower() != ".ends" or tail[1:] not in ([], [name]):
        raise NetlistError(f"{name}: does not close with .ends {name}")

    instances = {}
    for line in lines[1:-1]:
        if line[0] not in "Xx":
            raise NetlistError(f"{name}: '{line}' is not a subcircuit instance")
        instance, fields = parse_instance(line)
        if instance in instances:
            raise NetlistError(f"{name}: instance {instance} is given twice")
        instances[instance] = fields
    return ports, instances


# COMPARISON

def device_of(kit, model):
    """The device a model name stands for, and the width its name carries (um) or None."""
    found = next((device for device, name in kit.models.items() if name == model), None)
    if found:
        return found, None
    pattern = re.escape(kit.resistor_model).replace(re.escape("{width}"), r"(\d+(?:p\d+)?)")
    match = re.fullmatch(pattern, model)
    if not match:
        return None, None
    return "resistor", float(match.group(1).replace("p", ".")) if match.groups() else None


def junction_in_unit(kit, key, value):
    """An ad, as, pd or ps in the kit's area or length unit, as a number; None where it is not.
    A zero needs no unit."""
    if value == "0":
        return 0.0
    return in_unit(value, AREA_UNITS[kit.size_unit] if key in ("ad", "as") else kit.size_unit)


def size_in_um(kit, value):
    """A w or l written in the kit's unit, in um; None where it is not."""
    return in_unit(value, kit.size_unit)


def in_unit(value, unit):
    """A number written with the unit's suffix; None where it is not."""
    if value is None or not value.endswith(unit):
        return None
    try:
        return float(value[:len(value) - len(unit)])
    except ValueError:
        return None


def topology_differences(first, second, sizes=None):
    """Ways two netlists, each (kit, text), differ beyond their kits' model names and size unit.

    sizes gives each side's (w, l) in um where the two are drawn at different sizes, or a
    function that gives them for an instance's name; by default the two must carry the same
    sizes. Raises NetlistError on a netlist it cannot read.
    """
    (first_kit, first_text), (second_kit, second_text) = first, second
    first_ports, first_instances = parse_subckt(first_text)
    second_ports, second_instances = parse_subckt(second_text)
    found = []

    if first_ports != second_ports:
        found.append(f"ports {' '.join(first_ports)} on {first_kit.name}, {' '.join(second_ports)} on "
                     f"{second_kit.name}")
    for name in sorted(first_instances.keys() - second_instances.keys()):
        found.append(f"{name} only on {first_kit.name}")
    for name in sorted(second_instances.keys() - first_instances.keys()):
        found.append(f"{name} only on {second_kit.name}")

    for name in sorted(first_instances.keys() & second_instances.keys()):
        sides = ((first_kit, *first_instances[name]), (second_kit, *second_instances[name]))
        (_, first_nodes, _, first_parameters), (_, second_nodes, _, second_parameters) = sides

        if first_nodes != second_nodes:
            found.append(f"{name}: nodes {' '.join(first_nodes)} against {' '.join(second_nodes)}")

        # models; a width in the model's name counts as its w
        devices = []
        for kit, _, model, parameters in sides:
            device, width = device_of(kit, model)
            devices.append(device)
            if device is None:
                found.append(f"{name}: {model} is no {kit.name} device")
            if width is not None:
                parameters.setdefault("w", f"{width:g}{kit.size_unit}")
        if None not in devices and devices[0] != devices[1]:
            found.append(f"{name}: {devices[0]} against {devices[1]}")

        # a kit whose mismatch scales with mult carries it beside every m, and only there
        first_parameters, second_parameters = dict(first_parameters), dict(second_parameters)
        for kit, parameters in ((first_kit, first_parameters), (second_kit, second_parameters)):
            if kit.mismatch_mult and ("m" in parameters or "mult" in parameters):
                mult, count = parameters.pop("mult", None), parameters.get("m")
                if mult != count:
                    found.append(f"{name}: mult={mult} against m={count} on {kit.name}")

        # parameters
        if first_parameters.keys() != second_parameters.keys():
            found.append(f"{name}: parameters {sorted(first_parameters)} against {sorted(second_parameters)}")
        counts = [parameters.get("m", "1") for parameters in (first_parameters, second_parameters)]
        if not all(count.isdigit() for count in counts):
            found.append(f"{name}: m={counts[0]} and m={counts[1]} must be whole counts")
        elif int(counts[0]) != int(counts[1]):
            found.append(f"{name}: m={counts[0]} against m={counts[1]}")
        for key in sorted((first_parameters.keys() & second_parameters.keys()) - {"w", "l", "m", *JUNCTIONS}):
            if first_parameters[key] != second_parameters[key]:
                found.append(f"{name}: {key}={first_parameters[key]} against {key}={second_parameters[key]}")

        # junctions follow each kit's terminal width, so only their units and zeros must agree
        for key in sorted((first_parameters.keys() & second_parameters.keys()) & JUNCTIONS):
            values = []
            for kit, parameters in ((first_kit, first_parameters), (second_kit, second_parameters)):
                value = junction_in_unit(kit, key, parameters[key])
                if value is None:
                    found.append(f"{name}: {key}={parameters[key]} is not in {kit.name}'s unit")
                values.append(value)
            if None not in values and (values[0] == 0) != (values[1] == 0):
                found.append(f"{name}: {key}={first_parameters[key]} against {key}={second_parameters[key]}")

        # sizes
        measured = []
        for kit, _, _, parameters in sides:
            values = tuple(size_in_um(kit, parameters.get(key)) for key in ("w", "l"))
            for key, value in zip(("w", "l"), values):
                if value is None:
                    found.append(f"{name}: {key}={parameters.get(key)} is not a size in {kit.name}'s unit "
                                 f"'{kit.size_unit}'")
            measured.append(values)
        expected = (sizes(name) if callable(sizes) else sizes) or (measured[0], measured[0])
        for kit, got, wanted in zip((first_kit, second_kit), measured, expected):
            if None in got or None in wanted:
                continue
            if not all(math.isclose(a, b, abs_tol=1e-9) for a, b in zip(got, wanted)):
                found.append(f"{name}: w, l {got} on {kit.name}, expected {tuple(wanted)}")
    return found


JUNCTIONS = {"ad", "as", "pd", "ps"}


def pair_sizes(first, second):
    """Each side's (w, l) by instance: the neutralisers take the kit's minimum length."""
    def sizes(name):
        if name in ("XNA", "XNB"):
            return (first.width, SKY130.mos_length_min), (second.width, SG13G2.mos_length_min)
        return (first.width, first.length), (second.width, second.length)
    return sizes


def on_both(pair):
    return (SKY130, diffpair_netlist(SKY130, pair)), (SG13G2, diffpair_netlist(SG13G2, pair))


# ONE NETLIST FOR BOTH KITS

def test_sweeps_match_by_position():
    for cells in (sweep.pairs, sweep.mirrors, sweep.resarrays, sweep.rings):
        assert len(cells(SKY130)) == len(cells(SG13G2))


DEVICE_SWEEPS = ((sweep.mirrors, mirror_netlist), (sweep.resarrays, resarray_netlist))


@pytest.mark.parametrize("first, second, netlist", [
    pytest.param(first, second, netlist, id=first.name)
    for cells, netlist in DEVICE_SWEEPS for first, second in zip(cells(SKY130), cells(SG13G2))
])
def test_sweep_mirrors_and_arrays_share_a_topology(first, second, netlist):
    # Only the kit's minimum width and length may differ between the two sweeps.
    assert dataclasses.replace(first, width=second.width, length=second.length) == second
    differences = topology_differences((SKY130, netlist(SKY130, first)), (SG13G2, netlist(SG13G2, second)),
                                       sizes=((first.width, first.length), (second.width, second.length)))
    assert differences == []


def test_resistor_width_in_the_model_name_is_compared():
    spec = ResArray(1.41, 4.0, ("1", "2s"))
    first, second = resarray_netlist(SKY130, spec), resarray_netlist(SG13G2, spec)
    assert topology_differences((SKY130, first), (SG13G2, second)) == []
    narrower = first.replace("res_high_po_1p41", "res_high_po_0p69")
    sizes = ((1.41, 4.0), (1.41, 4.0))
    assert any("w, l (0.69, 4.0) on sky130" in difference
               for difference in topology_differences((SKY130, narrower), (SG13G2, second), sizes))
    transistor = first.replace("sky130_fd_pr__res_high_po_1p41 l=4", "sky130_fd_pr__nfet_01v8 w=1.41 l=4")
    assert any("nmos against resistor" in difference
               for difference in topology_differences((SKY130, transistor), (SG13G2, second)))


@pytest.mark.parametrize("first, second", [
    pytest.param(first, second, id=first.name)
    for first, second in zip(sweep.pairs(SKY130), sweep.pairs(SG13G2))
])
def test_sweep_pairs_share_a_topology(first, second):
    # Only the kit's minimum width and length may differ between the two sweeps.
    assert dataclasses.replace(first, width=second.width, length=second.length) == second
    differences = topology_differences((SKY130, diffpair_netlist(SKY130, first)),
                                       (SG13G2, diffpair_netlist(SG13G2, second)),
                                       sizes=pair_sizes(first, second))
    assert differences == []


@pytest.mark.parametrize("first, second", [
    pytest.param(first, second, id=str(first))
    for first, second in zip(sweep.rings(SKY130), sweep.rings(SG13G2))
])
def test_sweep_rings_share_a_topology(first, second):
    assert topology_differences((SKY130, guardring_netlist(SKY130, *first)),
                                (SG13G2, guardring_netlist(SG13G2, *second))) == []


@pytest.mark.parametrize("pair", SHARED_PAIRS, ids=lambda pair: pair.name)
def test_shared_pair_gives_one_topology(pair):
    assert topology_differences(*on_both(pair)) == []


def test_neutralised_pair_differs_only_in_the_neutralisers_length():
    pair = DiffPair("nmos", 2.0, 0.5, 4, neutralisers=2)
    first, second = on_both(pair)
    sizes = pair_sizes(pair, pair)
    assert topology_differences(first, second, sizes) == []
    long = first[1].replace("l=0.15 ", "l=0.5 ")
    assert "XNA: w, l (2.0, 0.5) on sky130, expected (2.0, 0.15)" in topology_differences((SKY130, long), second, sizes)


def test_only_model_unit_and_junctions_differ_in_the_text():
    first, second = on_both(DiffPair("pmos", 2.0, 0.5, 4))
    assert "XA d1 g1 s b sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 as=0.28 pd=2.28 ps=2.28 m=4 mult=4" in first[1]
    assert "XA d1 g1 s b sg13_lv_pmos w=2u l=0.5u ad=0.38p as=0.38p pd=2.38u ps=2.38u m=4\n" in second[1]
    text = first[1].replace("sky130_fd_pr__pfet_01v8 w=2 l=0.5", "sg13_lv_pmos w=2u l=0.5u")
    junctions = r" ad=\S+ as=\S+ pd=\S+ ps=\S+"
    assert re.sub(junctions, "", re.sub(r" mult=\d+", "", text)) == re.sub(junctions, "", second[1])


# THE COMPARISON MUST FAIL

def edited(text, instance, change):
    """Copy of a netlist with the tokens of one instance's line passed through change."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] == instance:
            lines[number] = " ".join(change(tokens))
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no instance {instance} in the netlist")


def swap_drains(tokens):
    return [{"d1": "d2", "d2": "d1"}.get(token, token) for token in tokens]


def other_count(tokens):
    return [token if not token.startswith("m=") else "m=2" for token in tokens]


def sky130_model(tokens):
    return [SKY130.models["nmos"] if token == SG13G2.models["nmos"] else token for token in tokens]


def no_unit(tokens):
    return [token.removesuffix("u") if token.startswith(("w=", "l=")) else token for token in tokens]


def wider(tokens):
    return ["w=2.5u" if token == "w=2u" else token for token in tokens]


def no_area_unit(tokens):
    return [token.removesuffix("p") if token.startswith(("ad=", "as=")) else token for token in tokens]


def no_source_junction(tokens):
    return ["as=0" if token.startswith("as=") else token for token in tokens]


def removed(tokens):
    return ["*", *tokens]


@pytest.mark.parametrize("instance, change, words", [
    ("XA", swap_drains, "XA: nodes d1 g1 s b against d2 g1 s b"),
    ("XD1", swap_drains, "XD1: nodes d1 s s b against d2 s s b"),
    ("XB", removed, "XB only on sky130"),
    ("XDS", removed, "XDS only on sky130"),
    ("XA", other_count, "XA: m=4 against m=2"),
    ("XA", sky130_model, "is no sg13g2 device"),
    ("XB", no_unit, "not a size in sg13g2's unit"),
    ("XB", wider, "XB: w, l (2.5, 0.5) on sg13g2"),
    ("XB", no_area_unit, "XB: ad=0.38 is not in sg13g2's unit"),
    ("XD1", no_source_junction, "XD1: as=0.28 against as=0"),
], ids=lambda value: getattr(value, "__name__", value))
def test_changed_netlist_is_a_difference(instance, change, words):
    first, second = on_both(DiffPair("nmos", 2.0, 0.5, 4, dummies=2))
    differences = topology_differences(first, (SG13G2, edited(second[1], instance, change)))
    assert differences
    assert any(words in difference for difference in differences), differences


@pytest.mark.parametrize("change, words", [
    (lambda tokens: [token for token in tokens if not token.startswith("mult=")], "XA: mult=None against m=4 on sky130"),
    (lambda tokens: ["mult=1" if token.startswith("mult=") else token for token in tokens], "XA: mult=1 against m=4"),
], ids=["missing", "other"])
def test_mult_apart_from_m_is_a_difference(change, words):
    first, second = on_both(DiffPair("nmos", 2.0, 0.5, 4))
    differences = topology_differences((SKY130, edited(first[1], "XA", change)), second)
    assert any(words in difference for difference in differences), differences


def test_mult_on_a_kit_without_it_is_a_difference():
    first, second = on_both(DiffPair("nmos", 2.0, 0.5, 4))
    text = edited(second[1], "XA", lambda tokens: [*tokens, "mult=4"])
    assert any("parameters" in difference for difference in topology_differences(first, (SG13G2, text)))


def test_device_added_on_one_side_is_a_difference():
    first, second = on_both(DiffPair("nmos", 2.0, 0.5, 4))
    extra = second[1].replace(".ends", "XE d1 d1 d1 b sg13_lv_nmos w=2u l=0.5u m=1\n.ends")
    assert topology_differences(first, (SG13G2, extra)) == ["XE only on sg13g2"]


def test_pmos_against_nmos_is_a_difference():
    first, _ = on_both(DiffPair("nmos", 2.0, 0.5, 4))
    _, second = on_both(DiffPair("pmos", 2.0, 0.5, 4))
    assert "XA: nmos against pmos" in topology_differences(first, second)


def test_other_ports_are_a_difference():
    first, second = on_both(DiffPair("nmos", 2.0, 0.5, 4))
    text = second[1].replace(" d1 d2 g1 g2 s b\n", " d2 d1 g1 g2 s b\n", 1)
    assert topology_differences(first, (SG13G2, text))[0].startswith("ports d1 d2 g1 g2 s b on sky130")


GOOD = diffpair_netlist(SG13G2, DiffPair("nmos", 2.0, 0.5, 4))


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("\n* only a comment\n", id="comment only"),
    pytest.param("garbage\n", id="garbage"),
    pytest.param(GOOD.replace(".ends", "*"), id="no ends"),
    pytest.param(GOOD.replace(".subckt", "*"), id="no subckt"),
    pytest.param(GOOD[:len(GOOD) // 2], id="cut short"),
    pytest.param(GOOD.replace(".ends diffpair_n_w2_l0p5_f4_r1", ".ends other"), id="ends other"),
    pytest.param(GOOD.replace("m=4", "m=", 1), id="empty parameter"),
    pytest.param(GOOD.replace("XB d2", "XA d2"), id="instance twice"),
    pytest.param(GOOD.replace("XB d2 g2 s b", "RB d2 g2"), id="not an instance"),
    pytest.param(GOOD.replace("XB d2 g2 s b sg13_lv_nmos", "XB sg13_lv_nmos"), id="no nodes"),
    pytest.param(GOOD.replace("w=2u l=0.5u", "w=2u 0.5u"), id="node after parameters"),
    pytest.param(GOOD.replace(" d1 d2 g1", " d1 d1 g1", 1), id="port twice"),
])
def test_garbled_netlist_is_an_error(text):
    first, _ = on_both(DiffPair("nmos", 2.0, 0.5, 4))
    with pytest.raises(NetlistError):
        topology_differences(first, (SG13G2, text))
    with pytest.raises(NetlistError):
        topology_differences((SG13G2, text), first)

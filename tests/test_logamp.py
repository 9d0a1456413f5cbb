import copy
import math
import re

import pytest

from tiles.checks.elements import NetlistError, foreign_elements, kit_devices
from tiles.kits import load
from tiles.logamp import circuit
from tiles.logamp.circuit import PATHS, Sizing, SizingError
from tiles.logamp.theory import step_ratio

KIT = load("sky130")


@pytest.fixture(scope="module")
def sizing():
    return Sizing.load("sky130")


@pytest.fixture(scope="module")
def instances(sizing):
    return circuit.logamp(sizing)


@pytest.fixture(scope="module")
def rendered(sizing, instances):
    return circuit.rendered_netlist(KIT, sizing, instances)


def changed(sizing, key, value):
    """A copy of the sizing with one value replaced."""
    table = copy.deepcopy(sizing.table)
    node = table
    *parents, last = key.split(".")
    for part in parents:
        node = node[part]
    node[last] = value
    return Sizing(table, "changed sizing")


def gates_on(instances, net):
    """(instance, device size) of every pair device whose gate is on net."""
    found = []
    for instance in instances:
        if instance.kind != "diffpair":
            continue
        spec = instance.spec
        gates = instance.nets[2:4]
        if gates[0] == gates[1] == net:
            found.append((instance.name, (spec.width, spec.length, 2 * spec.fingers)))
        elif net in gates:
            found.append((instance.name, (spec.width, spec.length, spec.fingers)))
    return found


# STRUCTURE
def test_ports_and_probe_nets(rendered, instances):
    header = re.search(r"^\.subckt logamp (.*)$", rendered, re.M).group(1).split()
    assert header == ["vinp", "vinn", "voutp", "voutn", "ibias", "vdd", "vss"]
    nets = {net for instance in instances for net in instance.nets}
    for path in range(1, PATHS + 1):
        assert {f"p{path}p", f"p{path}n", f"tail{path}"} <= nets


def test_every_path_has_exactly_two_stages(instances):
    for path in range(1, PATHS + 1):
        stages = {re.match(r"s(\d)p\d", instance.name).group(1) for instance in instances
                  if re.fullmatch(rf"s\dp{path}[ab]?", instance.name)}
        assert stages == {"1", "2"}, path


def test_paths_1_and_2_have_degenerated_first_stages(instances):
    names = {instance.name for instance in instances}
    for path in (1, 2):
        assert {f"s1p{path}a", f"s1p{path}b"} <= names and f"s1p{path}" not in names
    for path in (3, 4):
        assert f"s1p{path}" in names and f"s1p{path}a" not in names


def test_a_plain_first_stage_on_path_1_is_refused(sizing):
    with pytest.raises(SizingError, match="first stage of path 1 must be degenerated"):
        circuit.logamp(changed(sizing, "paths.first_degeneration", [0, 4, 0, 0]))


def test_a_degenerated_first_stage_on_path_4_is_refused(sizing):
    with pytest.raises(SizingError, match="first stage of path 4 must be plain"):
        circuit.logamp(changed(sizing, "paths.first_degeneration", [9, 4, 0, 2]))


def test_a_missing_sizing_value_is_refused(sizing):
    table = copy.deepcopy(sizing.table)
    del table["summing"]["width"]
    with pytest.raises(SizingError, match="no value summing.width"):
        circuit.logamp(Sizing(table, "changed sizing"))


def test_a_degeneration_list_of_three_paths_is_refused(sizing):
    with pytest.raises(SizingError, match="each of the 4 paths"):
        circuit.logamp(changed(sizing, "paths.second_degeneration", [6, 2, 3]))


def test_summing_tail_of_pair_1_is_a_over_a_minus_1(instances):
    tails = next(instance for instance in instances if instance.name == "tails")
    assert tails.nets[:5] == ("ibias", "tail1", "tail2", "tail3", "tail4") and tails.nets[5] == "ibias"
    wide, *narrow = tails.spec.ratios[1:]
    assert len(set(narrow)) == 1
    a = step_ratio()
    assert wide / narrow[0] == pytest.approx(a / (a - 1), rel=0.005)


def test_first_stage_inputs_are_one_device_size(instances):
    sizes = {size for _, size in gates_on(instances, "vinp") + gates_on(instances, "vinn")}
    assert len(sizes) == 1
    assert len(gates_on(instances, "vinp")) == PATHS


def test_every_inner_node_drives_the_same_devices(instances):
    signal = [instance for instance in instances if not re.fullmatch(r"c[ap]\d", instance.name)]
    inner = [sorted(size for _, size in gates_on(signal, f"a{path}{side}"))
             for path in range(1, PATHS + 1) for side in "pn"]
    outer = [sorted(size for _, size in gates_on(signal, f"p{path}{side}"))
             for path in range(1, PATHS + 1) for side in "pn"]
    assert all(loads == inner[0] and len(loads) == 1 for loads in inner)
    assert all(loads == outer[0] and len(loads) == 1 for loads in outer)


def test_matching_capacitors_load_both_sides_of_a_node_alike(instances):
    capacitors = [instance for instance in instances if re.fullmatch(r"c[ap]\d", instance.name)]
    assert {instance.name for instance in capacitors} == {"ca1", "ca2", "ca3", "cp1"}
    for instance in capacitors:
        node = instance.name[1:]
        assert instance.nets == ("vss", "vss", f"{node}p", f"{node}n", "vss", "vss")
        assert instance.spec.length >= 1.0


def test_summing_pairs_are_neutralised(instances, rendered):
    summing = [instance for instance in instances if instance.name.startswith("sum")]
    assert len(summing) == PATHS and all(instance.spec.neutralisers > 0 for instance in summing)
    cell = summing[0].spec.name
    body = rendered.split(f".subckt {cell} ")[1].split(".ends")[0]
    assert re.search(r"^XNA d2 g1 d2 b ", body, re.M) and re.search(r"^XNB d1 g2 d1 b ", body, re.M)


def stage_tails(instances, path):
    """Tail nets of path's two stages, first stage first."""
    stages = sorted((instance.name, instance.nets[4]) for instance in instances
                    if re.fullmatch(rf"s\dp{path}[ab]?", instance.name))
    return [net for _, net in stages]


def test_each_column_has_its_own_bias_cell_on_nb(sizing, instances):
    columns = {instance.name: instance for instance in instances if re.fullmatch(r"bias\d", instance.name)}
    assert sorted(columns) == [f"bias{path}" for path in range(1, PATHS + 1)]
    for path in range(1, PATHS + 1):
        column = columns[f"bias{path}"]
        drains = len(column.spec.ratios)
        assert column.kind == "mirror" and column.nets[drains:] == ("nb", "vss", "vss")
        assert list(column.nets[:drains]) == stage_tails(instances, path)
        # a plain stage takes bias.stage units, each side of a degenerated one half of them
        stage = sizing.number("bias.stage")
        assert sum(column.spec.ratios) == 2 * stage
        assert set(column.spec.ratios) <= {stage, stage / 2}


def test_only_nb_joins_the_bias_cells_and_the_core(instances):
    bias = [instance for instance in instances if re.fullmatch(r"bias\d|cored|corek", instance.name)]
    assert {instance.spec.name.split("_x")[0] for instance in bias} == {"mirror_n_w3p5_l1"}
    shared = set.intersection(*(set(instance.nets) for instance in bias))
    assert shared == {"nb", "vss"}
    core = next(instance for instance in instances if instance.name == "cored")
    assert core.spec.ratios == (1,) and core.nets == ("nb", "nb", "vss", "vss")


def test_the_bias_cells_hold_the_units_of_one_mirror(sizing, instances):
    # the column cells split the former fourteen-output mirror without changing a unit
    units = [ratio for instance in instances if re.fullmatch(r"bias\d|cored", instance.name)
             for ratio in instance.spec.ratios]
    assert sorted(units) == sorted([1] + [8, 8] + [8, 4, 4] + [4] * 8)


# TAIL CAPACITORS
def test_every_degenerated_stage_has_a_tail_capacitor(sizing, instances):
    capacitors = {instance.name: instance for instance in instances if instance.name.startswith("cts")}
    degenerated = [(number, path) for path in range(1, PATHS + 1) for number in (1, 2)
                   if f"s{number}p{path}a" in {instance.name for instance in instances}]
    assert sorted(capacitors) == sorted(f"cts{number}p{path}" for number, path in degenerated)
    for number, path in degenerated:
        capacitor = capacitors[f"cts{number}p{path}"]
        key = ("first", "second")[number - 1]
        rail = "vss" if capacitor.spec.device == "nmos" else "vdd"
        assert capacitor.nets == (rail, rail, f"ts{number}p{path}a", f"ts{number}p{path}b", rail, rail)
        assert capacitor.spec.fingers == sizing.table["tail_capacitors"][key][path - 1]
        assert capacitor.named["fingers"].key == f"tail_capacitors.{key}[{path - 1}]"


@pytest.mark.parametrize("key, value, message", [
    ("tail_capacitors.first", [2, 2, 0], r"tail_capacitors.first needs a value for each of the 4 paths"),
    ("tail_capacitors.second", [2, -2, 2, 0], r"tail_capacitors.second\[1\] is -2, not a count of fingers"),
    ("tail_capacitors.first", [2.5, 2, 0, 0], r"tail_capacitors.first\[0\] is 2.5, not a count of fingers"),
    ("tail_capacitors.second", [2, 2, 2, 2], r"tail_capacitors.second\[3\] must be 0.*path 4 is plain"),
    ("tail_capacitors.first", [2, 2, 2, 0], r"tail_capacitors.first\[2\] must be 0.*path 3 is plain"),
])
def test_a_bad_tail_capacitor_count_is_refused(sizing, key, value, message):
    with pytest.raises(SizingError, match=message):
        circuit.logamp(changed(sizing, key, value))


def test_a_missing_tail_capacitor_key_is_refused(sizing):
    table = copy.deepcopy(sizing.table)
    del table["tail_capacitors"]["second"]
    with pytest.raises(SizingError, match=r"no value tail_capacitors.second"):
        circuit.logamp(Sizing(table, "changed sizing"))


def test_a_tail_capacitor_count_the_pair_cell_cannot_draw_names_its_key(sizing):
    odd = changed(sizing, "tail_capacitors.first", [3, 2, 0, 0])
    with pytest.raises(SizingError, match=r"Xcts1p1 from .*tail_capacitors.first\[0\].*multiple of 2"):
        circuit.rendered_netlist(KIT, odd, circuit.logamp(odd))


def test_core_resistor_is_the_load_unit(instances):
    arrays = [instance.spec for instance in instances if instance.kind == "resarray"]
    assert {(spec.width, spec.length) for spec in arrays} == {(arrays[0].width, arrays[0].length)}
    core = next(instance for instance in instances if instance.name == "rcore")
    assert core.nets[:2] == ("rb", "vss")


def test_designed_slope(sizing):
    # 100 uA into 1.3 kOhm over 20*log10(4.2295) dB
    assert sizing.designed_slope() == pytest.approx(100e-6 * 1300 / (20 * math.log10(320 ** 0.25)), rel=1e-9)
    assert sizing.designed_slope() == pytest.approx(10.38e-3, rel=1e-3)


# NEUTRAL NETLIST
def test_neutral_netlist_names_no_kit(sizing, instances, rendered):
    neutral = circuit.neutral_netlist(sizing, instances)
    assert "sky130" not in neutral and "sg13" not in neutral
    generic = set(re.findall(r"device=\{(\w+)\.device\}|device=(rpoly)", neutral))
    assert generic
    neutral_lines = [line.split() for line in neutral.splitlines() if line.startswith("X")]
    rendered_lines = [line.split() for line in rendered.split(".subckt logamp ")[1].splitlines() if line.startswith("X")]
    assert [words[0] for words in neutral_lines] == [words[0] for words in rendered_lines]
    for neutral_words, rendered_words in zip(neutral_lines, rendered_lines):
        nets = len(rendered_words) - 2
        assert neutral_words[1:1 + nets] == rendered_words[1:1 + nets]
    assert re.search(r"\{first\.width\}", neutral) and re.search(r"\{unit\.length\}", neutral)


# KIT DEVICES ONLY
def test_rendered_block_holds_kit_devices_only(rendered):
    assert foreign_elements(rendered, "logamp", kit_devices(KIT)) == []


def add_line(rendered, line):
    """Copy of the netlist with one element added inside a primitive the block calls."""
    return rendered.replace(".ends diffpair_n_w3p5_l1_f8_r1", f"{line}\n.ends diffpair_n_w3p5_l1_f8_r1", 1)


@pytest.mark.parametrize("line, why", [
    ("Rplanted d1 d2 1k", "ideal resistor"),
    ("Cplanted d1 0 1p", "ideal capacitor"),
    ("Bplanted d1 0 i=1u", "behavioural source"),
    ("Eplanted d1 0 g1 0 1", "voltage-controlled voltage source"),
    ("Iplanted d1 0 1u", "independent current source"),
    ("Xplanted d1 g1 s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1", "neither defined here nor a kit device"),
])
def test_a_planted_ideal_element_is_found(rendered, line, why):
    planted = add_line(rendered, line)
    assert planted != rendered
    found = foreign_elements(planted, "logamp", kit_devices(KIT))
    assert len(found) == 1 and why in found[0], found


def test_an_element_outside_the_block_is_not_counted(rendered):
    extra = rendered + ".subckt other a b\nR1 a b 1k\n.ends other\n"
    assert foreign_elements(extra, "logamp", kit_devices(KIT)) == []


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit logamp"),
    (".subckt logamp a b\nX1 a b sky130_fd_pr__nfet_01v8\n", "has no .ends"),
    (".subckt logamp a b\n.subckt inner c\n.ends inner\n.ends logamp\n", "inside .subckt"),
    ("+ w=1\n.subckt logamp a\n.ends logamp\n", "continuation"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        foreign_elements(text, "logamp", kit_devices(KIT))


def test_command_line_fails_on_a_planted_resistor(rendered, tmp_path, capsys):
    from tiles.checks import elements

    clean = tmp_path / "clean.spice"
    clean.write_text(rendered)
    planted = tmp_path / "planted.spice"
    planted.write_text(add_line(rendered, "Rplanted d1 d2 1k"))
    assert elements.main([str(clean), "--top", "logamp", "--kit", "sky130"]) == 0
    assert elements.main([str(planted), "--top", "logamp", "--kit", "sky130"]) == 1
    assert elements.main([str(tmp_path / "missing.spice"), "--top", "logamp", "--kit", "sky130"]) == 2
    assert elements.main([str(clean), "--top", "logamp", "--kit", "nokit"]) == 2
    assert "ideal resistor Rplanted" in capsys.readouterr().out


def test_resistance_of_a_connection(sizing):
    assert sizing.resistance("resistors.output") == pytest.approx(1300)
    assert sizing.resistance("resistors.core") == pytest.approx(5200)
    with pytest.raises(SizingError, match="resistors.core is '2x', not a connection"):
        changed(sizing, "resistors.core", "2x").resistance("resistors.core")

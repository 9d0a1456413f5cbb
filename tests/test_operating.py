import re

import pytest
from simulate import run_deck

from tiles.kits import load
from tiles.logamp import circuit, decks
from tiles.logamp.decks import DUT
from tiles.logamp.studies import operating

KIT = load("sky130")
PROBES = [("s1p4", "input", "a"), ("s1p4", "input", "b"), ("s1p4", "tail", "t")]


def printed(values):
    """ngspice lines for PROBES at every level: values[level][probe] = (vds, vdsat)."""
    lines = []
    for level, row in zip(operating.LEVELS, values):
        for (stage, role, _), (vds, vdsat) in zip(PROBES, row):
            lines.append(f"level {level:g} {stage} {role} {vds} {vdsat}")
    return "\n".join(lines) + "\n"


def test_least_margin_of_each_column():
    values = [[(0.50, 0.10), (0.45, 0.10), (0.30, 0.10)],
              [(0.20, 0.10), (0.60, 0.10), (0.25, 0.10)],
              [(0.70, 0.10), (0.15, 0.10), (0.35, 0.10)]]
    found = operating.margins(printed(values), PROBES)["s1p4"]
    assert found["balanced"] == pytest.approx(0.35)
    assert found["input"] == pytest.approx(0.05)
    assert found["tail"] == pytest.approx(0.15)


def test_least_margin_in_both_orders():
    values = [[(0.50, 0.10), (0.45, 0.10), (0.30, 0.10)],
              [(0.70, 0.10), (0.15, 0.10), (0.25, 0.10)],
              [(0.20, 0.10), (0.60, 0.10), (0.35, 0.10)]]
    found = operating.margins(printed(values), PROBES)["s1p4"]
    assert found["balanced"] == pytest.approx(0.35) and found["input"] == pytest.approx(0.05)


def test_a_device_in_triode_reads_negative():
    values = [[(0.05, 0.10), (0.45, 0.10), (0.30, 0.10)]] * 3
    assert operating.margins(printed(values), PROBES)["s1p4"]["balanced"] == pytest.approx(-0.05)


def test_a_missing_device_line_fails():
    values = [[(0.50, 0.10), (0.45, 0.10), (0.30, 0.10)]] * 3
    text = printed(values).splitlines()
    with pytest.raises(operating.StudyError, match="8 of 9"):
        operating.margins("\n".join(text[:-1]), PROBES)


def test_an_unreadable_value_fails():
    values = [[(0.50, 0.10), (0.45, 0.10), (0.30, 0.10)]] * 3
    text = printed(values).replace("0.3 0.1", "nan-ish 0.1", 1)
    with pytest.raises(operating.StudyError):
        operating.margins(text, PROBES)


def test_every_stage_has_its_tail():
    probes = operating.devices(KIT, circuit.logamp(circuit.Sizing.load("sky130")))
    stages = {stage for stage, _, _ in probes}
    assert stages == {f"s{number}p{path}" for number in (1, 2) for path in range(1, 5)} | \
        {f"sum{path}" for path in range(1, 5)}
    tails = [path for stage, role, path in probes if role == "tail"]
    # every degenerated stage has a tail on each side: 5 such stages, 3 plain ones and 4 summing pairs
    assert len(tails) == len(set(tails)) == 17


def test_sg13g2_header_takes_the_corner_sections():
    lines = decks.corner_header(load("sg13g2"), "ss", 1.08, -40, "wcs")
    assert [line.split()[-1] for line in lines if line.startswith(".lib")] == ["mos_ss", "res_wcs"]
    assert lines[-2:] == [".temp -40", ".param vdd=1.08"]


def test_a_section_that_the_kit_lacks_fails():
    # SKY130's name for a resistor corner is no section of SG13G2's cornerRES
    with pytest.raises(decks.StudyError, match="no section res_high"):
        decks.corner_header(load("sg13g2"), "ss", 1.08, -40, "high")


def test_a_corner_of_the_other_kit_fails(capsys):
    assert operating.main(["--kit", "sky130", "--corner", "ss_hot_low"]) == 1
    assert "no corner ss_hot_low on sky130" in capsys.readouterr().err


def test_every_study_corner_names_a_section_of_its_kit():
    for name, table in operating.CORNERS.items():
        kit = load(name)
        for process, vdd, temp, res in table.values():
            assert decks.corner_header(kit, process, vdd, temp, res)


def test_a_value_that_is_not_a_number_fails():
    values = [[(0.50, 0.10), (0.45, 0.10), (0.30, 0.10)]] * 3
    text = printed(values).replace("0.3 0.1", "nan 0.1", 1)
    with pytest.raises(operating.StudyError, match="unreadable"):
        operating.margins(text, PROBES)


def gain_lines(values):
    return "".join(f"gain s{number}p{path} {values.get((number, path), 1.5)}\n"
                   for path in range(1, 5) for number in (1, 2))


def test_stage_gains_are_read_for_every_stage():
    found = operating.gains(gain_lines({(2, 4): 3.66, (1, 1): 0.364}))
    assert found["s2p4"] == pytest.approx(3.66) and found["s1p1"] == pytest.approx(0.364)
    assert len(found) == 8


def test_a_missing_or_unreadable_gain_fails():
    text = gain_lines({})
    with pytest.raises(operating.StudyError, match="7 of 8"):
        operating.gains("".join(text.splitlines(True)[:-1]))
    with pytest.raises(operating.StudyError, match="unreadable"):
        operating.gains(gain_lines({(1, 3): "nan"}))


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_tail_device_sits_on_its_stage_at_tt(kit_name, tmp_path):
    """The drain voltage that the study reads for each stage's tail device, at zero input,
    against the stage's tail net from a separate operating point."""
    kit = load(kit_name)
    netlists = tmp_path / kit_name
    circuit.write(kit, netlists, tmp_path / "neutral")
    operating.run(kit, "tt", tmp_path / "study", netlists / "spice")
    text = (tmp_path / "study" / "run.log").read_text()
    read = {stage: float(vds) for stage, vds in
            re.findall(r"^level 0 (\S+) tail (\S+) \S+$", text, re.M)}

    nets = {"s1p4": "ts1p4", "s2p3": "ts2p3a", "sum1": "tail1"}
    op = "\n".join(["tails", *DUT, "Vp vinp 0 {logamp_vicm}", "Vn vinn 0 {logamp_vicm}", ".control", "op",
                    *(f"print v(xdut.{net})" for net in nets.values()), ".endc", ".end"])
    values = re.findall(r"^v\(xdut\.(\S+)\) = (\S+)$", run_deck(kit, netlists, ["logamp", "logamp_bench"], op,
                                                                 tmp_path / "op"), re.M)
    volts = {net: float(value) for net, value in values}
    for stage, net in nets.items():
        assert read[stage] == pytest.approx(volts[net], abs=0.01), (stage, net)


# g_m/I_D OF THE INPUT DEVICES
def test_input_devices_are_averaged_per_stage():
    text = "device s1p4 1.6e-3 1e-4\ndevice s1p4 1.4e-3 1e-4\n"
    assert operating.transconductances(text, PROBES) == {"s1p4": pytest.approx(15.0)}


@pytest.mark.parametrize("text, message", [
    ("device s1p4 1.6e-3 1e-4\n", "1 of 2"),
    ("device s1p4 1.6e-3 1e-4\ndevice s1p4 1.6e-3 1e-4\ndevice s1p4 1.6e-3 1e-4\n", "3 of 2"),
    ("device s1p4 1.6e-3 1e-4\ndevice s1p4 nan 1e-4\n", "unreadable"),
    ("device s1p4 1.6e-3 1e-4\ndevice s1p4 1.6e-3 0\n", "unreadable"),
    ("device s1p4 1.6e-3 1e-4\ndevice s1p4 1.6e-3 -1e-4\n", "unreadable"),
])
def test_a_missing_or_garbled_input_device_line_fails(text, message):
    with pytest.raises(operating.StudyError, match=message):
        operating.transconductances(text, PROBES)


def test_the_mismatch_header_turns_the_kits_draws_on():
    sky130 = decks.corner_header(load("sky130"), "tt", 1.62, 27, "typical", mismatch=True)
    assert ".param MC_MM_SWITCH=1" in sky130
    assert ".param MC_MM_SWITCH=0" in decks.corner_header(load("sky130"), "tt", 1.62, 27, "typical")
    sg13g2 = " ".join(decks.corner_header(load("sg13g2"), "tt", 1.08, 27, "typ", mismatch=True))
    assert "mos_tt_mismatch" in sg13g2 and "res_typ_mismatch" in sg13g2

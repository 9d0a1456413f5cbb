"""The share rule of the AC bench on SG13G2 at tt, against zero-volt sources in the summing
drains of a netlist copy: the phase spread that the drain currents give, and the shares."""
import io
import pathlib
from contextlib import redirect_stderr

import numpy as np
import pytest
from simulate import corner_deck, run_deck
from test_logamp_ac import with_drain_sources

from tiles import measure
from tiles.kits import load
from tiles.logamp import circuit, post

KIT = load("sg13g2")
PARAMETERS = {"cload": 0.5e-12, "vin_min": 5e-3, "vin_max": 0.5, "f_phase": 100e6, "conformity_max_db": 2.0}
CELLS = ["logamp", "logamp_bench"]


def ac_deck():
    return corner_deck(pathlib.Path("benches/ac.sp").read_text(), PARAMETERS)


@pytest.fixture(scope="module")
def sizing():
    return circuit.Sizing.load(KIT.name)


@pytest.fixture(scope="module")
def clean(logamp_sg13g2, sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_tt_sg13g2")
    text = run_deck(KIT, logamp_sg13g2, CELLS, ac_deck(), folder)
    assert "Error" not in text, text[-2000:]
    with redirect_stderr(io.StringIO()):
        figures = post.ac(folder, sizing, PARAMETERS["f_phase"])
    return figures


@pytest.fixture(scope="module")
def drains(logamp_sg13g2, tmp_path_factory):
    """(level, bench shares, drain shares, phases) at every level of a copy with drain sources."""
    root = tmp_path_factory.mktemp("ac_drains_sg13g2")
    planted = root / "sg13g2"
    (planted / "spice").mkdir(parents=True)
    netlists = logamp_sg13g2 / "spice"
    (planted / "spice" / "logamp.spice").write_text(with_drain_sources((netlists / "logamp.spice").read_text()))
    (planted / "spice" / "logamp_bench.spice").write_text((netlists / "logamp_bench.spice").read_text())
    deck = ac_deck().replace("  set number = ", "\n".join(
        f"  let i{path}_re = real(i(v.xdut.vsd{path}a) - i(v.xdut.vsd{path}b))" for path in range(1, 5))
        + '\n  set columns = "$columns i1_re i2_re i3_re i4_re"\n  set number = ', 1)
    run = root / "run"
    text = run_deck(KIT, planted, CELLS, deck, run)
    assert "Error" not in text, text[-2000:]

    sizing = circuit.Sizing.load(KIT.name)
    weights = [sizing.number("tails.wide")] + [sizing.number("tails.narrow")] * 3
    gains = post.followers(run)
    found = []
    for index, (level, frequency, output, responses, commons, tails) in enumerate(post.ac_levels(run)):
        read = measure.shares([response[0].real for response in responses], commons, tails, gains, weights)
        currents = np.abs([column[0] for column in measure.read_table(
            run / f"ac_{index}.dat", [f"i{path}_re" for path in range(1, 5)])])
        phases = [measure.phase_at(frequency, response, PARAMETERS["f_phase"]) for response in responses]
        found.append((level, read, currents / currents.sum(), phases))
        print(f"{level * 1e3:8.2f} mV read {np.round(read, 3)} drains {np.round(currents / currents.sum(), 3)}")
    return found


def test_spread_follows_the_drain_currents(clean, drains):
    """The phase spread with the drain currents' shares equals the bench's within 1 degree."""
    worst = max(measure.spread(phases, true) for _, _, true, phases in drains)
    print(f"spread {clean['phase_mismatch_deg']:.2f} deg from the bench, {worst:.2f} deg from the drain currents")
    assert clean["phase_mismatch_deg"] == pytest.approx(worst, abs=1.0)


def test_every_path_is_judged_alike_by_both(drains):
    """At every level the rule and the drain currents pick the same carrying paths."""
    for level, read, true, _ in drains:
        assert list(read >= measure.CARRYING) == list(true >= measure.CARRYING), level


@pytest.mark.xfail(strict=False, reason="listed miss: on SG13G2 the rule reads a switched summing pair up to "
                   "0.09 high, because its conducting device's drain conductance lets the output move the tail")
def test_shares_follow_the_drain_currents(drains):
    """The bound that SKY130 holds: every share within 0.05 of the drain currents' share."""
    assert max(np.abs(read - true).max() for _, read, true, _ in drains) < 0.05

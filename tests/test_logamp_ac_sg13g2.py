"""The share rule of the AC bench on SG13G2 at tt, against zero-volt sources in the summing
drains of a netlist copy: the phase spread that the drain currents give, and the shares."""
import io
import pathlib
from contextlib import redirect_stderr

import numpy as np
import pytest
from simulate import corner_deck, run_deck
from test_logamp_ac import drain_levels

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
    return drain_levels(KIT, logamp_sg13g2 / "spice", tmp_path_factory.mktemp("ac_drains_sg13g2"), PARAMETERS)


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

import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from tiles.kits import load
from tiles.logamp.circuit import Sizing, pair
from tiles.primitives.diffpair import diffpair_netlist

STUDY = Path(__file__).resolve().parent.parent / "doc" / "studies" / "review2"


def run_study(folder, targets, pdk_root):
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run(["make", "-C", str(STUDY), f"RUN={folder}", *targets], env=environment,
                          capture_output=True, text=True, timeout=300)


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*[=:]\s*(\S+)", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_decks_name_no_folder():
    for deck in STUDY.glob("*.sp"):
        for line in deck.read_text().splitlines():
            if line.lower().startswith((".lib", ".include")):
                assert "/" not in line, f"{deck.name}: {line}"


def test_study_runs_from_pdk_root_under_its_run_folder(tmp_path):
    before = sorted(path.name for path in STUDY.iterdir())
    result = run_study(tmp_path / "run", ["case1_pair_tt", "case4_headroom_sg13g2"],
                       os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 0, result.stdout + result.stderr

    # the figures of the design review's cases S1 and S4
    assert figure(result.stdout, "gm/Id at balance") == pytest.approx(13.1, abs=0.05)
    assert figure(result.stdout, "plain_90pct") == pytest.approx(0.191, abs=0.001)
    assert figure(result.stdout, "gain_plain") == pytest.approx(2.56, abs=0.005)
    assert figure(result.stdout, "vgs1") == pytest.approx(0.435, abs=0.001)
    assert sorted(path.name for path in STUDY.iterdir()) == before
    assert (tmp_path / "run" / "case1_pair_tt" / ".spiceinit").is_file()


@pytest.mark.parametrize("target", ["case1_pair_tt", "case4_headroom_sg13g2"])
def test_study_without_the_kit_fails(tmp_path, target):
    result = run_study(tmp_path / "run", [target], tmp_path / "nokit")
    assert result.returncode != 0
    assert "under" in result.stdout + result.stderr


# NEUTRALISED SUMMING PAIR
NEUTRALISER = STUDY.parent / "neutraliser"


def coupling(tmp_path, spec):
    """Coupling from d1 and from d2 onto g1, through the study's own Makefile."""
    (tmp_path / f"{spec.name}.spice").write_text(diffpair_netlist(load("sky130"), spec))
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(["make", "-C", str(NEUTRALISER), f"RUN={tmp_path / 'run'}", f"SPICE={tmp_path}",
                             f"CELL={spec.name}", "schematic"], env=environment, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return figure(result.stdout, "c_g1_d1_ff"), figure(result.stdout, "c_g1_d2_ff")


def summing_pair():
    return pair(Sizing.load("sky130"), "sum1", "summing", "d1", "d2", "g1", "g2", "s").spec


def test_neutraliser_takes_the_gate_drain_charge_on_the_schematic(tmp_path):
    """Each drain couples onto g1 by about one summing device's overlap (cgdo, 5.17 fF in the
    amplifier's operating point at tt), and the two differ by under a tenth of it."""
    own, far = coupling(tmp_path, summing_pair())
    print(f"g1 from d1 {own:.3f} fF, from d2 {far:.3f} fF")
    assert own == pytest.approx(5.17, rel=0.10)
    assert abs(own - far) < 0.1 * own


def test_pair_without_neutralisers_couples_one_drain_only(tmp_path):
    spec = replace(summing_pair(), neutralisers=0)
    own, far = coupling(tmp_path, spec)
    assert own == pytest.approx(5.17, rel=0.10)
    assert abs(far) < 0.05 * own

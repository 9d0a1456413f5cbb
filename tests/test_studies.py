import os
import re
import subprocess
from pathlib import Path

import pytest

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

import subprocess
import sys
from pathlib import Path

import pytest

from cases import ring_cases as cases
from tiles.checks.rings import RingCheckError, check_ring
from tiles.kits import KitError, load

ROOT = Path(__file__).resolve().parents[1]
SG13G2 = load("sg13g2")


def check(path, flavour="p", net=cases.NET, cell=cases.CELL, kit="sky130"):
    return check_ring(path, cell, cases.REGION, net, flavour, kit=kit)


def run_cli(path, *extra, cell=cases.CELL):
    region = ",".join(str(value) for value in cases.REGION)
    command = [sys.executable, "-m", "tiles.checks.rings", str(path), cell, "--region", region, "--net", cases.NET]
    command += list(extra) or ["--flavour", "p"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# PASSING RINGS
def test_closed_p_ring_passes(tmp_path):
    result = check(cases.closed_ring(tmp_path))
    assert result.ok, result.reason


def test_n_ring_passes_as_n(tmp_path):
    result = check(cases.n_ring(tmp_path), flavour="n")
    assert result.ok, result.reason


def test_ring_in_subcell_passes(tmp_path):
    result = check(cases.ring_in_subcell(tmp_path))
    assert result.ok, result.reason


# FAILING RINGS
def test_gap_of_one_grid_step_fails(tmp_path):
    result = check(cases.gapped_ring(tmp_path))
    assert not result.ok
    assert "open" in result.reason


def test_ring_joined_only_at_corners_fails(tmp_path):
    result = check(cases.corner_joined_ring(tmp_path))
    assert not result.ok
    assert "open" in result.reason


def test_no_ring_fails(tmp_path):
    result = check(cases.no_ring(tmp_path))
    assert not result.ok
    assert "no tap ring" in result.reason


def test_ring_around_part_of_region_fails(tmp_path):
    result = check(cases.partial_ring(tmp_path))
    assert not result.ok
    assert "partly" in result.reason


def test_ring_on_other_net_fails(tmp_path):
    result = check(cases.other_net_ring(tmp_path))
    assert not result.ok
    assert "'a'" in result.reason


def test_ring_without_mcons_fails(tmp_path):
    result = check(cases.unconnected_ring(tmp_path))
    assert not result.ok
    assert "reaches no label" in result.reason


def test_n_ring_asked_as_p_fails(tmp_path):
    result = check(cases.n_ring(tmp_path), flavour="p")
    assert not result.ok
    assert "wrong flavour" in result.reason


# ERRORS
def test_missing_gds_is_error(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(RingCheckError, match="no GDS file"):
        check(path)
    assert run_cli(path).returncode == 2


def test_garbage_gds_is_error(tmp_path):
    path = cases.garbage_file(tmp_path)
    with pytest.raises(RingCheckError, match="cannot read"):
        check(path)
    assert run_cli(path).returncode == 2


def test_unknown_cell_is_error(tmp_path):
    path = cases.closed_ring(tmp_path)
    with pytest.raises(RingCheckError, match="no cell"):
        check(path, cell="nocell")
    assert run_cli(path, cell="nocell").returncode == 2


def test_unknown_kit_is_error(tmp_path):
    path = cases.closed_ring(tmp_path)
    with pytest.raises(KitError):
        check(path, kit="nokit")
    assert run_cli(path, "--flavour", "p", "--kit", "nokit").returncode == 2


# COMMAND LINE
def test_cli_passes_closed_ring(tmp_path):
    run = run_cli(cases.closed_ring(tmp_path))
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == f"ring {cases.CELL}: pass"


def test_cli_fails_gapped_ring(tmp_path):
    run = run_cli(cases.gapped_ring(tmp_path))
    assert run.returncode == 1, run.stderr
    assert run.stdout.startswith(f"ring {cases.CELL}: FAIL ")


# SG13G2
def test_sg13g2_closed_p_ring_passes(tmp_path):
    result = check(cases.closed_ring(tmp_path, SG13G2), kit=SG13G2.name)
    assert result.ok, result.reason


def test_sg13g2_gap_of_one_grid_step_fails(tmp_path):
    result = check(cases.gapped_ring(tmp_path, SG13G2), kit=SG13G2.name)
    assert not result.ok
    assert "open" in result.reason


def test_sg13g2_n_ring_passes_as_n_and_fails_as_p(tmp_path):
    path = cases.n_ring(tmp_path, SG13G2)

    as_n = check(path, flavour="n", kit=SG13G2.name)
    assert as_n.ok, as_n.reason

    as_p = check(path, flavour="p", kit=SG13G2.name)
    assert not as_p.ok
    assert "wrong flavour" in as_p.reason


def test_sg13g2_ring_without_conts_fails(tmp_path):
    result = check(cases.unconnected_ring(tmp_path, SG13G2), kit=SG13G2.name)
    assert not result.ok
    assert "reaches no label" in result.reason

import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from tiles import measure
from tiles.logamp.theory import Law

FIXTURE = pathlib.Path(__file__).parent / "cases" / "logamp_law.sp"
RSUM = 1300.0


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    """The behavioural four-path deck swept in DC across the design range centred on 50 mV."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    law = Law.centred(50e-3, 100e-6)
    folder = tmp_path_factory.mktemp("law")
    shutil.copy(FIXTURE, folder)
    (folder / "law.param").write_text(f".param a={law.a!r} il={law.il!r} gm={law.gm!r} "
                                      f"vmin={law.v_min()!r} rsum={RSUM!r}\n")
    result = subprocess.run(["ngspice", "-b", FIXTURE.name], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE"))
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log
    vin, vout = measure.read_table(folder / "law.dat", ("vin", "vout"))
    return law, vin, vout / RSUM


def test_sweep_covers_the_design_range(swept):
    law, vin, _ = swept
    low, high = law.design_range()
    assert vin.min() < low / 1.5 and vin.max() > high * 1.5


def test_law_meets_the_sweep_at_every_breakpoint(swept):
    law, vin, current = swept
    errors = []
    for point in law.breakpoints():
        nearest = np.argmin(np.abs(vin / point - 1))
        assert vin[nearest] == pytest.approx(point, rel=1e-9)
        assert current[nearest] == pytest.approx(float(law.output(vin[nearest])), rel=1e-3)
        errors.append(current[nearest] / law.output(vin[nearest]) - 1)
    print(f"largest error of law (13) at a breakpoint: {max(errors, key=abs):.3g}")


def test_limiter_model_follows_the_sweep_everywhere(swept):
    law, vin, current = swept
    assert current == pytest.approx(law.limited_output(vin), rel=1e-6, abs=1e-12)


def test_best_fit_slope_against_the_law(swept):
    law, vin, current = swept
    slope, _ = measure.fit(*measure.within(vin, current, *law.design_range()))
    assert slope == pytest.approx(law.slope(), rel=0.01)
    print(f"best-fit slope over law (22): {slope / law.slope():.5f}")

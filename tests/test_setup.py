import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = "build/venv/bin/python"
TARGETS = ("test", "sky130", "sg13g2", "draws", "characterise")


def planned(*arguments):
    """Commands that make would run for the targets, without running them."""
    result = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), *arguments], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def python_commands(text):
    return re.findall(r"(\S*python\S*) -m (\S+)", text)


def test_every_target_runs_through_the_environment():
    commands = python_commands(planned(*TARGETS))
    modules = {module for _, module in commands}
    assert {"pytest", "tiles.build", "tiles.draws", "tiles.characterise", "venv", "pip"} <= modules
    for interpreter, module in commands:
        # only the environment itself is made by the interpreter that set-up was given
        expected = "python3" if module == "venv" else VENV_PYTHON
        assert interpreter == expected, (interpreter, module)


def test_set_up_takes_the_interpreter_it_is_given():
    text = planned("setup", "PYTHON=/usr/bin/python3.13")
    assert "/usr/bin/python3.13 -m venv --clear build/venv" in text
    assert f"{VENV_PYTHON} -m pip install" in text


@pytest.mark.parametrize("config", sorted(path.name for path in (ROOT / "signoff").glob("*.toml")
                                          if not path.name.endswith(".limits.toml")))
def test_bench_post_steps_run_through_the_environment(config):
    benches = tomllib.loads((ROOT / "signoff" / config).read_text()).get("bench", [])
    for bench in benches:
        for key in ("post", "command"):
            if key in bench and "python" in bench[key]:
                assert bench[key].startswith(f"{VENV_PYTHON} -m "), bench[key]


def test_a_bare_python_is_found():
    # the reading of make's plan finds a target that calls python3 directly
    assert python_commands("python3 -m tiles.build --kit sky130") == [("python3", "tiles.build")]

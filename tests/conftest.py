import pytest

from tiles.kits import load
from tiles.logamp import circuit


@pytest.fixture(scope="session")
def logamp_sky130(tmp_path_factory):
    """The amplifier's netlists on SKY130, written once from the sizing into a folder of their own."""
    out = tmp_path_factory.mktemp("logamp") / "sky130"
    circuit.write(load("sky130"), out, out.parent / "neutral")
    return out


@pytest.fixture(scope="session")
def logamp_sg13g2(tmp_path_factory):
    """The amplifier's netlists on SG13G2, written once from the sizing into a folder of their own."""
    out = tmp_path_factory.mktemp("logamp") / "sg13g2"
    circuit.write(load("sg13g2"), out, out.parent / "neutral")
    return out

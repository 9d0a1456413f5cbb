import re

import pytest
from simulate import run_deck

from tiles import build
from tiles.kits import KITS, load


@pytest.fixture(scope="module", params=KITS)
def built(request, tmp_path_factory):
    kit = load(request.param)
    out = tmp_path_factory.mktemp(f"bench_{kit.name}")
    names = build.build_primitives(kit, out)
    pairs = [name for name in names if name.startswith("diffpair")]
    return kit, out, pairs


def plant(deck, index, gate, volts):
    """Copy of the bench with a source of `volts` in series with one gate of pair `index`."""
    lines = deck.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(f"X{index} "):
            nodes = line.split()
            position = {"g1": 3, "g2": 4}[gate]
            source = nodes[position]
            nodes[position] = f"planted{index}"
            lines[number] = " ".join(nodes)
            lines.insert(number, f"Vplanted{index} planted{index} {source} {volts}")
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no instance X{index} in the bench")


def run(kit, out, pairs, deck, folder):
    text = run_deck(kit, out, pairs, deck, folder)
    offsets = re.findall(r"^offset_uv = *(\S*)$", text, re.M)
    balances = dict(re.findall(r"^(balance\d+) += +(\S+)", text, re.M))
    assert len(offsets) == len(pairs), text[-2000:]
    return offsets, balances, text


def test_planted_millivolt_reads_1000_uv(built, tmp_path):
    kit, out, pairs = built
    deck = (out / "benches" / "pair_offset.sp").read_text()
    nmos = pairs.index(next(name for name in pairs if name.startswith("diffpair_n")))
    pmos = pairs.index(next(name for name in pairs if name.startswith("diffpair_p")))
    deck = plant(plant(deck, nmos, "g1", "1m"), pmos, "g2", "1m")
    offsets, balances, text = run(kit, out, pairs, deck, tmp_path / "planted")

    for index in (nmos, pmos):
        assert 950 <= float(offsets[index]) <= 1050, offsets
    # a source on g1 is balanced by a negative input, on g2 by a positive one
    assert float(balances[f"balance{nmos}"]) < 0 < float(balances[f"balance{pmos}"])
    for index, value in enumerate(offsets):
        if index not in (nmos, pmos):
            assert float(value) < 50, (pairs[index], value)


def test_offset_outside_the_sweep_prints_no_figure(built, tmp_path):
    kit, out, pairs = built
    deck = plant((out / "benches" / "pair_offset.sp").read_text(), 0, "g1", "3m")
    offsets, balances, text = run(kit, out, pairs, deck, tmp_path / "outside")
    assert offsets[0] == ""
    assert "Error" in text

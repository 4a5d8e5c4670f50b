import pytest

from empsize import Kit
from empsize.blocks.cgmbias import BITS, ConstantGmBias
from empsize.constgm import body_term, extract
from empsize.spice import SimulationError
from empsize.study import code_string, core_variant, gap_corner
from empsize.trim import core_deck, materials

KIT = Kit("ihp-sg13g2")
BIAS = ConstantGmBias.from_design(KIT)
KINDS = materials(KIT)


def deck():
    strings = [code_string(KIT, BIAS, KINDS, code, code, BITS) for code in range(2 ** BITS)]
    return core_deck(KIT, BIAS, KIT.corner("tt"), strings)


# DECK VARIANTS
def test_variant_rewrites_every_core():
    text = core_variant(deck(), 2 ** BITS, body=True, mirror=True)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    second = [words for words in lines if words[0].startswith("XM2_")]
    assert len(second) == 2 ** BITS and all(words[3] == words[4] for words in second)
    assert not any(words[0].startswith("XM4_") for words in lines)
    for index in range(2 ** BITS):
        assert [f"F4_{index}", "vdd", f"n{index}", f"VS3_{index}", "1"] in lines
        # the sense node must not meet a node of a string (s3_0 is one)
        assert sum(f"vs3_{index}" in words for words in lines) == 2


def test_variant_of_a_deck_without_a_core_device_fails():
    text = "\n".join(line for line in deck().splitlines() if not line.startswith("XM4_5 "))
    with pytest.raises(SimulationError):
        core_variant(text, 2 ** BITS, mirror=True)


# CORE AT TT
def test_body_effect_of_m2_takes_one_plus_b_from_gm(tmp_path):
    """gm Rb with the bulk of M2 on its source over gm Rb as drawn is about n = 1 + B, with B from the extraction."""
    result = gap_corner(KIT, BIAS, KINDS, "tt", tmp_path / "gap", BITS)
    record = extract(KIT, "tt", [25], tmp_path / "parameters", width=BIAS.mos["core"].w,
                     length=BIAS.mos["core"].l)[25]
    row = next(row for row in result["rows"] if row["temperature"] == 25)
    assert row["M2 bulk on source"] / row["as drawn"] == pytest.approx(1 + body_term(record.gamma, record.phi2f),
                                                                        rel=0.04)
    assert row["ideal mirror"] < row["as drawn"] < row["M2 bulk on source"]
    assert 1.0 < row["ratio"] < 1.1

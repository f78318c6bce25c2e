# ------------------------------------------------------------------------------
# test_merge_fingers.py    Tests of the finger merge of extracted netlists
# ------------------------------------------------------------------------------

import sys

import pytest

sys.path.insert(0, "layout")
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted
.subckt cell a b c vssa
X0 a b c vssa sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.13u pre_layout=0
X1 c b a vssa sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=10u l=0.13u pre_layout=0
X2 a b c vssa sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X3 vssa vssa vssa vssa sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.13u pre_layout=0
X4 a a vssa rppd l=23.3u w=1u
X5 a c vssa rppd l=23.3u w=1u
C0 a c 1.5f
C1 a b 0.2f
C2 b vssa 0.3f
C3 a b 0.4f
.ends
"""


def merged_lines(text):
    lines = text.split("\n")
    kept, merged, dropped = merge_fingers.merge(lines[2:-2])
    return kept, merged, dropped


def test_parallel_fingers_sum():
    kept, merged, dropped = merged_lines(NETLIST)
    short = [line for line in merged if "l=0.13u" in line]
    assert len(short) == 1 and len(merged) == 2
    values = merge_fingers.parameters(short[0].split(None, 6)[6])
    assert merge_fingers.number(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    # X1 has its ends swapped, so its source area joins the drain side
    assert merge_fingers.number(values["ad"]) == pytest.approx(2e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(5e-12)


def test_dummies_dropped_and_capacitors_kept():
    kept, merged, dropped = merged_lines(NETLIST)
    assert dropped == 2
    assert "C0 a c 1.5f" in kept and "C2 b vssa 0.3f" in kept and any(line.startswith("X5 ") for line in kept)


def test_small_couplings_go_to_ground():
    kept, _, _ = merged_lines(NETLIST)
    grounded = {line.split()[1]: merge_fingers.number(line.split()[3]) for line in kept if line.startswith("Cground")}
    assert grounded == pytest.approx({"a": 0.6e-15, "b": 0.6e-15})
    assert not any(line.startswith(("C1 ", "C3 ")) for line in kept)


def test_lengths_kept_apart():
    _, merged, _ = merged_lines(NETLIST)
    assert any("l=1u" in line for line in merged)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merged_lines(NETLIST.replace("w=10u l=1u", "w=ten l=1u"))

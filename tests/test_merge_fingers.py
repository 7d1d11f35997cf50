"""Merging of parallel fingers in an extracted netlist."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def words_of(line):
    words = line.split()
    return words[:6], dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_in_either_order_become_one_device():
    lines = ["X1 vout g rfa vmax sg13_hv_pmos w=10u l=0.4u ng=1 ad=3e-12 as=5e-12 pd=20u ps=30u",
             "X2 rfa g vout vmax sg13_hv_pmos w=10u l=0.4u ng=1 ad=7e-12 as=2e-12 pd=40u ps=10u",
             "C1 g vss 1f"]
    merged, count = merge_fingers.merge(lines)
    assert count == 1
    assert "C1 g vss 1f" in merged
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 1
    nodes, params = words_of(devices[0])
    assert nodes[1:5] == ["rfa", "g", "vout", "vmax"]
    assert params["w"] == "20u" and params["ng"] == "2" and params["l"] == "0.4u"
    # The second finger's drain is rfa, so its ad joins the first finger's as.
    assert float(params["ad"]) == pytest.approx(5e-12 + 7e-12)
    assert float(params["as"]) == pytest.approx(3e-12 + 2e-12)
    assert float(params["pd"]) == pytest.approx(30e-6 + 40e-6)


def test_other_length_or_gate_stays_apart():
    lines = ["X1 a g b vss sg13_hv_nmos w=1u l=0.45u ng=1",
             "X2 a g b vss sg13_hv_nmos w=1u l=0.5u ng=1",
             "X3 a h b vss sg13_hv_nmos w=1u l=0.45u ng=1"]
    merged, count = merge_fingers.merge(lines)
    assert count == 3


def test_multiplier_is_refused():
    with pytest.raises(SystemExit):
        merge_fingers.merge(["X1 a g b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2"])

"""Tests for the finger merge of the extracted slice."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
SPEC = importlib.util.spec_from_file_location("merge_fingers", os.path.join(HERE, "..", "layout", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

FINGER = "X{n} {d} g {s} vdd sg13_lv_pmos ad={ad}p pd=2u as={as_}p ps=3u w=2u l=0.13u pre_layout=0"


def test_parallel_fingers_join_with_areas_on_their_own_terminals():
    lines = [".subckt cell a b g vdd",
             FINGER.format(n=0, d="a", s="b", ad=1, as_=2),
             FINGER.format(n=1, d="b", s="a", ad=5, as_=7),
             "C0 a b 1e-15",
             ".ends cell"]
    merged, fingers, devices = merge_fingers.merge(lines)
    assert (fingers, devices) == (2, 1)
    device = merged[1].split()
    assert device[1:6] == ["a", "g", "b", "vdd", "sg13_lv_pmos"]
    assert "w=4u" in device and "ng=2" in device
    assert "ad=8p" in device and "as=7p" in device
    assert merged[2] == "C0 a b 1e-15" and merged[-1] == ".ends cell"


def test_fingers_of_other_length_or_gate_stay_apart():
    other_gate = FINGER.format(n=1, d="a", s="b", ad=1, as_=1).replace(" g ", " h ")
    other_length = FINGER.format(n=2, d="a", s="b", ad=1, as_=1).replace("l=0.13u", "l=0.26u")
    lines = [FINGER.format(n=0, d="a", s="b", ad=1, as_=1), other_gate, other_length]
    _, fingers, devices = merge_fingers.merge(lines)
    assert (fingers, devices) == (3, 3)


def test_missing_size_fails():
    with pytest.raises(merge_fingers.MergeError, match="no ad"):
        merge_fingers.merge(["X0 a g b vdd sg13_lv_pmos w=2u l=0.13u as=1p pd=1u ps=1u"])


def test_unknown_parameter_fails():
    with pytest.raises(merge_fingers.MergeError, match="does not carry"):
        merge_fingers.merge([FINGER.format(n=0, d="a", s="b", ad=1, as_=1) + " m=2"])


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.MergeError, match="cannot read"):
        merge_fingers.merge([FINGER.format(n=0, d="a", s="b", ad="x", as_=1)])

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)
gen = merge_fingers.feedback_gen


def extraction(fingers=gen.FINGERS, units=gen.UNITS, width="5.75u", array="feedback_array"):
    """A netlist shaped like Magic's: each finger its own device, alternating sides."""
    lines = [f".subckt {array} s0 s1 vss"]
    k = 0
    for u in range(units):
        near, far = f"s{u}", f"s{u + 1}"
        for f in range(fingers):
            d, s = (near, far) if f % 2 else (far, near)
            ad, pd = ("1p", "6u") if d == near else ("2p", "7u")
            as_, ps = ("1p", "6u") if s == near else ("2p", "7u")
            lines.append(f"X{k} {d} {near} {s} {near} sg13_lv_pmos ad={ad} pd={pd} as={as_} ps={ps}"
                         f" w={width} l=0.2u pre_layout=0")
            k += 1
    lines += ["Cw0 s0 s1 4.5e-15", "X99999 s280 s0 cap_cmim l=7.5u w=7.5u", f".ends {array}"]
    return lines


def wide_extraction(**changes):
    return extraction(**{"fingers": gen.WIDE_FINGERS, "array": "feedback_array_wide", **changes})


def test_fingers_merge_into_the_schematic_unit():
    out = merge_fingers.merge(extraction())
    units = [line for line in out if "sg13_lv_pmos" in line]
    assert len(units) == gen.UNITS
    # drain on the far node; 12 fingers of 1 pF on the near side, 2 pF on the far side
    assert units[0] == ("Xunit0 s1 s0 s0 s0 sg13_lv_pmos w=69u l=0.2u ng=12"
                        " ad=24p pd=84u as=12p ps=72u pre_layout=0")
    assert "Cw0 s0 s1 4.5e-15" in out and out[-1] == ".ends feedback_array"


def test_a_missing_finger_fails():
    lines = extraction()
    del lines[5]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)


def test_a_wrong_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(extraction(width="0.575u"))


def test_a_garbled_device_line_fails():
    lines = extraction()
    lines[3] = "X3 s0 s0 sg13_lv_pmos w=5.75u"
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)


def test_wide_fingers_merge_into_the_wide_unit():
    out = merge_fingers.merge(wide_extraction())
    units = [line for line in out if "sg13_lv_pmos" in line]
    assert len(units) == gen.UNITS
    # 108 fingers of 1 pF on the near side and 2 pF on the far side
    assert units[-1] == ("Xunit279 s280 s279 s279 s279 sg13_lv_pmos w=621u l=0.2u ng=108"
                         " ad=216p pd=756u as=108p ps=648u pre_layout=0")
    assert "X99999 s280 s0 cap_cmim l=7.5u w=7.5u" in out and out[-1] == ".ends feedback_array_wide"


def test_the_narrow_finger_count_fails_on_the_wide_array():
    with pytest.raises(ValueError):
        merge_fingers.merge(wide_extraction(fingers=gen.FINGERS))


def test_a_missing_wide_finger_fails():
    lines = wide_extraction()
    del lines[200]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)


@pytest.mark.parametrize("garble", [
    lambda line: line[:30],
    lambda line: line.replace("ad=", "ad=1q"),
    lambda line: line.replace("sg13_lv_pmos", "sg13_lv_pmos w="),
])
def test_a_garbled_wide_device_line_fails(garble):
    lines = wide_extraction()
    lines[50] = garble(lines[50])
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)


def test_an_unknown_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(extraction(array="feedback_array_tall"))

import pathlib

import pytest

from blenaro import MeasurementError
from blenaro import netlists

ROOT = pathlib.Path(__file__).resolve().parent.parent


# numbers

def test_numbers():
    assert netlists.spice_number("4.5e-15") == 4.5e-15
    assert netlists.spice_number("2p") == pytest.approx(2e-12)
    assert netlists.spice_number("1meg") == pytest.approx(1e6)
    assert netlists.spice_number("3m") == pytest.approx(3e-3)
    assert netlists.spice_number("290u") == pytest.approx(290e-6)
    with pytest.raises(MeasurementError):
        netlists.spice_number("abc")
    with pytest.raises(MeasurementError):
        netlists.spice_number("2x")


# feedback array

ARRAY = """* extracted
.subckt feedback_array s0 s1 s2 s3 s4 vss
X1 s1 s0 s0 s0 sg13_lv_pmos w=69u l=0.2u ng=12
X2 s2 s1 s1 s1 sg13_lv_pmos w=69u l=0.2u ng=12
X3 s3 s2 s2 s2 sg13_lv_pmos w=69u l=0.2u ng=12
X4 s4 s3 s3 s3 sg13_lv_pmos w=69u l=0.2u ng=12
X5 s4 s0 cap_cmim l=7.5u w=7.5u
X6 s4 s1 cap_cmim l=20u w=20u
X7 s4 s2 cap_cmim l=30u w=30u
X8 s3 s4 cap_cmim
+ l=10u w=10u
C1 s0 vss 2f
C2 s1 vss 3f
C3 s4 vss 5f
C4 s1 s2 4f
C5 s2 s4 1f
C6 s0 s3 0.5f
.ends
"""


def test_array_reading():
    array = netlists.read_array(ARRAY)
    assert array["units"] == 4
    assert array["taps"] == [1, 2, 3]
    assert array["mim"][0] == [("7.5u", "7.5u")]
    assert array["mim"][3] == [("10u", "10u")]
    assert array["wire_to_substrate"] == pytest.approx(5e-15)
    assert array["wire_to_output"] == pytest.approx(1e-15)
    assert array["wire_across_unit"] == pytest.approx(4e-15)
    assert array["wire_other"] == pytest.approx(0.5e-15)


def test_wiring_shared_over_the_units():
    cards = netlists.wiring_cards(netlists.read_array(ARRAY))
    assert cards == pytest.approx({"cunit": 1e-15, "cwire": 1.25e-15, "cwout": 1e-15 / 3})


def test_array_reads_the_generated_schematic():
    array = netlists.read_array((ROOT / "cells/feedback_array.spice").read_text())
    assert array["units"] == 280
    assert array["taps"] == [81, 137, 232]


BROKEN_ARRAYS = [
    ARRAY.replace("X5 s4 s0 cap_cmim l=7.5u w=7.5u\n", ""),
    ARRAY.replace("X7 s4 s2 cap_cmim l=30u w=30u\n", ""),
    ARRAY.replace("s0 s1 s2 s3 s4 vss", "s0 s2 s1 s3 s4 vss"),
    ARRAY.replace("C4 s1 s2 4f", "C4 s1 s2 four"),
    ARRAY.replace("feedback_array", "other_array"),
    ARRAY.replace("X6 s4 s1 cap_cmim l=20u w=20u", "X6 s4 s1 cap_cmim"),
]


@pytest.mark.parametrize("broken", BROKEN_ARRAYS)
def test_array_refuses_a_broken_netlist(broken):
    with pytest.raises(MeasurementError):
        netlists.read_array(broken)


def test_well_reading():
    assert netlists.read_well((ROOT / "cells/feedback_network.spice").read_text()) == ("7.88u", "7.17u")
    with pytest.raises(MeasurementError):
        netlists.read_well("xwell0 we vss dnwell w=1u l=1u\n")


def test_wide_well_read_from_its_network():
    text = (ROOT / "cells/feedback_network_wide.spice").read_text()
    first = next(line.split() for line in text.splitlines() if line.split()[3:4] == ["ddnwpsub"])
    assert netlists.read_well(text) == (first[4].removeprefix("w="), first[5].removeprefix("l="))


def test_wells_of_two_sizes_refused():
    wells = "xwell0 we vss ddnwpsub w=7.88u l=7.17u\nxwell1 s1 vss ddnwpsub w=21.8u l=21.0u\n"
    with pytest.raises(MeasurementError):
        netlists.read_well(wells)
    with pytest.raises(MeasurementError):
        netlists.read_well(wells.replace("7.88u l=7.17u", "21.8u l=21.0u").replace("xwell1 s1 vss ddnwpsub w=21.8u",
                                                                                     "xwell1 s1 vss ddnwpsub w=21.9u"))


# wide array

WIDE = ARRAY.replace("feedback_array", "feedback_array_wide").replace("X8 s3 s4 cap_cmim\n+ l=10u w=10u\n", "")


def test_capacitor_in_pieces():
    text = ARRAY.replace("X7 s4 s2 cap_cmim l=30u w=30u\n",
                         "X7a s4 s2 cap_cmim l=15u w=30u\nX7b s2 s4 cap_cmim l=15u w=30u\n")
    array = netlists.read_array(text)
    assert array["taps"] == [1, 2, 3]
    assert array["mim"][2] == [("15u", "30u"), ("15u", "30u")]


def test_wide_array_reading():
    array = netlists.read_array(WIDE, "feedback_array_wide", netlists.TAPS_WIDE)
    assert array["taps"] == [1, 2]
    assert array["mim"][0] == [("7.5u", "7.5u")]
    assert array["mim"][2] == [("30u", "30u")]
    assert netlists.wiring_cards(array, "_wide") == pytest.approx(
        {"cunit_wide": 1e-15, "cwire_wide": 1.25e-15, "cwout_wide": 1e-15 / 3})


def test_wide_array_reads_the_generated_schematic():
    array = netlists.read_array((ROOT / "cells/feedback_array_wide.spice").read_text(), "feedback_array_wide",
                                netlists.TAPS_WIDE)
    narrow = netlists.read_array((ROOT / "cells/feedback_array.spice").read_text())
    assert array["units"] == narrow["units"]
    assert len(array["taps"]) == netlists.TAPS_WIDE
    assert 0 < array["taps"][0] < array["taps"][1] < array["units"]


@pytest.mark.parametrize("text, name, taps", [
    (WIDE, "feedback_array_wide", netlists.TAPS),
    (WIDE, "feedback_array", netlists.TAPS_WIDE),
    (ARRAY.replace("feedback_array", "feedback_array_wide"), "feedback_array_wide", netlists.TAPS_WIDE),
])
def test_wide_array_refuses_another_tap_count_or_name(text, name, taps):
    with pytest.raises(MeasurementError):
        netlists.read_array(text, name, taps)


# range divider

DIVIDER = """* ten to one
.subckt range_divider out inn vg vss
xr1a out r1_1 vss rhigh w=1.5u l=290u
xr1b r1_1 r1_2 vss rhigh w=1.5u l=290u
xr1c r1_2 inn vss rhigh w=1.5u l=290u
xr2 inn vg vss rhigh w=1.5u l=290u
xdummy_left vss vss vss rhigh w=1.5u l=290u
xdummy_right vss vss vss rhigh w=1.5u l=290u
.ends range_divider
"""
UNIT = ("1.5u", "290u")


def test_divider_reading():
    divider = netlists.read_divider(DIVIDER)
    assert divider["r1"] == [UNIT] * 3
    assert divider["r2"] == [UNIT]


def test_divider_reads_the_schematic():
    divider = netlists.read_divider((ROOT / "cells/range_divider.spice").read_text())
    assert len(divider["r1"]) == 9
    assert len(divider["r2"]) == 1


def test_divider_counts_a_unit_dropped_from_r1():
    short = DIVIDER.replace("xr1b r1_1 r1_2 vss rhigh w=1.5u l=290u\n", "").replace("xr1c r1_2", "xr1c r1_1")
    assert netlists.read_divider(short)["r1"] == [UNIT] * 2


def test_divider_counts_two_units_in_r2():
    double = DIVIDER.replace("xr2 inn vg vss rhigh w=1.5u l=290u",
                             "xr2a inn r2_1 vss rhigh w=1.5u l=290u\nxr2b r2_1 vg vss rhigh w=1.5u l=290u")
    assert netlists.read_divider(double)["r2"] == [UNIT, UNIT]


def test_divider_keeps_each_size():
    wide = DIVIDER.replace("xr1b r1_1 r1_2 vss rhigh w=1.5u", "xr1b r1_1 r1_2 vss rhigh w=3u")
    assert netlists.read_divider(wide)["r1"] == [UNIT, ("3u", "290u"), UNIT]


BROKEN_DIVIDERS = [
    DIVIDER.replace("xr1b r1_1 r1_2", "xr1b r1_1 r1_9"),
    DIVIDER.replace("xr1b r1_1 r1_2 vss rhigh w=1.5u l=290u", "xr1b r1_1 r1_2 vss rhigh"),
    DIVIDER.replace("xr2 inn vg", "xr2 inn r2_open"),
    DIVIDER.replace("xr2 inn vg", "xr2 inn vss"),
    DIVIDER.replace("l=290u", "l=long"),
    DIVIDER.replace("xr2 inn vg vss rhigh w=1.5u l=290u\n", ""),
    DIVIDER.replace("xdummy_left vss vss", "xdummy_left r1_1 vss"),
    DIVIDER.replace("out inn vg vss", "x vout vg thru thru_n div vdd vss"),
    DIVIDER.replace("out inn vg vss", "inn out vg vss"),
]


@pytest.mark.parametrize("broken", BROKEN_DIVIDERS)
def test_divider_refuses_a_broken_netlist(broken):
    with pytest.raises(MeasurementError):
        netlists.read_divider(broken)


# placement in the core

CORE = """.subckt blenaro_core vdd vss vg vout vout_x10
xbias vdd vss bias_p bias_n ibias_tia ibias_buffer ibias_x10 beta_bias
xx10 vout x10_feedback vout_x10 vdd vss vg ibias_x10 bias_p
+ bias_n x10_amp
xdivider vout_x10 x10_feedback vg vss range_divider
xhold we vg vg hold_p vdd vss t_switch w=4u
.ends blenaro_core
"""
X10_CELLS = ("beta_bias", "x10_amp", "range_divider")


def test_placement_reading():
    placement = netlists.read_placement(CORE, X10_CELLS)
    assert placement["x10_amp"] == "xx10 vout x10_feedback vout_x10 vdd vss vg ibias_x10 bias_p bias_n x10_amp".split()
    assert placement["range_divider"][0] == "xdivider"
    assert netlists.read_placement(CORE, ("t_switch",))["t_switch"][-1] == "w=4u"


def test_placement_reads_the_core():
    placement = netlists.read_placement((ROOT / "cells/blenaro_core.spice").read_text(), X10_CELLS)
    assert set(placement) == set(X10_CELLS)


@pytest.mark.parametrize("broken", [
    CORE.replace("xdivider vout_x10 x10_feedback vg vss range_divider\n", ""),
    CORE.replace("xhold", "xdivider2 vout_x10 x10_feedback vg vss range_divider\nxhold"),
    CORE.replace("blenaro_core", "core"),
])
def test_placement_refuses_a_missing_or_doubled_block(broken):
    with pytest.raises(MeasurementError):
        netlists.read_placement(broken, X10_CELLS)


# sequencer timing

def test_cycles_of_the_sequencer():
    assert netlists.read_cycles((ROOT / "rtl/sequencer.sv").read_text()) == {"bias": 2, "follow": 2, "settle": 90}
    with pytest.raises(MeasurementError):
        netlists.read_cycles("module sequencer; endmodule")

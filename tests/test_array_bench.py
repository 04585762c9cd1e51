import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("feedback_gen", ROOT / "cells" / "feedback_gen.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

DECK = (ROOT / "benches" / "array_wide.sp").read_text()


def test_the_wide_bench_wells_are_the_generators():
    params = dict(re.findall(r"(wide_well_[xy])=([\d.]+)u", DECK))
    assert float(params["wide_well_x"]) == gen.WIDE_WELL_X_UM
    assert float(params["wide_well_y"]) == gen.WIDE_WELL_Y_UM


def test_the_wide_bench_has_a_well_on_every_unit():
    wells = re.findall(r"^xwell(\d+) (\S+) vss ddnwpsub w=\{wide_well_x\} l=\{wide_well_y\}$", DECK, re.M)
    assert [int(k) for k, _ in wells] == list(range(gen.UNITS))
    assert [node for _, node in wells] == ["0"] + [f"s{k}" for k in range(1, gen.UNITS)]


def test_the_wide_bench_takes_the_string_in_order():
    card = re.search(r"^xstring (.*?) feedback_array_wide$", DECK.replace("\n+ ", " "), re.M).group(1).split()
    assert card == ["0"] + [f"s{k}" for k in range(1, gen.UNITS)] + ["vout", "vss"]

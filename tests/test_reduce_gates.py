from types import SimpleNamespace

import pytest

from otwirereduce.reduce.classes import GATE_RATIOS, WRITTEN, Shielding, class_of
from otwirereduce.reduce.gates import (BenchResult, GateError, GatePoint, method_worst, misplaced, run_gates,
                                       table_drivers)
from otwirereduce.reduce.judge import Played
from otwirereduce.reduce.playback import Error

PS = 1e-12
BUF = "sky130_fd_sc_hd__buf_8"


def played(name: str, ratio: float, shares: dict[str, float]) -> tuple[GatePoint, Played]:
    # one edge at the ratio, the other well below it
    point = SimpleNamespace(name=name, label=f"wire {name}", driver=SimpleNamespace(cell=BUF))
    entry = Played(point, Shielding(ratio * 1000.0, {"rise": 1000.0, "fall": 4000.0}))
    for method, share in shares.items():
        # 5% of 100 ps is 5 ps, so the share is the error in ps over 5
        entry.errors[method] = [Error(f"wire {name}", "load far", "delay", "rise", (100 + 5 * share) * PS, 100 * PS)]
    return GatePoint(class_of(ratio), ratio, point), entry


def test_gate_ratios_lie_in_their_classes():
    for name, ratios in GATE_RATIOS.items():
        assert [class_of(ratio) for ratio in ratios] == [name, name]


def test_gate_ratio_at_nine_tenths_of_the_edge():
    assert GATE_RATIOS["A"][1] == pytest.approx(0.9 * 0.25)
    assert GATE_RATIOS["B"][1] == pytest.approx(0.9 * 1.0)
    assert GATE_RATIOS["C"][1] == pytest.approx(0.9 * 4.0)


@pytest.mark.parametrize("order", [1, -1], ids=["pass_first", "miss_first"])
def test_worst_of_a_method(order):
    points = [played("a", 0.2, {"pi": 0.4}), played("b", 0.1, {"pi": 1.2})][::order]
    found = method_worst(BenchResult(points, [], 0.0), "pi", {"pi": {BUF: ("A",)}})
    assert found.share == pytest.approx(1.2)


def test_unwritten_class_is_not_judged():
    points = [played("a", 0.2, {"pi": 0.4}), played("b", 0.5, {"pi": 3.0})]
    found = method_worst(BenchResult(points, [], 0.0), "pi", {"pi": {BUF: ("A",)}})
    assert found.share == pytest.approx(0.4)


def test_method_with_no_judged_point_fails():
    points = [played("a", 0.2, {"pi": 0.4})]
    with pytest.raises(GateError, match="d2m: no point judged"):
        method_worst(BenchResult(points, [], 0.0), "d2m", {"pi": {BUF: ("A",)}, "d2m": {BUF: ("A",)}})
    with pytest.raises(GateError, match="pi: no point judged; with the bench's drivers it writes buf_8 none"):
        method_worst(BenchResult(points, [], 0.0), "pi", {"pi": {BUF: ()}})


def test_point_read_back_in_another_class():
    gate, entry = played("a", 0.225, {"pi": 0.4})
    # read back at 0.26 on its rising edge: class B
    entry.shielding = Shielding(260.0, {"rise": 1000.0, "fall": 4000.0})
    wrong = misplaced([(gate, entry)])
    assert len(wrong) == 1 and "planned in class A at ratio 0.225" in wrong[0] and "class B" in wrong[0]


def test_point_in_its_class():
    assert misplaced([played("a", 0.225, {"pi": 0.4}), played("b", 0.9, {"pi": 0.4})]) == []


# the bench's drivers

def test_drivers_come_from_the_class_table():
    table = {"pi": {BUF: ("A",), "sky130_fd_sc_hd__inv_2": ()}, "d2m": {"sky130_fd_sc_hd__clkbuf_4": ("A",), BUF: ()}}
    assert table_drivers(table) == [BUF, "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_4"]
    assert table_drivers({"pi": {}, "d2m": {}}) == []


def test_every_driver_of_the_written_table_is_judged():
    written = {driver for method in WRITTEN.values() for driver, classes in method.items() if classes}
    assert written <= set(table_drivers())


def test_table_that_writes_nothing_fails():
    with pytest.raises(GateError, match="writes no class for pi or d2m with sky130_fd_sc_hd__buf_8"):
        run_gates(None, None, [], None, None, {"pi": {BUF: ()}, "d2m": {BUF: ()}})

"""vuoct8.worst: one worst-value function for every summary (issue 23, item 2)."""
import math

import numpy as np
import pytest

from vuoct8.worst import MISSING, worst, why_invalid

NAN, INF = float("nan"), float("inf")


@pytest.mark.parametrize("items", [{"a": 1.0, "b": 3.0, "c": 2.0}, {"c": 2.0, "b": 3.0, "a": 1.0}])
def test_max_and_min_on_unequal_values_in_both_orders(items):
    assert worst(items, max) == (3.0, [])
    assert worst(items, min) == (1.0, [])
    pairs = list(items.items())
    assert worst(pairs, max).value == 3.0 and worst(pairs, min).value == 1.0
    assert worst(list(reversed(pairs)), max).value == 3.0
    assert worst(list(reversed(pairs)), min).value == 1.0


@pytest.mark.parametrize("where", [0, 1, 2])
@pytest.mark.parametrize("pick, expect", [(max, 3.0), (min, 1.0)])
def test_nan_first_middle_last_is_named_never_skipped(where, pick, expect):
    vals = [1.0, 3.0]
    vals.insert(where, NAN)
    items = [(f"s{k}", v) for k, v in enumerate(vals)]
    w = worst(items, pick)
    assert w.value == expect                       # the worst of the valid items ...
    assert w.invalid == [f"s{where}"]              # ... and the NaN named
    assert not w.complete
    assert w.reasons[f"s{where}"] == "NaN"
    assert w.failed("mc") == [f"mc s{where}: NaN"]
    # Python's own max keeps a NaN only when it is first: the defect this module replaces
    assert math.isnan(max(vals)) == (where == 0)


def test_none_missing_bool_and_text_are_invalid():
    w = worst({"a": 1.0, "b": None, "c": True, "d": "1.5", "e": np.bool_(False), "f": 2},
              max, expect=["a", "b", "gone"])
    assert w.value == 2
    assert w.invalid == ["b", "c", "d", "e", "gone"]
    assert w.reasons["gone"] == "missing" and "None" in w.reasons["b"]
    assert "flag" in w.reasons["c"] and "flag" in w.reasons["e"] and "not a number" in w.reasons["d"]
    assert worst({"a": MISSING}, min).invalid == ["a"]


def test_numpy_numbers_count():
    w = worst({"a": np.float64(1.5), "b": np.int64(4), "c": np.float32(2.0)}, max)
    assert w == (4, [])
    assert worst({"a": np.float64("nan"), "b": np.float64(0.5)}, max) == (0.5, ["a"])


def test_inf_in_the_picks_direction_is_never_and_wins():
    # a sample that did not start: +inf past a max is its worst (the row FAILs)
    assert worst({"s1": 100.0, "s2": INF}, max) == (INF, [])
    assert worst({"s1": 100.0, "s2": -INF}, min) == (-INF, [])
    # an inf a pick would hide is invalid; inf_ok=False makes every inf invalid
    assert worst({"s1": 100.0, "s2": -INF}, max) == (100.0, ["s2"])
    assert worst({"s1": 100.0, "s2": INF}, min) == (100.0, ["s2"])
    assert worst({"s1": 100.0, "s2": INF}, max, inf_ok=False) == (100.0, ["s2"])


def test_nothing_valid_gives_none_and_names_all():
    assert worst({}, max) == (None, [])
    assert worst({"a": None, "b": NAN}, min) == (None, ["a", "b"])


def test_pick_is_max_or_min_and_items_are_named():
    with pytest.raises(ValueError):
        worst({"a": 1.0}, sorted)
    with pytest.raises(TypeError):
        worst([1.0, 2.0], max)            # plain values have no names to report


def test_why_invalid_valid_values():
    for v in (0, -1.5, 1e300, np.float64(2.0)):
        assert why_invalid(v) is None

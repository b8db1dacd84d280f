"""The worst value over named items, for every summary (issue 23: a failed run is never a pass).

    value, invalid = worst({"tt": 1.2, "ss": nan, "ff": 1.4}, max)    # -> 1.4, ["ss"]

An item is valid when it is a real number (an int or a float, numpy's included) that is not NaN.
Invalid, and named in the list, never skipped silently:
- None, NaN, a bool (a flag is not a figure: pass 0/1 as int), text or any other type;
- an item named in `expect` that is not among the items ("missing");
- an infinity that the pick would hide: -inf past a max, +inf past a min. An infinity in the
  pick's direction is valid: it is the worst, and means "never" (a ring that did not start,
  a loop that did not lock), so the row FAILs. `inf_ok=False` makes every infinity invalid.

The worst is taken over the valid items only; the caller marks its report incomplete with the
invalid names (`result.failed(label)` gives one line per item and why). More items can only
make a worst worse, so a worst of the valid items that already fails is a FAIL.

This module imports nothing of the project (a leaf).
"""
import math
import numbers

__all__ = ["worst", "why_invalid", "Worst", "MISSING"]


class _Missing:
    def __repr__(self):
        return "MISSING"


MISSING = _Missing()      # an item's value when its key is absent (use it in a dict of items)


def _direction(pick):
    if pick is max:
        return 1
    if pick is min:
        return -1
    raise ValueError(f"pick is the builtin max or min, not {pick!r}")


def why_invalid(v, pick=max, inf_ok=True):
    """None when `v` is a valid figure for a worst by `pick`; else why not, in a few words."""
    if v is MISSING:
        return "missing"
    if v is None:
        return "no value (None)"
    if isinstance(v, bool) or (type(v).__module__ == "numpy" and type(v).__name__ in ("bool", "bool_")):
        return f"a flag ({v}), not a number"
    if not isinstance(v, numbers.Real):
        return f"not a number ({type(v).__name__} {str(v)[:40]!r})"
    x = float(v)
    if math.isnan(x):
        return "NaN"
    if math.isinf(x):
        if not inf_ok:
            return f"{x:+}"
        if (x > 0) != (_direction(pick) > 0):
            return f"{x:+} (a {pick.__name__} would hide it)"
    return None


class Worst(tuple):
    """(value, invalid): unpacks as a pair. `value` is the worst of the valid items (None when
    none is valid), `invalid` the names of the invalid ones in the order given, `reasons`
    {name: why}."""
    def __new__(cls, value, invalid, reasons):
        self = super().__new__(cls, (value, list(invalid)))
        self.reasons = dict(reasons)
        return self

    @property
    def value(self):
        return self[0]

    @property
    def invalid(self):
        return self[1]

    @property
    def complete(self):
        return not self[1]

    def failed(self, label=""):
        """One line per invalid item: '<label> <name>: <why>'."""
        pre = f"{label} " if label else ""
        return [f"{pre}{n}: {self.reasons[n]}" for n in self[1]]


def _pairs(items):
    if isinstance(items, dict):
        return list(items.items())
    out = []
    for it in items:
        if not (isinstance(it, tuple) and len(it) == 2):
            raise TypeError(f"worst: items are a dict or (name, value) pairs, got {it!r}")
        out.append(it)
    return out


def worst(items, pick=max, expect=None, inf_ok=True):
    """The worst (`pick`: max or min) over `items` (a dict {name: value} or (name, value)
    pairs) and the names of the invalid items (see the module's docstring). `expect`: names
    that must be among the items; each one absent is invalid ("missing")."""
    _direction(pick)
    pairs = _pairs(items)
    if expect is not None:
        have = {n for n, _ in pairs}
        pairs += [(n, MISSING) for n in expect if n not in have]
    valid, reasons = [], {}
    for name, v in pairs:
        why = why_invalid(v, pick, inf_ok)
        if why is None:
            valid.append(v)
        else:
            reasons.setdefault(name, why)
    value = pick(valid) if valid else None
    return Worst(value, list(reasons), reasons)

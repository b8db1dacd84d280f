"""Does each row of the specification table read what its conditions say?

A row's `at` states the conditions its figure holds at (supply, temperature, corner, samples,
reference...). Its sources (`measure`, `measure_pex`: <report>.<key>) are reports written by
the benches, each with the conditions it ran at (`conditions` in reports/<report>.json).
`check_rows` holds the two together and returns the problems, one line each (empty: every row
reads what it says). Each column (`measure`, `measure_pex`) is held on its own; a column that is
"not built" has no source to hold.

The rules, per `at` key:
  corners: every  at least one source of the column reads the full corner set: a report whose
                  conditions say corner "all" and whose table holds every corner of FULL_SET
                  (5 MOS x 3 passive x 3 temperatures x 3 supplies = 135) once, each entry with
                  its own conditions; for `measure` a run of the schematic, for `measure_pex` of
                  the extracted netlist (the report's `netlist`). A report that says "all" and
                  holds less is a problem wherever it is read.
  corners: 1      every source ran at one corner: one MOS corner named, one temperature if it
                  records temperatures, not a set.
  corner          every source's MOS corner is the row's (slow = ss, fast = ff, typical = tt):
                  `mos` in its conditions, else the first word of its `corner` ("ss/wcs MC x40":
                  ss; "tt/slow/fast": three corners, no match).
  vdd, temp       every source records the same, a number (a full set: the supplies and
                  temperatures of its table; a key under `..._by_vdd.vdd_1v0` reads its 1.0 V
                  part). A supply recorded as text states no single supply: a problem.
  temps           every source's temperatures are among the row's; the column holds all of them.
  samples: N      at least one source records N samples; every source records its count; one
                  with fewer (the CI set beside) records seeds that are all among an N-sample
                  source's; none records more than N.
  samples: every  every source records its sample count (its figure is the worst sample's).
  seeds: fixed    every source records its seeds: a list of integers, one per sample.
  mismatch        every source records the mismatch it drew (`mismatch`, a list) holding the
                  row's kinds.
  mc: true        every source records its Monte Carlo (`mc`) and a sample count.
  vctrl           every source records the same control-voltage range (a list, or "0.3-0.7 V").
  fref_mhz        every source records the same reference (`fref_mhz`, or `fref_hz`).
  vco, cores      every source records the same.
  rail            every source records the input rail: `rail`, or a regulator bench's input
                  supply (its `vdd`, text: a range "1.08-1.32" or a list "VIN 1.08/1.2/1.32 V")
                  holding the row's.
A sample count is `samples` in the conditions or beside them (`samples`, `mc_samples`); two
records that differ are a problem. A report that records nothing of a condition the row states
cannot show that it ran there: a problem, and so is a report that is not there.

Keys that say what the figure is, not where a bench ran, are not compared here (FIGURE_KEYS):
phases, band_ghz, swing_pct, offset_hz (the key the row reads is that figure), deck, density,
pins, sizes (the layout checks' own settings); tests/test_brief.py holds them to the brief. The
supply row's `vdd` is the regulator output it measures, not a supply its benches ran at (their
supply is the `rail`). A key in neither set is a problem: a new condition needs a rule here.

Rows of ours state their conditions in prose; EXTRA_AT gives the ones held here all the same:
device_stress, whose conditions say "the full set settled".
"""
import json
import math
import re
from itertools import product
from pathlib import Path

# the full corner set of the brief's "every corner" (vuoct8/charz.py full_corners() runs it)
FULL_SET = dict(mos=("tt", "ss", "ff", "sf", "fs"), passive=("typ", "bcs", "wcs"),
                temp=(-40.0, 27.0, 125.0), vdd=(0.9, 1.0, 1.1))
FULL_SET_SIZE = math.prod(len(v) for v in FULL_SET.values())

RUN_KEYS = {"vdd", "rail", "temp", "temps", "corner", "corners", "samples", "seeds", "mismatch",
            "mc", "vctrl", "fref_mhz", "vco", "cores"}
FIGURE_KEYS = {"phases", "band_ghz", "swing_pct", "offset_hz", "deck", "density", "pins", "sizes"}
FIGURE_KEYS_OF_BRIEF = {"supply": {"vdd"}}

EXTRA_AT = {"device_stress": {"corners": "every"}}

MOS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs",
       "slow": "ss", "fast": "ff", "typical": "tt"}
PASSIVE = {"typ", "bcs", "wcs"}
COLUMNS = (("measure", "schematic"), ("measure_pex", "extracted"))


def _same(a, b):
    return math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-9)


def _num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _read(stem, reports):
    f = Path(reports) / f"{stem}.json"
    if not f.is_file():
        return None
    d = json.loads(f.read_text())
    return d if isinstance(d, dict) else None


def full_set(d):
    """(claims, problems, entries) of a report: does it say it ran all corners, what is wrong
    with its table if it does, and each table entry's conditions (mos, passive, temp, vdd)."""
    cond = d.get("conditions") if isinstance(d.get("conditions"), dict) else {}
    if cond.get("corner") != "all":
        return False, [], []
    table = d.get("table")
    if not isinstance(table, dict):
        return True, ["says all corners and records no table of them"], []
    entries, bad = [], []
    for name, t in table.items():
        c = t.get("conditions") if isinstance(t, dict) else None
        if not isinstance(c, dict) or not all(k in c for k in FULL_SET):
            bad.append(name)
            continue
        entries.append((c["mos"], c["passive"], float(c["temp"]), float(c["vdd"])))
    problems = []
    if bad:
        problems.append(f"says all corners; {len(bad)} table entries record no mos/passive/temp/vdd "
                        f"({', '.join(bad[:3])})")
    want = set(product(*FULL_SET.values()))
    got = set(entries)
    if got != want or len(entries) != len(got) or len(table) != FULL_SET_SIZE:
        missing = sorted(want - got)
        extra = sorted(got - want)
        problems.append(f"says all corners; its table holds {len(table)} entries, {len(got & want)} of the "
                        f"{FULL_SET_SIZE} of the full set"
                        + (f", missing {len(missing)} (e.g. {missing[0]})" if missing else "")
                        + (f", {len(extra)} outside it (e.g. {extra[0]})" if extra else "")
                        + (", some twice" if len(entries) != len(got) else ""))
    return True, problems, entries


def _mos_of(cond):
    """The MOS corners a report's conditions name (a set), or None when they name none it reads."""
    if isinstance(cond.get("mos"), str):
        m = MOS.get(cond["mos"].lower())
        return {m} if m else None
    text = cond.get("corner")
    if not isinstance(text, str) or not text.strip():
        return None
    word = re.split(r"[\s,]+", text.strip())[0]
    out = set()
    for tok in word.lower().split("/"):
        if tok in MOS:
            out.add(MOS[tok])
        elif tok not in PASSIVE:
            return None
    return out or None


def _numbers(v, signed=False):
    """A recorded number, list of numbers or text as a set of floats; None when it holds none."""
    if _num(v):
        return {float(v)}
    if isinstance(v, list) and v and all(_num(x) for x in v):
        return {float(x) for x in v}
    if isinstance(v, str):
        xs = re.findall(r"-?\d+(?:\.\d+)?" if signed else r"\d+(?:\.\d+)?", v)
        return {float(x) for x in xs} or None
    return None


def _range(v):
    """(lo, hi) of a recorded range: a two-number list, or text "a-b"; None otherwise."""
    if isinstance(v, list) and len(v) == 2 and all(_num(x) for x in v):
        return float(v[0]), float(v[1])
    if isinstance(v, str):
        m = re.search(r"(\d+(?:\.\d+)?)\s*-\s*(\d+(?:\.\d+)?)", v)
        if m:
            return float(m.group(1)), float(m.group(2))
    return None


def _samples(d, cond):
    """(count or None, problem or None): the sample count a report records."""
    recs = {}
    for where, v in (("conditions.samples", cond.get("samples")), ("samples", d.get("samples")),
                     ("mc_samples", d.get("mc_samples"))):
        if v is not None:
            recs[where] = v
    if not recs:
        return None, None
    vals = set(recs.values())
    if len(vals) > 1:
        return None, "records its sample count twice, differently: " + ", ".join(f"{k} {v}" for k, v in recs.items())
    n = vals.pop()
    if not isinstance(n, int) or isinstance(n, bool) or n < 1:
        return None, f"records a sample count that is not a count: {n!r}"
    return n, None


def _seeds(d, cond):
    for v in (d.get("seeds"), cond.get("seeds")):
        if isinstance(v, list) and v and all(isinstance(x, int) and not isinstance(x, bool) for x in v):
            return v
    return None


def source(stem, key, reports):
    """What one source records of its conditions: None for a missing report, else a dict."""
    d = _read(stem, reports)
    if d is None:
        return None
    cond = d.get("conditions") if isinstance(d.get("conditions"), dict) else {}
    claims, fs_problems, entries = full_set(d)
    s = dict(stem=stem, key=key, cond=cond, full=claims and not fs_problems, full_claims=claims,
             full_problems=fs_problems, netlist=d.get("netlist", cond.get("netlist")))
    if claims:
        s["mos"] = {e[0] for e in entries} or None
        s["temp"] = {e[2] for e in entries} or None
        vdds = {e[3] for e in entries} or None
        parts = key.split(".")
        for a, b in zip(parts, parts[1:]):        # a key that picks one supply of the set
            m = re.fullmatch(r"vdd_(\d+)v(\d+)", b)
            if a.endswith("_by_vdd") and m and vdds:
                v = float(f"{m.group(1)}.{m.group(2)}")
                vdds = {x for x in vdds if _same(x, v)}
        s["vdd"], s["vdd_text"] = vdds, None
    else:
        s["mos"] = _mos_of(cond)
        t = cond.get("temp")
        s["temp"] = _numbers(t, signed=True) if isinstance(t, (int, float, str, list)) else None
        v = cond.get("vdd")
        s["vdd"] = {float(v)} if _num(v) else None
        s["vdd_text"] = v if isinstance(v, str) else None
    s["samples"], s["samples_problem"] = _samples(d, cond)
    s["seeds"] = _seeds(d, cond)
    return s


def _keys(col):
    keys = [col] if isinstance(col, str) else list(col or [])
    return [] if keys == ["not built"] else keys


def _fmt(v):
    return format(v, "g") if _num(v) else repr(v)


def _run_conditions(at, brief=None):
    """The `at` keys held against the reports: all but the figure's own (FIGURE_KEYS)."""
    figure = FIGURE_KEYS | FIGURE_KEYS_OF_BRIEF.get(brief, set())
    return {k: v for k, v in at.items() if k not in figure and k in RUN_KEYS}


def check_column(rid, col, netlist, keys, at, reports, brief=None):
    """Problems of one column of one row against the conditions `at`."""
    out = []
    run = _run_conditions(at, brief)
    if not run or not keys:
        return out
    srcs = []
    for key in keys:
        stem, _, sub = key.partition(".")
        s = source(stem, sub, reports)
        if s is None:
            out.append(f"{rid} [{col}] {stem}.json: no report, nothing shows it ran at the row's conditions")
            continue
        srcs.append(s)
        where = f"{rid} [{col}] {stem}.json"
        for p in s["full_problems"]:
            out.append(f"{where}: {p}")
        if s["samples_problem"]:
            out.append(f"{where}: {s['samples_problem']}")
        out += [f"{where}: {p}" for p in _source_problems(s, run)]

    # rules over the column
    if run.get("corners") == "every":
        if not any(s["full"] and s["netlist"] == netlist for s in srcs):
            out.append(f"{rid} [{col}]: no source reads the full corner set ({FULL_SET_SIZE} corners, "
                       f"{netlist} netlist) the row's `corners: every` states")
    if "temps" in run and isinstance(run["temps"], list):
        want = {float(t) for t in run["temps"]}
        got = set().union(*[s["temp"] or set() for s in srcs]) if srcs else set()
        if not want <= got:
            out.append(f"{rid} [{col}]: no source ran at {sorted(want - got)} C of the row's temps")
    n = run.get("samples")
    if isinstance(n, int) and not isinstance(n, bool):
        full_runs = [s for s in srcs if s["samples"] == n]
        if not full_runs:
            out.append(f"{rid} [{col}]: no source records {n} samples, the row's count")
        for s in srcs:
            if s["samples"] is not None and s["samples"] < n and full_runs:
                if s["seeds"] is None or not any(
                        f["seeds"] is not None and set(s["seeds"]) <= set(f["seeds"]) for f in full_runs):
                    out.append(f"{rid} [{col}] {s['stem']}.json: {s['samples']} samples beside the {n}, "
                               f"and no record shows its seeds are among the {n}-sample run's")
    return out


def _source_problems(s, run):
    """Problems of one source against the row's run conditions (each per source)."""
    out = []
    cond = s["cond"]
    for k, v in run.items():
        if k == "corners":
            if v == "every":
                continue                      # a rule over the column
            if v == 1:
                if s["full_claims"] or s["mos"] is None or len(s["mos"]) != 1 or (
                        s["temp"] is not None and len(s["temp"]) != 1):
                    out.append(f"row states one corner; the report records corner {cond.get('corner')!r}")
            else:
                out.append(f"no rule for corners: {v!r}")
        elif k == "corner":
            want = MOS.get(str(v).lower())
            if s["mos"] is None:
                out.append(f"records no MOS corner it can be read by (corner {cond.get('corner')!r}); "
                           f"the row states {v}")
            elif want is None or s["mos"] != {want}:
                out.append(f"MOS corner {sorted(s['mos'])}, the row states {v} ({want})")
        elif k in ("vdd", "temp"):
            got = s[k]
            if got is None:
                text = f" (as text: {s['vdd_text']!r})" if k == "vdd" and s.get("vdd_text") else ""
                out.append(f"records no {k} as a number{text}; the row states {_fmt(v)}")
            elif not (len(got) == 1 and _same(next(iter(got)), v)):
                out.append(f"{k} {sorted(got)}, the row states {_fmt(v)}")
        elif k == "temps":
            want = {float(t) for t in v}
            if s["temp"] is None:
                out.append(f"records no temp; the row states {v}")
            elif not all(any(_same(t, w) for w in want) for t in s["temp"]):
                out.append(f"temp {sorted(s['temp'])}, outside the row's {v}")
        elif k == "samples":
            if s["samples"] is None and not s["samples_problem"]:
                out.append(f"records no sample count; the row states samples: {v}")
            elif isinstance(v, int) and s["samples"] is not None and s["samples"] > v:
                out.append(f"{s['samples']} samples, more than the row's {v}")
            elif not isinstance(v, int) and v != "every":
                out.append(f"no rule for samples: {v!r}")
        elif k == "seeds":
            if v != "fixed":
                out.append(f"no rule for seeds: {v!r}")
            elif s["seeds"] is None:
                out.append("records no seeds (a list of integers); the row states fixed seeds")
            elif s["samples"] is not None and len(s["seeds"]) != s["samples"]:
                out.append(f"records {len(s['seeds'])} seeds for {s['samples']} samples")
        elif k == "mismatch":
            got = cond.get("mismatch")
            if not isinstance(got, list):
                out.append(f"records no mismatch kinds; the row states {v}")
            elif not {str(x).lower() for x in v} <= {str(x).lower() for x in got}:
                out.append(f"mismatch {got}, the row states {v}")
        elif k == "mc":
            if not cond.get("mc") or s["samples"] is None:
                out.append("records no Monte Carlo (`mc`) with a sample count; the row states mc: true")
        elif k == "vctrl":
            got = _range(cond.get("vctrl"))
            if got is None:
                out.append(f"records no vctrl range; the row states {v}")
            elif not (_same(got[0], v[0]) and _same(got[1], v[1])):
                out.append(f"vctrl {list(got)}, the row states {v}")
        elif k == "fref_mhz":
            got = cond.get("fref_mhz")
            if got is None and _num(cond.get("fref_hz")):
                got = cond["fref_hz"] * 1e-6
            if not _num(got):
                out.append(f"records no fref_mhz (or fref_hz); the row states {_fmt(v)}")
            elif not _same(got, v):
                out.append(f"fref_mhz {_fmt(got)}, the row states {_fmt(v)}")
        elif k in ("vco", "cores"):
            got = cond.get(k)
            if got is None:
                out.append(f"records no {k}; the row states {_fmt(v)}")
            elif (str(got).lower() != str(v).lower()) if isinstance(v, str) else not (_num(got) and _same(got, v)):
                out.append(f"{k} {_fmt(got)}, the row states {_fmt(v)}")
        elif k == "rail":
            got = cond.get("rail")
            if _num(got):
                ok = _same(got, v)
            else:
                text = cond.get("vdd")
                rng = _range(text) if isinstance(text, str) else None
                nums = _numbers(text) if isinstance(text, str) else None
                ok = (rng is not None and rng[0] - 1e-9 <= v <= rng[1] + 1e-9) or \
                     (nums is not None and any(_same(x, v) for x in nums))
                got = text
            if got is None:
                out.append(f"records no rail (nor an input supply as vdd); the row states {_fmt(v)}")
            elif not ok:
                out.append(f"input supply {got!r} does not hold the row's rail {_fmt(v)} V")
    return out


def check_columns(row, reports, at=None):
    """Problems of one row by where they sit: {"row": [...] (its `at` itself), "measure": [...],
    "measure_pex": [...]}, against `at` (default: the row's, else EXTRA_AT's)."""
    at = at if at is not None else (row.get("at") or EXTRA_AT.get(row["id"]) or {})
    figure = FIGURE_KEYS | FIGURE_KEYS_OF_BRIEF.get(row.get("brief"), set())
    out = {"row": [f"{row['id']}: `at` states {k}: {_fmt(v)}, a condition no rule here holds "
                   f"(vuoct8/spec_sources.py)" for k, v in at.items() if k not in figure and k not in RUN_KEYS]}
    for col, netlist in COLUMNS:
        out[col] = check_column(row["id"], col, netlist, _keys(row.get(col)), at, reports, row.get("brief"))
    return out


def check_row(row, reports, at=None):
    """Problems of one row, both columns, against `at` (default: the row's, else EXTRA_AT's)."""
    return [p for probs in check_columns(row, reports, at).values() for p in probs]


def checked_rows(rows):
    """The rows held here: every row with an `at`, and the rows of ours EXTRA_AT names."""
    return [r for r in rows if r.get("at") or r["id"] in EXTRA_AT]


def check_rows(rows, reports):
    """Every checked row's problems, one line each (empty: every row reads what it says)."""
    out = []
    ids = {r["id"] for r in rows}
    out += [f"{rid}: EXTRA_AT names a row the table does not have" for rid in EXTRA_AT if rid not in ids]
    for r in checked_rows(rows):
        out += check_row(r, reports)
    return out

"""The ring bench's phase measure (issue 36, item 6): each output's lag from the mean of its
crossings over the window (vuoct8/ring.py averaged_lags, the bench's tavg_out<k>), held
against the earlier one-crossing measure.

The synthetic cases build the bench's measurements from crossing times drawn here (known lags,
known jitter); the report cases read the committed TT report, whose run made both measures
from the same transient.
"""
import json

import numpy as np
import pytest

from vuoct8 import REPO, report, ring

F = 2.25e9
T = 1 / F
TM = 220e-9


def _meas(lag_deg, jitter_s=0.0, n=80, seed=0):
    """The bench's measurements for outputs lagging OUT0 by lag_deg (8 values), every
    crossing moved by white jitter of jitter_s rms: the one-crossing ones (t0, t0_20, t<k>)
    and the averaged ones (ncross, tavg_out<k>, nok_out<k>)."""
    rng = np.random.default_rng(seed)
    t_first = TM + 0.3 * T
    m = {"ncross": float(n)}
    trains = []
    for k in range(8):
        base = t_first + lag_deg[k] / 360 * T
        # the first n rising crossings after TM (lags up to 360 deg stay after TM)
        t = base + np.arange(n + 21) * T + rng.normal(0, jitter_s, n + 21)
        trains.append(t)
        m[f"tavg_out{k}"] = float(t[:n].mean())
        m[f"nok_out{k}"] = float(n)
    m["t0"], m["t0_20"] = float(trains[0][0]), float(trains[0][20])
    for k in range(1, 8):
        m[f"t{k}"] = float(trains[k][trains[k] > m["t0"]][0])
    return m


def test_averaged_lags_recover_known_lags():
    lag = [45 * k + e for k, e in enumerate([0, 0.3, -0.2, 0.1, 0.0, -0.4, 0.25, 0.05])]
    m = _meas(lag)
    got = ring.averaged_lags(m, T)
    assert got == pytest.approx(lag, abs=1e-6)
    adj = ring.adjacent_errors(got)
    want = [(lag[(k + 1) % 8] - lag[k]) % 360 - 45 for k in range(8)]
    want = [((w + 180) % 360) - 180 for w in want]
    assert adj == pytest.approx(want, abs=1e-6)


def test_wrap_link_runs_through_the_crossover():
    # OUT7 -> OUT0 is the eighth link: 315 deg -> 360 (= 0) deg is a 45-degree step
    lag = [45 * k for k in range(8)]
    lag[7] = 315 + 1.0                       # OUT7 one degree late: 6->7 +1, 7->0 -1
    adj = ring.adjacent_errors(ring.averaged_lags(_meas(lag), T))
    assert adj[6] == pytest.approx(1.0, abs=1e-6) and adj[7] == pytest.approx(-1.0, abs=1e-6)
    assert all(abs(a) < 1e-6 for a in adj[:6])


def test_averaging_shrinks_the_jitters_scatter():
    """White jitter of 0.2 ps rms a crossing: one crossing per output scatters by about
    0.2 ps x sqrt 2 x 360 f = 0.23 deg a link; the mean of 80 by a ninth of that."""
    lag = [45 * k for k in range(8)]
    one, avg = [], []
    for seed in range(40):
        m = _meas(lag, jitter_s=0.2e-12, seed=seed)
        avg += ring.adjacent_errors(ring.averaged_lags(m, T))
        lags_1x = [0.0] + [((m[f"t{k}"] - m["t0"]) / T * 360) % 360 for k in range(1, 8)]
        one += ring.adjacent_errors(lags_1x)
    s1, sa = np.std(one), np.std(avg)
    assert 0.15 < s1 < 0.35
    assert sa < s1 / 6


@pytest.mark.parametrize("bad", ["nok", "missing", "ncross"])
def test_short_count_is_an_error_not_a_figure(bad):
    m = _meas([45 * k for k in range(8)])
    if bad == "nok":
        m["nok_out5"] = m["ncross"] - 1
    elif bad == "missing":
        del m["tavg_out3"]
    else:
        del m["ncross"]
    with pytest.raises(ValueError):
        ring.averaged_lags(m, T)


def _tt():
    return json.loads(report.read_path(REPO / "reports/tt.json").read_text())


def test_report_holds_both_measures_of_one_run():
    """The committed TT report: the averaged measure and the one-crossing one, from the same
    transient, agree within 0.35 deg a link (the one-crossing figure's own scatter, 7-digit
    times and bench noise, is about +-0.1 to 0.2 deg), and its worst figure is the averaged one."""
    tt = _tt()
    a, b = tt["adj_err_deg"], tt["adj_err_1x_deg"]
    assert len(a) == len(b) == 8
    assert max(abs(x - y) for x, y in zip(a, b)) < 0.35
    assert tt["worst_adj_err_deg"] == pytest.approx(max(abs(x) for x in a))
    assert tt["crossings_averaged"] >= 20

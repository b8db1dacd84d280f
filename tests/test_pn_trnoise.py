"""The transient phase-noise extraction (vuoct8/pn_trnoise.py) on synthetic signals with a known
phase noise, the raw reader, and the sanity of the CI report beside eq. (26)."""
import json
import math

import numpy as np
import pytest

from vuoct8 import pn_trnoise as P

F0 = 2.26e9


def synth(l_1mhz_dbc, record=None, pts=16, amp=0.9, vnoise=0.0, seed=0, f0=F0):
    """sin(2 pi f0 t + phi) with phi a random walk (white FM): L(f) = h/f^2, one-sided
    S_phi = 2h/f^2; a random walk of step variance s2 per dt has S_phi = s2/(2 pi^2 dt f^2),
    so s2 = 4 pi^2 dt h."""
    record = LONG_REC if record is None else record
    rng = np.random.default_rng(seed)
    dt = 1 / f0 / pts
    n = int(record / dt)
    h = 10 ** (l_1mhz_dbc / 10) * 1e12
    phi = np.cumsum(rng.normal(0, math.sqrt(4 * math.pi ** 2 * dt * h), n))
    t = np.arange(n) * dt
    return t, amp * np.sin(2 * np.pi * f0 * t + phi) + rng.normal(0, vnoise, n) if vnoise else \
        amp * np.sin(2 * np.pi * f0 * t + phi)


LONG_REC = P.LONG["tstop"] - P.LONG["tm"]
SHORT_REC = P.SHORT["tstop"] - P.SHORT["tm"]


def extract(t, v, band=P.LONG["band"], tapers=P.LONG["tapers"], deg=P.LONG["deg"]):
    per, f, s = P.analyse(t, {"v": v}, band, tapers, deg)
    return per["v"]


@pytest.mark.parametrize("l_true", [-110.0, -125.0, -135.0])
def test_known_phase_noise_long_form(l_true):
    # average records: the estimator's spread per record and its bias (linear detrend and
    # Hann window) are measured in docs/pn_trnoise.md
    got = [extract(*synth(l_true, seed=s))["L_dbc"] for s in range(12)]
    assert abs(np.mean(got) - l_true) < 1.0, (got, l_true)


def test_known_phase_noise_ci_form():
    got = [extract(*synth(-125.0, record=SHORT_REC, seed=s), band=P.SHORT["band"],
                   tapers=P.SHORT["tapers"], deg=P.SHORT["deg"])["L_dbc"] for s in range(8)]
    assert abs(np.mean(got) - (-125.0)) < 1.5, got


def test_ci_form_slope_is_a_usable_statistic():
    # the CI report's slope check (-40..-12 dB/dec) needs an estimator whose spread is well
    # inside that window: one record, one taper, 10-50 MHz gave 12 dB/dec rms (a CI run read
    # +8.6); the CI form (seeds x sine tapers over its band) must stay near 2.5
    slopes, levels = [], []
    for trial in range(30):
        spectra = []
        for sd in range(P.SHORT["seeds"]):
            t, v = synth(-133.0, record=SHORT_REC, seed=100 * trial + sd)
            _, f, s = P.analyse(t, {"v": v}, P.SHORT["band"], P.SHORT["tapers"], P.SHORT["deg"])
            spectra.append(s)
        n = min(len(x) for x in spectra)
        r = P.fit_l(f[:n], np.mean([x[:n] for x in spectra], axis=0), P.SHORT["band"])
        slopes.append(r["slope_db_per_dec"])
        levels.append(r["L_dbc"])
    assert abs(np.mean(slopes) + 20) < 2.5 and np.std(slopes) < 4.0, (np.mean(slopes), np.std(slopes))
    assert abs(np.mean(levels) + 133) < 1.0 and np.std(levels) < 1.2, (np.mean(levels), np.std(levels))


def test_slope_and_scaling():
    # white FM shows -20 dB/dec, and 10 dB more noise shows as 10 dB more L
    a = extract(*synth(-130.0, seed=7))
    b = extract(*synth(-120.0, seed=7))
    assert -26 < a["slope_db_per_dec"] < -14
    assert abs((b["L_dbc"] - a["L_dbc"]) - 10.0) < 0.3


def test_no_phase_noise_reads_low():
    # a clean tone (only a small additive noise on the samples) must read far below the others
    t, v = synth(-200.0, vnoise=1e-4)
    assert extract(t, v)["L_dbc"] < -150


def test_crossings_exact():
    t = np.arange(2000) / 200 / F0          # exactly 10 cycles, 200 points each
    tc = P.crossings(t, 0.2 + np.sin(2 * np.pi * F0 * t - 0.3))
    expected = (np.arange(10) + 0.3 / (2 * np.pi)) / F0
    assert len(tc) == 10
    assert np.allclose(tc, expected, rtol=0, atol=1e-14)   # 1e-14 s = 8 millidegrees


def test_read_raw(tmp_path):
    # a hand-made ngspice-style binary raw file
    n = 5
    data = np.column_stack([np.arange(n) * 1e-12, np.arange(n) * 2.0]).astype("<f8")
    head = ("Title: x\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            f"No. Points: {n}\nVariables:\n\t0\ttime\ttime\n\t1\tvd1\tvoltage\nBinary:\n")
    (tmp_path / "a.raw").write_bytes(head.encode() + data.tobytes())
    r = P.read_raw(tmp_path / "a.raw")
    assert np.allclose(r["vd1"], np.arange(n) * 2.0) and np.allclose(r["time"], np.arange(n) * 1e-12)


def test_ci_report_beside_eq26(long_report):
    # `make pn-trnoise-ci` (committed, not run by `make test`: mk/pn.mk)
    r = long_report("pn_trnoise_ci")
    if r is None:           # not of this design: shown beside pn_1mhz only, never judged
        return
    assert r["pn_1mhz_eq26"] is not None
    # compared beside eq. (26), not held to the limit: only a sanity window (same physics,
    # different noise model) and a 1/f^2 slope
    assert abs(r["pn_1mhz_trnoise"] - r["pn_1mhz_eq26"]) < 12.0
    assert -40 < r["fit"]["slope_db_per_dec"] < -12   # estimator spread: test above
    assert r["tran"]["f"] == pytest.approx(r["eq26_inputs"]["f"], rel=0.02)


def test_ci_form_removes_a_slow_drift():
    # a slow frequency drift (the bias settling, ~100 ppm over the record) must not read as
    # phase noise in the CI form's cubic detrend, and does with a linear one
    t, _ = synth(-200.0, record=SHORT_REC)
    f = F0 * (1 + 1e-4 * (1 - np.exp(-t / 200e-9)))
    v = np.sin(2 * np.pi * np.cumsum(f) * (t[1] - t[0]))
    cubic = extract(t, v, band=P.SHORT["band"], tapers=P.SHORT["tapers"], deg=P.SHORT["deg"])["L_dbc"]
    linear = extract(t, v, band=P.SHORT["band"], tapers=P.SHORT["tapers"], deg=1)["L_dbc"]
    assert cubic < -145 and linear > cubic + 10, (cubic, linear)


def grid_beat(f0, h):
    """Lowest beat (Hz) of a time grid of step h with the harmonics of f0."""
    r = 1.0 / (f0 * h)
    return f0 * abs(r - round(r))


def test_time_grid_not_commensurate_with_the_carrier():
    # a max step or noise sample interval near a whole number of steps per cycle makes the
    # integration error repeat at the beat: a deterministic phase modulation read as noise
    # (5 ps at the soft-start ring's 2.2729 GHz: 14.2 MHz, a -121 dBc/Hz floor with no noise)
    f_tt = json.loads((P.REPORTS / "tt.json").read_text())["f"]
    assert grid_beat(2.2729e9, 5e-12) < 20e6           # the old grid: fails this check
    for f0 in (f_tt * 0.998, f_tt, f_tt * 1.002):      # the ring's f vs tt.json: ~2e-4
        dt, tmax = P.time_grid(f_tt)
        for h in (dt, tmax):
            assert grid_beat(f0, h) > 2 * P.SHORT["band"][1], (f0, h, grid_beat(f0, h))

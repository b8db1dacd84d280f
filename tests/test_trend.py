"""Phase error against M: the transient follows the Adler model's trend (issue 2, item 6)."""
from scipy.stats import spearmanr


def test_trend_agrees_with_adler(report):
    t = report("trend")
    rows = t["rows"]
    ms = [r["M"] for r in rows]
    assert len(rows) >= 5 and min(ms) <= 0.4 + 1e-9 and max(ms) >= 1.6 - 1e-9
    assert all(r["sim_worst_deg"] is not None and r["sim_right_mode"] for r in rows)
    rho = spearmanr([r["sim_worst_deg"] for r in rows], [r["model_worst_deg"] for r in rows]).statistic
    assert rho >= 0.8
    # the mismatch is real: the transient shows a phase error well above the no-mismatch case
    assert max(r["sim_worst_deg"] for r in rows) > 1.0

"""The main job at TT: size the core, simulate the ring, compare with the coded model.

`python -m vuoct8.tt [--short]` -> reports/tt.json (every figure the spec table reads at TT).
"""
import argparse
import sys
import time
from pathlib import Path

from . import REPO, design, failed as failed_report, report, ring, spice
from .pdk import SetupError

OUT = REPO / "reports/tt.json"


def compare(sizing, sim):
    """Measured against coded: the frequency of the selected ring mode and G_g/d'."""
    pr = sizing["prediction"]
    out = dict(sim)
    out.pop("raw", None)
    if sim.get("oscillating"):
        out["f_pred"] = pr["f_ring"]
        out["f_err_pred"] = sim["f"] / pr["f_ring"] - 1
        out["gain_gd_pred"] = pr["gain_gd"]
        out["gain_gd_err_pred"] = sim["gain_gd"] / pr["gain_gd"] - 1
        out["right_mode"] = 1 if sim["right_mode"] else 0
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--short", action="store_true", help="CI form of the transient")
    ap.add_argument("--netlist", choices=["schematic", "extracted"], default="schematic",
                    help="extracted: the ring from `make pex` -> reports/tt_pex.json")
    a = ap.parse_args(argv)
    out_path = OUT
    try:
        ring.set_netlist(a.netlist)
        out_path = OUT.with_name(f"tt{ring.suffix()}.json")
        t0 = time.time()
        sizing = design.size()
        span = ring.SHORT if a.short else ring.LONG
        print(f"tt: ring transient ({span['tstop']*1e9:.0f} ns, one ngspice thread) ...", flush=True)
        sim = ring.run(REPO / f"build/tt{ring.suffix()}", **span)
    except (SetupError, spice.SimError, ValueError) as e:
        print(f"tt: FAILED: {e}", file=sys.stderr)
        return 1
    res = compare(sizing, sim)
    res["conditions"] = dict(corner="tt", temp=27.0, vdd=1.0, code=sizing["design"]["code_nominal"],
                             vtune=sizing["design"]["vtune_mid"], netlist=a.netlist, **span)
    res["seconds"] = time.time() - t0
    if res.get("oscillating"):
        report.write(out_path, res)
        print(f"tt: f {res['f']/1e9:.4f} GHz (coded {res['f_pred']/1e9:.4f}, "
              f"{res['f_err_pred']*100:+.2f} %), G_g/d' {res['gain_gd']:.3f} (coded "
              f"{res['gain_gd_pred']:.3f}), I/core {res['i_core_max']*1e3:.2f} mA, worst adjacent "
              f"error {res['worst_adj_err_deg']:.2f} deg, {res['seconds']:.0f} s")
    else:
        # written incomplete, a failed item (as charz.write_tt_from_corner writes it): a ring that
        # did not oscillate is no complete tt.json
        res["failed_items"] = ["tt: the ring did not oscillate"]
        failed_report.write(out_path, res)
        print("tt: the ring did not oscillate")
    return 0


if __name__ == "__main__":
    sys.exit(main())

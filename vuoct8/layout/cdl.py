"""The LVS (CDL) netlist, generated from the simulation netlists and `make size`'s parameters.

Each kit-device call of our subcircuits becomes the device line the kit's LVS deck reads:
  XM.. d g s b sg13_lv_nmos w= l= ng=  ->  M.. d g s b sg13_lv_nmos W= L= ng= m=1
  XC.. t b cap_cmim w= l=              ->  C.. t b cap_cmim w= l= m=1
  XR.. a b sub rppd|rhigh|rsil w= l= b= m= -> R.. a b sub <model> w= l= b= m=
  XL.. a b sub inductor2 w= s= d= nr_r= -> L.. a b sub inductor w= s= d= nr_r=
The hierarchy below the requested top is flattened (net names joined with '/'), so the
layout's own cell hierarchy is free. Parameter expressions are evaluated here with the
global .param values, subcircuit defaults and instance overrides, as ngspice does.
"""
import math
import re
from pathlib import Path
from ..netlist import logical_lines

ROOT = Path(__file__).resolve().parents[2]


def netlists():
    """Every block's netlist (parameter files first): a new block joins by existing."""
    files = sorted((ROOT / "blocks").glob("*/netlist/*.spice"))
    return [f for f in files if f.stem.endswith("_params")] + \
           [f for f in files if not f.stem.endswith("_params")]


RES = ("rppd", "rhigh", "rsil")
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "inductor2", *RES}
_SUF = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
        "f": 1e-15}
_NUM = re.compile(r"(?<![\w.])(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(?![\w(])",
                  re.I)


def _py(expr):
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1]
    e = _NUM.sub(lambda m: repr(float(m.group(1)) * _SUF.get((m.group(2) or "").lower(), 1.0)), e)
    return e


def value(expr, env):
    ns = {"max": max, "min": min, "floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt,
          "abs": abs, "ln": math.log, "exp": math.exp}
    ns.update(env)
    return float(eval(_py(expr), {"__builtins__": {}}, ns))


def _lines(paths):
    return [line for p in paths for line in logical_lines(p)]


def _split(tokens):
    pos, kw = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            kw[k.lower()] = v
        else:
            pos.append(t)
    return pos, kw


def read(paths=None):
    """(global params, {subckt: (pins, defaults, [instance tokens])})."""
    g, subs, cur = {}, {}, None
    for line in _lines(paths or netlists()):
        # join "a = b" into "a=b"
        line = re.sub(r"\s*=\s*", "=", line)
        tok = line.split()
        key = tok[0].lower()
        if key == ".param" and cur is None:
            for t in tok[1:]:
                k, v = t.split("=", 1)
                g[k.lower()] = value(v, g)
        elif key == ".subckt":
            pos, kw = _split(tok[2:])
            cur = tok[1].lower()
            subs[cur] = (pos, kw, [])
        elif key == ".ends":
            cur = None
        elif cur and key.startswith("x"):
            subs[cur][2].append(tok)
    return g, subs


GRID = 5e-9       # the kit's manufacturing grid: drawn sizes are multiples of it


def snap(model, p):
    """Device sizes as drawn: lengths on the 5 nm grid (the LVS compares cmim and rppd sizes
    exactly). The change is below 2.5 nm; `snapped` lists it in the CDL header."""
    out = dict(p)
    for k in ("w", "l", "s", "d"):
        if k in out:
            out[k] = round(out[k] / GRID) * GRID
    return out


def _fmt(v):
    return f"{v:.6g}"


def flatten(top, paths=None):
    """Flat device list of `top`: [(kind, name, nets, params)]."""
    g, subs = read(paths)
    pins, _, _ = subs[top]
    devs = []

    def walk(cell, path, netmap, env):
        _, defaults, insts = subs[cell]
        local = dict(env)
        for k, v in defaults.items():
            if k not in local:
                local[k] = value(v, {**g, **local})
        for tok in insts:
            name = tok[0]
            pos, kw = _split(tok[1:])
            model = pos[-1].lower()
            nets = [netmap.get(n.upper(), f"{path}{n.upper()}") for n in pos[:-1]]
            here = f"{path}{name[1:].upper()}"
            pv = {k: value(v, {**g, **local}) for k, v in kw.items()}
            if model in KIT:
                if model.startswith("sg13_") and pv.get("m", 1) != 1:
                    # m parallel copies = one device of m times the width and fingers
                    m = int(round(pv.pop("m")))
                    pv["w"] *= m
                    pv["ng"] = pv.get("ng", 1) * m
                devs.append((model, here, nets, snap(model, pv)))
            elif model in subs:
                spins = subs[model][0]
                m = {p.upper(): n for p, n in zip(spins, nets)}
                sub_env = {k: v for k, v in pv.items()}
                walk(model, f"{here}/", m, sub_env)
            else:
                raise KeyError(f"{cell}: unknown model {model}")

    walk(top, "", {p.upper(): p.upper() for p in pins}, {})
    return [p.upper() for p in pins], devs


def device_line(kind, name, nets, p):
    if kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return (f"M{name} {' '.join(nets[:4])} {kind} W={_fmt(p['w'])} L={_fmt(p['l'])} "
                f"ng={int(round(p.get('ng', 1)))} m=1")
    if kind == "cap_cmim":
        return f"C{name} {nets[0]} {nets[1]} cap_cmim w={_fmt(p['w'])} l={_fmt(p['l'])} m=1"
    if kind in RES:
        return (f"R{name} {nets[0]} {nets[1]} {nets[2]} {kind} w={_fmt(p['w'])} l={_fmt(p['l'])} "
                f"b={int(p.get('b', 0))} m={int(p.get('m', 1))}")
    if kind == "inductor2":
        return (f"L{name} {nets[0]} {nets[1]} {nets[2]} inductor w={_fmt(p['w'])} s={_fmt(p['s'])} "
                f"d={_fmt(p['d'])} nr_r={int(round(p['nr_r']))}")
    raise KeyError(kind)


def cdl(top, cellname=None, paths=None, devices=None, pins=None):
    """CDL text of `top` flattened into one subcircuit `cellname` (default: top)."""
    if devices is None:
        pins, devices = flatten(top, paths)
    lines = [f"* {cellname or top}: LVS netlist generated by vuoct8.layout.cdl from the simulation",
             "* netlists and lo8_core_params.spice -- do not edit", "",
             f".SUBCKT {cellname or top} {' '.join(pins)}"]
    lines += [device_line(*d) for d in devices]
    lines += [f".ENDS {cellname or top}", ""]
    return "\n".join(lines)


def write(top, path, **kw):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(cdl(top, **kw))
    return path

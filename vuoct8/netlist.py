"""Read our SPICE subcircuits and flatten the MOS devices of a hierarchy to ngspice vector names.

Used to measure the stress (|Vgs|, |Vds|, |Vgd|) of every MOS device over a transient.
"""
import re
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def logical_lines(path):
    """The SPICE lines of one file: comments dropped, `+` continuations joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_subckts(paths):
    """{name: (pins, [instance token lists])} from the .subckt blocks of the files."""
    subs, cur = {}, None
    for p in paths:
        for line in logical_lines(p):
            tok = line.split()
            key = tok[0].lower()
            if key == ".subckt":
                pins = [t for t in tok[2:] if "=" not in t]
                cur = tok[1].lower()
                subs[cur] = (pins, [])
            elif key == ".ends":
                cur = None
            elif cur and key.startswith("x"):
                subs[cur][1].append(tok)
    return subs


def _net(path, net, mapping):
    n = net.lower()
    if n in mapping:
        return mapping[n]
    return f"{path}.{n}" if path else n


def mos_devices(subs, top_tokens, top_map=None):
    """Flatten from one top instance line (tokens); returns [(device path, type, d, g, s, b)]
    with nets as ngspice node names ('0' for ground)."""
    out = []

    def walk(tokens, path, netmap):
        name = tokens[0].lower()
        args = [t for t in tokens[1:] if "=" not in t]
        model = args[-1].lower()
        nets = [_net(path, n, netmap) for n in args[:-1]]
        here = f"{path}.{name}" if path else name
        if model in MOS_MODELS:
            out.append((here, MOS_MODELS[model], *nets[:4]))
            return
        if model not in subs:
            return                       # a kit device other than MOS (cap, res, inductor)
        pins, insts = subs[model]
        m = {p.lower(): n for p, n in zip(pins, nets)}
        for inst in insts:
            walk(inst, here, m)

    walk(top_tokens, "", {k.lower(): v for k, v in (top_map or {}).items()})
    return out


def vec(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def stress_control(devices, t_settled=None):
    """ngspice control lines: max and min of Vgs, Vds, Vgd of each device over the run (and,
    with t_settled, also from that time on: the settled operation after start-up), and the
    save statement for the nodes they need."""
    nodes = sorted({n for d in devices for n in d[2:5] if n not in ("0", "gnd")})
    save = "save " + " ".join(f"v({n})" for n in nodes)
    lines = []
    for i, (path, _typ, d, g, s, _b) in enumerate(devices):
        for q, (a, b) in (("gs", (g, s)), ("ds", (d, s)), ("gd", (g, d))):
            lines.append(f"let st_{q}_{i} = {vec(a)} - {vec(b)}")
            lines.append(f"meas tran st_{q}_{i}_max max st_{q}_{i}")
            lines.append(f"meas tran st_{q}_{i}_min min st_{q}_{i}")
            if t_settled is not None:
                lines.append(f"meas tran ss_{q}_{i}_max max st_{q}_{i} from={t_settled:.6g}")
                lines.append(f"meas tran ss_{q}_{i}_min min st_{q}_{i} from={t_settled:.6g}")
    return save, "\n".join(lines)


def stress_summary(devices, meas, prefix="st"):
    """Per device the largest |Vgs|, |Vds|, |Vgd| over the run (prefix "ss": settled part);
    None where the max or the min measurement is missing (a failed item for the caller)."""
    rows = []
    for i, (path, typ, *_n) in enumerate(devices):
        r = dict(device=path, type=typ)
        for q in ("gs", "ds", "gd"):
            hi, lo = meas.get(f"{prefix}_{q}_{i}_max"), meas.get(f"{prefix}_{q}_{i}_min")
            r[f"v{q}"] = None if hi is None or lo is None else max(abs(hi), abs(lo))
        rows.append(r)
    return rows

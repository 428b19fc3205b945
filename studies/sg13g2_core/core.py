"""Schematic core of form (b) and (b1) on SG13G2, read by a transient from zero and by .op."""
import json, os, sys
from simlib import CORNERS, ROOT, model_lines, run, values

BASE = {
    "form": "b1",          # b: MNC1 gate on vcn; b1: MNC1 diode-connected, MNC2 gate on n1
    "K": 8,
    "unit": (10, 1),
    "cascode1": (10, 0.5),
    "cascode2": (10, 0.5),
    "mirror": (8, 2),
    "pcascode": (8, 0.5),
    "rhigh": (0.5, 20.0),  # w, l in um; None for the ideal resistor below
    "rideal": None,        # ohm
    "rscale": 1.0,         # rhigh length times this, to model an ideal trim at a sheet corner
    "vcn": None,           # ideal vcn in V, or None for the diode branch, or "n1"
    "vcp": None,           # ideal vcp in V below vdd... absolute V, or None for the diode branch
    "vcp_feed": (5, 1),    # MVN, gate x1
    "vcp_diode": (0.42, 4),
    "vcp_top": None,       # MVQ between vdd and MVP, gate on vcp (wide-swing bias stack), or None
    "vcn_feed": (4, 2),    # MBP, gate pg
    "vcn_diode": (1, 8),
    "vdd": None,           # None takes the corner's supply
    "kick": True,          # pulse current out of pg to start the core
}

NMOS = ["MN1", "MN2_1", "MNC1", "MNC2"]
PMOS = ["MP1", "MP2", "MPC1", "MPC2"]


def mos(name, kind, d, g, s, b, size):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return f"X{name} {d} {g} {s} {b} {model} w={size[0]}u l={size[1]}u"


def netlist(p, corner):
    vdd = p["vdd"] if p["vdd"] is not None else CORNERS[corner]["vdd"]
    lines = ["sg13g2 reference core study", model_lines(corner).rstrip(), ""]
    lines.append(f"VDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})")
    lines.append("")
    lines.append("* PMOS MIRROR AND CASCODES")
    lines.append(mos("MP1", "p", "y1", "pg", "vdd", "vdd", p["mirror"]))
    lines.append(mos("MP2", "p", "y2", "pg", "vdd", "vdd", p["mirror"]))
    lines.append(mos("MPC1", "p", "n1", "vcp", "y1", "vdd", p["pcascode"]))
    lines.append(mos("MPC2", "p", "pg", "vcp", "y2", "vdd", p["pcascode"]))
    lines.append("")
    lines.append("* NMOS PAIR AND CASCODES")
    gate1 = "n1" if p["form"] == "b1" else "vcn"
    lines.append(mos("MNC1", "n", "n1", gate1, "x1", "0", p["cascode1"]))
    lines.append(mos("MNC2", "n", "pg", gate1, "x2", "0", p["cascode2"]))
    lines.append(mos("MN1", "n", "x1", "x1", "0", "0", p["unit"]))
    for index in range(1, p["K"] + 1):
        lines.append(mos(f"MN2_{index}", "n", "x2", "x1", "rs", "0", p["unit"]))
    lines.append("")
    lines.append("* DEGENERATION")
    if p["rideal"] is not None:
        lines.append(f"RR rs 0 {p['rideal']}")
    else:
        w, l = p["rhigh"]
        lines.append(f"XRR rs 0 0 rhigh w={w}u l={l * p['rscale']:.4f}u")
    lines.append("")
    lines.append("* CASCODE BIAS")
    if p["vcp"] is None:
        lines.append(mos("MVN", "n", "vcp", "x1", "0", "0", p["vcp_feed"]))
        if p["vcp_top"] is None:
            lines.append(mos("MVP", "p", "vcp", "vcp", "vdd", "vdd", p["vcp_diode"]))
        else:
            lines.append(mos("MVQ", "p", "q", "vcp", "vdd", "vdd", p["vcp_top"]))
            lines.append(mos("MVP", "p", "vcp", "vcp", "q", "vdd", p["vcp_diode"]))
    else:
        lines.append(f"VCP vcp 0 DC {p['vcp']} PWL(0 0 10u {p['vcp']})")
    if p["form"] == "b":
        if p["vcn"] is None:
            lines.append(mos("MBP", "p", "vcn", "pg", "vdd", "vdd", p["vcn_feed"]))
            lines.append(mos("MBN", "n", "vcn", "vcn", "0", "0", p["vcn_diode"]))
        else:
            lines.append(f"VCN vcn 0 DC {p['vcn']} PWL(0 0 10u {p['vcn']})")
    if p["kick"]:
        # Start-up stand-in: pull pg down for 5 us after the ramp, then let go.
        lines.append("IKICK pg 0 PWL(0 0 10u 0 11u 5u 15u 5u 16u 0)")
    return lines, vdd


def devices(p):
    names = ["MN1", "MN2_1", "MNC1", "MNC2", "MP1", "MP2", "MPC1", "MPC2"]
    if p["vcp"] is None:
        names += ["MVN", "MVP"] + (["MVQ"] if p["vcp_top"] is not None else [])
    if p["form"] == "b" and p["vcn"] is None:
        names += ["MBP", "MBN"]
    return names


NODES = ["vdd", "pg", "y1", "y2", "n1", "x1", "x2", "rs", "vcp", "vcn"]
PARAMS = ["ids", "vgs", "vds", "vsb", "vdss"]


def control(p, analysis):
    lines = [".control"]
    if analysis == "tran":
        lines.append("tran 10n 200u uic")
    else:
        lines.append("op")
    nodes = [node for node in NODES if not (node == "vcn" and p["form"] == "b1")]
    for node in nodes:
        lines.append(f"let node__{node} = v({node})[length(v({node}))-1]" if analysis == "tran"
                     else f"let node__{node} = v({node})")
        lines.append(f"print node__{node}")
    for name in devices(p):
        inner = "nsg13_lv_pmos" if name.startswith("MP") or name in ("MVP", "MVQ", "MBP") else "nsg13_lv_nmos"
        for param in PARAMS:
            lines.append(f"let {name}__{param} = @n.x{name.lower()}.{inner}[{param}]")
            lines.append(f"print {name}__{param}")
    lines += [".endc", ".end"]
    return lines


def simulate(p, corner, tag, analysis="tran", nodeset=None):
    body, vdd = netlist(p, corner)
    if nodeset:
        # The .op starts from the transient's end, so that it checks that state rather than finds one.
        body.append(".nodeset " + " ".join(f"v({k})={v:.4f}" for k, v in nodeset.items()
                                           if k not in ("vdd", "vcn", "vcp") or k in ("vcn", "vcp") and v is not None))
    deck = "\n".join(body + [""] + control(p, analysis)) + "\n"
    folder = os.path.join(ROOT, "runs", "core", tag, f"{corner}_{analysis}")
    table = values(run(folder, deck))
    result = {"corner": corner, "analysis": analysis, "folder": folder, "nodes": {}, "dev": {}}
    for key, value in table.items():
        head, _, tail = key.partition("__")
        if head == "node":
            result["nodes"][tail] = value
        elif tail:
            result["dev"].setdefault(head.upper(), {})[tail] = value
    return result


def vcp_window(result):
    """vcp range that keeps both PMOS mirror devices and both PMOS cascodes 50 mV over VDSAT."""
    d, n = result["dev"], result["nodes"]
    vdd = n["vdd"]
    low, high = -1e9, 1e9
    for mirror, cascode, bottom in (("MP1", "MPC1", "n1"), ("MP2", "MPC2", "pg")):
        vgs = abs(d[cascode]["vgs"])
        high = min(high, vdd - d[mirror]["vdss"] - 0.05 - vgs)
        low = max(low, n[bottom] + d[cascode]["vdss"] + 0.05 - vgs)
    return low, high


def report(result):
    print(f"== {result['folder']}")
    print("  " + " ".join(f"{k}={v:.4f}" for k, v in result["nodes"].items()))
    for name, d in result["dev"].items():
        margin = d["vds"] - d["vdss"]
        flag = "" if margin >= 0.05 else "  <50mV"
        print(f"  {name:6s} ids={abs(d['ids'])*1e6:7.3f}u vgs={d['vgs']:.4f} vds={d['vds']:.4f} "
              f"vsb={d['vsb']:.4f} vdsat={d['vdss']:.4f} margin={margin*1000:7.1f}mV{flag}")
    low, high = vcp_window(result)
    print(f"  vcp window {low:.4f} to {high:.4f} V ({(high-low)*1000:.0f} mV)")


if __name__ == "__main__":
    params = dict(BASE)
    tag = sys.argv[1]
    for item in sys.argv[2:]:
        key, _, text = item.partition("=")
        if key in ("corner", "analyses"):
            continue
        params[key] = json.loads(text)
        if isinstance(params[key], list):
            params[key] = tuple(params[key])
    corners = [item.partition("=")[2] for item in sys.argv[2:] if item.startswith("corner=")]
    for corner in corners or ["typical"]:
        setting = dict(params)
        if corner == "slow_cold":
            # Ideal trim: the rhigh length follows the sheet corner back to the typical resistance.
            setting["rscale"] = params["rscale"] * 1360 / 1700
        elif corner == "fast_hot":
            setting["rscale"] = params["rscale"] * 1360 / 1020
        tran = simulate(setting, corner, tag, "tran")
        report(tran)
        if "analyses=tran" not in sys.argv:
            report(simulate(setting, corner, tag, "op", tran["nodes"]))

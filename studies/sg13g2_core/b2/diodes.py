#!/usr/bin/env python3
import sys
from b2lib import CORNERS, PDK, run

# DIODE-CONNECTED NMOS, VGS AND VDSAT
# usage: diodes.py CORNER CURRENT_uA W/L ...
corner, amps = sys.argv[1], float(sys.argv[2])
sizes = [tuple(float(x) for x in arg.split("/")) for arg in sys.argv[3:]]
c = CORNERS[corner]
lines = [f"* diodes {corner}", f'.lib "{PDK}/models/cornerMOSlv.lib" {c["mos"]}', f".temp {c['temp']}"]
for k, (w, l) in enumerate(sizes):
    lines.append(f"i{k} 0 d{k} {amps}u")
    lines.append(f"XM{k} d{k} d{k} 0 0 sg13_lv_nmos w={w}u l={l}u")
lines += [".control", "op"] + [f"print @n.xm{k}.nsg13_lv_nmos[vds] @n.xm{k}.nsg13_lv_nmos[vdss]" for k in range(len(sizes))] + [".endc", ".end"]
t = run(f"runs/diodes/{corner}_{amps}", "\n".join(lines) + "\n")
for k, (w, l) in enumerate(sizes):
    vgs = t[f"@n.xm{k}.nsg13_lv_nmos[vds]"]; vdss = t[f"@n.xm{k}.nsg13_lv_nmos[vdss]"]
    print(f"{w:g}/{l:g}: vgs={vgs:.4f} vdss={vdss:.4f} margin={1e3*(vgs-vdss):.1f}")

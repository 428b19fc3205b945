#!/usr/bin/env python3
import sys, subprocess, os
KIT = '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models'
C = {'typical': ('mos_tt', 'res_typ', 27, 1.2, 9.25), 'slow_cold': ('mos_ss', 'res_wcs', -40, 1.08, 7.61),
     'slow_0c': ('mos_ss', 'res_wcs', 0, 1.08, 7.61), 'fast_85c': ('mos_ff', 'res_bcs', 85, 1.32, 12.64),
     'fast_hot': ('mos_ff', 'res_bcs', 125, 1.32, 12.64)}
corner = sys.argv[1]
mos, res, t, vdd, l = C[corner]
text = f"""* loop broken at x1, {corner}
.lib {KIT}/cornerMOSlv.lib {mos}
.lib {KIT}/cornerRES.lib {res}
.param rl={l}u
.include corex.inc
vdd vdd 0 {vdd}
vx x1 0 0
X1 vdd 0 x1 x2 n1 pg vcp r p1 p2 q coreb1x
.temp {t}
.options gmin=1e-15
.control
dc vx 0 0.6 0.005
let in1 = i(v.x1.vam1)
let inc1 = i(v.x1.vac1)
let g = inc1 / (in1 + 1e-18)
wrdata loop_{corner}.txt in1 inc1 v(pg) v(vcp) v(n1)
.endc
.end
"""
open(f'loop_{corner}.cir', 'w').write(text)
out = subprocess.run(['ngspice', '-b', f'loop_{corner}.cir'], capture_output=True, text=True).stdout
open(f'loop_{corner}.log', 'w').write(out)
rows = [list(map(float, l.split())) for l in open(f'loop_{corner}.txt') if l.strip()]
for k, r in enumerate(rows):
    x, in1, _, inc1, _, pg, _, vcp, _, n1 = r
    if k % int(sys.argv[2] if len(sys.argv) > 2 else 4) == 0 or (k and (inc1 / (in1 + 1e-30) - 1) * (rows[k-1][3] / (rows[k-1][1] + 1e-30) - 1) < 0):
        print('x1=%.3f I(MN1)=%.3e I(MNC1)=%.3e gain=%.4f pg=%.3f vcp=%.3f n1=%.3f' % (x, in1, inc1, inc1 / (in1 + 1e-30), pg, vcp, n1))

#!/usr/bin/env python3
import sys, subprocess
KIT = '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models'
C = {'typical': ('mos_tt', 'res_typ', 27, 1.2, 9.25), 'fast_hot': ('mos_ff', 'res_bcs', 125, 1.32, 12.64),
     'slow_cold': ('mos_ss', 'res_wcs', -40, 1.08, 7.61)}
corner, variant = sys.argv[1], sys.argv[2]
mos, res, t, vdd, l = C[corner]
pull = 'XPU vcp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u' if variant == 'pullup' else ''
text = f"""* power-down {corner} {variant}
.lib {KIT}/cornerMOSlv.lib {mos}
.lib {KIT}/cornerRES.lib {res}
.param rl={l}u
.include core_vsw.inc
vdd vdd 0 {vdd}
vpd pd 0 pwl 0 {vdd} 20u {vdd} 20.1u 0
vpdb pdb 0 pwl 0 0 20u 0 20.1u {vdd}
XHDR vsw pd vdd vdd sg13_lv_pmos w=4u l=0.5u
X1 vsw 0 x1 x2 n1 pg vcp r p1 p2 q coreb1
XMS1 su 0 vsw vdd sg13_lv_pmos w=0.3u l=30u
XMS2 pg su 0 0 sg13_lv_nmos w=1u l=1u
XMS3 su x1 0 0 sg13_lv_nmos w=3u l=1u
XMS4 vcp su 0 0 sg13_lv_nmos w=1u l=1u
XPDN x1 pd 0 0 sg13_lv_nmos w=1u l=0.5u
{pull}
.temp {t}
.control
tran 20n 120u uic
wrdata rel_{corner}_{variant}.txt v(r) v(su) v(vsw)
let n = length(time) - 1
print i(vdd)[n] v(vsw)[n] v(pg)[n] v(vcp)[n] v(su)[n] v(n1)[n] v(x1)[n]
.endc
.end
"""
open(f'rel_{corner}_{variant}.cir', 'w').write(text)
out = subprocess.run(['ngspice', '-b', f'rel_{corner}_{variant}.cir'], capture_output=True, text=True).stdout
open(f'rel_{corner}_{variant}.log', 'w').write(out)
print(corner, variant, ' '.join(x.strip() for x in out.splitlines() if '[n] =' in x))
rows = [list(map(float, x.split())) for x in open(f'rel_{corner}_{variant}.txt') if x.strip()]
final = rows[-1][1]; settle = 20.1e-6
for r in reversed(rows):
    if abs(r[1] - final) > 0.05 * abs(final):
        settle = r[0]; break
print('final v(r) %.2f mV, settled %.2f us after pd falls' % (final * 1e3, (settle - 20.1e-6) * 1e6))

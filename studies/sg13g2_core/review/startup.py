#!/usr/bin/env python3
import sys, os, subprocess
KIT = '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models'
C = {'typical': ('mos_tt', 'res_typ', 27, 1.2, 9.25), 'slow_cold': ('mos_ss', 'res_wcs', -40, 1.08, 7.61),
     'slow_0c': ('mos_ss', 'res_wcs', 0, 1.08, 7.61), 'fast_85c': ('mos_ff', 'res_bcs', 85, 1.32, 12.64),
     'fast_hot': ('mos_ff', 'res_bcs', 125, 1.32, 12.64)}
# START-UP VARIANTS
# full: MS1 pull-up, MS2 injector on pg, MS3 sense on x1, MS4 injector on vcp
# novcp: MS4 removed
# none: no start-up; x1 held at vss by an ideal switch until 5 us with the supply settled (pd release)
corner, variant = sys.argv[1], sys.argv[2]
mos, res, t, vdd, l = C[corner]
su = {'full': 'XMS1 su 0 vdd vdd sg13_lv_pmos w=0.3u l=30u\nXMS2 pg su 0 0 sg13_lv_nmos w=1u l=1u\nXMS3 su x1 0 0 sg13_lv_nmos w=3u l=1u\nXMS4 vcp su 0 0 sg13_lv_nmos w=1u l=1u',
      'novcp': 'XMS1 su 0 vdd vdd sg13_lv_pmos w=0.3u l=30u\nXMS2 pg su 0 0 sg13_lv_nmos w=1u l=1u\nXMS3 su x1 0 0 sg13_lv_nmos w=3u l=1u',
      'none': 'Shold x1 0 hold 0 swm\n.model swm sw vt=0.5 vh=0 ron=1k roff=1e15\nvhold hold 0 pwl 0 1 5u 1 5.01u 0'}[variant]
supply = 'vdd vdd 0 %g' % vdd if variant == 'none' else 'vdd vdd 0 pwl 0 0 10u %g' % vdd
event = 5e-6 if variant == 'none' else 10e-6
tstop = event + 100e-6
text = f"""* start-up {corner} {variant}
.lib {KIT}/cornerMOSlv.lib {mos}
.lib {KIT}/cornerRES.lib {res}
.param rl={l}u
.include /work/review_b1/core.inc
{supply}
X1 vdd 0 x1 x2 n1 pg vcp r p1 p2 q coreb1
{su}
.temp {t}
.control
tran 20n {tstop} uic
let icore = v(x1.r) / 1
wrdata su_{corner}_{variant}.txt v(x1) v(pg) v(vcp) v(x1.r) {'v(su)' if variant != 'none' else 'v(x1)'}
.endc
.end
"""
os.makedirs('startup', exist_ok=True)
open('startup/.spiceinit', 'w').write(open('spiceinit.txt').read())
open(f'startup/su_{corner}_{variant}.cir', 'w').write(text.replace('v(x1.r)', 'v(r)'))
out = subprocess.run(['ngspice', '-b', f'su_{corner}_{variant}.cir'], cwd='startup', capture_output=True, text=True).stdout
open(f'startup/su_{corner}_{variant}.log', 'w').write(out)
rows = [list(map(float, x.split())) for x in open(f'startup/su_{corner}_{variant}.txt') if x.strip()]
# V(r) is proportional to the branch current through R
tt = [r[0] for r in rows]; vr = [r[7] for r in rows]; final = vr[-1]
settle = event
for k in range(len(rows) - 1, -1, -1):
    if abs(vr[k] - final) > 0.05 * abs(final):
        settle = tt[k]; break
print(corner, variant, 'final v(r)=%.2f mV x1=%.3f su=%.3f' % (final * 1e3, rows[-1][1], rows[-1][9]),
      'settled %.2f us after event' % ((settle - event) * 1e6), 'vcp=%.3f' % rows[-1][5])

#!/usr/bin/env python3
import subprocess, sys, os, re
KIT = '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models'
CORNERS = {
    'typical':  ('mos_tt', 'res_typ', 27, 1.2),
    'slow_cold': ('mos_ss', 'res_wcs', -40, 1.08),
    'fast_hot': ('mos_ff', 'res_bcs', 125, 1.32),
    'slow_0c':  ('mos_ss', 'res_wcs', 0, 1.08),
    'fast_85c': ('mos_ff', 'res_bcs', 85, 1.32),
    'sf_cold': ('mos_sf', 'res_wcs', -40, 1.08), 'fs_cold': ('mos_fs', 'res_wcs', -40, 1.08),
    'sf_85c': ('mos_sf', 'res_bcs', 85, 1.32), 'fs_85c': ('mos_fs', 'res_bcs', 85, 1.32),
}
DEV = {'MN1': 'n', 'MN2a': 'n', 'MNC1': 'n', 'MNC2': 'n', 'MP1': 'p', 'MP2': 'p',
       'MPC1': 'p', 'MPC2': 'p', 'MVN': 'n', 'MVQ': 'p', 'MVP': 'p'}

def inst(d):
    return '@n.x1.x%s.nsg13_lv_%smos' % (d.lower(), 'n' if DEV[d] == 'n' else 'p')

def deck(corner, rl, vdd=None, temp=None, res=None, extra='', tstop='300u', core='/work/review_b1/core.inc'):
    mos, r, t, v = CORNERS[corner]
    vdd = v if vdd is None else vdd
    t = t if temp is None else temp
    r = r if res is None else res
    saves = ' '.join('%s[vds] %s[vdss] %s[ids]' % (inst(d), inst(d), inst(d)) for d in DEV)
    prints = '\n'.join('print %s[vds] %s[vdss] %s[ids]' % (inst(d), inst(d), inst(d)) for d in DEV)
    return f"""* b1 core {corner}
.lib {KIT}/cornerMOSlv.lib {mos}
.lib {KIT}/cornerRES.lib {r}
.param rl={rl}u
.include {core}
vdd vdd 0 {vdd}
X1 vdd 0 x1 x2 n1 pg vcp r p1 p2 q coreb1
{extra}
.temp {t}
.control
save all {saves}
tran 20n {tstop} uic
let n = length(time) - 1
echo RESULT temp {t} vdd {vdd}
print v(x1)[n] v(x2)[n] v(n1)[n] v(pg)[n] v(vcp)[n] v(r)[n] v(p1)[n] v(p2)[n] v(q)[n] i(vdd)[n]
{chr(10).join('print %s[vds][n] %s[vdss][n] %s[ids][n]' % (inst(d), inst(d), inst(d)) for d in DEV)}
.endc
.end
"""

def run(text, folder, name, init_extra=''):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, '.spiceinit'), 'w') as f:
        f.write(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'spiceinit.txt')).read() + init_extra)
    path = os.path.join(folder, name + '.cir')
    open(path, 'w').write(text)
    out = subprocess.run(['ngspice', '-b', name + '.cir'], cwd=folder, capture_output=True, text=True, timeout=600).stdout
    open(os.path.join(folder, name + '.log'), 'w').write(out)
    vals = {}
    for line in out.splitlines():
        m = re.match(r'\s*(\S+)\s*=\s*(\S+)', line)
        if m:
            try: vals[m.group(1)] = float(m.group(2))
            except ValueError: pass
    return vals

def margins(vals):
    res = {}
    for d in DEV:
        k = inst(d)
        try:
            vds = abs(vals['%s[vds][n]' % k]); vdss = abs(vals['%s[vdss][n]' % k]); ids = abs(vals['%s[ids][n]' % k])
        except KeyError:
            continue
        res[d] = (vds, vdss, (vds - vdss) * 1e3, ids * 1e6)
    return res

if __name__ == '__main__':
    rl = float(sys.argv[1]) if len(sys.argv) > 1 else 9.5
    for c in sys.argv[2:] or CORNERS:
        v = run(deck(c, rl), 'corners', c)
        node = {k.split('(')[1].split(')')[0]: x for k, x in v.items() if k.startswith('v(')}
        print(c, 'I(MN1)=%.3f uA' % (abs(v.get(inst('MN1') + '[ids][n]', 0)) * 1e6),
              ' '.join('%s=%.4f' % kv for kv in node.items()), 'Idd=%.3f uA' % (-v.get('i(vdd)[n]', 0) * 1e6))
        for d, (vds, vdss, m, i) in margins(v).items():
            print('   %-5s vds=%.4f vdss=%.4f margin=%6.1f mV I=%.3f uA' % (d, vds, vdss, m, i))

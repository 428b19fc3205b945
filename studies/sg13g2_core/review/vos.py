#!/usr/bin/env python3
import sys
from run import deck, run, inst, margins
# CORE CURRENT AGAINST AN OFFSET ON THE MNC2 GATE
corner, l = sys.argv[1], float(sys.argv[2])
res = []
for vos in (-0.01, 0.0, 0.01):
    text = deck(corner, l, core='/work/review_b1/core_vos.inc').replace('.param rl', '.param vos=%g\n.param rl' % vos)
    v = run(text, 'vos', '%s_%g' % (corner, vos))
    m = margins(v)
    res.append((vos, abs(v[inst('MN1') + '[ids][n]']) * 1e6, m['MN2a'][2], m['MNC2'][2]))
i0 = res[1][1]
print(corner, ' '.join('vos=%+.0fmV I=%.4f MN2 %.1f MNC2 %.1f' % (r[0] * 1e3, r[1], r[2], r[3]) for r in res),
      'sens %.3f %%/mV' % ((res[2][1] - res[0][1]) / i0 / 20 * 100))

#!/usr/bin/env python3
import sys
from run import deck, run, inst, margins
# SUPPLY CHANGE AT ONE CORNER AND LENGTH
corner, l = sys.argv[1], float(sys.argv[2])
row = []
for vdd in (1.08, 1.2, 1.32):
    v = run(deck(corner, l, vdd=vdd), 'supply', '%s_%g_%g' % (corner, l, vdd))
    i = abs(v[inst('MN1') + '[ids][n]']) * 1e6
    worst = min(margins(v).items(), key=lambda kv: kv[1][2] if kv[0] != 'MVQ' else 1e9)
    row.append((vdd, i, worst[0], worst[1][2]))
imid = row[1][1]
print(corner, 'l=%g' % l, ' '.join('%.2fV:%.4fuA(least %s %.1fmV)' % r for r in row),
      'change=%.2f%%' % ((max(r[1] for r in row) - min(r[1] for r in row)) / imid * 100))

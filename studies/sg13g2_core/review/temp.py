#!/usr/bin/env python3
import sys
from run import deck, run, inst
# CURRENT OVER TEMPERATURE AT A FIXED LENGTH
corner, l, vdd = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
temps = [float(x) for x in sys.argv[4].split(',')]
out = []
for t in temps:
    v = run(deck(corner, l, vdd=vdd, temp=t), 'temp', '%s_%g_%g' % (corner, l, t))
    out.append(abs(v[inst('MN1') + '[ids][n]']) * 1e6)
print(corner, 'l=%g' % l, 'vdd=%g' % vdd, ' '.join('%gC:%.3f' % (t, i) for t, i in zip(temps, out)))

#!/usr/bin/env python3
import sys
from run import deck, run, inst, CORNERS
# TRIM SWEEP AT 27 C, 1.2 V
procs = {'tt': 'typical', 'ss': 'slow_cold', 'ff': 'fast_85c'}
lengths = [float(x) for x in sys.argv[1].split(',')]
for p, c in procs.items():
    row = []
    for l in lengths:
        v = run(deck(c, l, vdd=1.2, temp=27), 'trim', '%s_%g' % (p, l))
        row.append(abs(v[inst('MN1') + '[ids][n]']) * 1e6)
    print(p, ' '.join('l=%g:%.3f' % (l, i) for l, i in zip(lengths, row)))

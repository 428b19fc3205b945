#!/usr/bin/env python3
import sys, os
from run import deck, run, margins, inst, DEV
# MISMATCH SAMPLES, ONE NGSPICE RUN EACH
corner, l, n = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
mos = {'slow_cold': 'mos_ss_mismatch', 'fast_85c': 'mos_ff_mismatch', 'typical': 'mos_tt_mismatch',
       'slow_0c': 'mos_ss_mismatch', 'fast_hot': 'mos_ff_mismatch'}[corner]
rows = []
for seed in range(1, n + 1):
    text = deck(corner, l, tstop='150u').replace(mos.replace('_mismatch', '') + '\n', mos + '\n', 1)
    v = run(text, 'mc/%s' % corner, 's%d' % seed, 'set rndseed=%d\n' % seed)
    m = margins(v)
    core = {d: m[d][2] for d in m if d != 'MVQ'}
    least = min(core, key=core.get)
    rows.append((seed, m['MN1'][3], least, core[least], core['MP2'], core['MPC1'], core['MNC2'], v['v(vcp)[n]']))
    print('seed %2d I=%.3f least %-4s %6.1f  MP2 %6.1f MPC1 %6.1f MNC2 %6.1f vcp %.4f' % rows[-1], flush=True)
fails = sum(1 for r in rows if r[3] < 50)
print(corner, 'samples', n, 'under 50 mV', fails)

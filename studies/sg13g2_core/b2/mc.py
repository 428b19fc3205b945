#!/usr/bin/env python3
import sys
from b2lib import deck, run, margins, current, least
from final import FINAL

# MISMATCH, ONE NGSPICE RUN A SEED
# usage: mc.py CORNER CODE N
corner, code, count = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
fails, worst = 0, None
for seed in range(1, count + 1):
    t = run(f"runs/mc/{corner}/s{seed}", deck(corner, FINAL, code, mismatch=True, units=True), seed=seed)
    m = margins(t, FINAL, units=True)
    device, value = least(m)
    fails += value < 50
    if worst is None or value < worst[1]:
        worst = (device, value, seed)
    print(f"seed {seed:2d} I={current(t):.3f} vcp={t['v(vcp)[n]']:.4f} least {device} {value:.1f}  "
          f"MPC1 {m['MPC1'][0]:.1f} MP1 {m['MP1'][0]:.1f} MP2 {m['MP2'][0]:.1f} MPC2 {m['MPC2'][0]:.1f} "
          f"MNC2 {m['MNC2'][0]:.1f} MN2min {min(m[d][0] for d in m if d.startswith('MN2')):.1f}", flush=True)
print(f"{corner} code {code}: {count} samples, {fails} under 50 mV, least {worst[0]} {worst[1]:.1f} mV (seed {worst[2]})")

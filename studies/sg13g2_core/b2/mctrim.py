#!/usr/bin/env python3
import sys, math
from b2lib import deck, run, margins, current, least
from final import FINAL, TARGET

# MISMATCH WITH THE TRIM REDONE FOR EACH SAMPLE
# The code is picked at 27 C and 1.2 V with the sample's own draw (same seed, same deck
# structure), then the rule corner is run at that code.
# usage: mctrim.py CORNER START_CODE N
corner, start, count = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])


def at27(seed, code):
    t = run(f"runs/mctrim/{corner}/s{seed}_trim_c{code}",
            deck(corner, FINAL, code, vdd=1.2, temp=27, mismatch=True), seed=seed)
    return current(t)


fails, worst, codes = 0, None, []
for seed in range(1, count + 1):
    seen = {start: at27(seed, start)}
    code = start
    while True:
        step = -1 if seen[code] > TARGET else 1
        nxt = code + step
        if nxt < 0 or nxt > 7:
            break
        if nxt not in seen:
            seen[nxt] = at27(seed, nxt)
        if abs(math.log(seen[nxt] / TARGET)) < abs(math.log(seen[code] / TARGET)):
            code = nxt
        else:
            break
    codes.append(code)
    t = run(f"runs/mctrim/{corner}/s{seed}", deck(corner, FINAL, code, mismatch=True, units=True), seed=seed)
    m = margins(t, FINAL, units=True)
    device, value = least(m)
    fails += value < 50
    if worst is None or value < worst[1]:
        worst = (device, value, seed)
    print(f"seed {seed:2d} code {code} I27={seen[code]:.3f} I={current(t):.3f} vcp={t['v(vcp)[n]']:.4f} "
          f"least {device} {value:.1f}  MPC1 {m['MPC1'][0]:.1f} MP1 {m['MP1'][0]:.1f} MP2 {m['MP2'][0]:.1f} "
          f"MPC2 {m['MPC2'][0]:.1f} MNC2 {m['MNC2'][0]:.1f} MN2min {min(m[d][0] for d in m if d.startswith('MN2')):.1f} "
          f"MN1 {m['MN1'][0]:.1f} MNC1 {m['MNC1'][0]:.1f}", flush=True)
print(f"{corner}: {count} samples, codes {sorted(set(codes))}, {fails} under 50 mV, "
      f"least {worst[0]} {worst[1]:.1f} mV (seed {worst[2]})")

#!/usr/bin/env python3
import sys, json, time
from b2lib import deck, run, margins, current, least
# ONE OPERATING POINT
# usage: one.py TAG CORNER CODE [key=json ...]
tag, corner, code = sys.argv[1], sys.argv[2], int(sys.argv[3])
sizes = {}
for arg in sys.argv[4:]:
    key, value = arg.split("=", 1)
    sizes[key] = json.loads(value)
start = time.time()
t = run(f"runs/{tag}/{corner}_c{code}", deck(corner, sizes, code))
m = margins(t, sizes)
print(f"{corner} code {code} I={current(t):.3f} uA  vcp={t['v(vcp)[n]']:.4f} n1={t['v(n1)[n]']:.4f} "
      f"x1={t['v(x1)[n]']:.4f} x2={t['v(x2)[n]']:.4f} pg={t['v(pg)[n]']:.4f} vsw={t['v(vsw)[n]']:.4f} "
      f"rs={t['v(rs)[n]']:.4f} su={t['v(su)[n]']:.4f} idd={-t['i(vdd)[n]']*1e6:.3f}  ({time.time()-start:.0f}s)")
print("  " + " ".join(f"{d}={v[0]:.1f}" for d, v in m.items()), " least", least(m))

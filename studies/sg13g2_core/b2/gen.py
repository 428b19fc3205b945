#!/usr/bin/env python3
import sys, json
from b2lib import deck, run, margins, current, least
from explore import window

# VCP BRANCH AT FIXED LENGTHS
# usage: gen.py TAG LCOLD LHOT [key=json ...]
tag, lcold, lhot = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
sizes = {}
for arg in sys.argv[4:]:
    key, value = arg.split("=", 1)
    sizes[key] = json.loads(value)
for corner, length in (("slow_cold", lcold), ("fast_85c", lhot)):
    t = run(f"runs/{tag}/{corner}", deck(corner, sizes, ideal_trim_length=length))
    m = margins(t, sizes)
    lo, hi, vcp = window(t, m)
    print(f"{corner}: I={current(t):.3f} vcp={vcp:.4f} window {lo:.4f}..{hi:.4f} low side {1e3*(vcp-lo)+50:.1f} "
          f"high side {1e3*(hi-vcp)+50:.1f}  feed {m['MVN'][1]:.3f} uA  least {least(m)[0]} {least(m)[1]:.1f}")

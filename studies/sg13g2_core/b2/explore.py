#!/usr/bin/env python3
import sys, json, math
from b2lib import deck, run, margins, current, least

# IDEAL-LENGTH TRIM, THEN RULE CORNERS
# usage: explore.py TAG [key=json ...]
TARGET = 2.1


def at_length(tag, corner, sizes, length, **kw):
    name = f"runs/{tag}/{corner}_L{length:.3f}" + "".join(f"_{k}{v}" for k, v in kw.items())
    return run(name, deck(corner, sizes, ideal_trim_length=length, **kw))


def find_length(tag, corner, sizes, guess):
    points = []
    length = guess
    for step in range(6):
        i = current(at_length(tag, corner, sizes, length, temp=27, vdd=1.2))
        points.append((length, i))
        if abs(i / TARGET - 1) < 0.002:
            break
        if len(points) == 1:
            slope = -1.2
        else:
            (l0, i0), (l1, i1) = points[-2], points[-1]
            slope = math.log(i1 / i0) / math.log(l1 / l0)
        length = length * (i / TARGET) ** (1 / -slope)
    return length, points


def window(table, marg):
    vcp = table["v(vcp)[n]"]
    upper = vcp + min(marg["MP1"][0], marg["MP2"][0]) / 1e3 - 0.05
    lower = vcp - (min(marg["MPC1"][0], marg["MPC2"][0]) / 1e3 - 0.05)
    return lower, upper, vcp


if __name__ == "__main__":
    tag = sys.argv[1]
    sizes = {}
    for arg in sys.argv[2:]:
        key, value = arg.split("=", 1)
        sizes[key] = json.loads(value)
    for process, rule in (("slow_cold", "slow_cold"), ("fast_85c", "fast_85c")):
        length, points = find_length(tag, process, sizes, 14 if process == "slow_cold" else 24)
        slope = (math.log(points[-1][1] / points[-2][1]) / math.log(points[-1][0] / points[-2][0])
                 if len(points) > 1 else float("nan"))
        t = at_length(tag, rule, sizes, length)
        m = margins(t, sizes)
        lo, hi, vcp = window(t, m)
        print(f"{rule}: L={length:.3f} slope={slope:.2f} I={current(t):.3f} vcp={vcp:.4f} "
              f"window {lo:.4f}..{hi:.4f} ({(hi-lo)*1e3:.1f} mV) vcp-low {1e3*(vcp-lo):.1f} high-vcp {1e3*(hi-vcp):.1f}"
              f" n1={t['v(n1)[n]']:.3f} x1={t['v(x1)[n]']:.3f} pg={t['v(pg)[n]']:.3f} vsw={t['v(vsw)[n]']:.4f}")
        print("   " + " ".join(f"{d}={v[0]:.1f}" for d, v in m.items()), " least", least(m))

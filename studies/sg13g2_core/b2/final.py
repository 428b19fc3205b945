#!/usr/bin/env python3
import math
from b2lib import deck, run, margins, current, least

# FORM B2 SIZES
FINAL = {"MN1": [3, 1], "MN2": [3, 1], "K": 6, "MNC1": [6, 2], "MNC2": [10, 2],
         "MP1": [5, 4], "MP2": [5, 4], "MPC1": [32, 0.5], "MPC2": [32, 0.5],
         "MVN": [3, 4], "MVQ": [2, 8], "MVP": [0.42, 1], "RV": 20,
         "RW": 1.5, "RF": 25.6, "RS": 2.45, "RFN": 1}
TARGET = 2.1
PROCESS = {"slow": "slow_cold", "fast": "fast_85c", "typ": "typical"}


def trim_table(process):
    """Core current at 27 C and 1.2 V for every code, with the process and sheet of one corner."""
    rows = []
    for code in range(8):
        t = run(f"runs/final/trim_{process}/c{code}", deck(PROCESS[process], FINAL, code, vdd=1.2, temp=27))
        rows.append(current(t))
    return rows


def pick(rows):
    return min(range(8), key=lambda code: abs(math.log(rows[code] / TARGET)))


if __name__ == "__main__":
    picked = {}
    for process in ("slow", "typ", "fast"):
        rows = trim_table(process)
        steps = [100 * (rows[k + 1] / rows[k] - 1) for k in range(7)]
        picked[process] = pick(rows)
        print(f"{process}: " + " ".join(f"{i:.3f}" for i in rows) + "  steps % " +
              " ".join(f"{s:.1f}" for s in steps) + f"  picked {picked[process]}")
    for corner, process in (("slow_cold", "slow"), ("fast_85c", "fast"), ("typical", "typ"),
                            ("slow_0c", "slow"), ("fast_hot", "fast")):
        for code in (picked[process], picked[process] + 1):
            if code > 7:
                continue
            t = run(f"runs/final/{corner}_c{code}", deck(corner, FINAL, code, units=True))
            m = margins(t, FINAL, units=True)
            tag = "picked" if code == picked[process] else "one step high"
            print(f"{corner} code {code} ({tag}) I={current(t):.3f} vcp={t['v(vcp)[n]']:.4f} "
                  f"n1={t['v(n1)[n]']:.4f} x1={t['v(x1)[n]']:.4f} x2={t['v(x2)[n]']:.4f} "
                  f"pg={t['v(pg)[n]']:.4f} vsw={t['v(vsw)[n]']:.4f} rs={t['v(rs)[n]']:.4f} su={t['v(su)[n]']:.4f} "
                  f"idd={-t['i(vdd)[n]']*1e6:.2f}")
            print("   " + " ".join(f"{d}={v[0]:.1f}" for d, v in m.items()) + f"  least {least(m)[0]} {least(m)[1]:.1f}")

#!/usr/bin/env python3
import sys
from b2lib import deck, run, current
from final import FINAL

# CORE CURRENT OVER TEMPERATURE AND SUPPLY AT THE PICKED CODES
for corner, code in (("typical", 4), ("slow_cold", 7), ("fast_85c", 0)):
    row = {}
    for temp in (0, 27, 85):
        row[temp] = current(run(f"runs/temp/{corner}_t{temp}", deck(corner, FINAL, code, vdd=1.2, temp=temp)))
    print(f"{corner} process, code {code}, 1.2 V: " + " ".join(f"{t} C {i:.3f}" for t, i in row.items()) +
          f"  span {row[0]/row[27]:.3f} to {row[85]/row[27]:.3f}")
for corner, code in (("typical", 4), ("slow_cold", 7), ("slow_0c", 7), ("fast_85c", 0), ("fast_hot", 0)):
    low = current(run(f"runs/supply/{corner}_lo", deck(corner, FINAL, code, vdd=1.08)))
    high = current(run(f"runs/supply/{corner}_hi", deck(corner, FINAL, code, vdd=1.32)))
    print(f"{corner} code {code}: 1.08 V {low:.4f} 1.32 V {high:.4f} change {100*(high/low-1):.2f} %")

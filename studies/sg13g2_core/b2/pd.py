#!/usr/bin/env python3
from b2lib import deck, run, current, CORNERS
from final import FINAL

# POWER-DOWN AND RELEASE
# pd is high from time zero with the supply ramp, and falls at 200 us.
for corner, code in (("typical", 4), ("fast_hot", 0), ("slow_cold", 7), ("fast_85c", 0)):
    v = CORNERS[corner]["vdd"]
    probes = ("meas tran ipd avg i(vdd) from=150u to=199u\nmeas tran vcpoff find v(vcp) at=199u\n"
              "meas tran vswoff find v(vsw) at=199u\nmeas tran suoff find v(su) at=199u\n"
              "meas tran ion find i(x1.vmeas) at=199u\nprint ipd vcpoff vswoff suoff")
    text = deck(corner, FINAL, code, pd_wave=f"pwl(0 {v} 200u {v} 200.1u 0)", tstop=260,
                probes=probes.replace("meas tran ion find i(x1.vmeas) at=199u\n", ""))
    text = text.replace(f"tran 20n 260u uic", "tran 20n 260u uic\nmeas tran tup when @n.x1.xmn1.nsg13_lv_nmos[ids]=1e-6 rise=1 from=200u\nprint tup")
    t = run(f"runs/pd/{corner}", text)
    print(f"{corner}: pd high idd {-t['ipd']*1e9:.2f} nA vcp {t['vcpoff']:.3f} vsw {t['vswoff']:.3f} su {t['suoff']:.3f}; "
          f"after release I={current(t):.3f} uA, MN1 reaches 1 uA {1e6*(t.get('tup', float('nan'))-200e-6):.2f} us after pd falls")

"""Single-device VGS and VDSAT (PSP vdss) at fixed current, VDS and VSB."""
import os, sys
from simlib import CORNERS, ROOT, model_lines, run, values

I_CORE = 2.1e-6

# name, type, w, l, current, |vds| (None = diode), vsb
CASES = [
    ("n10_1",      "n", 10, 1,   I_CORE,     0.3,  0.0),
    ("n10_1_dio",  "n", 10, 1,   I_CORE,     None, 0.0),
    ("n5_1",       "n", 5,  1,   I_CORE,     0.3,  0.0),
    ("n20_1",      "n", 20, 1,   I_CORE,     0.3,  0.0),
    ("n10_1_u8",   "n", 10, 1,   I_CORE / 8, 0.3,  0.0),
    ("n10_1_u8s",  "n", 10, 1,   I_CORE / 8, 0.3,  0.06),
    ("nc10_05",    "n", 10, 0.5, I_CORE,     0.3,  0.0),
    ("nc10_05s15", "n", 10, 0.5, I_CORE,     0.3,  0.15),
    ("nc10_05s25", "n", 10, 0.5, I_CORE,     0.3,  0.25),
    ("nc10_05s30", "n", 10, 0.5, I_CORE,     0.3,  0.30),
    ("nc20_05s30", "n", 20, 0.5, I_CORE,     0.3,  0.30),
    ("p8_2",       "p", 8,  2,   I_CORE,     0.3,  0.0),
    ("p4_4",       "p", 4,  4,   I_CORE,     0.3,  0.0),
    ("p2_8",       "p", 2,  8,   I_CORE,     0.3,  0.0),
    ("p8_1",       "p", 8,  1,   I_CORE,     0.3,  0.0),
    ("p16_2",      "p", 16, 2,   I_CORE,     0.3,  0.0),
    ("p8_2_dio",   "p", 8,  2,   I_CORE,     None, 0.0),
    ("pc8_05s30",  "p", 8,  0.5, I_CORE,     0.3,  0.30),
    ("pc4_05s30",  "p", 4,  0.5, I_CORE,     0.3,  0.30),
]

PARAMS = ["ids", "vgs", "vds", "vsb", "vth", "vdss", "vsat"]


def case_lines(name, kind, w, l, current, vds, vsb):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    sign = 1 if kind == "n" else -1
    lines = []
    # source at 0, bulk at -vsb for NMOS and +vsb for PMOS
    lines.append(f"vb_{name} b_{name} 0 {-sign * vsb}")
    if vds is None:
        lines.append(f"x{name} d_{name} d_{name} 0 b_{name} {model} w={w}u l={l}u")
        if kind == "n":
            lines.append(f"i_{name} rail_p d_{name} {current}")
        else:
            lines.append(f"i_{name} d_{name} rail_n {current}")
    else:
        lines.append(f"vd_{name} d_{name} 0 {sign * vds}")
        lines.append(f"vg_{name} g_{name} 0 0")
        lines.append(f"x{name} d_{name} g_{name} 0 b_{name} {model} w={w}u l={l}u")
    return lines


def find_lines(name, kind, current, vds):
    """Sweep the gate, find the set current, then hold the gate there."""
    if vds is None:
        return []
    sign = 1 if kind == "n" else -1
    return [f"dc vg_{name} {-sign * 0.3} {sign * 1.2} {sign * 0.0002}",
            f"meas dc vgfound_{name} when i(vd_{name})={-sign * current}",
            f"alter vg_{name} dc = $&vgfound_{name}"]


def deck(corner):
    body = ["single devices at fixed current", model_lines(corner).rstrip(),
            "vrp rail_p 0 3", "vrn rail_n 0 -3"]
    control = [".control"]
    for case in CASES:
        body += case_lines(*case[:2], *case[2:])
        control += find_lines(case[0], case[1], case[4], case[5])
    control.append("op")
    for case in CASES:
        inner = "nsg13_lv_nmos" if case[1] == "n" else "nsg13_lv_pmos"
        for param in PARAMS:
            control.append(f"let {case[0]}__{param} = @n.x{case[0]}.{inner}[{param}]")
            control.append(f"print {case[0]}__{param}")
    control += [".endc", ".end"]
    return "\n".join(body + control) + "\n"


def main():
    corners = sys.argv[1:] or ["typical", "slow_cold", "fast_hot", "fast_85c"]
    results = {}
    for corner in corners:
        output = run(os.path.join(ROOT, "runs", "devices", corner), deck(corner))
        results[corner] = values(output)
    print(f"{'case':12s} {'corner':10s} " + " ".join(f"{p:>9s}" for p in PARAMS))
    for case in CASES:
        for corner in corners:
            row = results[corner]
            print(f"{case[0]:12s} {corner:10s} " +
                  " ".join(f"{row[case[0] + '__' + p]:9.4g}" for p in PARAMS))


if __name__ == "__main__":
    main()

import os, re, subprocess

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
ROOT = os.path.dirname(os.path.abspath(__file__))

# CORNERS
CORNERS = {
    "typical":   {"mos": "mos_tt", "res": "res_typ", "temp": 27,  "vdd": 1.20},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "temp": -40, "vdd": 1.08},
    "fast_hot":  {"mos": "mos_ff", "res": "res_bcs", "temp": 125, "vdd": 1.32},
    "slow_0c":   {"mos": "mos_ss", "res": "res_wcs", "temp": 0,   "vdd": 1.08},
    "fast_85c":  {"mos": "mos_ff", "res": "res_bcs", "temp": 85,  "vdd": 1.32},
}

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
osdi '{PDK}/osdi/psp103.osdi'
osdi '{PDK}/osdi/r3_cmc.osdi'
"""

# SIZES OF FORM B2
# Widths and lengths in um. Units of MN2 are repeated instances, never m=.
SIZES = {
    "MN1": (3, 1), "MN2": (3, 1), "K": 6,
    "MNC1": (6, 0.5), "MNC2": (10, 0.5),
    "MP1": (4, 4), "MP2": (4, 4), "MPC1": (16, 0.5), "MPC2": (16, 0.5),
    "MVN": (3, 4), "MVQ": (2, 8), "MVP": (2, 0.5),
    "MH": (4, 0.13), "MT": (16, 0.13), "MPD1": (0.42, 0.5),
    "MS1": (0.42, 8), "MS5": (0.42, 8), "MS2": (0.42, 1), "MS4": (0.42, 1), "MS3": (40, 1),
    "RV": 0, "RW": 1.5, "RF": 20.0, "RS": 2.0, "RFN": 1,
}

# Devices held to the margin rule. Switches, start-up and MVQ (triode by design) are left out.
RULED = ["MN1", "MN2", "MNC1", "MNC2", "MP1", "MP2", "MPC1", "MPC2", "MVN", "MVP"]


def core(sizes, ideal_trim_length=None):
    s = dict(SIZES, **sizes)
    n = lambda name: f"w={s[name][0]}u l={s[name][1]}u"
    lines = [".subckt coreb2 vdd vss pd t1 t2 t3 t4 t5 t6 t7 x1 x2 n1 pg vcp vsw rs su"]
    lines += ["* POWER-DOWN HEADER",
              f"XMH vsw pd vdd vdd sg13_lv_pmos {n('MH')}",
              f"XMPD1 x1 pd vss vss sg13_lv_nmos {n('MPD1')}",
              "* PMOS MIRROR",
              f"XMP1 y1 pg vsw vdd sg13_lv_pmos {n('MP1')}",
              f"XMP2 y2 pg vsw vdd sg13_lv_pmos {n('MP2')}",
              f"XMPC1 n1 vcp y1 vdd sg13_lv_pmos {n('MPC1')}",
              f"XMPC2 pg vcp y2 vdd sg13_lv_pmos {n('MPC2')}",
              "* NMOS PAIR",
              f"XMNC1 n1 n1 x1 vss sg13_lv_nmos {n('MNC1')}",
              f"XMNC2 pg n1 x2 vss sg13_lv_nmos {n('MNC2')}",
              f"XMN1 x1 x1 vss vss sg13_lv_nmos {n('MN1')}"]
    lines += [f"XMN2_{k} x2 x1 rs vss sg13_lv_nmos {n('MN2')}" for k in range(1, s["K"] + 1)]
    lines.append("* DEGENERATION AND TRIM")
    if ideal_trim_length is not None:
        lines.append(f"XRF rs vss vss rhigh w={s['RW']}u l={ideal_trim_length}u")
    else:
        # fixed part as RFN equal pieces in series
        top = "rs"
        for k in range(1, s["RFN"] + 1):
            bottom = f"f{k}" if k < s["RFN"] else "r1"
            lines.append(f"XRF{k} {top} {bottom} vss rhigh w={s['RW']}u l={s['RF'] / s['RFN']:.4f}u")
            top = bottom
        for k in range(1, 8):
            bottom = f"r{k + 1}" if k < 7 else "vss"
            lines.append(f"XR{k} r{k} {bottom} vss rhigh w={s['RW']}u l={s['RS']}u")
            lines.append(f"XMT{k} r{k} t{k} {bottom} vss sg13_lv_nmos {n('MT')}")
    lines += ["* VCP BIAS",
              f"XMVN vcp x1 vss vss sg13_lv_nmos {n('MVN')}",
              f"XMVQ q vcp vsw vdd sg13_lv_pmos {n('MVQ')}",
              (f"XMVP vg vg q vdd sg13_lv_pmos {n('MVP')}\nXRV vg vcp vss rhigh w=0.5u l={s['RV']}u"
               if s["RV"] else f"XMVP vcp vcp q vdd sg13_lv_pmos {n('MVP')}"),
              "* START-UP",
              f"XMS1 sm vss vsw vdd sg13_lv_pmos {n('MS1')}",
              f"XMS5 su vss sm vdd sg13_lv_pmos {n('MS5')}",
              f"XMS2 pg su vss vss sg13_lv_nmos {n('MS2')}",
              f"XMS4 vcp su vss vss sg13_lv_nmos {n('MS4')}",
              f"XMS3 su x1 vss vss sg13_lv_nmos {n('MS3')}",
              ".ends"]
    return "\n".join(lines) + "\n"


def inst(device):
    name = "mn2_1" if device == "MN2" else device.lower()
    kind = "p" if device.startswith("MP") or device in ("MVQ", "MVP", "MH") else "n"
    return f"@n.x1.x{name}.nsg13_lv_{kind}mos"


def deck(corner, sizes=None, code=4, vdd=None, temp=None, mismatch=False, ideal_trim_length=None,
         tstop=120, pd_wave=None, extra="", probes=None, units=False):
    c = CORNERS[corner]
    s = dict(SIZES, **(sizes or {}))
    vdd = c["vdd"] if vdd is None else vdd
    temp = c["temp"] if temp is None else temp
    mos = c["mos"] + ("_mismatch" if mismatch else "")
    devices = list(RULED) + ["MVQ"]
    if units:
        devices += [f"MN2_{k}" for k in range(2, s["K"] + 1)]
    probe = lambda d: (f"@n.x1.x{d.lower()}.nsg13_lv_nmos" if d.startswith("MN2_") else inst(d))
    trims = "\n".join(f"vt{k} t{k} 0 {'pwl(0 0 10u %g)' % vdd if k <= code else 0}" for k in range(1, 8))
    pd = pd_wave or "0"
    saves = " ".join(f"{probe(d)}[vds] {probe(d)}[vdss] {probe(d)}[ids]" for d in devices)
    prints = "\n".join(f"print {probe(d)}[vds][n] {probe(d)}[vdss][n] {probe(d)}[ids][n]" for d in devices)
    return f"""* form b2 core {corner}
.lib "{PDK}/models/cornerMOSlv.lib" {mos}
.lib "{PDK}/models/cornerRES.lib" {c["res"]}
.temp {temp}
{core(s, ideal_trim_length)}
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd 0 {pd}
{trims}
X1 vdd 0 pd t1 t2 t3 t4 t5 t6 t7 x1 x2 n1 pg vcp vsw rs su coreb2
{extra}
.control
save all {saves}
tran 20n {tstop}u uic
let n = length(time) - 1
print v(x1)[n] v(x2)[n] v(n1)[n] v(pg)[n] v(vcp)[n] v(vsw)[n] v(rs)[n] v(su)[n] v(x1.y1)[n] v(x1.y2)[n] i(vdd)[n]
{prints}
{probes or ''}
.endc
.end
"""


def run(folder, text, seed=None):
    os.makedirs(folder, exist_ok=True)
    if seed is not None:
        # set rndseed in .spiceinit did not repeat the draws, so the seed goes in the deck
        first, rest = text.split("\n", 1)
        text = f"{first}\n.option seed={seed}\n{rest}"
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines()
           if re.search(r"error|singular|timestep too small|not converge", line, re.I)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:5]} rc={result.returncode}")
    table = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            table[match.group(1)] = float(match.group(2))
    return table


def margins(table, sizes=None, units=False):
    """Margin VDS - VDSAT in mV and current in uA of each ruled device."""
    s = dict(SIZES, **(sizes or {}))
    devices = list(RULED) + ["MVQ"]
    if units:
        devices += [f"MN2_{k}" for k in range(2, s["K"] + 1)]
    result = {}
    for d in devices:
        key = f"@n.x1.x{d.lower()}.nsg13_lv_nmos" if d.startswith("MN2_") else inst(d)
        vds = abs(table[f"{key}[vds][n]"])
        vdss = abs(table[f"{key}[vdss][n]"])
        result[d] = ((vds - vdss) * 1e3, abs(table[f"{key}[ids][n]"]) * 1e6)
    return result


def current(table):
    return abs(table["@n.x1.xmn1.nsg13_lv_nmos[ids][n]"]) * 1e6


def least(marg):
    ruled = {d: m for d, (m, i) in marg.items() if d != "MVQ"}
    worst = min(ruled, key=ruled.get)
    return worst, ruled[worst]

import os, re, subprocess

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
ROOT = os.path.dirname(os.path.abspath(__file__))

# CORNERS
CORNERS = {
    "typical":   {"mos": "mos_tt", "res": "res_typ", "temp": 27,  "vdd": 1.20},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "temp": -40, "vdd": 1.08},
    "fast_hot":  {"mos": "mos_ff", "res": "res_bcs", "temp": 125, "vdd": 1.32},
    "slow_0c":   {"mos": "mos_ss", "res": "res_typ", "temp": 0,   "vdd": 1.08},
    "fast_85c":  {"mos": "mos_ff", "res": "res_typ", "temp": 85,  "vdd": 1.32},
}

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
osdi '{PDK}/osdi/psp103.osdi'
osdi '{PDK}/osdi/r3_cmc.osdi'
"""


def model_lines(corner):
    c = CORNERS[corner]
    return (f'.lib "{PDK}/models/cornerMOSlv.lib" {c["mos"]}\n'
            f'.lib "{PDK}/models/cornerRES.lib" {c["res"]}\n'
            f'.temp {c["temp"]}\n')


def run(folder, deck):
    """One deck a folder, one thread a run. Any error line fails the run."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines()
           if re.search(r"error|singular|timestep too small|not converge", line, re.I)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:5]} rc={result.returncode}")
    return output


def values(output):
    """Lines 'name = value' printed by the control section."""
    table = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            table[match.group(1)] = float(match.group(2))
    return table

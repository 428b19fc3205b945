#!/usr/bin/env python3
"""Which nets' wiring resistance moves the block's outputs.

Reads one run folder of the op bench that `signoff sim` left on a netlist extracted with
parasitics rc (its run.sp and cells.spice), writes a copy of the netlist for each group of
nets with the wire resistors of those nets set to 1 mOhm, runs ngspice on each copy, and
prints sink and source output 1 of each. The groups `rc` (none set) and `none` (all set)
bound the move. Net names are the part of the extracted node name before '__'.

    python3 zero_nets.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is, for example, OUT/spec/op/typical of `signoff sim CONFIG op --corner typical
--out OUT`, with CONFIG a copy of signoff/bias_generator_sky130.toml that gives both cells
parasitics = "rc". One ngspice run at a time, each in a folder of its own under OUT_FOLDER.
"""
import os
import re
import subprocess
import sys

CHAIN = {'xcore_r%d' % k for k in range(1, 8)} | {'xcore_rs'}
GROUPS = [
    ('rc', lambda n: False),
    ('none', lambda n: True),
    ('chain', lambda n: n in CHAIN),
    ('vss', lambda n: n == 'vss'),
    ('vdd', lambda n: n == 'vdd'),
    ('vsw', lambda n: n == 'vsw'),
    ('gn gp vcn vcp ng pg', lambda n: n in ('gn', 'gp', 'vcn', 'vcp', 'ng', 'pg')),
    ('sn sp fp fn rn rp', lambda n: n[:2] in ('sn', 'sp') or n in ('fp', 'fn', 'rn', 'rp')),
]


def net(node):
    return node.split('__')[0]


def run(run_folder, out_folder, tag, zeroed):
    cells = open(os.path.join(run_folder, 'cells.spice')).read().splitlines()
    deck = open(os.path.join(run_folder, 'run.sp')).read()
    folder = os.path.join(out_folder, re.sub(r'\W+', '_', tag))
    os.makedirs(folder, exist_ok=True)
    lines = []
    for line in cells:
        if line.startswith('R') and zeroed(net(line.split()[1])):
            fields = line.split()
            fields[3] = '1e-3'
            line = ' '.join(fields)
        lines.append(line)
    with open(os.path.join(folder, 'cells.spice'), 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    with open(os.path.join(folder, 'run.sp'), 'w') as handle:
        handle.write(deck)
    result = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, capture_output=True,
                            text=True, timeout=3600)
    figures = []
    for name in ('op_isnk1_ua', 'op_isrc1_ua'):
        found = re.search(name + r'\s*=\s*([0-9.eE+-]+)', result.stdout)
        if not found:
            sys.exit(f'{tag}: no {name} in the ngspice output')
        figures.append(float(found.group(1)))
    return figures


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run_folder, out_folder = sys.argv[1:]
    for tag, zeroed in GROUPS:
        sink, source = run(run_folder, out_folder, tag, zeroed)
        print(f'{tag:24s} isnk1 {sink:.5f} uA  isrc1 {source:.5f} uA')


if __name__ == '__main__':
    main()

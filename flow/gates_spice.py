#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_spice.py : write the mapped controller as a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import sys


def read_cells(path):
    cells = {}
    name = None
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == '.subckt':
            name = words[1]
            cells[name] = {'pins': words[2:], 'text': [line]}
        elif name:
            cells[name]['text'].append(line)
            if words and words[0].lower() == '.ends':
                name = None
    return cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('netlist', help='Yosys JSON netlist')
    parser.add_argument('library', help="the kit's stdcell SPICE file")
    parser.add_argument('output')
    parser.add_argument('--top', default='control')
    parser.add_argument('--name', default='control_gates')
    args = parser.parse_args()

    module = json.load(open(args.netlist))['modules'][args.top]
    library = read_cells(args.library)

    # bit-blasted port names, index appended without a separator
    names = {}
    ports = []
    for port, info in module['ports'].items():
        bits = info['bits']
        for index, bit in enumerate(bits):
            net = port if len(bits) == 1 else f'{port}{index}'
            if not isinstance(bit, int):
                sys.exit(f'port {net} is tied to a constant')
            if bit in names:
                sys.exit(f'port {net} shares a net with {names[bit]}')
            names[bit] = net
            ports.append(net)

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f'constant {bit} left in the netlist')
        return names.setdefault(bit, f'n{bit}')

    lines = []
    used = []
    for index, (cell, info) in enumerate(sorted(module['cells'].items())):
        kind = info['type']
        if kind not in library:
            sys.exit(f'cell {kind} is not in {args.library}')
        if kind not in used:
            used.append(kind)
        pins = []
        for pin in library[kind]['pins']:
            if pin == 'VDD':
                pins.append('vddd')
            elif pin == 'VSS':
                pins.append('vss')
            else:
                pins.append(net(info['connections'][pin][0]))
        lines.append(f'xg{index} {" ".join(pins)} {kind}\n')

    with open(args.output, 'w') as out:
        out.write('* control_gates.spice : controller mapped onto sg13g2 standard cells\n')
        out.write(f'* {len(lines)} cells, written by flow/gates_spice.py\n\n')
        for kind in sorted(used):
            out.writelines(library[kind]['text'])
            out.write('\n')
        out.write(f'.subckt {args.name} {" ".join(ports)} vddd vss\n')
        out.writelines(lines)
        out.write(f'.ends {args.name}\n')
    print(f'{args.output}: {len(lines)} cells')


if __name__ == '__main__':
    main()

#!/usr/bin/env python3
# hasp_div5 schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_div5/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_div5.sch')

PORTS = [('vddd', 'inout'), ('vss', 'inout'), ('fs', 'in'), ('ref', 'out'), ('strobe_early', 'out'),
         ('strobe_late', 'out')]

# output decode, each a nand of two counter bits
DECODE = [('strobe_early', 'q0', 'q1b'), ('ref', 'q0', 'q1'), ('strobe_late', 'q1', 'q2')]

# estimated wire loads in fF, from floorplan.md
WIRES = {'fsb': 3, 'fsi': 3, 'q0': 1.5, 'q1': 2, 'q2': 1.5, 'q1b': 1, 'd0': 0.5, 'ref': 4, 'strobe_early': 4,
         'strobe_late': 4}


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vddd')
    sheet.ports(PORTS)

    sheet.section('clock buffer shared by the three flops')
    sheet.inverter('fs', 'fsb', '2x: drives 12 pass gates', wn=0.84, wp=1.68)
    sheet.inverter('fsb', 'fsi', '2x: drives 12 pass gates', wn=0.84, wp=1.68)

    # flops clocked by fsb, so they capture on the falling fs edge
    sheet.section('counter 000 100 110 011 001, next q0 = nor(q1, q2)')
    sheet.nor(['q1', 'q2'], 'd0', 'min, feeds one pass gate', stack=['d0_p'], why_p='2x stack of 0.84')
    sheet.flop('d0', 'q0', 'q0b', 'fsb', 'fsi', 'f0')
    sheet.flop('q0', 'q1', 'q1b', 'fsb', 'fsi', 'f1')
    sheet.flop('q1', 'q2', 'q2b', 'fsb', 'fsi', 'f2')

    # same gate pair on every output to match the delays
    sheet.section('decode')
    for net, a, b in DECODE:
        sheet.nand([a, b], f'{net}_b', '2x: series pair', wn=0.84, wp=0.84, stack=[f'{net}_n'],
                   why_p='matches the nmos stack')
        if net == 'ref':
            sheet.inverter('ref_b', 'ref', '3x: detector and logic clock', wn=1.26, wp=2.52)
        else:
            sheet.inverter(f'{net}_b', net, '2x: 20 fF wire and gates', wn=0.84, wp=1.68)

    sheet.wires(WIRES.items())

    sheet.write(output)


if __name__ == '__main__':
    main(build)

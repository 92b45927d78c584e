#!/usr/bin/env python3
# hasp_aliasdiv schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_aliasdiv/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_aliasdiv.sch')

PORTS = [('vddd', 'inout'), ('vss', 'inout'), ('alias', 'in'), ('div2', 'in'), ('fb', 'out')]

# estimated wire loads in fF, from floorplan.md
WIRES = {'clk': 2, 'alias_b': 2, 'q': 1, 'qb': 1, 'follow': 1, 'pick_div': 0.5, 'pick_one': 0.5, 'fb': 4}


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vddd')
    sheet.ports(PORTS)

    sheet.section('alias buffer, also the flop clock')
    sheet.inverter('alias', 'alias_b', 'min input load', why_p='2x nmos: mobility')
    sheet.inverter('alias_b', 'clk', '2x: clock and follow path', wn=0.84, wp=1.68)

    sheet.section('toggle flop, d = qb')
    sheet.flop('qb', 'q', 'qb', 'clk', 'alias_b', 't')

    # two stages, so fb follows alias with the delay of the flop path
    sheet.section('follow path')
    sheet.inverter('clk', 'follow_b', 'min: delay match')
    sheet.inverter('follow_b', 'follow', 'min: delay match')

    sheet.section('select')
    sheet.inverter('div2', 'div2_b', 'min, static select')
    sheet.nand(['div2', 'q'], 'pick_div', '2x: series pair', stack=['pick_div_n'], why_p='matches the nmos stack')
    sheet.nand(['div2_b', 'follow'], 'pick_one', '2x: series pair', stack=['pick_one_n'],
               why_p='matches the nmos stack')
    sheet.nand(['pick_div', 'pick_one'], 'fb', '4x: drives detector and logic', wn=1.68, wp=1.68, stack=['fb_n'])

    sheet.wires(WIRES.items())

    sheet.write(output)


if __name__ == '__main__':
    main(build)

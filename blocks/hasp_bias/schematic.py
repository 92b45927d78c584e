#!/usr/bin/env python3
# hasp_bias schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet  # noqa: E402

GENERATOR = 'blocks/hasp_bias/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_bias.sch')

PORTS = [('vdda', 'inout'), ('vss', 'inout'), ('ib_ring', 'out'), ('ib_pp', 'out'), ('ib_pi', 'out'),
         ('vmid', 'out'), ('vpref', 'out')]

# core devices, 10 uA a unit
CORE_LENGTH = 2
P_WIDTH = 8
N_WIDTH = 2
CORE_RESISTOR_LENGTH = 3.95

# divider legs for vmid and vpref
DIVIDER_LENGTH = 9.5

# estimated wire loads in um of route at 0.2 fF/um, from floorplan.md
WIRES = {'pg': 60, 'ng': 40, 'nr': 10, 'st': 10, 'ib_ring': 30, 'ib_pp': 30, 'ib_pi': 30, 'vmid': 25, 'vpref': 25}


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vdda')
    sheet.ports(PORTS)
    lvt = 'pfet_01v8_lvt'
    length = CORE_LENGTH

    sheet.section('beta multiplier core')
    sheet.pmos('pg', 'pg', 'vdda', P_WIDTH, length, 'unit 10 uA, long L: mirror accuracy', model=lvt, name='M3')
    sheet.pmos('ng', 'pg', 'vdda', P_WIDTH, length, '1:1 with M3', model=lvt, name='M4')
    sheet.nmos('pg', 'ng', 'nr', N_WIDTH, length, 'K = 4, sets delta Vgs', mult=4, name='M2')
    sheet.nmos('ng', 'ng', 'vss', N_WIDTH, length, 'unit diode, long L: low offset', name='M1')
    sheet.resistor('res_xhigh_po_0p69', 'nr', 'vss', CORE_RESISTOR_LENGTH, '12.4k: 10 uA core current', name='R1')

    sheet.section('start-up')
    sheet.pmos('st', 'vss', 'vdda', 0.42, 10, 'weak pull-up, about 1 uA', name='M5')
    sheet.nmos('st', 'ng', 'vss', N_WIDTH, length, 'copy of M1, 10 uA overrides M5', name='M6')
    sheet.nmos('pg', 'st', 'ng', 0.42, 0.5, 'kick pg to ng, off when running', name='M7')

    sheet.section('current outputs')
    sheet.pmos('ib_ring', 'pg', 'vdda', P_WIDTH, length, '2x unit: 20 uA', mult=2, model=lvt, name='M8')
    sheet.pmos('ib_pp', 'pg', 'vdda', P_WIDTH, length, '1x unit: 10 uA', model=lvt, name='M9')
    sheet.pmos('ib_pi', 'pg', 'vdda', P_WIDTH, length, '1x unit: 10 uA', model=lvt, name='M10')

    sheet.section('vmid and vpref dividers')
    sheet.resistor('res_xhigh_po_0p69', 'vdda', 'vmid', DIVIDER_LENGTH,
                   'equal pair, 30k: 15k source for pump return', name='R2')
    sheet.resistor('res_xhigh_po_0p69', 'vmid', 'vss', DIVIDER_LENGTH, 'same as R2', name='R3')
    sheet.mim('vmid', 'vss', 30, 30, '2 x 1.85 pF decoupling', tiles=2, name='C1')
    sheet.resistor('res_xhigh_po_0p69', 'vdda', 'vpref', DIVIDER_LENGTH,
                   'equal pair, 30k: 15k source for pump return', name='R4')
    sheet.resistor('res_xhigh_po_0p69', 'vpref', 'vss', DIVIDER_LENGTH, 'same as R4', name='R5')
    sheet.mim('vpref', 'vss', 30, 30, '2 x 1.85 pF, takes pump return', tiles=2, name='C2')

    sheet.section('wire loads from floorplan.md, delete once drawn')
    for net, length in WIRES.items():
        sheet.wire(net, round(0.2 * length), f'{length} um')

    sheet.write(output)
    print(f'wrote {output}')


if __name__ == '__main__':
    build(*sys.argv[1:2])

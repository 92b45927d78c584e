#!/usr/bin/env python3
# hasp_bias schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_bias/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_bias.sch')

PORTS = [('vdda', 'inout'), ('vss', 'inout'), ('ib_ring', 'out'), ('ib_pp', 'out'), ('ib_pi', 'out'),
         ('vmid', 'out'), ('vpref', 'out')]

# core devices, 10 uA a unit
CORE_LENGTH = 2
P_WIDTH = 8
N_WIDTH = 2
CORE_RESISTOR_LENGTH = 3.95

# ring reference, a PTAT share plus Vgs over a high_po resistor
PTAT_SHARE_WIDTH = 2.66
VGS_WIDTH = 32
VGS_LENGTH = 0.5
VGS_MULT = 4
VGS_RESISTOR_LENGTH = 53.4

# divider legs for vmid and vpref
DIVIDER_LENGTH = 9.5

# gate filter of the pump outputs, about 58k and 3.7 pF
FILTER_LENGTH = 20

# estimated wire loads in um of route at 0.2 fF/um, from floorplan.md
WIRES = {'pg': 70, 'pgf': 40, 'ng': 40, 'nr': 10, 'st': 10, 'vgs_d': 15, 'vgs_g': 20, 'ctat': 20, 'ib_ring': 30, 'ib_pp': 30, 'ib_pi': 30, 'vmid': 25, 'vpref': 25}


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

    # Hold pg on a capacitor. Without it the core wanders by a few mV at about 9 MHz in the whole
    # deck, and the ring's frequency follows it through the reference.
    sheet.mim('pg', 'vdda', 30, 30, '2 x 1.85 pF: steadies the core gate', tiles=2, name='C4')

    sheet.section('start-up')
    sheet.pmos('st', 'vss', 'vdda', 0.42, 10, 'weak pull-up, about 1 uA', name='M5')
    sheet.nmos('st', 'ng', 'vss', N_WIDTH, length, 'copy of M1, 10 uA overrides M5', name='M6')
    sheet.nmos('pg', 'st', 'ng', 0.42, 0.5, 'kick pg to ng, off when running', name='M7')

    # M11 feeds M12 from the started core, so the M12 and M13 loop needs no start-up of its own.
    sheet.section('ring reference')
    sheet.pmos('vgs_d', 'pg', 'vdda', P_WIDTH, length, 'unit 10 uA PTAT into M12', model=lvt, name='M11')
    sheet.nmos('vgs_d', 'vgs_g', 'vss', VGS_WIDTH, VGS_LENGTH, 'W/L 256, weak inversion: Vgs -0.67 mV/K',
               mult=VGS_MULT, model='nfet_01v8_lvt', name='M12')
    sheet.nmos('ctat', 'vgs_d', 'vgs_g', 8, 1, 'follower, lvt for headroom at 1.71 V', model='nfet_01v8_lvt',
               name='M13')
    sheet.resistor('res_high_po_0p69', 'vgs_g', 'vss', VGS_RESISTOR_LENGTH, '28k, tc +0.05 %/K adds to CTAT',
                   name='R6')
    sheet.pmos('ctat', 'ctat', 'vdda', P_WIDTH, length, 'CTAT diode, about 16.7 uA', mult=2, model=lvt, name='M14')
    sheet.pmos('ib_ring', 'ctat', 'vdda', P_WIDTH, length, '1:1 with M14', mult=2, model=lvt, name='M15')
    sheet.pmos('ib_ring', 'pg', 'vdda', PTAT_SHARE_WIDTH, length, 'PTAT share 3.3 uA: curvature and corners',
               model=lvt, name='M8')

    # Pump switching kicks the pump inputs every reference cycle. Filter the pump mirrors' gate, so
    # that the kicks do not reach the ring reference through pg.
    sheet.section('current outputs')
    sheet.resistor('res_xhigh_po_0p69', 'pg', 'pgf', FILTER_LENGTH, '58k: gate filter of the pump mirrors',
                   name='R7')
    sheet.mim('pgf', 'vdda', 30, 30, '2 x 1.85 pF, 0.2 us with R7', tiles=2, name='C3')
    sheet.pmos('ib_pp', 'pgf', 'vdda', P_WIDTH, length, '1x unit: 10 uA', model=lvt, name='M9')
    sheet.pmos('ib_pi', 'pgf', 'vdda', P_WIDTH, length, '1x unit: 10 uA', model=lvt, name='M10')

    sheet.section('vmid and vpref dividers')
    sheet.resistor('res_xhigh_po_0p69', 'vdda', 'vmid', DIVIDER_LENGTH,
                   'equal pair, 30k: 15k source for pump return', name='R2')
    sheet.resistor('res_xhigh_po_0p69', 'vmid', 'vss', DIVIDER_LENGTH, 'same as R2', name='R3')
    sheet.mim('vmid', 'vss', 30, 30, '2 x 1.85 pF decoupling', tiles=2, name='C1')
    sheet.resistor('res_xhigh_po_0p69', 'vdda', 'vpref', DIVIDER_LENGTH,
                   'equal pair, 30k: 15k source for pump return', name='R4')
    sheet.resistor('res_xhigh_po_0p69', 'vpref', 'vss', DIVIDER_LENGTH, 'same as R4', name='R5')
    sheet.mim('vpref', 'vss', 30, 30, '2 x 1.85 pF, takes pump return', tiles=2, name='C2')

    sheet.wires((net, round(0.2 * length), f'{length} um') for net, length in WIRES.items())

    sheet.write(output)


if __name__ == '__main__':
    main(build)

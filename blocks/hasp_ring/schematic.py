#!/usr/bin/env python3
# hasp_ring schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_ring/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_ring.sch')

PORTS = ([('vdda', 'inout'), ('vss', 'inout')]
         + [(net, 'in') for net in ('band0', 'band1', 'band2', 'band3', 'vint', 'vmid', 'vprop', 'vpref',
                                    'run', 'ib_ring')]
         + [(f'ph{k}', 'out') for k in range(8)])

# band DAC widths
BASE_WIDTH = 0.42
LSB_WIDTH = 2.02

# V-to-I pairs, tails in 2.5 uA units
INTEGRAL_TAILS = 3
INTEGRAL_PAIR_WIDTH = 10
PROPORTIONAL_PAIR_WIDTH = 5
INTEGRAL_RESISTOR_LENGTH = 8.8
PROPORTIONAL_RESISTOR_LENGTH = 26.5

# control mirrors, 1:8 to the starvers
CONTROL_P_WIDTH = 6
CONTROL_N_WIDTH = 3
RING_RATIO = 8

# stage devices
MAIN_N_WIDTH = 6
MAIN_P_WIDTH = 12
CROSS_N_WIDTH = 1.2
CROSS_P_WIDTH = 2.4
STARVER_WIDTH = 8
STARVER_N_MULT = 3
STARVER_P_MULT = 6

# stage output, main input and cross input of each inverter
RING = [('ph5', 'ph0', 'ph1'), ('ph1', 'ph4', 'ph5'), ('ph2', 'ph5', 'ph6'), ('ph6', 'ph1', 'ph2'),
        ('ph7', 'ph2', 'ph3'), ('ph3', 'ph6', 'ph7'), ('ph4', 'ph7', 'ph0'), ('ph0', 'ph3', 'ph4')]

# estimated wire loads in fF, from floorplan.md
PHASE_WIRE = 4
RAIL_WIRE = 1
WIRES = {'pctl': 10, 'nctl': 10, 'isum': 3, 'vtoi': 2, 'vdump': 2, 'pbias': 2, 'ib_ring': 4,
         'si1': 1, 'si2': 1, 'sp1': 1, 'sp2': 1, 'runb': 1}


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vdda')
    sheet.ports(PORTS)
    lvt_n, lvt_p = 'nfet_01v8_lvt', 'pfet_01v8_lvt'

    sheet.section('input bias and band DAC')
    sheet.nmos('ib_ring', 'ib_ring', 'vss', 2, 1, 'ib_ring diode, 20 uA at 2.5 uA/um, 2x L: flicker', mult=4)
    sheet.nmos('isum', 'ib_ring', 'vss', BASE_WIDTH, 1, '1 uA base, with the V-to-I offset sets band 0')
    for k in range(4):
        sheet.nmos(f'dac{k}', 'ib_ring', 'vss', LSB_WIDTH, 1, f'band LSB x{2 ** k}, 2x L: flicker', mult=2 ** k)
        sheet.nmos('isum', f'band{k}', f'dac{k}', 1, 0.15, 'switch, small drop')

    sheet.section('V-to-I')
    sheet.nmos('pbias', 'ib_ring', 'vss', 2, 1, '10 uA to the pair tails', mult=2)
    sheet.pmos('pbias', 'pbias', 'vdda', 4, 1, 'tail diode 2.5 uA a unit, lvt for headroom', mult=4, model=lvt_p)
    sheet.pmos('si1', 'pbias', 'vdda', 4, 1, f'tail {INTEGRAL_TAILS * 2.5} uA, 2x L: flicker',
               mult=INTEGRAL_TAILS, model=lvt_p)
    sheet.pmos('si2', 'pbias', 'vdda', 4, 1, 'same as vint tail', mult=INTEGRAL_TAILS, model=lvt_p)
    sheet.pmos('vdump', 'vint', 'si1', INTEGRAL_PAIR_WIDTH, 0.5, 'wide for low Vsg, vint up to 1.2 V',
               model=lvt_p, body='si1')
    sheet.pmos('vtoi', 'vmid', 'si2', INTEGRAL_PAIR_WIDTH, 0.5, 'matched to the vint device', model=lvt_p, body='si2')
    sheet.resistor('res_xhigh_po_0p35', 'si1', 'si2', INTEGRAL_RESISTOR_LENGTH, 'sets Kvco_i 150 MHz/V')
    sheet.pmos('sp1', 'pbias', 'vdda', 4, 1, 'tail 2.5 uA, 2x L: flicker', model=lvt_p)
    sheet.pmos('sp2', 'pbias', 'vdda', 4, 1, 'same as vprop tail', model=lvt_p)
    sheet.pmos('vdump', 'vprop', 'sp1', PROPORTIONAL_PAIR_WIDTH, 0.5, 'wide for low Vsg', model=lvt_p, body='sp1')
    sheet.pmos('vtoi', 'vpref', 'sp2', PROPORTIONAL_PAIR_WIDTH, 0.5, 'matched to the vprop device',
               model=lvt_p, body='sp2')
    sheet.resistor('res_xhigh_po_0p35', 'sp1', 'sp2', PROPORTIONAL_RESISTOR_LENGTH, 'sets Kvco_p 50 MHz/V')
    sheet.nmos('vtoi', 'vtoi', 'vss', 2, 1, 'V-to-I diode, 2x L: flicker', mult=2)
    sheet.nmos('isum', 'vtoi', 'vss', 2, 1, '1:1 into the sum', mult=2)
    sheet.nmos('vdump', 'vdump', 'vss', 2, 1, 'matches the drain voltage of the vmid side', mult=2)

    sheet.section('standby switch and control mirrors')
    sheet.nmos('pctl', 'run', 'isum', 4, 0.15, 'run switch, wide for low drop')
    sheet.pmos('pctl', 'run', 'vdda', 1, 0.15, 'holds pctl high in standby')
    sheet.nmos('runb', 'run', 'vss', 0.42, 0.15, 'minimum inverter')
    sheet.pmos('runb', 'run', 'vdda', 0.84, 0.15, 'minimum inverter')
    sheet.nmos('nctl', 'runb', 'vss', 1, 0.15, 'holds nctl low in standby')
    sheet.pmos('pctl', 'pctl', 'vdda', CONTROL_P_WIDTH, 0.35, f'control diode, 1:{RING_RATIO} to the PMOS starvers',
               model=lvt_p)
    sheet.pmos('nctl', 'pctl', 'vdda', CONTROL_P_WIDTH, 0.35, 'copies control current to nctl', model=lvt_p)
    sheet.nmos('nctl', 'nctl', 'vss', CONTROL_N_WIDTH, 0.35, f'NMOS diode, 1:{RING_RATIO} to the NMOS starvers',
               model=lvt_n)

    for node, main, cross in RING:
        k = node[2:]
        sheet.section(f'inverter driving {node}')
        sheet.nmos(node, main, f'vn{k}', MAIN_N_WIDTH, 0.15, 'lvt for speed at 1.71 V', model=lvt_n)
        sheet.pmos(node, main, f'vp{k}', MAIN_P_WIDTH, 0.15, '2x the nfet for equal edges')
        sheet.nmos(node, cross, f'vn{k}', CROSS_N_WIDTH, 0.15, 'cross pair 1/5 of main', model=lvt_n)
        sheet.pmos(node, cross, f'vp{k}', CROSS_P_WIDTH, 0.15, 'cross pair 1/5 of main')
        sheet.nmos(f'vn{k}', 'nctl', 'vss', STARVER_WIDTH, 0.35, 'starver 1:8, narrow for small rail cap',
                   mult=STARVER_N_MULT, model=lvt_n)
        sheet.pmos(f'vp{k}', 'pctl', 'vdda', STARVER_WIDTH, 0.35, 'starver 1:8, narrow for small rail cap',
                   mult=STARVER_P_MULT, model=lvt_p)

    sheet.section('wire loads from floorplan.md, delete once drawn')
    for k in range(8):
        sheet.wire(f'ph{k}', PHASE_WIRE)
    for k in range(8):
        sheet.wire(f'vp{k}', RAIL_WIRE)
        sheet.wire(f'vn{k}', RAIL_WIRE)
    for net, femtofarads in WIRES.items():
        sheet.wire(net, femtofarads)

    sheet.write(output)


if __name__ == '__main__':
    main(build)

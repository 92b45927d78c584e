#!/usr/bin/env python3
# hasp_pump_p schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_pump_p/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_pump_p.sch')

# mirror units, 2 uA per NMOS unit and 8 uA per PMOS unit at the top gear
NMOS_UNIT = (1, 2)
PMOS_UNIT = (6, 2)

# input diode trim for 8 uA at x1
INPUT_TRIM = 1.07

# gp1 stage unit width and the cascode of the source reference
GEAR_P_WIDTH = 3
CASCODE_WIDTH = 4
TOP_MULT = 2

# steering switch widths, four fingers each
STEER_P = 8
STEER_N = 4

PORTS = [('vdda', 'inout'), ('vss', 'inout'), ('up', 'in'), ('upb', 'in'), ('dn', 'in'), ('dnb', 'in'),
         ('gp0', 'in'), ('gp1', 'in'), ('gp2', 'in'), ('pp_en', 'in'), ('ref_lost', 'in'), ('ib_pp', 'in'),
         ('vprop', 'inout'), ('vpref', 'inout')]

# estimated wire loads in um of route at 0.2 fF/um, from floorplan.md
WIRES = {'ib_pp': 40, 'gear_p': 30, 'nb': 60, 'pb': 60, 'pb_stack': 10, 'nb_cascode': 20, 'gp2_off': 5,
         'up_source': 20, 'down_sink': 20, 'vprop': 40, 'vpref': 50,
         'up_gate': 15, 'up_dump': 15, 'down_gate': 15, 'down_dump': 15,
         'on': 10, 'off': 10, 'pp_off': 5}


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vdda')
    sheet.ports(PORTS)
    nw, nl = NMOS_UNIT
    pw, pl = PMOS_UNIT
    lvt = 'pfet_01v8_lvt'

    sheet.section('gp0 stage, x1 or x2')
    sheet.nmos('ib_pp', 'ib_pp', 'vss', nw * INPUT_TRIM, nl, '5 units, trimmed: takes ib_pp', mult=5)
    sheet.nmos('gear_p', 'ib_pp', 'vss', nw, nl, '1 unit: 2 uA fixed')
    sheet.nmos('gear_a_switched', 'ib_pp', 'vss', nw, nl, '1 unit: 2 uA more at gp0')
    sheet.nmos('gear_p', 'gp0', 'gear_a_switched', 0.42, 0.15, 'min: 2 uA switch')

    sheet.section('gp1 stage, x1 or x4 by the diode size')
    sheet.pmos('gear_p', 'gear_p', 'vdda', GEAR_P_WIDTH, pl, '1 unit diode, fixed', model=lvt)
    sheet.pmos('gear_p_switched', 'gear_p', 'vdda', GEAR_P_WIDTH, pl, '3 units: diode x4 while gp1 = 0', mult=3,
               model=lvt)
    sheet.pmos('gear_p', 'gp1', 'gear_p_switched', 0.84, 0.15, 'min: 3 uA switch')
    sheet.pmos('nb_cascode', 'gear_p', 'vdda', GEAR_P_WIDTH, pl, '4 units: 2 to 16 uA', mult=4, model=lvt)

    sheet.section('gp2 stage, x1 or x16 by the diode size')
    sheet.nmos('nb_cascode', 'nb_cascode', 'nb', CASCODE_WIDTH, 0.5, 'lvt: sets the cascode gate',
               mult=TOP_MULT, model='nfet_01v8_lvt')
    sheet.nmos('nb', 'nb', 'vss', nw, nl, '2 units diode, fixed', mult=2)
    sheet.nmos('nb_switched', 'nb', 'vss', nw, nl, '30 units: diode x16 while gp2 = 0', mult=30)
    sheet.nmos('nb', 'gp2_off', 'nb_switched', 0.84, 0.15, '16 uA switch')
    sheet.inverter('gp2', 'gp2_off', 'min: static')
    sheet.note('Codes 6 and 7 give x64 and x128. The gear logic never selects them.')

    sheet.section('source reference, 1/4 of the source')
    sheet.nmos('pb_stack', 'nb', 'vss', nw, nl, '32 units: 1/4 of the sink', mult=32)
    sheet.nmos('pb', 'nb_cascode', 'pb_stack', CASCODE_WIDTH, 0.5, 'lvt cascode: leg Vds equals the diode', mult=4,
               model='nfet_01v8_lvt')
    sheet.pmos('pb', 'pb', 'vdda', pw, pl, '8 units: 1/4 of the source', mult=8, model=lvt)

    sheet.section('steered source and sink, idle current into vpref')
    sheet.pmos('up_source', 'pb', 'vdda', pw, pl, '32 units: 8 to 256 uA', mult=32, model=lvt)
    sheet.pmos('vprop', 'up_gate', 'up_source', STEER_P, 0.15, 'wide: little drop at 256 uA', mult=4)
    sheet.pmos('vpref', 'up_dump', 'up_source', STEER_P, 0.15, 'same as its pair', mult=4)
    sheet.nmos('vprop', 'down_gate', 'down_sink', STEER_N, 0.15, 'wide: little drop at 256 uA', mult=4)
    sheet.nmos('vpref', 'down_dump', 'down_sink', STEER_N, 0.15, 'same as its pair', mult=4)
    sheet.nmos('down_sink', 'nb', 'vss', nw, nl, '128 units: 8 to 256 uA', mult=128)

    sheet.section('filter zero')
    sheet.resistor('res_high_po_1p41', 'vprop', 'vpref', 3.2, '1 kohm, zero of the loop')
    sheet.mim('vprop', 'vpref', 22.2, 22.2, '2 x 1 pF: tau 2 ns with R1', tiles=2)

    sheet.section('steering drivers, both pairs to vpref while off')
    sheet.note('The mirrors stay biased while the pump is off, so the first pulse after on rises is full.')
    sheet.nand(['up', 'on'], 'up_gate', 'stack 2x: 16 um of switch', wn=2.52, wp=2.52,
               why_p='drives 16 um of switch')
    sheet.nor(['off', 'upb'], 'up_dump', 'drives 16 um of switch', wn=1.26, wp=5.04,
              why_p='stack 2x: 16 um of switch')
    sheet.nor(['off', 'dnb'], 'down_gate', 'drives 8 um of switch', wn=0.84, wp=3.36,
              why_p='stack 2x: 8 um of switch')
    sheet.nand(['dn', 'on'], 'down_dump', 'stack 2x: 8 um of switch', wn=1.68, wp=1.68,
               why_p='drives 8 um of switch')

    sheet.section('enable from pp_en and ref_lost')
    sheet.inverter('pp_en', 'pp_off', 'min: static')
    sheet.nor(['pp_off', 'ref_lost'], 'on', 'min: static', stack=['on_stack'])
    sheet.inverter('on', 'off', 'min: static')

    sheet.wires((net, round(0.2 * length), f'{length} um') for net, length in WIRES.items())

    sheet.write(output)


if __name__ == '__main__':
    main(build)

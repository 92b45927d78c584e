#!/usr/bin/env python3
# hasp_pump_i schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_pump_i/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_pump_i.sch')

# mirror units, 0.1 uA each at the top gear
NMOS_UNIT = (1.5, 5)
PMOS_UNIT = (4, 4)

# cascode devices, lvt, and their multiplicities
CASCODE = (1, 0.5)
TOP_MULT = 2
SOURCE_CASCODE_MULT = 16
SINK_CASCODE_MULT = 8

STATIC = 'static, min size'

PORTS = [('vdda', 'inout'), ('vss', 'inout'), ('up', 'in'), ('upb', 'in'), ('dn', 'in'), ('dnb', 'in'),
         ('gi0', 'in'), ('gi1', 'in'), ('gi2', 'in'), ('cal', 'in'), ('cal_up', 'in'), ('cal_dn', 'in'),
         ('preset', 'in'), ('pi_en', 'in'), ('ref_lost', 'in'), ('ib_pi', 'in'), ('vmid', 'in'), ('vint', 'inout')]

# estimated wire loads in fF, from floorplan.md
WIRES = {'vint': 30, 'pump_out': 4, 'replica': 8, 'up_sum': 3, 'down_sum': 3, 'ib_pi': 15,
         'pbias': 10, 'up_bias': 15, 'down_bias': 15, 'down_cascode': 6, 'up_bias_drain': 2, 'up_stack': 2,
         'up_drain': 3, 'down_drain': 3,
         'gear_p': 4, 'gi2_off': 2, 'vmid': 8, 'buffer_mirror': 2, 'buffer_tail': 2,
         'cal_up_leg': 6, 'cal_down_leg': 6, 'cal_up_mid': 1, 'cal_down_mid': 1,
         'cal_up_on_b': 3, 'cal_down_on_b': 2, 'cal_down_on': 3, 'hold': 3, 'hold_b': 3,
         'ref_lost': 3, 'ref_ok': 6, 'up': 4, 'upb': 4, 'dn': 4, 'dnb': 4, 'pi_en': 3}


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vdda')
    sheet.ports(PORTS)
    nw, nl = NMOS_UNIT
    pw, pl = PMOS_UNIT
    cw, cl = CASCODE

    sheet.section('fixed bias for the buffer and the calibration leg')
    sheet.nmos('ib_pi', 'ib_pi', 'vss', nw, nl, '100 units: 10 uA in', mult=100)
    sheet.nmos('pbias', 'ib_pi', 'vss', nw, nl, '10 units: 1 uA to the pmos diode', mult=10)
    sheet.pmos('pbias', 'pbias', 'vdda', pw, pl, '10 units at 1 uA', mult=10)
    sheet.nmos('buffer_tail', 'ib_pi', 'vss', 10, 1, '30 uA tail: sources 12.8 uA', mult=15)
    sheet.nmos('cal_down_leg', 'ib_pi', 'vss', nw, nl, '200 units: 20 uA', mult=200)
    sheet.pmos('cal_up_leg', 'pbias', 'vdda', pw, pl, '200 units: 20 uA', mult=200)

    sheet.section('gi0 stage, x1 or x2')
    sheet.nmos('gear_p', 'ib_pi', 'vss', nw, nl, '1 unit: 0.1 uA fixed')
    sheet.nmos('gear_a_switched', 'ib_pi', 'vss', nw, nl, '1 unit: 0.1 uA more at gi0')
    sheet.nmos('gear_p', 'gi0', 'gear_a_switched', 0.42, 0.15, 'min: 0.1 uA switch')

    sheet.section('gi1 stage, x1 or x4 by the diode size')
    sheet.pmos('gear_p', 'gear_p', 'vdda', pw, pl, '1 unit diode, fixed')
    sheet.pmos('gear_p_switched', 'gear_p', 'vdda', pw, pl, '3 units: diode x4 while gi1 = 0', mult=3)
    sheet.pmos('gear_p', 'gi1', 'gear_p_switched', 0.42, 0.15, 'min: 0.15 uA switch')
    sheet.pmos('down_cascode', 'gear_p', 'vdda', pw, pl, '1 unit: 25 to 200 nA')

    sheet.section('gi2 stage, x1 or x16 by the diode size')
    sheet.nmos('down_cascode', 'down_cascode', 'down_bias', cw, cl, 'lvt: sets the cascode gate',
               mult=TOP_MULT, model='nfet_01v8_lvt')
    sheet.nmos('down_bias', 'down_bias', 'vss', nw, nl, '2 units diode, fixed', mult=2)
    sheet.nmos('down_bias_switched', 'down_bias', 'vss', nw, nl, '30 units: diode x16 while gi2 = 0', mult=30)
    sheet.nmos('down_bias', 'gi2_off', 'down_bias_switched', 0.42, 0.15, 'min: 0.2 uA switch')
    sheet.inverter('gi2', 'gi2_off', STATIC)

    sheet.section('source reference, 1/4 of the source')
    sheet.nmos('up_stack', 'down_bias', 'vss', nw, nl, '32 units: 1/4 of the sink', mult=32)
    sheet.nmos('up_bias', 'down_cascode', 'up_stack', cw, cl, 'lvt cascode: leg Vds equals the diode', mult=4,
               model='nfet_01v8_lvt')
    sheet.pmos('up_bias', 'vmid', 'up_bias_drain', cw, cl, 'lvt cascode on vmid: Vsd as the source', mult=4,
               model='pfet_01v8_lvt')
    sheet.pmos('up_bias_drain', 'up_bias', 'vdda', pw, pl, '32 units: 1/4 of the source', mult=32)

    sheet.section('steered source and sink, idle side to the replica')
    sheet.pmos('up_drain', 'up_bias', 'vdda', pw, pl, '128 units: 0.1 to 12.8 uA', mult=128)
    sheet.pmos('up_sum', 'vmid', 'up_drain', cw, cl, 'lvt cascode on vmid: hides the source drain',
               mult=SOURCE_CASCODE_MULT, model='pfet_01v8_lvt')
    sheet.pmos('pump_out', 'upb', 'up_sum', 0.84, 0.15, 'steer: min L, little charge')
    sheet.pmos('replica', 'up', 'up_sum', 0.84, 0.15, 'steer: same as its pair')
    sheet.nmos('pump_out', 'dn', 'down_sum', 0.42, 0.15, 'steer: min L, little charge')
    sheet.nmos('replica', 'dnb', 'down_sum', 0.42, 0.15, 'steer: same as its pair')
    sheet.nmos('down_sum', 'down_cascode', 'down_drain', cw, cl, 'lvt cascode: hides the sink drain',
               mult=SINK_CASCODE_MULT, model='nfet_01v8_lvt')
    sheet.nmos('down_drain', 'down_bias', 'vss', nw, nl, '128 units: 0.1 to 12.8 uA', mult=128)

    sheet.section('calibration leg, two switches and a guard each way')
    sheet.pmos('cal_up_mid', 'cal_up_on_b', 'cal_up_leg', 1, 0.15, 'series switch, 20 uA')
    sheet.pmos('pump_out', 'cal_up_on_b', 'cal_up_mid', 1, 0.15, 'series switch, 20 uA')
    sheet.nmos('cal_up_mid', 'cal_up_on_b', 'replica', 0.42, 0.15, 'lvt guard: on up to 1.2 V', model='nfet_01v8_lvt')
    sheet.nmos('cal_down_mid', 'cal_down_on', 'cal_down_leg', 0.5, 0.15, 'series switch, 20 uA')
    sheet.nmos('pump_out', 'cal_down_on', 'cal_down_mid', 0.5, 0.15, 'series switch, 20 uA')
    sheet.pmos('cal_down_mid', 'cal_down_on', 'replica', 0.42, 0.35, 'lvt guard: on down to 0.5 V',
               model='pfet_01v8_lvt')
    sheet.nand(['cal', 'cal_up', 'ref_ok'], 'cal_up_on_b', STATIC, wn=0.42)
    sheet.nand(['cal', 'cal_dn', 'ref_ok'], 'cal_down_on_b', STATIC, wn=0.42)
    sheet.inverter('cal_down_on_b', 'cal_down_on', STATIC)

    sheet.section('hold switch with its guard, and the preset switch')
    sheet.note('pi_en and ref_lost only open the hold switch. The mirrors stay biased, so the pump wakes at once.')
    sheet.pmos('vint', 'hold_b', 'pump_out', 2, 0.15, '2 um: 12.8 uA to 1.2 V')
    sheet.nmos('vint', 'hold', 'pump_out', 1, 0.15, 'half the pfet: charge balance')
    sheet.pmos('replica', 'hold', 'pump_out', 0.42, 0.15, 'guard: pump side to replica')
    sheet.nmos('replica', 'hold_b', 'pump_out', 0.42, 0.15, 'guard: pump side to replica')
    sheet.inverter('ref_lost', 'ref_ok', STATIC)
    sheet.nand(['pi_en', 'ref_ok'], 'hold_b', STATIC, wn=0.42)
    sheet.inverter('hold_b', 'hold', STATIC)
    sheet.nmos('vint', 'preset', 'vmid', 0.84, 0.5, 'L=0.5: low leak when open')

    sheet.section('replica buffer, unity gain')
    sheet.nmos('buffer_mirror', 'vint', 'buffer_tail', 20, 0.5, 'lvt, wide: input to 0.5 V', model='nfet_01v8_lvt')
    sheet.nmos('replica', 'replica', 'buffer_tail', 20, 0.5, 'lvt, wide: input to 0.5 V', model='nfet_01v8_lvt')
    sheet.pmos('buffer_mirror', 'buffer_mirror', 'vdda', 4, 1, 'lvt: drains level, output to 1.2 V',
               model='pfet_01v8_lvt')
    sheet.pmos('replica', 'buffer_mirror', 'vdda', 4, 1, 'lvt: drains level, output to 1.2 V',
               model='pfet_01v8_lvt')
    sheet.mim('replica', 'vss', 30, 30, '1.8 pF: holds replica in a pulse')
    sheet.mim('vint', 'vss', 30, 30, '22 tiles of 30 um: 40 pF', tiles=22)

    sheet.wires(WIRES.items())

    sheet.write(output)


if __name__ == '__main__':
    main(build)

#!/usr/bin/env python3
# hasp_detector schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_detector/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_detector.sch')

PORTS = [('vddd', 'inout'), ('vss', 'inout'), ('ref', 'in'), ('fb', 'in'), ('swap', 'in'), ('pd_en', 'in'),
         ('strobe_early', 'in'), ('strobe_late', 'in'), ('up', 'out'), ('upb', 'out'), ('dn', 'out'),
         ('dnb', 'out'), ('wide', 'out'), ('ref_lost', 'out')]

# one-shot timer, trips after about 200 ns without a ref edge
TIMER_RESISTOR_LENGTH = 39
TIMER_CAP_SIDE = 22

# estimated wire loads in fF, from floorplan.md
WIRES = {'lead_ref': 3, 'lead_fb': 3, 'rst': 3, 'rst_b': 2, 'up_sel': 1, 'dn_sel': 1, 'lost_b': 2, 'up_x': 1,
         'dn_x': 1, 'up': 3, 'upb': 3, 'dn': 3, 'dnb': 3, 'wide': 2, 'timer': 2, 'ref_lost': 2, 'ref_d3': 1,
         'clear': 1}


def reset_flop(sheet, clock, q, tag):
    # d = 1 flop with asynchronous reset by rst and rst_b
    clock_b = f'{tag}_ckb'
    sheet.inverter(clock, clock_b, 'min local clock')

    # master needs a pull-up only, because d = 1
    sheet.pmos(f'{tag}_m', clock, 'vddd', 0.42, 0.15, 'min, d = 1 pull-up')
    sheet.nand([f'{tag}_m', 'rst_b'], f'{tag}_mb', 'min, storage node', wn=0.42, wp=0.42, stack=[f'{tag}_mn'])
    sheet.inverter(f'{tag}_mb', f'{tag}_mk', 'min keeper')
    sheet.pass_gate(f'{tag}_mk', f'{tag}_m', clock, clock_b, 'min keeper gate')

    # slave
    sheet.pass_gate(f'{tag}_mb', f'{tag}_s', clock, clock_b, 'min pass gate')
    sheet.nor([f'{tag}_s', 'rst'], q, '2x: drives mux, reset, flop', wn=0.84, wp=1.68, stack=[f'{tag}_sp'],
              why_p='2x stack of 0.84')
    sheet.inverter(q, f'{tag}_sk', 'min keeper')
    sheet.pass_gate(f'{tag}_sk', f'{tag}_s', clock_b, clock, 'min keeper gate')


def local_flop(sheet, d, q, q_b, clock, tag):
    clock_b = f'{tag}_ckb'
    sheet.inverter(clock, clock_b, 'min local clock')
    sheet.flop(d, q, q_b, clock, clock_b, tag)


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vddd')
    sheet.ports(PORTS)

    sheet.section('phase-frequency flops')
    reset_flop(sheet, 'ref', 'lead_ref', 'fr')
    reset_flop(sheet, 'fb', 'lead_fb', 'ff')

    # long-L inverters stretch the reset so that both pumps turn fully on, which avoids a dead zone
    sheet.section('reset with delay')
    sheet.nand(['lead_ref', 'lead_fb'], 'both_b', 'min: part of reset delay', wn=0.42, wp=0.42, stack=['both_n'])
    sheet.inverter('both_b', 'both_d1', 'long L: reset delay', wn=0.42, wp=0.42, l=0.5)
    sheet.inverter('both_d1', 'both_d2', 'long L: reset delay', wn=0.42, wp=0.42, l=0.5)
    sheet.nand(['both_d2', 'pd_en'], 'rst', '2x: drives both flops', wn=0.84, wp=0.84, stack=['rst_n'])
    sheet.inverter('rst', 'rst_b', 'min, two gate loads')

    sheet.section('swap')
    sheet.inverter('swap', 'swap_b', 'min, static select')
    sheet.pass_gate('lead_ref', 'up_sel', 'swap_b', 'swap', 'pass gate, 2x pmos', wn=0.42, wp=0.84)
    sheet.pass_gate('lead_fb', 'up_sel', 'swap', 'swap_b', 'pass gate, 2x pmos', wn=0.42, wp=0.84)
    sheet.pass_gate('lead_fb', 'dn_sel', 'swap_b', 'swap', 'pass gate, 2x pmos', wn=0.42, wp=0.84)
    sheet.pass_gate('lead_ref', 'dn_sel', 'swap', 'swap_b', 'pass gate, 2x pmos', wn=0.42, wp=0.84)

    # the always-on pass gate gives the complement the delay of the inverter
    sheet.section('outputs, cut by ref_lost')
    for name in ('up', 'dn'):
        sheet.nand([f'{name}_sel', 'lost_b'], f'{name}_x', '4x: pump switch gates', wn=1.68, wp=1.68,
                   stack=[f'{name}_n'])
        sheet.inverter(f'{name}_x', name, '4x: pump switch gates', wn=1.68, wp=3.36)
        sheet.pass_gate(f'{name}_x', f'{name}b', 'vddd', 'vss', 'always on: matches inverter delay', wn=0.84, wp=1.68)

    sheet.section('wide flags')
    local_flop(sheet, 'lead_ref', 'wide_late', 'wide_late_b', 'strobe_late', 'wl')
    local_flop(sheet, 'lead_fb', 'wide_early', 'wide_early_b', 'strobe_early', 'we')
    sheet.nand(['wide_late_b', 'wide_early_b'], 'wide', '2x: series pair', stack=['wide_n'], why_p='min, light load')

    # every rising ref edge makes a short clear pulse that empties the timer cap
    sheet.section('reference-loss one-shot')
    sheet.inverter('ref', 'ref_d1', 'min: light load on ref')
    sheet.inverter('ref_d1', 'ref_d2', 'long L: 1 ns pulse', wn=0.42, wp=0.42, l=1)
    sheet.inverter('ref_d2', 'ref_d3', 'long L: 1 ns pulse', wn=0.42, wp=0.42, l=1)
    sheet.nand(['ref', 'ref_d3'], 'clear_b', 'min, one gate load', wn=0.42, wp=0.42, stack=['clear_n'])
    sheet.inverter('clear_b', 'clear', '2x: 4 um discharge gate', wn=0.84, wp=0.84)
    sheet.nmos('timer', 'clear', 'vss', 4, 0.15, '4 um: empties 1 pF in the pulse')
    sheet.resistor('res_xhigh_po_0p35', 'vddd', 'timer', TIMER_RESISTOR_LENGTH, '220 kohm: trip 200 ns at typical')
    sheet.mim('timer', 'vss', TIMER_CAP_SIDE, TIMER_CAP_SIDE, '1 pF: trip 200 ns with 220 kohm')
    sheet.inverter('timer', 'lost_b', 'trip near vddd/2', wn=0.42, wp=1.0, why_p='wider: trip near vddd/2')
    sheet.inverter('lost_b', 'ref_lost', 'min, light load')

    sheet.wires(WIRES.items())

    sheet.write(output)


if __name__ == '__main__':
    main(build)

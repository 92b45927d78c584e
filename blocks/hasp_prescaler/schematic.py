#!/usr/bin/env python3
# hasp_prescaler schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_prescaler/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_prescaler.sch')

PORTS = ([('vddd', 'inout'), ('vss', 'inout')]
         + [(f'ph{k}', 'in') for k in range(8)]
         + [('cal', 'in'), ('clk_pre', 'out')])

ACTIVE_PHASE = 2
HEADER_WIDTH = 8.0

# TSPC stage devices
STAGE_N_WIDTH = 0.64
STAGE_P_WIDTH = 0.84

# output gate
OUTPUT_N_WIDTH = 0.84
OUTPUT_P_WIDTH = 2.0

# estimated wire loads in fF and their routes, from floorplan.md
PHASE_WIRE = (0.5, '4 um stub, same on all phases')
DUMMY_WIRE = (0.2, 'drain stub only')
WIRES = [('ck0', 1, '8 um to first stage'), ('cal', 1, '6 um from pin'),
         ('calb', 1.5, '10 um to header and output gate'), ('vsw', 4, '30 um switched rail')]
STAGE_WIRES = [('a', 0.2, 'inside stage'), ('b', 0.2, 'inside stage'), ('q', 0.8, 'to next stage')]
OUTPUT_WIRES = [('so', 0.1, 'diffusion'), ('clk_pre', 2, '12 um to pin')]


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vddd')
    sheet.ports(PORTS)

    sheet.section('input inverters on every phase')
    sheet.note('These inverters stay on vddd ahead of the header, so each phase sees the same gate load with cal '
               'at 0 or 1. Dummy outputs carry only their own wire, and the ph2 output also drives the '
               'first stage clock gates.')
    for k in range(8):
        if k == ACTIVE_PHASE:
            out, why = 'ck0', 'equal-load rule input size'
        else:
            out, why = f'dmy{k}', f'dummy, same as ph{ACTIVE_PHASE} input'
        sheet.nmos(out, f'ph{k}', 'vss', 0.42, 0.15, why, name=f'MIN{k}')
        sheet.pmos(out, f'ph{k}', 'vddd', 0.84, 0.15, why, name=f'MIP{k}')

    sheet.section('header and its control')
    sheet.nmos('calb', 'cal', 'vss', 0.42, 0.15, 'static control: minimum', name='MCN')
    sheet.pmos('calb', 'cal', 'vddd', 0.84, 0.15, 'static control: minimum', name='MCP')
    sheet.pmos('vsw', 'calb', 'vddd', HEADER_WIDTH, 0.15, 'header: dips under 0.1 V at slow', name='MH')
    sheet.nmos('vsw', 'calb', 'vss', 0.42, 0.15, 'holds the switched rail at 0 when off', name='MHD')

    # each stage takes its data from its own output and clocks the next one
    clock = 'ck0'
    for stage in range(1, 5):
        sheet.section(f'TSPC divide-by-2, stage {stage}')
        q, a, b = f'q{stage}', f'a{stage}', f'b{stage}'
        first, second, third = f's{stage}a', f's{stage}b', f's{stage}c'
        why = 'TSPC 1.2 GHz at fast' if stage == 1 else 'as first stage'
        sheet.pmos(first, q, 'vsw', STAGE_P_WIDTH, 0.15, why, name=f'M{stage}P1')
        sheet.pmos(a, clock, first, STAGE_P_WIDTH, 0.15, why, name=f'M{stage}P2')
        sheet.nmos(a, q, 'vss', STAGE_N_WIDTH, 0.15, why, name=f'M{stage}N1')
        sheet.pmos(b, clock, 'vsw', STAGE_P_WIDTH, 0.15, why, name=f'M{stage}P3')
        sheet.nmos(b, a, second, STAGE_N_WIDTH, 0.15, why, name=f'M{stage}N2')
        sheet.nmos(second, clock, 'vss', STAGE_N_WIDTH, 0.15, why, name=f'M{stage}N3')
        sheet.pmos(q, b, 'vsw', STAGE_P_WIDTH, 0.15, why, name=f'M{stage}P4')
        sheet.nmos(q, clock, third, STAGE_N_WIDTH, 0.15, why, name=f'M{stage}N4')
        sheet.nmos(third, b, 'vss', STAGE_N_WIDTH, 0.15, why, name=f'M{stage}N5')
        clock = q

    sheet.section('output gate on vddd, clk_pre = cal and not q4')
    sheet.nmos('clk_pre', 'calb', 'vss', OUTPUT_N_WIDTH, 0.15, 'holds clk_pre low with cal = 0', name='MON1')
    sheet.nmos('clk_pre', 'q4', 'vss', OUTPUT_N_WIDTH, 0.15, '10 fF load in 100 ps', name='MON2')
    sheet.pmos('so', 'calb', 'vddd', OUTPUT_P_WIDTH, 0.15, 'series pair: 2x', name='MOP1')
    sheet.pmos('clk_pre', 'q4', 'so', OUTPUT_P_WIDTH, 0.15, 'series pair: 2x', name='MOP2')

    sheet.section('wire loads from floorplan.md, delete once drawn')
    for k in range(8):
        sheet.wire(f'ph{k}', *PHASE_WIRE)
    for k in range(8):
        if k != ACTIVE_PHASE:
            sheet.wire(f'dmy{k}', *DUMMY_WIRE)
    for net, femtofarads, route in WIRES:
        sheet.wire(net, femtofarads, route)
    for stage in range(1, 5):
        for prefix, femtofarads, route in STAGE_WIRES:
            sheet.wire(f'{prefix}{stage}', femtofarads, route)
        for node in 'abc':
            sheet.wire(f's{stage}{node}', 0.1, 'diffusion')
    for net, femtofarads, route in OUTPUT_WIRES:
        sheet.wire(net, femtofarads, route)

    sheet.write(output)


if __name__ == '__main__':
    main(build)

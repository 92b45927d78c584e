#!/usr/bin/env python3
# hasp_sampler schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_sampler/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_sampler.sch')

PORTS = ([('vdda', 'inout'), ('vss', 'inout'), ('fs', 'in')]
         + [(f'ph{k}', 'in') for k in range(8)]
         + [('alias', 'out')])

# clock buffer
CLOCK_N1_WIDTH = 0.84
CLOCK_P1_WIDTH = 1.68
CLOCK_N2_WIDTH = 2.5
CLOCK_P2_WIDTH = 5.0

# sense amplifier, input pair fixed by the equal-load rule
TAIL_WIDTH = 4.0
PAIR_WIDTH = 2
LATCH_N_WIDTH = 2.0
LATCH_P_WIDTH = 2.0
PRECHARGE_WIDTH = 0.84

# NOR RS latch
NOR_N_WIDTH = 1.0
NOR_P_WIDTH = 2.0

# dummy pairs, the first phase of each on the xp side
DUMMY_PAIRS = [(1, 5), (2, 6), (3, 7)]

# estimated wire loads in fF and their routes, from floorplan.md
PHASE_WIRE = (0.5, '4 um stub, same on all phases')
WIRES = [('fs', 1, '6 um from pin'), ('fsb', 0.3, '2 um'), ('clk', 3, '25 um spine along 4 pairs'),
         ('tail', 0.3, '2 um'), ('xp', 0.5, '2 um'), ('xn', 0.5, '2 um'), ('outp', 1, '3 um to buffer'),
         ('outn', 1, '3 um to buffer')]
DUMMY_SIDE_WIRES = [('dx', 0.5, 'as xp'), ('do', 1, 'as outp'), ('db', 0.5, 'as set')]
LATCH_WIRES = [('q', 0.8, '5 um'), ('qb', 0.8, '5 um'), ('sq', 0.1, 'diffusion'), ('sqb', 0.1, 'diffusion'),
               ('set', 0.5, '3 um'), ('reset', 0.5, '3 um'), ('alias', 2, '12 um to pin'), ('aliasb', 0.3, 'stub')]


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vdda')
    sheet.ports(PORTS)

    sheet.section('fs buffer')
    sheet.nmos('fsb', 'fs', 'vss', CLOCK_N1_WIDTH, 0.15, 'small load on fs line', name='MC1N')
    sheet.pmos('fsb', 'fs', 'vdda', CLOCK_P1_WIDTH, 0.15, '2:1 p/n', name='MC1P')
    sheet.nmos('clk', 'fsb', 'vss', CLOCK_N2_WIDTH, 0.15, 'drives 4 tails and 16 precharge gates', name='MC2N')
    sheet.pmos('clk', 'fsb', 'vdda', CLOCK_P2_WIDTH, 0.15, '2:1 p/n', name='MC2P')

    sheet.section('sense amplifier, evaluates while clk is high')
    sheet.nmos('tail', 'clk', 'vss', TAIL_WIDTH, 0.15, '2x pair width: fast tail pull-down', name='MT')
    sheet.nmos('xp', 'ph0', 'tail', PAIR_WIDTH, 0.15, 'fixed by equal-load rule', model='nfet_01v8_lvt', name='MIP')
    sheet.nmos('xn', 'ph4', 'tail', PAIR_WIDTH, 0.15, 'fixed by equal-load rule', model='nfet_01v8_lvt', name='MIN')
    sheet.nmos('outp', 'outn', 'xp', LATCH_N_WIDTH, 0.15, 'latch n 2 um: lower offset', name='MLNP')
    sheet.nmos('outn', 'outp', 'xn', LATCH_N_WIDTH, 0.15, 'latch n 2 um: lower offset', name='MLNN')
    sheet.pmos('outp', 'outn', 'vdda', LATCH_P_WIDTH, 0.15, 'latch p 2 um: lower offset', name='MLPP')
    sheet.pmos('outn', 'outp', 'vdda', LATCH_P_WIDTH, 0.15, 'latch p 2 um: lower offset', name='MLPN')
    sheet.pmos('outp', 'clk', 'vdda', PRECHARGE_WIDTH, 0.15, 'precharge in 4 ns: small', name='MRP')
    sheet.pmos('outn', 'clk', 'vdda', PRECHARGE_WIDTH, 0.15, 'precharge in 4 ns: small', name='MRN')
    sheet.pmos('xp', 'clk', 'vdda', PRECHARGE_WIDTH, 0.15, 'clears xp: no memory', name='MRXP')
    sheet.pmos('xn', 'clk', 'vdda', PRECHARGE_WIDTH, 0.15, 'clears xn: no memory', name='MRXN')

    # dummy sense amplifiers
    for first, second in DUMMY_PAIRS:
        sheet.section(f'dummy sense amplifier on ph{first} and ph{second}')
        if first == 1:
            sheet.note('Each dummy is a whole copy of the sense amplifier and its buffer inverters, clocked with it, '
                       'so every phase sees the same gate charge through the fs cycle.')
        tail, first_x, second_x = f'dtail{first}', f'dx{first}', f'dx{second}'
        first_out, second_out = f'do{first}', f'do{second}'
        sheet.nmos(tail, 'clk', 'vss', TAIL_WIDTH, 0.15, 'copy of tail', name=f'MDT{first}')
        sheet.nmos(first_x, f'ph{first}', tail, PAIR_WIDTH, 0.15, 'dummy, same as input pair',
                   model='nfet_01v8_lvt', name=f'MD{first}')
        sheet.nmos(second_x, f'ph{second}', tail, PAIR_WIDTH, 0.15, 'dummy, same as input pair',
                   model='nfet_01v8_lvt', name=f'MD{second}')
        sheet.nmos(first_out, second_out, first_x, LATCH_N_WIDTH, 0.15, 'copy of latch n', name=f'MDLN{first}')
        sheet.nmos(second_out, first_out, second_x, LATCH_N_WIDTH, 0.15, 'copy of latch n', name=f'MDLN{second}')
        sheet.pmos(first_out, second_out, 'vdda', LATCH_P_WIDTH, 0.15, 'copy of latch p', name=f'MDLP{first}')
        sheet.pmos(second_out, first_out, 'vdda', LATCH_P_WIDTH, 0.15, 'copy of latch p', name=f'MDLP{second}')
        for node in (first_x, second_x, first_out, second_out):
            sheet.pmos(node, 'clk', 'vdda', PRECHARGE_WIDTH, 0.15, 'copy of precharge', name=f'MDR{node}')
        for node in (first_out, second_out):
            buffered = f'db{node[2:]}'
            sheet.nmos(buffered, node, 'vss', 0.84, 0.15, 'copy of buffer load', name=f'MDBN{node}')
            sheet.pmos(buffered, node, 'vdda', 1.68, 0.15, 'copy of buffer load', name=f'MDBP{node}')

    sheet.section('buffers ahead of the latch')
    sheet.note('The NOR RS latch sits behind these inverters, so the sense amplifier load does not depend on '
               'the stored decision.')
    sheet.nmos('set', 'outp', 'vss', 0.84, 0.15, 'same load on outp/outn in any state', name='MBSN')
    sheet.pmos('set', 'outp', 'vdda', 1.68, 0.15, 'fast set rise', name='MBSP')
    sheet.nmos('reset', 'outn', 'vss', 0.84, 0.15, 'same load on outp/outn in any state', name='MBRN')
    sheet.pmos('reset', 'outn', 'vdda', 1.68, 0.15, 'fast reset rise', name='MBRP')

    sheet.section('NOR RS latch')
    sheet.nmos('qb', 'set', 'vss', NOR_N_WIDTH, 0.15, '1 um: flips in 100 ps at slow', name='MSN1')
    sheet.nmos('qb', 'q', 'vss', NOR_N_WIDTH, 0.15, '1 um: flips in 100 ps at slow', name='MSN2')
    sheet.pmos('sqb', 'set', 'vdda', NOR_P_WIDTH, 0.15, '2x: series pair', name='MSP1')
    sheet.pmos('qb', 'q', 'sqb', NOR_P_WIDTH, 0.15, '2x: series pair', name='MSP2')
    sheet.nmos('q', 'reset', 'vss', NOR_N_WIDTH, 0.15, 'mirror of set side', name='MRN1')
    sheet.nmos('q', 'qb', 'vss', NOR_N_WIDTH, 0.15, 'mirror of set side', name='MRN2')
    sheet.pmos('sq', 'reset', 'vdda', NOR_P_WIDTH, 0.15, 'mirror of set side', name='MRP1')
    sheet.pmos('q', 'qb', 'sq', NOR_P_WIDTH, 0.15, 'mirror of set side', name='MRP2')

    sheet.section('output inverters, one on each latch node')
    sheet.nmos('alias', 'qb', 'vss', 0.84, 0.15, 'drives 5 fF flip-flop input', name='MON')
    sheet.pmos('alias', 'qb', 'vdda', 1.68, 0.15, '2:1 p/n', name='MOP')
    sheet.nmos('aliasb', 'q', 'vss', 0.84, 0.15, 'balances latch load', name='MOBN')
    sheet.pmos('aliasb', 'q', 'vdda', 1.68, 0.15, 'balances latch load', name='MOBP')

    sheet.section('wire loads from floorplan.md, delete once drawn')
    for k in range(8):
        sheet.wire(f'ph{k}', *PHASE_WIRE)
    for net, femtofarads, route in WIRES:
        sheet.wire(net, femtofarads, route)
    for first, _ in DUMMY_PAIRS:
        sheet.wire(f'dtail{first}', 0.3, 'as tail')
    for k in (1, 2, 3, 5, 6, 7):
        for prefix, femtofarads, route in DUMMY_SIDE_WIRES:
            sheet.wire(f'{prefix}{k}', femtofarads, route)
    for net, femtofarads, route in LATCH_WIRES:
        sheet.wire(net, femtofarads, route)

    sheet.write(output)


if __name__ == '__main__':
    main(build)

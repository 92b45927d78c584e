#!/usr/bin/env python3
# hasp_outbuf schematic generator

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic_writer import Sheet, main  # noqa: E402

GENERATOR = 'blocks/hasp_outbuf/schematic.py'
OUTPUT = Path(__file__).resolve().with_name('hasp_outbuf.sch')

PORTS = [('vddd', 'inout'), ('vss', 'inout'), ('in', 'in'), ('out', 'out')]

# inverter chain: output, input, nmos and pmos widths, reasons
STAGES = [('n1', 'in', 0.84, 1.68, 'equal-load rule input size', 'equal-load rule input size'),
          ('n2', 'n1', 1.95, 3.1, 'taper x2.3, wide n: rise/fall delay balance', 'taper x2.3, narrow p: delay balance'),
          ('n3', 'n2', 3.0, 7.6, 'taper x2.3, narrow n: delay balance', 'taper x2.3, wide p: delay balance'),
          ('out', 'n3', 6.4, 17, '50 ps fall into 50 fF', '50 ps rise into 50 fF')]

# estimated wire loads in fF and their routes, from floorplan.md
WIRES = [('in', 0.5, '2 um pin stub'), ('n1', 0.5, '3 um M1'), ('n2', 0.8, '5 um M1'), ('n3', 1.2, '8 um M1'),
         ('out', 2, '12 um M2 to pin')]


def build(output=OUTPUT):
    sheet = Sheet(GENERATOR, supply='vddd')
    sheet.ports(PORTS)

    sheet.section('four tapered inverters')
    for out, gate, wn, wp, why_n, why_p in STAGES:
        sheet.nmos(out, gate, 'vss', wn, 0.15, why_n)
        sheet.pmos(out, gate, 'vddd', wp, 0.15, why_p)

    sheet.wires(WIRES)

    sheet.write(output)


if __name__ == '__main__':
    main(build)

# hasp_pump_i: gear legs made the loop deck slow

The first integral pump had eight switched legs and a gear decoder, 152 transistors in all, most of which were idle in a locked loop. The gears are now set in the bias path as in the proportional pump. A gi0 mirror leg (x1 or x2), a gi1 diode (x1 or x4) and a gi2 diode (x1 or x16) scale a 25 nA reference, which biases one 128-unit source and one 128-unit sink. The replica buffer, the calibration leg, the preset switch and the guarded hold switch are kept. ref_lost clamps the two output gates, opens the hold switch and blocks the calibration leg. The block has 70 transistors.

Three things failed on the way.

With the 128-unit output devices connected straight to the steering pairs, a 4 ns down pulse at x1 delivered 35 % of its charge. The large drain capacitance sits on the steering node, which the buffer holds 2 to 13 mV away from vint while idle, so each pulse first recharges that node. Each output now has an lvt cascode between its drain and the steering pair. The sink cascode's gate comes from an lvt diode stacked on the sink reference, and the source cascode's gate is on vmid, where it draws no current. The down step is now 94 % of the DC charge at typical, as before.

A stacked PMOS diode as the source cascode's gate bias left no headroom at slow. The source reference collapsed at x128 and the up current fell 4 % short. The source reference now carries its own cascode on vmid, so its diode sees the same source-drain voltage as the output source.

To save the gi2 inverter, the gi2 diode switch was first a pfet_01v8_lvt driven by gi2. Its gate-source voltage is only the 0.3 to 0.4 V of the diode, and at slow it hardly conducted, which left x1 at 0.18 uA. The switch is an nfet_01v8 again, driven through an inverter. The enable switch in the gear chain was removed to stay within 70 transistors, because the two gate clamps already turn both outputs off.

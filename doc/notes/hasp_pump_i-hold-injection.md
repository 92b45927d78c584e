# hasp_pump_i: hold switch charge on opening

With both hold devices 2 um wide, opening the switch moved vint by 15 to 18 uV, because the nfet carries more channel charge than the pfet at vint near vmid. The nfet was halved to 1 um, which leaves 2 to 6 uV over the corners (under 1 kHz of the ring) and still keeps the window past 0.3 V.

The hold switch is now driven by a NAND of pi_en and ref_ok and an inverter, so both gates switch from inside the block. Opening it moves vint by 2 to 3 uV.

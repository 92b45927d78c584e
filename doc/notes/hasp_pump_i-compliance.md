# hasp_pump_i: up current fell off above 1.2 V at x128

With minimum-width hold switches and a 1.5/5 um PMOS unit, the x128 up current at the slow corner fell 10 % short of the down current at 1.245 V, which left only 45 mV over the 1.2 V window edge. The hold switch dropped 0.23 V at 12.8 uA and the PMOS units, which need a source-gate voltage of about 0.9 V at slow, were left with 0.1 V across them.

The PMOS unit was changed to 4/4 um, the hold switch's PMOS to 2 um and its NMOS to 1 um, and the switches of the two largest legs were widened. The up and down currents now agree within 10 % from 0.3 to 1.5 V at every corner.

The leg switches are gone since the gears moved into the bias path. The output source now drives its steering pair through an lvt cascode, and the up and down currents still agree within 10 % from 0.3 to 1.49 V at slow and to 1.5 V at typical and fast.

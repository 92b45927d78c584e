# hasp_pump_i: replica buffer range and offset

The first replica buffer had a 4/1 um pfet_01v8 mirror load and a 12 uA tail. It could not drive its output to 1.2 V at the slow corner (58 mV short) and it could not source the idle 12.8 uA of the down legs during a long x128 up pulse. A wide pfet_01v8 load then fixed the range but needed 1.1 V of source-gate voltage, so the two input drains sat 0.25 V apart and the buffer settled 3 to 4 mV below vint. That offset is stored on the summing nodes and cost 15 to 25 % of the x1 up step.

The load is now a 4/1 um pfet_01v8_lvt pair, which puts the mirror node near vmid, and the tail carries about 30 uA. The offset is 2 mV or less at vmid and within 13 mV from 0.5 to 1.2 V. One limit remains. Below about 0.55 V the NMOS input pair leaves the tail without headroom, so the buffer cannot source the full x128 idle current there, and the 1.8 pF replica capacitor carries a 4 ns pulse on its own. This does not affect the DC window.

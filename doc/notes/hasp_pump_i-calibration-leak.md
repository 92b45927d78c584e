# hasp_pump_i: calibration switches leaked into vint

The calibration legs first had one series switch each, straight into the pump node. When the leg is off its drain sits at a rail, so the switch held the full supply across it and leaked about 0.6 nA into vint at 105 C. The floating vint drifted by 15 uV/us, which is more than one x1 pulse every microsecond.

Each calibration leg now has two series switches, and the node between them is tied to the replica node whenever the leg is off. The switch on the vint side then holds only the buffer's offset and the drift is below 0.01 uV over 35 ns at every corner.

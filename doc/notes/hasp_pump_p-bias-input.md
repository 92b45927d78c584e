# hasp_pump_p: bias input left unconnected

The first netlist of the proportional pump gave no output current at any gear. The mirror diode and the gates of every sink were drawn on an internal net (nb) that the ib_pp pin never reached, so the 10 uA input floated to the supply and every leg was off. The diode M1 now sits on ib_pp itself. The DC section of the pump bench reads 8.1 uA at x1, which confirms the connection, and the same section will catch a repeat.

# hasp_pump_p: idle current lost between operating points

The DC section of the pump bench first printed empty or meaningless currents. Each op command opens a new plot, and a vector made with let in one plot cannot be read from the next, so the idle current was gone by the time the up and dn points were solved. The bench now stores the idle current in a control variable with set and substitutes it into the later expressions, which survive the change of plot.

# Pump wake bench: time step and a pump that never wakes

The wake bench first stopped at the second up edge with "timestep too small" (a step of 2.5e-23 s), with the pumps before and after the wake change alike. The maximum step was 20 ps, and a 20 ps grid point fell 5 ps ahead of the edge's breakpoint. With a 25 ps maximum step the run completes at every corner.

The first version took the steady charge from the last three pulses and only checked that they agreed. The integral pump with the old ref_lost clamps never woke within the run, so its last pulses were steady at 5 % of the nominal charge, and the bench reported it as awake on the first pulse. The steady charge must now also lie within 30 % of the x1 current times 4 ns, and otherwise the figure is not printed.

# hasp_ctrl: which temperature is the slow corner

## What was seen

The first flow runs timed the routed logic with one library a corner. On the first layout the counter's carry path (count_pre) took 6.08 ns at ss_n40C_1v60 against 5.53 ns at ss_100C_1v60, so the cold library was taken as the slow corner. On the layout with a placement density of 0.50 the worst setup slack moved to the fb input: 5.38 ns at ss_100C_1v60 against 5.46 ns at ss_n40C_1v60, while the carry path stayed slower cold (5.83 against 5.49 ns). The least hold slack moved from ff_n40C_1v95 (0.198 against 0.210 ns) to ff_100C_1v95 (0.134 against 0.141 ns).

## Cause

At 1.60 V the kit's cells are slower cold than hot (temperature inversion), which sets the logic's own paths. The clock tree is slower cold as well, and its latency delays the capture edge at the fb and wide sample flops, which gives their input paths more slack cold than hot. The two effects are of the same size, so the corner that binds changes with the layout.

## Fix

The flow still repairs at the cold library of each corner. The flow bench times every corner at -40 and 100 C, one library loaded at a time, and each corner's figure is the worse of the two.

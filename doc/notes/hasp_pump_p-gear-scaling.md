# hasp_pump_p: gear legs made the loop deck slow

The first proportional pump had one switched source and sink leg for each gear bit, each with its own steering pair, drivers and decode, which came to 205 transistors. The loop deck pays for every one of them at every time step, switching or not. The gears are now set in the bias path. A gp0 mirror (x1 or x2, switched leg), a gp1 diode (x1 or x4, switched diode) and a gp2 diode (x1 or x16, switched diode) scale a 2 uA reference, which biases one 32-unit source and one 128-unit sink through a fixed ratio of four. Each has one steering pair, and the idle current of both goes to vpref, where the other pair takes it back. pp_en and ref_lost cut the gear chain and clamp the two output gates. The block has 42 transistors, and its bench runs in a third of the time.

The first version of this scheme gave 9.3 uA up and 9.0 uA down at x1 against 252 and 264 uA at x32. At x1 the output units run at 1/32 of their x32 current density, in weak inversion, where the mirror ratio follows the drain voltage. The leg that feeds the source reference saw 0.2 V more than its diode at x1 and 0.4 V less at x32. This leg is now cascoded by an lvt device whose gate comes from a matching lvt diode stacked on the sink reference, so its drain follows the diode. A 5 % wider input diode brings x1 back to 8.4 uA at typical.

Two limits remain. The x32 current is 241 to 249 uA, about 5 % below 32 times x1, because the weak-inversion error at x1 does not occur at x32. With vprop held 0.26 V off vpref, the x1 up and down currents differ by up to 6.5 %, against 2 % for the old legs. At x1 vprop moves only about 8 mV, so this affects the x32 steps only, where the difference stays within 3.2 %.

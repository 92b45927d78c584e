# hasp_pump_p: slow wake after pp_en or ref_lost

pp_en and ref_lost first switched the pump off by opening a switch in the gear chain and clamping the output gates pb and nb to the rails. When they released, both gate lines had to recharge through the mirror currents, which are 2 uA at x1. The pump wake bench showed no charge at all on the first 4 ns pulse and 734 ns at typical before the pulse charge came within 5 % of its steady value. ref_lost is asserted from power-up until the first reference edge, and the pumps are enabled one reference cycle after the detector, so cold start, relock and the closed-loop transistor bench all began with a pump that was still waking.

The mirrors now run at all times, and the gear chain switch and both clamps are gone. pp_en and ref_lost reach only the four steering drivers, which are now two NAND and two NOR gates. While the pump is off, both steering pairs are held on their vpref side, whatever up and dn do. The source current still flows into vpref and the sink takes it back there, so vpref does not move and the drains of the output devices stay at their working voltage. The first pulse after the release now delivers its steady charge within 0.1 % at every corner, and the bench reports the first pulse as settled (14 ns from the release).

Note that the pump now draws its full source current (8 to 256 uA, set by the gear) while it is off. Set the gear to x1 before a long standby if this matters.

Without the gear chain switch the gp0 legs see a little more drain voltage, which raised the x1 current by 1.8 % (8.53 uA at typical). The input diode trim went from 1.05 to 1.07 to bring it back.

The block has 47 transistors, against 42 before.

# hasp_pump_i: slow wake after ref_lost

ref_lost first clamped the gates of the output source and sink (up_bias and down_bias) to the rails. When it released, the 25 nA reference at x1 had to recharge tens of picofarads of mirror gates, and the pump wake bench showed the pulse charge still at 5 % of its steady value 4 us after the release. pi_en only opened the hold switch and did not slow the wake.

Both clamps are removed. ref_lost now acts like pi_en on the guarded hold switch, which opens and leaves vint isolated, while the guard ties the pump side to the replica node. The mirrors, the steering pairs and the replica buffer keep running, so the pump side sits at the buffer's copy of vint when the switch closes again and shares almost no charge with vint. ref_lost still blocks the calibration leg. The first pulse after either release delivers its steady charge within 0.2 % at every corner, and the bench reports the first pulse as settled (14 ns from the release).

While ref_lost is set, an up or dn level at the pump's inputs now flows through the guard into the replica buffer instead of being stopped at the mirrors. The detector forces up and dn low during ref_lost, and the buffer can take the full x128 current, so this has no effect on vint.

The block has 68 transistors, against 70 before.

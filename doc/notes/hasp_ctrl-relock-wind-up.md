# Relock after a wake far from the ring's phase

## Failure

With the model's ring on its measured tuning curves and the first calibration step held to 8 cycles (note on the first calibration step on the ring's curve), the relock at fast, at 575 MHz with model seed 3, took 2.066 µs against the 1.2 µs of the relock row (`signoff sim signoff/hasp.toml model --corner fast --at temp=-40 --at vdd=1.89` at 5a0789b).

## Cause

The cold start before the standby now ended at another time, so the ring stopped at another phase, and with the seed's restart phase it restarted about 1.4 ns from lock, near half its 1.74 ns cycle. The detector gave wide UP pulses of 12 to 20 ns for six cycles. The integral pump runs at ×1 through the relock, and those pulses raised vint by 0.13 MHz of ring frequency. Once the phase was caught, the proportional ladder reached ×1 with that offset, which the ×1 integral pump took 30 cycles to remove.

The relock from that seed lies near a cycle slip. Rerun from the same fit with the ring moved by 0.01 % or the leg by 1 % (scratch runs of the starts alone, from the pickled fits), the logic of 0e8f94a relocked in 0.74 to 1.11 µs and that of 5a0789b in 0.75 to 2.07 µs.

## Fix

Until gear_p reaches ×1 in the relock ladder, hasp_ctrl holds pi_en low in each cycle that follows a wide one. On the same reruns the relock took 1.022, 1.001 and 1.106 µs at typical, slow and fast, 1.105 µs at ss, -40 °C, 1.71 V and 0.747 µs at ff, 105 °C, 1.89 V, and 0.746 to 1.106 µs at fast with the ring moved by 0.01 % or the leg by 1 %. Holding pi_en low through the whole relock ladder was tried first and gave 1.182 µs at typical and 1.265 µs at ss, -40 °C.

On the straight-line ring of the earlier model the same relocks took 0.685 to 0.727 µs at the three corners. On the measured curves the logic of 0e8f94a takes 0.742 to 1.062 µs there and 1.185 µs at ss, -40 °C, so much of the rise comes from the ring's slope at the lock point, not from the logic.

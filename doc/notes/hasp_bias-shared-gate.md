# Ring frequency wandered with the bias gate line

In the whole deck, open loop at band 8, the ring's frequency wandered by ±12 MHz over a few hundred nanoseconds, while the ring with the bias block alone held its frequency to a few kilohertz. The wander tracked the bias core's gate line pg (7 mV peak to peak), which fed the pump mirrors and the ring reference alike. Switching in the pumps kicked their input diodes every reference cycle, the kicks reached pg through the mirrors' gate capacitance, and the ring reference followed pg. At ×1 the loop can follow a frequency change of only about 1.5 kHz per reference cycle, so the closed loop never locked.

The pump mirrors first sat behind a 58 kΩ and 3.7 pF gate filter, and pg carries 3.7 pF of its own (C4). This cut the wander at typical to about 1.4 MHz, most of it a slow settling of pg in the first 150 ns. MIM decoupling of the ring's own reference and tail lines was also tried. It slowed the ring's recovery from its start-up state and was taken out again.

The filter took about 215 ns to settle, longer than the loop bench's settling allowance. The filter (R7 and C3) is gone. The pump mirrors first had their own diode (M17 on pgp, fed from ng through M16), and now take a share of the ctat line and a share of pg, as the note on the pump reference says. A x1 pulse in the gains bench's pulse deck at typical moved ctat and ib_pp by less than 1 uV and ib_ring by less than 10 pA. C4 stays on pg.

# hasp_pump_p: pulse charge short of I x 4 ns

One 4 ns pulse delivers about 95 % of the DC current times 4 ns at x1 (30.7 fC up and 31.7 fC down at typical, against 32.5 fC) and 88 to 93 % at x32. Two causes were found.

The up switch of a leg conducts only while its gate is more than a threshold below the leg's common node, which sits near 0.8 to 0.9 V. It therefore closes late on the falling gate edge and opens early on the rising one, and the charge that the source puts on its common node during the gap is later dumped. This loss is a fixed fraction at each corner, so the loop model takes the pulse charge from this bench rather than from the DC current.

At x32 the return current of about 1 pC also lifts vpref by about 0.22 V through the 15 kohm source and 3.7 pF decoupling of the bias divider. vprop moves with it, part of the charge stays on vprop's capacitance to vss until vpref has settled, and the sources lose headroom during the pulse. With vpref held by an ideal bench source the x32 pulse gave 966 fC (93 %). A larger vpref capacitor or a buffered vpref will be needed if the x32 step must be exact.

Since the gears moved into the bias path, one 4 ns pulse delivers about 98 % of the DC charge at x1 and 96 to 99 % at x32. The idle current now goes to vpref and is taken back there by the other steering pair, so the pulse current no longer passes through the bias divider, and the x32 bump on vpref is below 1 mV at every corner.

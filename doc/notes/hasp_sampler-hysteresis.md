# Sampler hysteresis from the RS latch

The first sampler drove a NAND RS latch straight from the sense-amplifier outputs. A slow differential ramp on ph0/ph4 showed the decision threshold at +13 mV going up and -15 mV coming down, a hysteresis of about 28 mV. The cause is the latch's input load, which depends on the stored state: when the other NAND input is high, the series device below the set input conducts and the input gate sees its full channel capacitance, and when it is low the gate sees little. The two outputs of the sense amplifier are therefore loaded unequally in a way that favours the previous decision.

The outputs now drive one inverter each, whose input load is the same in either state because both outputs are precharged high before every decision, and the inverters drive a NOR RS latch. The same ramp at 0.2 mV a sample now gives a threshold within the step size and no measurable hysteresis.

The inverters and the NOR latch were later replaced by a NAND RS latch on the sense-amplifier outputs, as the specification names it, with each NAND input device at the vss end of its stack so that its load no longer depends on the stored state. The note on the NAND latch gives its sizes and figures.

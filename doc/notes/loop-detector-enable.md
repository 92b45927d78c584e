# Detector enabled between a reference edge and a late feedback edge

The tri-state detector sets UP on a reference edge and DOWN on a feedback edge, and resets when both are set. It pairs edges by their order after it is enabled, so the moment of the enable decides which feedback edge it compares with which reference edge.

## What was seen

In a settle run of the loop bench at typical (fitted ring and dividers, detector and pumps on transistors), the detector was enabled 1 ns after a reference edge and the feedback edge came 4.26 ns after each reference edge, a phase error of +40 ps. Every cycle then gave a DOWN pulse of 35.75 ns, the phase error grew from +40 ps to +865 ps in 30 cycles, and the run ended at -910 ppm with pulses up to 20.4 ns.

## Cause

The first edge after the enable was the late feedback edge, so DOWN was set and held until the next reference edge. That reference edge reset the detector at once, and the next late feedback edge set DOWN again. The detector stays in this pairing, each feedback edge against the following reference edge, and pushes the ring the wrong way. Dropping the first pulse, by starting the pumps a reference cycle after the detector, does not help, because every later pulse is wrong as well.

## Fix

The bench enables the detector halfway between two reference edges, 20 ns after one, and the pumps one reference cycle later. Feedback edges near lock are within 4 ns of a reference edge (half a sample), so whichever side the feedback edge is on, the next edge after the enable is the one it belongs with.

The control logic must do the same. An enable timed from the rising clk_ref edge, within 4 ns of it, can lock the detector into this wrong pairing whenever the feedback edge is late, and the loop then slips a whole ring cycle before it recovers.

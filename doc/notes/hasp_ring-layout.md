# hasp_ring: drawing the ring

## Phase wiring of the first drawing

The first core put the p and n inverters one above the other with the n starver below them, so the input and output contacts sat 17 um above the vss rail, and it separated every pair of phase tracks with a vss shield. Each phase then carried about 21 fF of wiring against the 4 fF of the floorplan sketch, and the extracted core with the schematic's bias part ran band 15 at 981 MHz at typical against 1372 MHz for the wire-loaded schematic (0.72). The n starver was moved beside the n inverters, which brought the contacts down to 9 um, and the inner shields were dropped: neighbouring tracks carry phases 45 degrees apart, which load each other less than a shield does. The risers inside the channel were padded to one length for every phase. This gave 16.8 fF a phase and 0.77.

## Couplings that switch against the output

The extracted couplings of a phase, each weighted by one minus the cosine of the phase difference, showed that the output riser beside the cross-input riser and the output li beside the source li of the main inverters cost more than their capacitance. The output now takes the riser furthest from the cross input, the end shields of the channel sit 1.2 um out, and the main inverters are contacted on opposite halves of their source and drain. The weighted load fell from 14.0 to 15.6 fF a phase to 12.3 to 12.8 fF.

## Magic and signoff DRC

- The output riser ended under its via2 pad, leaving the pad 0.2 um from the riser (met3.2) and alone (met3.6). The riser now runs up into the pad.
- The risers of the two rows stood 0.615 um apart in the channel with 0.33 um via pads. They were moved to the 0.93 um interleave.
- signoff's DRC found 32 places where p diffusion of the p inverters lay more than 15 um from an n-well tap (LU.3). An n-well tap beside the p inverters, tied to the vdda shield on met2, cleared it.
- The first assembly stopped the vss spine above the bias block's rail, so a via stack there had a lone met3 pad (met3.6). The spine now reaches the bias rail.

LVS matched at the first extraction of the whole cell and after every change.

## Resizing

A copy of the ring with every stage device a quarter wider (starvers 1:10) was drawn and extracted. It kept 0.789 to 0.828 of its own wire-loaded schematic at typical, the same as the first sizes with the coupling fixes, because the taller cell added as much wiring as the wider devices added drive. It was not kept.

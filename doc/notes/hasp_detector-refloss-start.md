# Reference-loss bench: start-up state

The reference-loss bench first finds the ref phase in a short run and then places fb and the fs stop in two longer runs. The first attempt found a different ref phase in every run, because the divider's holding latches start near their metastable point in the operating point and resolve differently with a different time step. The bench now starts the divider in state 000 with .ic on its master and slave nodes, so every run has the same phase. If the divider is replaced by an extracted view whose node names differ, the phase check in the bench fails and no figure is printed.

The phase-frequency flip-flops also start in an arbitrary state, and in that attempt the detector missed the first ref edge and then paired every ref edge with the previous fb edge. The bench now raises pd_en 20 ns after the first ref edge, after the edge as the logic does when it enables the detector, so the detector starts from reset.

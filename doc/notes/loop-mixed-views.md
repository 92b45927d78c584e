# Mixed behavioural and transistor loop runs stall

The loop was first closed with every leaf as its behavioural view, and it locked at typical (`make swap-...` builds such mixed decks). Swapping a single leaf for its transistors then stalled ngspice for the ring, div5 and detector: the time step collapsed to about 1e-23 s at 2 ns, 13 ns and 841 ns, and the sampler swap stopped with "timestep too small" on an inner node of a dummy sense amplifier.

The cause is the interface between the XSPICE digital models of the behavioural views (their analog-to-digital bridges and switches) and a transistor leaf with slow edges and internal regeneration. The behavioural views are only a debugging aid, so they were not reworked. The full transistor deck was run instead, and it does not use any XSPICE element. A behavioural view meant for swapping would have to use smooth B-sources only.

The settle run of the loop bench follows this. Its ring, div5 and alias divider views (benches/loop_views.py) are B-sources with capacitors, fitted at each corner to short transistor runs that the bench makes itself, and no XSPICE element meets a transistor leaf. The static views in spice/behavioural/ remain a debugging aid only.

# hasp_div5: bench time step

With 20 ps maximum steps the block bench stopped with "timestep too small" on the fs source branch at a source edge. The fs node was driven by the 50 Ω source straight into nine clock buffers with no capacitance of its own. A 20 fF capacitor for the fs wire was added at that node, and the run completes. The aliasdiv bench met the same failure on its alias source and got a 10 fF wire capacitor.

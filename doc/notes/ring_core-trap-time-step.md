# ring_core: trap stops on a current step in the fast band

With band = 0 the band switch is off and the source node of each latch pair floated. The ring_core block bench stopped with "Timestep too small" at a step of ifine or the code, and the first cut needed options abstol=1e-10, chgtol=1e-15 and rshunt=1e12 to run.

Each latch source now has a weak PMOS pull-up (W = 0.42 um, L = 4 um) whose gate is band. It is off in the slow band. In the fast band it holds the node near VDD with about 3 uA, which the latch pair passes to the mid nodes as a follower. A copy of the block bench with only method=trap ran to the end at tt, with every span and frequency within the scatter of the run with the options.

The bench also stopped when several code bits changed at once with 50 ps ideal edges into the kit buffers. The sources now have 200 ps edges, and the buffers set the edges that reach the block.

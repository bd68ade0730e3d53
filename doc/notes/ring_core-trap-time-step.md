# ring_core: trap stops on a current step in the fast band

With band = 0 the band switch is off and the source node of each latch pair floats. The ring_core block bench stopped with "Timestep too small" at a step of ifine or the code, at tt first and at ss_hot once tighter tolerances had cleared tt. Options abstol=1e-10 and chgtol=1e-15 together with rshunt=1e12 in the bench let every corner run, and the 1 Tohm shunt has no visible effect on the frequencies.

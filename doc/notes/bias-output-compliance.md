# bias: plain output mirrors missed the 5% compliance

The first outputs were single pfet_01v8_lvt mirrors with L = 2 um. In a scratch DC sweep of the schematic at tt, ib_ring fell from 21.3 to 20.2 uA and ib_buf from 20.5 to 19.4 uA as the pin went from 0.3 to 1.2 V, about 5% each, which is at the limit before any supply or corner spread.

We added a low-voltage cascode to every mirror, including the reference branches of both cores, with its gate (vcp) set by a diode of a quarter of the unit W/L fed with about 1 uA from the core. The mirror keeps about 0.3 V across it and the cascode stays saturated up to about VDD - 0.4 V on the pin. The bias bench now gives a worst spread (compliance_pct) of 0.68% at tt, 1.07% at ss_hot and 0.74% at ff_cold, from the schematic.

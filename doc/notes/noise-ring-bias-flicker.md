# Ring: flicker noise of the bias mirror sets the jitter

The noise bench's estimate at tt (N = 16, the plan's parameters, ring at 767.1 MHz at code 32 and
vctrl 0.953 V) is 66.2 ps rms from 10 kHz to 25 MHz, against the specification's 12 ps. The ring
gives 99.8% of the variance. The free-running ring reads -73.7 dBc/Hz at 1 MHz, where the plan's
budget took -96 dBc/Hz.

At every frozen phase the weighted noise current is almost the same, and the bench's .noise summary
at 1 MHz shows why (a copy of the frozen deck at four phases gave the same order). The flicker noise
of ring_core's input mirror (XM1 and XM2, W = 2 um in two fingers, L = 0.3 um) gives about 80% of
the density at 1 MHz, the tail bias diode XM5 about 5% and the bias cell's XM16 about 2%. This noise
reaches every tail of the ring together, so it moves the frequency as a change of the ring's unit
current would. The switching pairs and loads add little.

Counting each node's noise as independent of the others, as the first cut of the bench did, gave
22.2 ps. That treatment drops the correlation of the common bias line, so the bench now weights the
current into each node by its sensitivity and sums them before .noise.

The frozen ring's sensitivity to a current into the fine input is 0.35 MHz/uA, where the transient's
frequency step with vctrl through the V2I's transconductance gives 0.51 MHz/uA. The estimate is
therefore more likely low than high.

The fix belongs to ring_core and bias. Every device that carries the ring's unit current to the
tails (the input mirror, the tail bias diode and the bias cell's output mirror) needs a much larger
gate area, because flicker density falls as 1/(WL). A filter on the tail bias line helps only above
its corner, so area is the main lever. Roughly 15 dB has to come off the ring's noise between 100
kHz and 5 MHz for the row to be met.

# ring_core: fine span collapses at the top codes

The first cut missed the specification's fine span of 1.5 code steps at code 63 in both bands (0.88 fast and 1.04 slow at tt) and at code 32 at ss_hot (1.10 fast, 1.24 slow), in the ring_core block bench on the schematic. Its tails carried 10 uA units on an I0 of 8 units, so code 63 drew about 745 uA an inverter. The phase low level fell to 0.23 V, the tail node to about 0.05 V, and every tail, the fine tail first, went into triode.

We kept the tails in saturation by trading current for load size, and recorded every attempt below. Attempts 1 to 4 ran in scratch decks (ideal code drivers, 6 fF on each phase), attempt 5 in the block bench. All figures are from the schematic.

| Attempt | Change | Result |
|---|---|---|
| 1 | loads 6 um diode and 7.5 um cross, unit 5 uA on 0.5 um tails, I0 of 24 units | span 1.52 at code 0 at tt, top 790 MHz at tt |
| 2 | 1 um tail fingers, unit 5 to 8 uA, I0 of 14 to 24 units, loads 4/5 um, cross equal to the diode, lvt PMOS loads, a 6 um input pair | tt spans 2.2 to 2.9, but at ss_hot the top was 779 MHz (unit 5 uA) or the span fell to 1.11 (unit 6.7 uA) |
| 3 | loads 6/6 um, unit 8 uA, I0 of 14 units, 0.5 um switch a unit | ss_hot top 826 MHz, spans 1.63 (fast) and 1.54 (slow) at code 32 |
| 4 | as 3 with every tail in 0.5 um fingers, two a unit, and a 1 um switch on bit 0 | ss_hot spans 1.68 fast and 1.56 slow at code 32 |
| 5 | as 4 with the tail line buffered (see the settling note) | block bench, every span at least 1.59 at tt, ss_hot and ff_cold |

Attempt 1 failed on the unit itself, because a 0.5 um tail carries 7.1 uA where its width asks for 5 uA, so a code step outgrew the fine step. Attempt 3 lost margin at the major carry, because a single-finger unit delivers about 8% less per unit than the 32-unit tail (see the finger-width note). Loads of 5 um and 5.5 um brought the power under 6 mW but left the slow band at 1.37 and 1.50 at code 63 at ss_hot, so the loads stay at 6 um.

The block bench now gives these spans (code steps):

| Corner | fast c0 | fast c32 | fast c63 | slow c0 | slow c32 | slow c63 |
|---|---|---|---|---|---|---|
| tt | 3.09 | 2.54 | 2.04 | 2.81 | 2.55 | 2.76 |
| ss_hot | 3.13 | 1.65 | 2.03 | 2.71 | 1.59 | 1.83 |
| ff_cold | 2.84 | 3.08 | 2.84 | 2.62 | 2.90 | 2.82 |

The code-63 span moves by up to 1.3 steps between runs that differ only in solver options, because the code step there is 2 to 6 MHz and each frequency is taken over four periods. The code-32 figures at ss_hot are the ones to watch.

The price is the top of the fast band. Code 63 at 70 uA of ifine reaches 833 MHz at ss_hot, 4% over the specification's 800 MHz rather than the 10% we aim for.

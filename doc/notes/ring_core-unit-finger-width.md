# ring_core: tail units must share one finger geometry

Two tail layouts gave code steps that did not match the fine current. Both were found in scratch decks on the schematic.

- A unit tail of one 0.5 um finger, mirrored from 1 um diode fingers, carried 7.1 uA instead of 5 uA at tt, because of the narrow-width shift in threshold. The fine tail stayed at its nominal current, so the span at code 0 fell to 1.52 steps.
- With 1 um fingers, a single-finger unit (bit 0) still delivered about 8% less per unit than the 64-finger bit 5 at ss_hot. Codes 0 to 31 then sum to less than 32 units, the step from code 31 to 32 grows to about 1.4 units, and the span at code 32 fell to 1.54 steps.

Every tail, the tail diode and the ifine diode now use 0.5 um fingers, with at least two fingers on any tail, and the bit-0 switch is 1 um wide. The ss_hot span at code 32 rose to 1.68 (fast) and 1.56 (slow) in the same scratch deck.

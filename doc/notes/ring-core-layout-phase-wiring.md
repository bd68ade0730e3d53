# Ring core layout: phase wiring that loaded the ring

The first cut of the ring core put about 18 fF of top-level wiring on every phase, three times the 4 fF to VSS and 2 fF across a pair that the delay cell's extraction ratio was measured with. At that load the fast band's top at ss_hot falls back under the 880 MHz that the review of the third-cut ring asks for (finding X1).

## Cause

- Each phase pair ran about 100 um from its tap out to a pin at the block's left or right edge, on metal4 at a 1.8 um pitch, over a metal3 plate on VSS where they crossed the bus ring. The plate added its area capacitance to every phase, and the long parallel run added about 5 fF across each pair.
- In each stage link the runs along the cross-shaped channel lay near the centre (1.5 and 3.3 um from it) and the descents near the cells' edges, so every wire went down almost to the centre and back up to the next cell's inputs.

## Fix

- Each phase rises to a metal5 pin (1.6 by 2.5 um, for metal5's minimum area) on the run of its link that ends at the next cell's inputs, inside the quad's channel. The two pins of a pair stand 3.3 um apart along the arm, which metal5's spacing needs. The run out to the edge and the plate are gone. The level above takes each phase from its pin on metal5, and that wire to the converters must be counted in that level's load.
- The runs along an arm now lie 1.7 um from the cells' edges and the descents 1.5 and 3.3 um from the centre. The four links keep their shape under the quad's mirrors and rotation, and each wire is now about 7 um longer than the Manhattan distance between its pins, most of it in the crossover.

## Result

Capacitance only, from `signoff extract` of the ring core at layout commit cc4061a. The cell's own share is the extracted delay cell's capacitance on the output and input pins that the phase joins, from `signoff extract` of the cell alone at the same commit. The top level is the difference. Values are in fF.

| Phase | Total | Cell pins | Top level | Top level to VSS | Top level to partner |
|---|---|---|---|---|---|
| ph0p | 20.4 | 15.2 | 5.2 | 2.8 | 1.9 |
| ph0n | 18.5 | 13.6 | 4.9 | 2.8 | 1.9 |
| ph1p | 20.4 | 15.2 | 5.3 | 2.7 | 2.0 |
| ph1n | 18.5 | 13.6 | 4.8 | 2.5 | 2.0 |
| ph2p | 20.4 | 15.2 | 5.2 | 2.8 | 1.9 |
| ph2n | 18.5 | 13.6 | 4.9 | 2.8 | 1.9 |
| ph3p | 19.3 | 14.4 | 4.8 | 2.6 | 1.8 |
| ph3n | 19.1 | 14.4 | 4.7 | 2.5 | 1.8 |

The same extraction with the first cut's phase wiring gave ph0p 33.2 fF in total, of which 18.0 fF was top level (8.6 fF to VSS and 6.8 fF to ph0n). The metal5 pins and their via stacks add about 0.6 fF to each phase, against labels on the links' metal4. ph3 joins each cell's outputs to the opposite inputs and takes the dummy crossover, so it sits 0.2 to 0.5 fF under the other three. The rest of the top-level load, about 0.5 fF, couples to the neighbouring phases where the links cross and to the cells' bias and tail nets.

The block is 287.7 by 945.7 um (0.272 mm²). DRC, LVS, PEX and the crossed-ph1 fault test passed in `signoff run` on the ring core alone.

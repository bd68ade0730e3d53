# v2i: degeneration on res_high_po lost slope when hot

The degeneration resistor between the pair sources was first a res_high_po. In a scratch DC sweep of the schematic at tt with 20 uA into ib_v2i, the slope over 0.7 to 1.2 V fell from 102 uA/V at -40 C to 89 uA/V at 125 C, because the resistor rises by about 8% over the range and the pair's 2/gm rises with it. Since ib_ring rises with temperature, the fine span in code steps would shrink by about a quarter from cold to hot.

We moved the resistor to res_xhigh_po_0p69 (L = 5 um), whose body has almost no temperature coefficient in the models. The same sweep then gave 102 uA/V at -40 C and 94 uA/V at 125 C. With the bias block's own ib_v2i at each point, the span over the window is 2.64 code steps at -40 C and 2.25 at 125 C at tt, from the schematic.

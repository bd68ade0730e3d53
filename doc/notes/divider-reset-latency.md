# Divider latency after reset depended on P

The first cut of the divider cleared every latch of the 2/3 cells in reset. A cycle model of the chain, written before the schematic, showed that the first fb_clk edge then came 7 input cycles after release for N = 8 to 14 and 15 cycles for N = 16. No cell swallows in the first period, because the modulus signal has not yet travelled back along the chain. At acquisition this leaves a phase error of up to 7 ring cycles, which depends on N.

We now reset the end-of-cycle latch of every cell to modout high (the Q_N output of a dlrbp latch) and the prescaler latch to out low. This is the state of the chain just after an fb_clk rising edge, so fb_clk is high during reset and its first rising edge comes N - 1 input cycles after the first accepted clock edge for every P. The divider bench at tt shows latencies of 7, 9, 11, 13 and 15 cycles for P = 4 to 8.

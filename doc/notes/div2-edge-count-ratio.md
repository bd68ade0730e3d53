# div2 bench ratio from edge counts

The first div2 bench counted rising edges of clk and q inside a fixed window of 40 clock cycles. At ff_cold and 3.2 GHz a q edge fell on the window boundary, the count was 21 instead of 20 and the bench reported a ratio of 1.905, which ended the frequency sweep at 2.8 GHz although the divider worked up to 5 GHz.

The div2, div23 and divider benches now take the ratio from the time between two output edges several periods apart. A square wave is spliced onto the measured output after the measuring window, so the edge measures always find an edge and a divider that stops shows as a wrong ratio instead of a failed measure.

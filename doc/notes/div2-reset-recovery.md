# div2 reset recovery window

In the first run of the div2 bench at tt, rst fell 48 ps before a rising clk edge, and the first q edge came one clock cycle later than intended (latency 2 instead of 1). Node a must charge through the three-high PMOS stack before the edge, which takes about 75 ps at tt.

A sweep of the release time at 1.45 GHz (tt) gave the following:

| rst release before the clk edge | First q edge |
|---|---|
| 100 ps or more | on that edge, 190 ps after it |
| 75 ps | on that edge, 120 ps late |
| 50 ps or less | on the next edge |

The bench now releases rst in the middle of the clk low phase, where the count is exact. In the loop div_rst is asynchronous to the ring, so the first counted edge is whichever edge follows the release by more than this window. The count from that edge is fixed.

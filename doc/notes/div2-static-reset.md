# div2 output high in reset without a clock edge

The first cut of div2 reset only node a of the TSPC stage. The output node s is dynamic, so it was cleared only at the next high phase of clk, and the operating point of the div2 bench at tt showed q at 1.8 V with rst high. A stopped or late ring clock would then leave q high through reset.

We added M16, an NMOS that pulls s low while rst is high. In reset a is low, so b stays high and the pull-up M9 is off, so M16 never fights it. q is now low in reset whether or not the clock runs.

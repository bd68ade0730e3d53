# Model bench: the comparators' trip points from a DC sweep took over a minute

The model bench first took the window comparators' trip points from two DC sweeps of vctrl, up
and then down in 2 mV steps, since each DC point starts from the last one and so keeps the
comparator's state. With the bias cell feeding ib_cmp, ngspice in its HSPICE compatibility mode
needed gmin stepping at every point (762 times in one run), and the deck took 75 s of CPU at tt.
The same deck with an ideal 5 uA source in place of the bias needed it 12 times, which pointed at
the bias cell's start-up branch, but an ideal source may not stand in for the bias.

We now ramp vctrl in a transient, 120 mV in 16 us through each threshold, up and then down, with
the bias cell, the lpf cell on the taps and kit flops on the outputs. At 7.5 mV/us a comparator
delay of 100 ns moves a trip point by under a millivolt. The deck takes about 5 s of CPU.

# Loop bring-up, behavioural to transistors

The loop bench was first closed on the behavioural models of `bench/behavioural/blocks.spice`,
at 800 MHz (N = 16, fast band) from a 2 ns phase error. It locked in 0.22 us with a static phase
error under 1 ps, which showed that the hand-over, the edge pairing and the lock criterion work
before any transistor did.

The blocks then went to transistors in three steps, each run with `STAND_INS` naming the blocks
still behavioural, at tt:

| Step | Transistor blocks | Result |
|---|---|---|
| 1 | lpf, wincomp, outbuf | locked in 0.26 us, 1.9 ps static phase error |
| 2 | and bias, v2i, ring_core | stopped by hand: the code sweep crawled, see below |
| 3 | every block | see the README's results |

In step 2 the behavioural scl2cmos (a tanh of the ring's differential output through 1 kohm and
20 fF) forced very short time steps against the transistor ring, and the code sweep ran for over
five minutes of CPU without finishing. Nothing in the circuit was at fault, so we went straight
to step 3. The behavioural converter is kept only for the all-behavioural loop.

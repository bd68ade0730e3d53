# ring_core: the code drivers stalled the extracted ring at every carry

The first osc bench run on the extracted ring core (`signoff sim signoff/pll.toml osc --corner tt`
on 8b167bc, pll.toml given the ring core's layout) read no frequency in the fast band at code 32
at vhi, and every code after a falling bit read low: 431 MHz at code 16 against about 520 from its
neighbours, 677 at code 48 against about 1030. The slow band read a least fine span of 0.04
steps. The schematic had read a smooth law on the same bench.

## Cause

Each code bit drives its steering switches in the four cells and the replica through two
metal2 lines that run the height of the block. The extraction puts 380 to 424 fF of wiring on
every code_on and code_b line, against the 8 fF that the schematic's wire-load estimate gave
them. The drivers were single inverters with a 0.42/1 um NMOS, sized for a slow fall of about
1 ns into the gate load alone (the steering-overlap note). Into the extracted line the fall took
over 20 ns.

A scratch run of the step from 31 to 32 at vhi in the fast band, on the extracted netlist with
the code nets probed, showed the ring stalled for one period of 8.25 ns at tt (1.08 ns before
the step), and for 11.7 ns at ss_hot. While the old bits' on gates fell slowly, the new bit's
on switch and its dummy both conducted, the dummy held the tail drain at 0.9 to 1.1 V above the
sum node, and the sum nodes rose from 0.67 to 0.83 V. This is the carry_glitch mechanism,
stretched from 1 ns to 20 ns by the line.

## Fix

Each gate's last stage is now a strong inverter (PMOS 8/0.15 in four fingers, NMOS 4/0.15 in
two), so both edges of a loaded line take a few hundred ps. The order of the two switches of a
pair comes from the stages ahead of it instead of from the line's slew:

- The on gate is code_x through the strong stage, and code_x rises through a 0.42/0.15 PMOS
  against a 1/0.15 NMOS, so the on gate falls later than it rises.
- The dummy gate is code_c and code_y through the strong stage, one inverter more than the on
  gate, and code_y also rises weakly, so the dummy gate falls later than it rises.

At a step the on switch closes before its dummy opens and opens after its dummy closes, as
before. The layout's driver rows split in two (bits 0 to 2, then bits 3 to 5 with the band and
filt_fast inverters) at a 7 um column, and the ring core grows from 287.7 x 945.7 um to
287.7 x 972.5 um (279,786 um2).

Scratch runs of the same step, the extracted ring with the drivers replaced in its netlist:

| Drivers | tt: period after the step | tt: phase lost | ss_hot: phase lost |
|---|---|---|---|
| single inverters, 0.42/1 um slow fall | 8.25 ns | 8.0 ns | 10.9 ns |
| strong last stage, slow stage 0.42/1 um | 2.73 ns | 2.0 ns | not run |
| strong last stage, slow stages 0.42/0.4 um | 1.19 ns | 0.28 ns | not run |
| strong last stage, slow stages 0.42/0.15 um (adopted) | 1.03 ns | 0.11 ns | 0.15 ns |

Phase lost is the time from the last edge before the step to the last edge of the run, less
the same count of settled periods. Before the stack change (X2) the schematic lost 0.10 ns at
this step at ss_hot.

# Model: loop dynamics miss with the pump rule's flat gain rows

The model bench fits the ring at each corner and runs the loop's transfer function at every band,
code and N = 8 to 16, with icp as pll_icp gives it (run through Icarus). On the schematic the
phase margin and the greatest bandwidth miss at every corner, and the least bandwidth misses at
ss_hot:

| Corner | Least phase margin | Least bandwidth | Greatest bandwidth | Kv over codes (slow, fast) |
|---|---|---|---|---|
| tt | 47.95 deg | 1.43 MHz | 7.25 MHz | 26 to 96, 31 to 97 MHz/V |
| ss_hot | 49.78 deg | 0.53 MHz | 5.57 MHz | 8.7 to 79, 10 to 79 MHz/V |
| ff_cold | 44.81 deg | 2.51 MHz | 9.61 MHz | 45 to 122, 52 to 125 MHz/V |

The least margin and the greatest bandwidth fall at code 0 of the slow band with N = 12 (icp 14),
and the least bandwidth at code 63 of the slow band with N = 16, where icp is already 15. The
rule scales the pump by N and by a gain row of eight code groups, but both rows are flat (45 and
35 MHz/V), while the ring's Kv falls by 3.6 times from code 0 to code 63 at tt and by 9 times at
ss_hot (review finding L1: frequency goes as about the square root of tail current).

The rows stay missed until the ring's Kv is flattened over codes or the rule's gain rows follow
the measured Kv, which model_params.json of each run gives code by code (ring tables at the two
window levels). The 4-bit pump cannot cover the 9:1 spread at ss_hot alone.

# Model: the divider's first division is one ring cycle short

The plant released the divider by counting N ring edges from the first edge after div_rst falls,
and placed the feedback edge the divider's latency after the last of them. The model bench's
divider run (div2 and the 2/3 chain at 800 MHz, P = 8, outbuf on the clock and the PFD on fb_clk)
shows a different count at tt: fb_clk rises 0.52 ns after the 15th clock edge after the release,
and every 16 edges after that. fb_clk is high in reset and falls 0.58 ns after the first edge, so
the first division ends one edge early, as the divider's reset state implies.

A latency read as the time from the N-th edge would have been -0.73 ns. The fit now takes the
latency from the last clock edge before each feedback edge (0.52 ns at tt, 0.72 ns at ss_hot)
and writes the first division's offset, -1 cycle, into the parameter file as
divider.release_offset_cycles, which the plant adds to N at release. A file without the entry
keeps the old count.

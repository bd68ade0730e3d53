# div23: a first cut from kit latches

The 2/3 cell is drawn from the kit's latches and gates (dlxtn_1, dlrtp_1, dlrbp_1, a21oi_1,
nand2_1, inv_1), two latches for the prescaler and two for the end-of-cycle logic, so that the
divider chain could join the first loop early. It divides by 2 and 3 at every corner and the
chain gives N = 8 to 16 exactly at 800 MHz. Its slowest corner is ss_hot, where the chain works
to 1.65 GHz at the input of div2 against the 1.1 GHz needed, limited by the modout path from the second
cell back to the first.

A 2/3 cell of our own transistors, sized for that path, is a later cut. It stands on the list of
open items until then.

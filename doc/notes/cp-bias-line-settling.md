# Slow start of the ib_cp line

A first run of the locked transient with uic showed no pump current at all after 160 ns. The ib_cp diode had reached only 0.22 V at tt, because the line carries the gates of every L = 8 um source (19 units, several pF) and is charged by 10 uA alone.

The pump is not used until the bias has been on for its 64-cycle wait and the code search, so the block was left as it is. The cp bench now starts from an operating point with .ic on vctrl and vdum instead of uic. A bench or loop run that starts the pump together with its bias current must allow for ib_cp to settle, which we estimate at about 1 us from that run.

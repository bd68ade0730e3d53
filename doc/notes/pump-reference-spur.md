# Pump: reference spur in lock

The pump bench (`signoff sim signoff/pll.toml pump`) gives the reference spur from the ripple
that the locked pump and filter leave on vctrl. It runs the loop bench's settling-run
arrangement. The bias, PFD, pump, loop filter and window comparators are transistors, wired as in
the analog top, with the bias's own ib_cp. The oscillator and dividers are a d_osc and a d_fdiv
fitted at the corner. A current probe between the pump's output and the filter gives the pump's
charge.

- The preset search of the loop bench (every eighth code of the fast band, then the nearest code
  at the window's thresholds and middle) gives the code, the vctrl for 800 MHz and the tuning
  curve that the d_osc follows.
- The pump runs at the loop's own setting, which pll_icp gives at N = 16 and the preset code. The
  bench runs the RTL in Icarus through the procedure that the loop bench uses, and prints the
  setting as pump.icp_units.
- vctrl and C1 start at that vctrl, and the reference meets the first feedback edge, so the loop
  starts at lock, apart from the reference buffer's delay. The pump is enabled one reference
  cycle earlier, and the run goes on for 1.2 us.
- Over the last 8 reference cycles every comparison must pair a feedback edge, and the phase
  error must not spread by more than 5 ps. Otherwise the bench prints nan.
- The 50 MHz fundamental A of vctrl over those cycles, with the line through the window's ends
  taken out, gives the first sideband 20 log10(Kv A / (2 f_ref)) with Kv the fitted curve's
  slope at the mean vctrl. Kv is taken at DC, so the v2i's own roll-off is not credited.

## Results

From one `signoff sim signoff/pll.toml pump` at each corner on the schematic (second-cut ring),
at N = 16 and 800 MHz, with commit 135dc5c:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reference spur (dBc, at most -35) | -85.2 | -84.4 | -85.9 |
| Pump setting from pll_icp (units) | 8 | 9 | 7 |
| Preset code | 28 | 41 | 16 |
| Kv at lock (MHz/V) | 81.6 | 57.1 | 116.8 |
| Ripple fundamental (mV) | 0.067 | 0.106 | 0.043 |
| Ripple peak-to-peak (mV) | 5.25 | 5.41 | 5.29 |
| Net pump charge a reference cycle (fC) | 0.10 | 0.08 | 0.003 |
| Static phase error (ps) | -27.8 | -33.8 | -17.4 |
| CPU (s) | 55.9 | 53.1 | 70.8 |

The bench used to hold icp at 14 units, 1.5 to 2 times the loop's own gain, and gave -83.1,
-84.6 and -81.5 dBc on the same ring. At the loop's setting the spur is lower at tt and ff_cold
and within 0.2 dB at ss_hot.

An earlier run loaded the bias's unused ib_dcc output with 60 kohm, as the osc bench does. The
analog top leaves it open, and the bench now does the same. That moved the spur by at most 1.1 dB
(ff_cold, -85.6 dBc before) and the net charge by under 1 fC.

The ripple is a short glitch of a few millivolts at each comparison, while the PFD's reset pulse
runs both halves of the pump, and vctrl comes back to within a fraction of a millivolt before the
next cycle. Its fundamental is therefore small against its peak-to-peak. The net charge at ss_hot
is the charge that the loop makes up each cycle for the leakage on vctrl at 125 C.

The locked run takes steps of at most 200 ps. The first deck (ib_dcc loaded) at tt with 50 ps
steps read a fundamental of 0.101 mV against 0.096 mV (-85.1 dBc against -85.6) and 0.15 fC
against 0.17 fC of net charge, so the coarser step is kept.

## Planted fault

The fault `tests/faults/cp_up_phase.patch` ties the gate of branch 1's UP steering switch to up
in place of upb. While UP is idle part of that branch's current then flows into vctrl, and the
loop must make it up with a longer DN pulse each cycle. In a patched copy the phase error sat
near -2.26 ns at tt and -2.80 ns at ff_cold and still moved by over 120 ps across the last 9
comparisons there, and the bench printed nan at tt, ss_hot and ff_cold, so the row failed at
each. Read as it stands, the tt record has a 70 mV fundamental on vctrl, about -8 dBc. Those
runs held icp at 14 units, with branch 1 on.

At pll_icp's setting, branch 1 (icp1) is off at tt (8 units) and ss_hot (9 units) and on at
ff_cold (7 units). One `signoff sim` of the patched copy at each corner, on commit 741736e, gave
no figure at ff_cold, where the loop did not settle, so the row still fails. At tt and ss_hot the
fault raised the spur to -62.2 and -64.0 dBc, with a fundamental of 0.95 and 1.11 mV, and the row
was met there. The fault is now caught at one corner of three, and it goes unseen by this row if
a change to the ring moves the ff_cold preset to a code where pll_icp turns branch 1 off.

On the resized ring the fault stays inside the row at every corner (note "ring_core: resize for
the extracted speed", section "The pump fault after the resize"). It is now caught by the pump's
own steering check instead (note "Pump: steering check").

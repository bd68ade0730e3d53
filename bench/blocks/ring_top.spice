* RING TOP AT THIS CORNER
* The kit's nfet threshold switch names the process (0 at tt, 15 mV at ss, -15 mV at ff), and
* the simulation temperature and the supply name the rest. ring_top is the fast band's code 63
* at vhi from the osc bench on the schematic, the higher of the two passive settings where both
* are corners, and 0 at a corner outside the table. Retake the table when the ring changes.
* tt, 1.8 V, 27 C: 1287 MHz at nominal passives, 1438 MHz low
* ss, 1.71 V, 125 C: 1037.7 MHz high, 1264 MHz low
* ff, 1.89 V, -40 C: 1643.3 MHz low, 1340 MHz high
* ss, 1.71 V, -40 C, passives high: 1005.8 MHz
* ff, 1.71 V, 125 C, passives low: 1384.6 MHz
vprocess process 0 {sw_vth0_sky130_fd_pr__nfet_01v8}
btemperature temperature 0 v=temper
bring ring_top 0 v=
+ (abs(v(process)) < 1e-4 && abs(v(VDD) - 1.8) < 5e-3 && abs(temper - 27) < 0.5) ? 1438e6 :
+ (abs(v(process) - 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper - 125) < 0.5) ? 1264e6 :
+ (abs(v(process) + 0.015) < 1e-4 && abs(v(VDD) - 1.89) < 5e-3 && abs(temper + 40) < 0.5) ? 1643.3e6 :
+ (abs(v(process) - 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper + 40) < 0.5) ? 1005.8e6 :
+ (abs(v(process) + 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper - 125) < 0.5) ? 1384.6e6 : 0

* RING TOP AT THIS CORNER
* The kit's nfet threshold switch names the process (0 at tt, 15 mV at ss, -15 mV at ff), and
* the simulation temperature and the supply name the rest. ring_top is the fast band's code 63
* at vhi on the schematic, the higher of the two passive settings where both are corners, and 0
* at a corner outside the table. Retake the table when the ring changes.
* tt, 1.8 V, 27 C: 1407.8 MHz at nominal passives (osc bench), 1677.3 MHz low (osc bench, crossings run)
* ss, 1.71 V, 125 C: 1221.4 MHz high (osc bench), 1645.9 MHz low (osc bench, crossings run)
* ff, 1.89 V, -40 C: 1604.0 MHz low (osc bench)
* ss, 1.71 V, -40 C, passives high: 1269.5 MHz (ring bench)
* ff, 1.71 V, 125 C, passives low: 1632.9 MHz (ring bench)
vprocess process 0 {sw_vth0_sky130_fd_pr__nfet_01v8}
btemperature temperature 0 v=temper
bring ring_top 0 v=
+ (abs(v(process)) < 1e-4 && abs(v(VDD) - 1.8) < 5e-3 && abs(temper - 27) < 0.5) ? 1677.3e6 :
+ (abs(v(process) - 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper - 125) < 0.5) ? 1645.9e6 :
+ (abs(v(process) + 0.015) < 1e-4 && abs(v(VDD) - 1.89) < 5e-3 && abs(temper + 40) < 0.5) ? 1604.0e6 :
+ (abs(v(process) - 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper + 40) < 0.5) ? 1269.5e6 :
+ (abs(v(process) + 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper - 125) < 0.5) ? 1632.9e6 : 0

* RING TOP AT THIS CORNER
* The kit's nfet threshold switch names the process (0 at tt, 15 mV at ss, -15 mV at ff), and
* the simulation temperature and the supply name the rest. ring_top is the fast band's code 63
* at vhi on the schematic, the higher of the two passive settings where both are corners, and 0
* at a corner outside the table. Retake the table when the ring changes.
* tt, 1.8 V, 27 C: 1433.3 MHz at nominal passives, 1661.4 MHz low (osc bench, crossings run)
* ss, 1.71 V, 125 C: 1142.0 MHz high (ring bench), 1519.1 MHz low (osc bench, crossings run)
* ff, 1.89 V, -40 C: 1785.5 MHz low (ring bench)
* ss, 1.71 V, -40 C, passives high: 1376.0 MHz (ring bench)
* ff, 1.71 V, 125 C, passives low: 1500.4 MHz (ring bench)
vprocess process 0 {sw_vth0_sky130_fd_pr__nfet_01v8}
btemperature temperature 0 v=temper
bring ring_top 0 v=
+ (abs(v(process)) < 1e-4 && abs(v(VDD) - 1.8) < 5e-3 && abs(temper - 27) < 0.5) ? 1661.4e6 :
+ (abs(v(process) - 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper - 125) < 0.5) ? 1519.1e6 :
+ (abs(v(process) + 0.015) < 1e-4 && abs(v(VDD) - 1.89) < 5e-3 && abs(temper + 40) < 0.5) ? 1785.5e6 :
+ (abs(v(process) - 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper + 40) < 0.5) ? 1376.0e6 :
+ (abs(v(process) + 0.015) < 1e-4 && abs(v(VDD) - 1.71) < 5e-3 && abs(temper - 125) < 0.5) ? 1500.4e6 : 0

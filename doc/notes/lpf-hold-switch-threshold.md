# Hold switches too weak at the mid-rail tap

The first hold mux drove the R-C1 node through nfet_01v8 4/0.15 and pfet_01v8 8/0.15 transmission gates. On the lpf bench at tt (schematic), the R-C1 node took 543 ns to come within 5 mV of vmid when starting from vlo, against 375 ns for the vlo case and 363 ns for the vhi case.

The cause is the tap voltage. At vmid (1.0 V on a 1.8 V supply) the nfet has its source 1 V above its body and the pfet_01v8 threshold is close to 1 V, so neither device has much overdrive and the gate added roughly 2 kohm in series with the 2.2 kohm of the tap.

We moved every hold switch to nfet_01v8_lvt and pfet_01v8_lvt. With 6/0.15 and 12/0.35 on the same 9 kohm string the vmid case fell to 327 ns at tt. The final 10/0.15 and 20/0.35 gates on the 7.5 kohm string give 261 ns at tt and 362 ns at ss_hot. Off leakage stays negligible: 0.32 nA at ss_hot, and 4.8 nA at ff with 125 C and 1.71 V.

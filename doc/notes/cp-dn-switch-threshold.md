# Net charge from the DN steering switches

The first pump used nfet_01v8 steering switches of 1 um a unit. The locked transient of the cp bench (icp = 14, ref and fb in phase, vctrl near 0.95 V) gave a net charge of +8.1 fC per reference cycle at tt, which is 58 ps of static phase error and the whole typical budget.

The charge followed the DN switch width and not the UP one. Scratch runs of the same transient at tt gave 4.0 fC at 0.5 um a unit and 39.6 fC at 3 um a unit, while the UP switches moved it by less than 0.2 fC between 1.5 and 3 um a unit. With its source near vctrl and body effect on top, the NMOS switch needs its gate at about vctrl plus 0.7 V, close to VDD, before it conducts. Around the mid-rail crossing of dn and dnb neither DN switch conducts, and the current source drains its own drain node instead. That charge is taken back from vctrl or from the dummy node depending on the edge, so it does not cancel.

We moved the DN steering pair to nfet_01v8_lvt at the same size. The net charge fell to 2.7 fC (19 ps) at tt. Low-threshold UP switches (pfet_01v8_lvt, L = 0.35 um) were tried as well and raised it to 6.4 fC, so the UP pair stays on pfet_01v8.

# Model: static phase error without the pump's offset charge

The first model of the loop carried the pump's up and down currents and the PFD's reset delay,
and nothing else that acts at zero phase error. It settled with 3 to 5 ps of static phase
error, where the settling runs settle at -28 ps (tt), -35 ps (ss_hot) and -25 ps (ff_cold). In
the loop bench's ten-cycle transistor run, whose step is only 200 ps, that offset alone made
15% of the step, and the comparison gave 26.8% at tt and 24.9% at ff_cold.

The PFD fit now also integrates the current into the held vctrl source over one reference cycle
with the reference and feedback edges together (3.4 fC at tt with icp = 14, vctrl at 0.9 V).
The share that the up and down mismatch during the reset delay explains is taken off, and the
rest, switch charge injection and leakage, is written per icp unit as
pfd.offset_charge_per_unit_c. The plant adds it to vctrl at each reset. At tt the model then
settles at -16 ps. The transistor run's comparison came down to 10.8% at ss_hot, while the
settling run's moved from 15.4 to 16.4%, since the offset also shifts the early cycles, where
the model already ran ahead of the transistors.

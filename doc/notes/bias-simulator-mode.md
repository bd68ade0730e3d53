# bias: scratch decks must use the HSPICE compatibility mode

The beta multiplier was first sized in scratch decks run by plain ngspice, where it gave 10 uA at tt with R1 at 9.7 um. The block bench runs with ngspice in its HSPICE compatibility mode (ngbehavior=hsa), and there the same schematic gave 8.0 uA, so ib_buf read 16.1 uA instead of 20 uA. The Vgs/R loop moved by only 1%.

We now put `set ngbehavior=hsa` in the .spiceinit of every scratch folder and resized R1 to 8.2 um under that mode. Plain ngspice had also rejected some W and nf pairs in the model's parameter check (for example pfet_01v8_lvt with W = 6, nf = 6 at L = 2, and nfet_01v8 with W = 4, nf = 2 at L = 1), which pass under the compatibility mode. Every geometry in bias and v2i passes the check at tt, ss and ff and at -40, 27 and 125 C under that mode.

The scratch sweeps of the ring's temperature study were run in plain ngspice too. Their per cent
figures over temperature held for the third cut, whose frequency does not depend on the bias
current (they agree with the model bench's fits to within 0.7 points). A variant that takes part
of the swing from a resistor does depend on it: at tt it ran about 1.8% faster than the current
design in plain ngspice and 5.7 to 8.1% slower in the ring bench ("ring_core: frequency over
temperature", section "Attempt 2"). The scratch runs of attempts 2 and 3 point
SPICE_USERINIT_DIR at a copy of signoff's start-up file.

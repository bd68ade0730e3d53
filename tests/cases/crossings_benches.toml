[library]
cells = ["cp"]

[[bench]]
name = "pump"
command = "tclsh bench/pump.tcl"
cell = ["cp"]
minutes = 15

[[bench]]
name = "cp"
deck = "bench/blocks/cp.sp"

[[bench]]
name = "model"
command = "tclsh bench/model.tcl"
minutes = 20

[[fault]]
patch = "tests/faults/cp_up_phase.patch"
fails = "spec:reference_spur"

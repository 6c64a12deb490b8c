# lna_core judged against its schematic in the LNA's transistor form, one rfmode=1 device a finger.
# The schematic is written by the test that uses this file and given with -D schematic=PATH.
include = "signoff/primitives.limits.toml"
name = "core_rf"

[vars]
schematic = "build/lna/lna_core_rf.spice"

[library]
cells = ["lna_core"]
layout = "build/cells/lna_core.gds"
schematic = "$schematic"

# Test case of rebanto.datasheet: a configuration that includes its limits, one cell drawn and one schematic.
include = "tests/cases/datasheet/case.limits.toml"

[library]
cells = ["blk_in", "blk_core"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "blk_core"
layout = "build/layout/blk_core.gds"
parasitics = "c"

[[spec]]
name = "drain_peak"
about = "Largest drain-source voltage"
figure = "comp.vds_max_v"
max = 1.98
unit = "V"

# Test case of rebanto.datasheet: a drawn block (kind analog), every cell from its layout.
kind = "analog"
kit = "sky130"

[library]
cells = ["blk_core"]
layout = "build/layout/{cell}.gds"
schematic = "build/lvs/{cell}.spice"

[[spec]]
name = "iq_tracking_core"
about = "Quiescent-current deviation of the core alone"
figure = "iq_core.iq_dev_pct"
max = 15
unit = "%"
corners = ["tt"]
reason = "test case: one corner"

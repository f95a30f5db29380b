# Kit cells that the kit reference test (make kitref) characterises, described
# for the characteriser (python -m malift.char liberty --cells).

[[cell]]
name = "sg13g2_inv_1"
description = "Y = !A, the kit's inverter"
supplies = ["VDD"]
ground = "VSS"
inputs = {A = "VDD"}
outputs = {Y = {supply = "VDD", function = "!A"}}

[[cell]]
name = "sg13g2_buf_1"
description = "X = A, the kit's buffer"
supplies = ["VDD"]
ground = "VSS"
inputs = {A = "VDD"}
outputs = {X = {supply = "VDD", function = "A"}}

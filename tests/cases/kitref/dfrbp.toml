# The kit's flip-flop that the sequential kit comparison characterises, described
# for the characteriser (python -m malift.char liberty --cells).

[[cell]]
name = "sg13g2_dfrbp_1"
description = "the kit's D flip-flop with an active-low reset, Q and Q_N"
supplies = ["VDD"]
ground = "VSS"
inputs = {CLK = "VDD", D = "VDD", RESET_B = "VDD"}
outputs = {Q = {supply = "VDD", function = "IQ"}, Q_N = {supply = "VDD", function = "IQN"}}
clock = "CLK"
ff = {next_state = "D", clocked_on = "CLK", clear = "!RESET_B"}

# The kit's scan flip-flop, described for the characteriser
# (python -m malift.char liberty --cells). Q is its scan output.

[[cell]]
name = "sg13g2_sdfrbp_1"
description = "the kit's scan D flip-flop with an active-low reset, Q and Q_N"
supplies = ["VDD"]
ground = "VSS"
inputs = {CLK = "VDD", D = "VDD", RESET_B = "VDD", SCD = "VDD", SCE = "VDD"}
outputs = {Q = {supply = "VDD", function = "IQ"}, Q_N = {supply = "VDD", function = "IQN"}}
clock = "CLK"
scan_out = "Q"
ff = {next_state = "(SCE*SCD)+(!SCE*D)", clocked_on = "CLK", clear = "!RESET_B"}

# The flow's final netlist of ssadc8_ctrl as a Yosys JSON netlist, for gate_spice.py
yosys -import

# The Liberty cells come in as black boxes, so every pin keeps its direction, even where the flow
# left an output open (the clock tree's load inverters).
read_liberty -lib $::env(GATE_LIBERTY)
read_verilog $::env(ROUTED_V)
hierarchy -check -top ssadc8_ctrl

check -assert
tee -o $::env(GATE_OUT).stat stat -liberty $::env(GATE_LIBERTY)
write_json $::env(GATE_OUT).json

# ssadc8_ctrl on the kit's standard cells, for benches that run the logic on transistors
yosys -import

set liberty $::env(GATE_LIBERTY)
set out $::env(GATE_OUT)

# the platform's own don't-use list
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_slang rtl/ssadc8_ctrl.sv
synth -top ssadc8_ctrl -flatten

# mapping
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Constants become tie cells and a port that only repeats another gets a buffer, because the
# SPICE writer gives every net one name and no net a constant.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean

check -assert
tee -o $out.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out.v
write_json $out.json

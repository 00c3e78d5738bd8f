# Synthesis of achrun_ctrl to sg13g2_stdcell (run as: yosys -c flow/synth.tcl)

set top achrun_ctrl
set source rtl/$top.sv
set out build/ctrl
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Elaborate and map
yosys read_liberty -lib $liberty
yosys read_slang $source
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants from tie cells
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Switch drivers
# track, track_b, rd_en and rd_en_b each see about 20 fF of analog switch gates,
# so every cell driving them is moved to its drive-2 variant.
yosys select -set switch_drivers w:track w:track_b w:rd_en w:rd_en_b %u %u %u {%ci1:+[Q,X,Y]} w:* %d
foreach {weak strong} {
    sg13g2_inv_1 sg13g2_inv_2
    sg13g2_buf_1 sg13g2_buf_2
    sg13g2_dfrbpq_1 sg13g2_dfrbpq_2
    sg13g2_dfrbp_1 sg13g2_dfrbp_2
    sg13g2_nand2_1 sg13g2_nand2_2
    sg13g2_nor2_1 sg13g2_nor2_2
    sg13g2_and2_1 sg13g2_and2_2
    sg13g2_or2_1 sg13g2_or2_2
} {
    yosys chtype -map $weak $strong @switch_drivers
}
yosys select -assert-none @switch_drivers t:*_1 %i

# No latches or generic cells left
yosys select -assert-none t:\$*
yosys select -assert-none t:sg13g2_dl*
yosys check -assert -noinit
yosys tee -o $out/$top.stat stat -liberty $liberty

# Outputs
# The JSON is written from the Verilog as read back, so that both carry the
# same short net and instance names.
yosys write_verilog -noattr -noexpr $out/$top.v
yosys design -reset
yosys read_liberty -lib $liberty
yosys read_verilog $out/$top.v
yosys hierarchy -top $top
yosys write_json $out/$top.json

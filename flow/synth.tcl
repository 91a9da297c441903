# Yosys: dq_logic mapped onto the sg13g2 standard cells
yosys -import

set rtl [lsort [glob $::env(RTL_DIR)/*.sv]]
set liberty $::env(LIBERTY)
set flow [file dirname [info script]]
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

# Yosys's own read_verilog rejects prbs_chk.sv, so read_slang it is
read_slang {*}$rtl --top dq_logic
read_liberty -lib -overwrite $liberty
synth -top dq_logic -flatten

# mapping
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -script $flow/abc.script -constr $flow/abc.constr -D 3333 -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge
yosys rename -wire

# checks and netlist
check -assert
tee -q -o $::env(OUT_DIR)/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT_DIR)/dq_logic.v

yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build

read_liberty -lib $lib
read_slang rtl/cal_fsm.sv
hierarchy -check -top cal_fsm
synth -top cal_fsm -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
setundef -zero
stat -liberty $lib
check -assert
write_verilog -noattr $out/cal_fsm.v

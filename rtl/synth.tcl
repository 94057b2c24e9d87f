# halo_ctrl onto the kit's standard cells
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output_dir build/rtl

read_liberty -lib $liberty
read_slang rtl/halo_ctrl.sv
hierarchy -check -top halo_ctrl
synth -top halo_ctrl -flatten

# cell mapping
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty
write_json $output_dir/halo_ctrl.json
write_verilog -noattr $output_dir/halo_ctrl.v

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ AND SYNTHESISE
read_liberty -lib $liberty
read_slang rtl/elmcal_cal.sv --top elmcal_cal
synth -top elmcal_cal -flatten

# MAP TO THE KIT
# The lpflow cells carry extra supplies for power domains, and the probe cells are for test
# access, so neither is left to the mapper.
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# WRITE
yosys rename -enumerate -pattern cell% t:sky130_fd_sc_hd__*
tee -o build/elmcal_cal.stat stat -liberty $liberty
write_verilog -noattr build/elmcal_cal.v
write_json build/elmcal_cal.json

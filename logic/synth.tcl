# Trim logic synthesis

yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
file mkdir $build/logic

# Read and synthesise
read_verilog -sv rtl/pga_trim.sv
synth -top pga_trim -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# Report and write the netlist
tee -o $build/logic/pga_trim.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $build/logic/pga_trim.v

yosys read_slang $::env(SOURCE)
yosys synth -top pb_ctrl -flatten
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr $::env(OUTPUT)

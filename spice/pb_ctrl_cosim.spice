* pb_ctrl with its gate netlist in Icarus through d_cosim, and its outputs through kit buffers at transistor level
* The deck defines the model pb_ctrl_logic, since only the deck knows the path of build/pb_ctrl.vvp.
* The bridges' thresholds are equal, because a band between them reads as x and clocks every flip-flop twice.

.subckt pb_ctrl CLK RSTN EN RANGE BIASOK CLKG ENG RSEL VIN VSS
aread [CLK RSTN EN RANGE BIASOK] [clock_logic reset_logic enable_logic range_logic biasok_logic] pb_ctrl_read
alogic [clock_logic reset_logic enable_logic range_logic biasok_logic] [clkg_logic eng_logic rsel_logic] pb_ctrl_logic
adrive [clkg_logic eng_logic rsel_logic] [clkg_cell eng_cell rsel_cell] pb_ctrl_drive
xclkg clkg_cell VSS VSS VIN VIN CLKG sky130_fd_sc_hd__buf_2
xeng eng_cell VSS VSS VIN VIN ENG sky130_fd_sc_hd__buf_2
xrsel rsel_cell VSS VSS VIN VIN RSEL sky130_fd_sc_hd__buf_2
.model pb_ctrl_read adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model pb_ctrl_drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.ends pb_ctrl

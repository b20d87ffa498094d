* osspixelboost assembly
* pb_ctrl is defined twice: spice/pb_ctrl_cosim.spice runs its gate netlist in Icarus, build/pb_ctrl_gates.spice holds it at transistor level. A deck includes one of them.

.subckt pb_pump CLKG ENG VPUMP VPF VIN VSS
xclkgen CLKG ENG PH1 PH2 VIN VSS pb_clkgen
xdrivers PH1 PH2 CA1 CB1 CA2 CB2 VIN VSS pb_drivers
xcore VIN CA1 CB1 CA2 CB2 V1 VPUMP VBULK VSS pb_pump_core
xbulk V1 CA2 CB2 VBULK VIN VSS pb_pump_bulk
xfilter VPUMP VPF VIN VSS pb_filter
.ends pb_pump

.subckt pb_top VIN VSS CLK RSTN EN RANGE VREF IBIAS VOUT
xctrl CLK RSTN EN RANGE BIASOK CLKG ENG RSEL VIN VSS pb_ctrl
xpump CLKG ENG VPUMP VPF VIN VSS pb_pump
xbias IBIAS VREF IB BIASOK VIN VPF VSS pb_bias
xota VREF FB ENG PG VOUT VPF VIN IB VSS pb_ota
xpass PG VPF VOUT pb_pass
xdivider VOUT FB RSEL VSS pb_divider
.ends pb_top

* osspixelboost assembly
* Until the control logic lands, pb_bias makes ENG as the AND of EN and BIASOK for the phase generator and the regulator, and RANGE reaches the divider directly.

.subckt pb_pump CLK ENG BIASOK VPUMP VPF VIN VSS
xclkgen CLK ENG BIASOK PH1 PH2 VIN VSS pb_clkgen
xdrivers PH1 PH2 CA1 CB1 CA2 CB2 VIN VSS pb_drivers
xcore VIN CA1 CB1 CA2 CB2 V1 VPUMP VBULK VSS pb_pump_core
xbulk V1 CA2 CB2 VBULK VIN VSS pb_pump_bulk
xfilter VPUMP VPF VIN VSS pb_filter
.ends pb_pump

.subckt pb_top VIN VSS CLK EN RANGE VREF IBIAS VOUT
xpump CLK ENG BIASOK VPUMP VPF VIN VSS pb_pump
xbias IBIAS VREF EN IB BIASOK ENG VIN VPF VSS pb_bias
xota VREF FB ENG PG VOUT VPF VIN IB VSS pb_ota
xpass PG VPF VOUT pb_pass
xdivider VOUT FB RANGE VSS pb_divider
.ends pb_top

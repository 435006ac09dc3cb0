* lorimp transmitter
.subckt lorimp_tx VDD VSS CLK EN DATA VCTRL OUT
Xheader VDD EN VCTRL VDDV VDDP VDDN VSS power_header
Xcore CLK DATA EN VCTRL DRVP DRVN VDDV VDDP VDDN VSS tx_core
Xshaper DRVP DRVN OUT VSS pulse_shaper
.ends lorimp_tx

* transmit core
.subckt tx_core CLK DATA EN VCTRL DRVP DRVN VDDV VDDP VDDN VSS

* clock and edge pair
Xreceiver CLK CKT CKR VDDV VSS clock_receiver
Xtunable CKT AT VCTRL VDDV VSS delay_cell
Xreference CKR AR VSS VDDV VSS delay_cell
Xformer AT AR X Y VDDV VSS impulse_former

* steering and drivers
Xmodulator X Y DATA EN XP YP XN YN SELP SELN VDDV VSS bpsk_modulator
Xdriverp XP YP SELP DRVP VCTRL VDDP VSS output_driver_p
Xdrivern XN YN SELN DRVN VCTRL VDDN VSS output_driver_n
.ends tx_core

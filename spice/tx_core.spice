* transmit core
.subckt tx_core CLK DATA EN VCTRL DRVP DRVN VDDV VDDP VDDN VSS

* clock and edge pair
Xreceiver CLK CKT CKR VDDV VSS clock_receiver
Xtunable CKT AT VCTRL VDDV VSS delay_cell
Xreference CKR AR VSS VDDV VSS delay_cell
Xformer AT AR X Y VDDV VSS impulse_former

* steering and drivers
Xmodulator X Y DATA EN XP YP XN YN VDDV VSS bpsk_modulator
Xdriverp XP YP DRVP VCTRL VDDP VSS output_driver_p
Xdrivern XN YN DRVN VCTRL VDDN VSS output_driver_n

* wire loads between blocks
Cw1 CKT VSS 2f
Cw2 CKR VSS 2f
Cw3 AT VSS 2f
Cw4 AR VSS 2f
Cw5 X VSS 3f
Cw6 Y VSS 3f
Cw7 XP VSS 3f
Cw8 YP VSS 3f
Cw9 XN VSS 3f
Cw10 YN VSS 3f
Cw11 DRVP VSS 10f
Cw12 DRVN VSS 10f
.ends tx_core

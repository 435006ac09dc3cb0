* transmit core
.subckt tx_core CLK DATA EN VCTRL DRVP DRVN VDDV VDDP VDDN VSS

* clock and pulse width
Xreceiver CLK CKT CKR VDDV VSS clock_receiver
Xtunable CKT AT VCTRL VDDV VSS delay_cell
Xreference CKR AR VSS VDDV VSS delay_cell
Xformer AT AR P VDDV VSS impulse_former

* steering and drivers
Xmodulator P DATA EN INP INN VDDV VSS bpsk_modulator
Xdriverp INP DRVP VDDP VSS output_driver
Xdrivern INN DRVN VDDN VSS output_driver

* wire loads between blocks
Cw1 CKT VSS 2f
Cw2 CKR VSS 2f
Cw3 AT VSS 2f
Cw4 AR VSS 2f
Cw5 P VSS 3f
Cw6 INP VSS 3f
Cw7 INN VSS 3f
Cw8 DRVP VSS 10f
Cw9 DRVN VSS 10f
.ends tx_core

edge bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* supply and clock
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50

* enable held high, so the rails start settled
Ven ensource 0 {vdd}
Ren ensource en 1k

* warm-up edges at 50 and 150 ns in both polarities, then a P pulse at 250 ns
* and an N pulse at 350 ns, DATA changing in the middle of the low clock half
* The clock falls at 300 and 400 ns while DATA still steers the branch that
* fired, and the runs end at 404 ns to take in the second falling edge.
Vdata datasource 0 PWL(0 {vdd} 125n {vdd} 125.1n 0 225n 0 225.1n {vdd} 325n {vdd} 325.1n 0)
Rdata datasource data 1k

* control at 0, then at the supply, set by the control section
.param vctrl_share=0
Vvctrl vctrlsource 0 {vctrl_share*vdd}
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

* time points every 5 ps over 3 ns from each measured CLK edge, rising and
* falling, written by lorimp.bench.grid_lines()
Vgrid grid 0 PWL(0 0 250.000n 0 250.005n 0 250.010n 0 250.015n 0 250.020n 0 250.025n 0 250.030n 0 250.035n 0 250.040n 0 250.045n 0 250.050n 0 250.055n 0 250.060n 0 250.065n 0 250.070n 0
+ 250.075n 0 250.080n 0 250.085n 0 250.090n 0 250.095n 0 250.100n 0 250.105n 0 250.110n 0 250.115n 0 250.120n 0 250.125n 0 250.130n 0 250.135n 0 250.140n 0 250.145n 0 250.150n 0
+ 250.155n 0 250.160n 0 250.165n 0 250.170n 0 250.175n 0 250.180n 0 250.185n 0 250.190n 0 250.195n 0 250.200n 0 250.205n 0 250.210n 0 250.215n 0 250.220n 0 250.225n 0 250.230n 0
+ 250.235n 0 250.240n 0 250.245n 0 250.250n 0 250.255n 0 250.260n 0 250.265n 0 250.270n 0 250.275n 0 250.280n 0 250.285n 0 250.290n 0 250.295n 0 250.300n 0 250.305n 0 250.310n 0
+ 250.315n 0 250.320n 0 250.325n 0 250.330n 0 250.335n 0 250.340n 0 250.345n 0 250.350n 0 250.355n 0 250.360n 0 250.365n 0 250.370n 0 250.375n 0 250.380n 0 250.385n 0 250.390n 0
+ 250.395n 0 250.400n 0 250.405n 0 250.410n 0 250.415n 0 250.420n 0 250.425n 0 250.430n 0 250.435n 0 250.440n 0 250.445n 0 250.450n 0 250.455n 0 250.460n 0 250.465n 0 250.470n 0
+ 250.475n 0 250.480n 0 250.485n 0 250.490n 0 250.495n 0 250.500n 0 250.505n 0 250.510n 0 250.515n 0 250.520n 0 250.525n 0 250.530n 0 250.535n 0 250.540n 0 250.545n 0 250.550n 0
+ 250.555n 0 250.560n 0 250.565n 0 250.570n 0 250.575n 0 250.580n 0 250.585n 0 250.590n 0 250.595n 0 250.600n 0 250.605n 0 250.610n 0 250.615n 0 250.620n 0 250.625n 0 250.630n 0
+ 250.635n 0 250.640n 0 250.645n 0 250.650n 0 250.655n 0 250.660n 0 250.665n 0 250.670n 0 250.675n 0 250.680n 0 250.685n 0 250.690n 0 250.695n 0 250.700n 0 250.705n 0 250.710n 0
+ 250.715n 0 250.720n 0 250.725n 0 250.730n 0 250.735n 0 250.740n 0 250.745n 0 250.750n 0 250.755n 0 250.760n 0 250.765n 0 250.770n 0 250.775n 0 250.780n 0 250.785n 0 250.790n 0
+ 250.795n 0 250.800n 0 250.805n 0 250.810n 0 250.815n 0 250.820n 0 250.825n 0 250.830n 0 250.835n 0 250.840n 0 250.845n 0 250.850n 0 250.855n 0 250.860n 0 250.865n 0 250.870n 0
+ 250.875n 0 250.880n 0 250.885n 0 250.890n 0 250.895n 0 250.900n 0 250.905n 0 250.910n 0 250.915n 0 250.920n 0 250.925n 0 250.930n 0 250.935n 0 250.940n 0 250.945n 0 250.950n 0
+ 250.955n 0 250.960n 0 250.965n 0 250.970n 0 250.975n 0 250.980n 0 250.985n 0 250.990n 0 250.995n 0 251.000n 0 251.005n 0 251.010n 0 251.015n 0 251.020n 0 251.025n 0 251.030n 0
+ 251.035n 0 251.040n 0 251.045n 0 251.050n 0 251.055n 0 251.060n 0 251.065n 0 251.070n 0 251.075n 0 251.080n 0 251.085n 0 251.090n 0 251.095n 0 251.100n 0 251.105n 0 251.110n 0
+ 251.115n 0 251.120n 0 251.125n 0 251.130n 0 251.135n 0 251.140n 0 251.145n 0 251.150n 0 251.155n 0 251.160n 0 251.165n 0 251.170n 0 251.175n 0 251.180n 0 251.185n 0 251.190n 0
+ 251.195n 0 251.200n 0 251.205n 0 251.210n 0 251.215n 0 251.220n 0 251.225n 0 251.230n 0 251.235n 0 251.240n 0 251.245n 0 251.250n 0 251.255n 0 251.260n 0 251.265n 0 251.270n 0
+ 251.275n 0 251.280n 0 251.285n 0 251.290n 0 251.295n 0 251.300n 0 251.305n 0 251.310n 0 251.315n 0 251.320n 0 251.325n 0 251.330n 0 251.335n 0 251.340n 0 251.345n 0 251.350n 0
+ 251.355n 0 251.360n 0 251.365n 0 251.370n 0 251.375n 0 251.380n 0 251.385n 0 251.390n 0 251.395n 0 251.400n 0 251.405n 0 251.410n 0 251.415n 0 251.420n 0 251.425n 0 251.430n 0
+ 251.435n 0 251.440n 0 251.445n 0 251.450n 0 251.455n 0 251.460n 0 251.465n 0 251.470n 0 251.475n 0 251.480n 0 251.485n 0 251.490n 0 251.495n 0 251.500n 0 251.505n 0 251.510n 0
+ 251.515n 0 251.520n 0 251.525n 0 251.530n 0 251.535n 0 251.540n 0 251.545n 0 251.550n 0 251.555n 0 251.560n 0 251.565n 0 251.570n 0 251.575n 0 251.580n 0 251.585n 0 251.590n 0
+ 251.595n 0 251.600n 0 251.605n 0 251.610n 0 251.615n 0 251.620n 0 251.625n 0 251.630n 0 251.635n 0 251.640n 0 251.645n 0 251.650n 0 251.655n 0 251.660n 0 251.665n 0 251.670n 0
+ 251.675n 0 251.680n 0 251.685n 0 251.690n 0 251.695n 0 251.700n 0 251.705n 0 251.710n 0 251.715n 0 251.720n 0 251.725n 0 251.730n 0 251.735n 0 251.740n 0 251.745n 0 251.750n 0
+ 251.755n 0 251.760n 0 251.765n 0 251.770n 0 251.775n 0 251.780n 0 251.785n 0 251.790n 0 251.795n 0 251.800n 0 251.805n 0 251.810n 0 251.815n 0 251.820n 0 251.825n 0 251.830n 0
+ 251.835n 0 251.840n 0 251.845n 0 251.850n 0 251.855n 0 251.860n 0 251.865n 0 251.870n 0 251.875n 0 251.880n 0 251.885n 0 251.890n 0 251.895n 0 251.900n 0 251.905n 0 251.910n 0
+ 251.915n 0 251.920n 0 251.925n 0 251.930n 0 251.935n 0 251.940n 0 251.945n 0 251.950n 0 251.955n 0 251.960n 0 251.965n 0 251.970n 0 251.975n 0 251.980n 0 251.985n 0 251.990n 0
+ 251.995n 0 252.000n 0 252.005n 0 252.010n 0 252.015n 0 252.020n 0 252.025n 0 252.030n 0 252.035n 0 252.040n 0 252.045n 0 252.050n 0 252.055n 0 252.060n 0 252.065n 0 252.070n 0
+ 252.075n 0 252.080n 0 252.085n 0 252.090n 0 252.095n 0 252.100n 0 252.105n 0 252.110n 0 252.115n 0 252.120n 0 252.125n 0 252.130n 0 252.135n 0 252.140n 0 252.145n 0 252.150n 0
+ 252.155n 0 252.160n 0 252.165n 0 252.170n 0 252.175n 0 252.180n 0 252.185n 0 252.190n 0 252.195n 0 252.200n 0 252.205n 0 252.210n 0 252.215n 0 252.220n 0 252.225n 0 252.230n 0
+ 252.235n 0 252.240n 0 252.245n 0 252.250n 0 252.255n 0 252.260n 0 252.265n 0 252.270n 0 252.275n 0 252.280n 0 252.285n 0 252.290n 0 252.295n 0 252.300n 0 252.305n 0 252.310n 0
+ 252.315n 0 252.320n 0 252.325n 0 252.330n 0 252.335n 0 252.340n 0 252.345n 0 252.350n 0 252.355n 0 252.360n 0 252.365n 0 252.370n 0 252.375n 0 252.380n 0 252.385n 0 252.390n 0
+ 252.395n 0 252.400n 0 252.405n 0 252.410n 0 252.415n 0 252.420n 0 252.425n 0 252.430n 0 252.435n 0 252.440n 0 252.445n 0 252.450n 0 252.455n 0 252.460n 0 252.465n 0 252.470n 0
+ 252.475n 0 252.480n 0 252.485n 0 252.490n 0 252.495n 0 252.500n 0 252.505n 0 252.510n 0 252.515n 0 252.520n 0 252.525n 0 252.530n 0 252.535n 0 252.540n 0 252.545n 0 252.550n 0
+ 252.555n 0 252.560n 0 252.565n 0 252.570n 0 252.575n 0 252.580n 0 252.585n 0 252.590n 0 252.595n 0 252.600n 0 252.605n 0 252.610n 0 252.615n 0 252.620n 0 252.625n 0 252.630n 0
+ 252.635n 0 252.640n 0 252.645n 0 252.650n 0 252.655n 0 252.660n 0 252.665n 0 252.670n 0 252.675n 0 252.680n 0 252.685n 0 252.690n 0 252.695n 0 252.700n 0 252.705n 0 252.710n 0
+ 252.715n 0 252.720n 0 252.725n 0 252.730n 0 252.735n 0 252.740n 0 252.745n 0 252.750n 0 252.755n 0 252.760n 0 252.765n 0 252.770n 0 252.775n 0 252.780n 0 252.785n 0 252.790n 0
+ 252.795n 0 252.800n 0 252.805n 0 252.810n 0 252.815n 0 252.820n 0 252.825n 0 252.830n 0 252.835n 0 252.840n 0 252.845n 0 252.850n 0 252.855n 0 252.860n 0 252.865n 0 252.870n 0
+ 252.875n 0 252.880n 0 252.885n 0 252.890n 0 252.895n 0 252.900n 0 252.905n 0 252.910n 0 252.915n 0 252.920n 0 252.925n 0 252.930n 0 252.935n 0 252.940n 0 252.945n 0 252.950n 0
+ 252.955n 0 252.960n 0 252.965n 0 252.970n 0 252.975n 0 252.980n 0 252.985n 0 252.990n 0 252.995n 0 253.000n 0 300.000n 0 300.005n 0 300.010n 0 300.015n 0 300.020n 0 300.025n 0
+ 300.030n 0 300.035n 0 300.040n 0 300.045n 0 300.050n 0 300.055n 0 300.060n 0 300.065n 0 300.070n 0 300.075n 0 300.080n 0 300.085n 0 300.090n 0 300.095n 0 300.100n 0 300.105n 0
+ 300.110n 0 300.115n 0 300.120n 0 300.125n 0 300.130n 0 300.135n 0 300.140n 0 300.145n 0 300.150n 0 300.155n 0 300.160n 0 300.165n 0 300.170n 0 300.175n 0 300.180n 0 300.185n 0
+ 300.190n 0 300.195n 0 300.200n 0 300.205n 0 300.210n 0 300.215n 0 300.220n 0 300.225n 0 300.230n 0 300.235n 0 300.240n 0 300.245n 0 300.250n 0 300.255n 0 300.260n 0 300.265n 0
+ 300.270n 0 300.275n 0 300.280n 0 300.285n 0 300.290n 0 300.295n 0 300.300n 0 300.305n 0 300.310n 0 300.315n 0 300.320n 0 300.325n 0 300.330n 0 300.335n 0 300.340n 0 300.345n 0
+ 300.350n 0 300.355n 0 300.360n 0 300.365n 0 300.370n 0 300.375n 0 300.380n 0 300.385n 0 300.390n 0 300.395n 0 300.400n 0 300.405n 0 300.410n 0 300.415n 0 300.420n 0 300.425n 0
+ 300.430n 0 300.435n 0 300.440n 0 300.445n 0 300.450n 0 300.455n 0 300.460n 0 300.465n 0 300.470n 0 300.475n 0 300.480n 0 300.485n 0 300.490n 0 300.495n 0 300.500n 0 300.505n 0
+ 300.510n 0 300.515n 0 300.520n 0 300.525n 0 300.530n 0 300.535n 0 300.540n 0 300.545n 0 300.550n 0 300.555n 0 300.560n 0 300.565n 0 300.570n 0 300.575n 0 300.580n 0 300.585n 0
+ 300.590n 0 300.595n 0 300.600n 0 300.605n 0 300.610n 0 300.615n 0 300.620n 0 300.625n 0 300.630n 0 300.635n 0 300.640n 0 300.645n 0 300.650n 0 300.655n 0 300.660n 0 300.665n 0
+ 300.670n 0 300.675n 0 300.680n 0 300.685n 0 300.690n 0 300.695n 0 300.700n 0 300.705n 0 300.710n 0 300.715n 0 300.720n 0 300.725n 0 300.730n 0 300.735n 0 300.740n 0 300.745n 0
+ 300.750n 0 300.755n 0 300.760n 0 300.765n 0 300.770n 0 300.775n 0 300.780n 0 300.785n 0 300.790n 0 300.795n 0 300.800n 0 300.805n 0 300.810n 0 300.815n 0 300.820n 0 300.825n 0
+ 300.830n 0 300.835n 0 300.840n 0 300.845n 0 300.850n 0 300.855n 0 300.860n 0 300.865n 0 300.870n 0 300.875n 0 300.880n 0 300.885n 0 300.890n 0 300.895n 0 300.900n 0 300.905n 0
+ 300.910n 0 300.915n 0 300.920n 0 300.925n 0 300.930n 0 300.935n 0 300.940n 0 300.945n 0 300.950n 0 300.955n 0 300.960n 0 300.965n 0 300.970n 0 300.975n 0 300.980n 0 300.985n 0
+ 300.990n 0 300.995n 0 301.000n 0 301.005n 0 301.010n 0 301.015n 0 301.020n 0 301.025n 0 301.030n 0 301.035n 0 301.040n 0 301.045n 0 301.050n 0 301.055n 0 301.060n 0 301.065n 0
+ 301.070n 0 301.075n 0 301.080n 0 301.085n 0 301.090n 0 301.095n 0 301.100n 0 301.105n 0 301.110n 0 301.115n 0 301.120n 0 301.125n 0 301.130n 0 301.135n 0 301.140n 0 301.145n 0
+ 301.150n 0 301.155n 0 301.160n 0 301.165n 0 301.170n 0 301.175n 0 301.180n 0 301.185n 0 301.190n 0 301.195n 0 301.200n 0 301.205n 0 301.210n 0 301.215n 0 301.220n 0 301.225n 0
+ 301.230n 0 301.235n 0 301.240n 0 301.245n 0 301.250n 0 301.255n 0 301.260n 0 301.265n 0 301.270n 0 301.275n 0 301.280n 0 301.285n 0 301.290n 0 301.295n 0 301.300n 0 301.305n 0
+ 301.310n 0 301.315n 0 301.320n 0 301.325n 0 301.330n 0 301.335n 0 301.340n 0 301.345n 0 301.350n 0 301.355n 0 301.360n 0 301.365n 0 301.370n 0 301.375n 0 301.380n 0 301.385n 0
+ 301.390n 0 301.395n 0 301.400n 0 301.405n 0 301.410n 0 301.415n 0 301.420n 0 301.425n 0 301.430n 0 301.435n 0 301.440n 0 301.445n 0 301.450n 0 301.455n 0 301.460n 0 301.465n 0
+ 301.470n 0 301.475n 0 301.480n 0 301.485n 0 301.490n 0 301.495n 0 301.500n 0 301.505n 0 301.510n 0 301.515n 0 301.520n 0 301.525n 0 301.530n 0 301.535n 0 301.540n 0 301.545n 0
+ 301.550n 0 301.555n 0 301.560n 0 301.565n 0 301.570n 0 301.575n 0 301.580n 0 301.585n 0 301.590n 0 301.595n 0 301.600n 0 301.605n 0 301.610n 0 301.615n 0 301.620n 0 301.625n 0
+ 301.630n 0 301.635n 0 301.640n 0 301.645n 0 301.650n 0 301.655n 0 301.660n 0 301.665n 0 301.670n 0 301.675n 0 301.680n 0 301.685n 0 301.690n 0 301.695n 0 301.700n 0 301.705n 0
+ 301.710n 0 301.715n 0 301.720n 0 301.725n 0 301.730n 0 301.735n 0 301.740n 0 301.745n 0 301.750n 0 301.755n 0 301.760n 0 301.765n 0 301.770n 0 301.775n 0 301.780n 0 301.785n 0
+ 301.790n 0 301.795n 0 301.800n 0 301.805n 0 301.810n 0 301.815n 0 301.820n 0 301.825n 0 301.830n 0 301.835n 0 301.840n 0 301.845n 0 301.850n 0 301.855n 0 301.860n 0 301.865n 0
+ 301.870n 0 301.875n 0 301.880n 0 301.885n 0 301.890n 0 301.895n 0 301.900n 0 301.905n 0 301.910n 0 301.915n 0 301.920n 0 301.925n 0 301.930n 0 301.935n 0 301.940n 0 301.945n 0
+ 301.950n 0 301.955n 0 301.960n 0 301.965n 0 301.970n 0 301.975n 0 301.980n 0 301.985n 0 301.990n 0 301.995n 0 302.000n 0 302.005n 0 302.010n 0 302.015n 0 302.020n 0 302.025n 0
+ 302.030n 0 302.035n 0 302.040n 0 302.045n 0 302.050n 0 302.055n 0 302.060n 0 302.065n 0 302.070n 0 302.075n 0 302.080n 0 302.085n 0 302.090n 0 302.095n 0 302.100n 0 302.105n 0
+ 302.110n 0 302.115n 0 302.120n 0 302.125n 0 302.130n 0 302.135n 0 302.140n 0 302.145n 0 302.150n 0 302.155n 0 302.160n 0 302.165n 0 302.170n 0 302.175n 0 302.180n 0 302.185n 0
+ 302.190n 0 302.195n 0 302.200n 0 302.205n 0 302.210n 0 302.215n 0 302.220n 0 302.225n 0 302.230n 0 302.235n 0 302.240n 0 302.245n 0 302.250n 0 302.255n 0 302.260n 0 302.265n 0
+ 302.270n 0 302.275n 0 302.280n 0 302.285n 0 302.290n 0 302.295n 0 302.300n 0 302.305n 0 302.310n 0 302.315n 0 302.320n 0 302.325n 0 302.330n 0 302.335n 0 302.340n 0 302.345n 0
+ 302.350n 0 302.355n 0 302.360n 0 302.365n 0 302.370n 0 302.375n 0 302.380n 0 302.385n 0 302.390n 0 302.395n 0 302.400n 0 302.405n 0 302.410n 0 302.415n 0 302.420n 0 302.425n 0
+ 302.430n 0 302.435n 0 302.440n 0 302.445n 0 302.450n 0 302.455n 0 302.460n 0 302.465n 0 302.470n 0 302.475n 0 302.480n 0 302.485n 0 302.490n 0 302.495n 0 302.500n 0 302.505n 0
+ 302.510n 0 302.515n 0 302.520n 0 302.525n 0 302.530n 0 302.535n 0 302.540n 0 302.545n 0 302.550n 0 302.555n 0 302.560n 0 302.565n 0 302.570n 0 302.575n 0 302.580n 0 302.585n 0
+ 302.590n 0 302.595n 0 302.600n 0 302.605n 0 302.610n 0 302.615n 0 302.620n 0 302.625n 0 302.630n 0 302.635n 0 302.640n 0 302.645n 0 302.650n 0 302.655n 0 302.660n 0 302.665n 0
+ 302.670n 0 302.675n 0 302.680n 0 302.685n 0 302.690n 0 302.695n 0 302.700n 0 302.705n 0 302.710n 0 302.715n 0 302.720n 0 302.725n 0 302.730n 0 302.735n 0 302.740n 0 302.745n 0
+ 302.750n 0 302.755n 0 302.760n 0 302.765n 0 302.770n 0 302.775n 0 302.780n 0 302.785n 0 302.790n 0 302.795n 0 302.800n 0 302.805n 0 302.810n 0 302.815n 0 302.820n 0 302.825n 0
+ 302.830n 0 302.835n 0 302.840n 0 302.845n 0 302.850n 0 302.855n 0 302.860n 0 302.865n 0 302.870n 0 302.875n 0 302.880n 0 302.885n 0 302.890n 0 302.895n 0 302.900n 0 302.905n 0
+ 302.910n 0 302.915n 0 302.920n 0 302.925n 0 302.930n 0 302.935n 0 302.940n 0 302.945n 0 302.950n 0 302.955n 0 302.960n 0 302.965n 0 302.970n 0 302.975n 0 302.980n 0 302.985n 0
+ 302.990n 0 302.995n 0 303.000n 0 350.000n 0 350.005n 0 350.010n 0 350.015n 0 350.020n 0 350.025n 0 350.030n 0 350.035n 0 350.040n 0 350.045n 0 350.050n 0 350.055n 0 350.060n 0
+ 350.065n 0 350.070n 0 350.075n 0 350.080n 0 350.085n 0 350.090n 0 350.095n 0 350.100n 0 350.105n 0 350.110n 0 350.115n 0 350.120n 0 350.125n 0 350.130n 0 350.135n 0 350.140n 0
+ 350.145n 0 350.150n 0 350.155n 0 350.160n 0 350.165n 0 350.170n 0 350.175n 0 350.180n 0 350.185n 0 350.190n 0 350.195n 0 350.200n 0 350.205n 0 350.210n 0 350.215n 0 350.220n 0
+ 350.225n 0 350.230n 0 350.235n 0 350.240n 0 350.245n 0 350.250n 0 350.255n 0 350.260n 0 350.265n 0 350.270n 0 350.275n 0 350.280n 0 350.285n 0 350.290n 0 350.295n 0 350.300n 0
+ 350.305n 0 350.310n 0 350.315n 0 350.320n 0 350.325n 0 350.330n 0 350.335n 0 350.340n 0 350.345n 0 350.350n 0 350.355n 0 350.360n 0 350.365n 0 350.370n 0 350.375n 0 350.380n 0
+ 350.385n 0 350.390n 0 350.395n 0 350.400n 0 350.405n 0 350.410n 0 350.415n 0 350.420n 0 350.425n 0 350.430n 0 350.435n 0 350.440n 0 350.445n 0 350.450n 0 350.455n 0 350.460n 0
+ 350.465n 0 350.470n 0 350.475n 0 350.480n 0 350.485n 0 350.490n 0 350.495n 0 350.500n 0 350.505n 0 350.510n 0 350.515n 0 350.520n 0 350.525n 0 350.530n 0 350.535n 0 350.540n 0
+ 350.545n 0 350.550n 0 350.555n 0 350.560n 0 350.565n 0 350.570n 0 350.575n 0 350.580n 0 350.585n 0 350.590n 0 350.595n 0 350.600n 0 350.605n 0 350.610n 0 350.615n 0 350.620n 0
+ 350.625n 0 350.630n 0 350.635n 0 350.640n 0 350.645n 0 350.650n 0 350.655n 0 350.660n 0 350.665n 0 350.670n 0 350.675n 0 350.680n 0 350.685n 0 350.690n 0 350.695n 0 350.700n 0
+ 350.705n 0 350.710n 0 350.715n 0 350.720n 0 350.725n 0 350.730n 0 350.735n 0 350.740n 0 350.745n 0 350.750n 0 350.755n 0 350.760n 0 350.765n 0 350.770n 0 350.775n 0 350.780n 0
+ 350.785n 0 350.790n 0 350.795n 0 350.800n 0 350.805n 0 350.810n 0 350.815n 0 350.820n 0 350.825n 0 350.830n 0 350.835n 0 350.840n 0 350.845n 0 350.850n 0 350.855n 0 350.860n 0
+ 350.865n 0 350.870n 0 350.875n 0 350.880n 0 350.885n 0 350.890n 0 350.895n 0 350.900n 0 350.905n 0 350.910n 0 350.915n 0 350.920n 0 350.925n 0 350.930n 0 350.935n 0 350.940n 0
+ 350.945n 0 350.950n 0 350.955n 0 350.960n 0 350.965n 0 350.970n 0 350.975n 0 350.980n 0 350.985n 0 350.990n 0 350.995n 0 351.000n 0 351.005n 0 351.010n 0 351.015n 0 351.020n 0
+ 351.025n 0 351.030n 0 351.035n 0 351.040n 0 351.045n 0 351.050n 0 351.055n 0 351.060n 0 351.065n 0 351.070n 0 351.075n 0 351.080n 0 351.085n 0 351.090n 0 351.095n 0 351.100n 0
+ 351.105n 0 351.110n 0 351.115n 0 351.120n 0 351.125n 0 351.130n 0 351.135n 0 351.140n 0 351.145n 0 351.150n 0 351.155n 0 351.160n 0 351.165n 0 351.170n 0 351.175n 0 351.180n 0
+ 351.185n 0 351.190n 0 351.195n 0 351.200n 0 351.205n 0 351.210n 0 351.215n 0 351.220n 0 351.225n 0 351.230n 0 351.235n 0 351.240n 0 351.245n 0 351.250n 0 351.255n 0 351.260n 0
+ 351.265n 0 351.270n 0 351.275n 0 351.280n 0 351.285n 0 351.290n 0 351.295n 0 351.300n 0 351.305n 0 351.310n 0 351.315n 0 351.320n 0 351.325n 0 351.330n 0 351.335n 0 351.340n 0
+ 351.345n 0 351.350n 0 351.355n 0 351.360n 0 351.365n 0 351.370n 0 351.375n 0 351.380n 0 351.385n 0 351.390n 0 351.395n 0 351.400n 0 351.405n 0 351.410n 0 351.415n 0 351.420n 0
+ 351.425n 0 351.430n 0 351.435n 0 351.440n 0 351.445n 0 351.450n 0 351.455n 0 351.460n 0 351.465n 0 351.470n 0 351.475n 0 351.480n 0 351.485n 0 351.490n 0 351.495n 0 351.500n 0
+ 351.505n 0 351.510n 0 351.515n 0 351.520n 0 351.525n 0 351.530n 0 351.535n 0 351.540n 0 351.545n 0 351.550n 0 351.555n 0 351.560n 0 351.565n 0 351.570n 0 351.575n 0 351.580n 0
+ 351.585n 0 351.590n 0 351.595n 0 351.600n 0 351.605n 0 351.610n 0 351.615n 0 351.620n 0 351.625n 0 351.630n 0 351.635n 0 351.640n 0 351.645n 0 351.650n 0 351.655n 0 351.660n 0
+ 351.665n 0 351.670n 0 351.675n 0 351.680n 0 351.685n 0 351.690n 0 351.695n 0 351.700n 0 351.705n 0 351.710n 0 351.715n 0 351.720n 0 351.725n 0 351.730n 0 351.735n 0 351.740n 0
+ 351.745n 0 351.750n 0 351.755n 0 351.760n 0 351.765n 0 351.770n 0 351.775n 0 351.780n 0 351.785n 0 351.790n 0 351.795n 0 351.800n 0 351.805n 0 351.810n 0 351.815n 0 351.820n 0
+ 351.825n 0 351.830n 0 351.835n 0 351.840n 0 351.845n 0 351.850n 0 351.855n 0 351.860n 0 351.865n 0 351.870n 0 351.875n 0 351.880n 0 351.885n 0 351.890n 0 351.895n 0 351.900n 0
+ 351.905n 0 351.910n 0 351.915n 0 351.920n 0 351.925n 0 351.930n 0 351.935n 0 351.940n 0 351.945n 0 351.950n 0 351.955n 0 351.960n 0 351.965n 0 351.970n 0 351.975n 0 351.980n 0
+ 351.985n 0 351.990n 0 351.995n 0 352.000n 0 352.005n 0 352.010n 0 352.015n 0 352.020n 0 352.025n 0 352.030n 0 352.035n 0 352.040n 0 352.045n 0 352.050n 0 352.055n 0 352.060n 0
+ 352.065n 0 352.070n 0 352.075n 0 352.080n 0 352.085n 0 352.090n 0 352.095n 0 352.100n 0 352.105n 0 352.110n 0 352.115n 0 352.120n 0 352.125n 0 352.130n 0 352.135n 0 352.140n 0
+ 352.145n 0 352.150n 0 352.155n 0 352.160n 0 352.165n 0 352.170n 0 352.175n 0 352.180n 0 352.185n 0 352.190n 0 352.195n 0 352.200n 0 352.205n 0 352.210n 0 352.215n 0 352.220n 0
+ 352.225n 0 352.230n 0 352.235n 0 352.240n 0 352.245n 0 352.250n 0 352.255n 0 352.260n 0 352.265n 0 352.270n 0 352.275n 0 352.280n 0 352.285n 0 352.290n 0 352.295n 0 352.300n 0
+ 352.305n 0 352.310n 0 352.315n 0 352.320n 0 352.325n 0 352.330n 0 352.335n 0 352.340n 0 352.345n 0 352.350n 0 352.355n 0 352.360n 0 352.365n 0 352.370n 0 352.375n 0 352.380n 0
+ 352.385n 0 352.390n 0 352.395n 0 352.400n 0 352.405n 0 352.410n 0 352.415n 0 352.420n 0 352.425n 0 352.430n 0 352.435n 0 352.440n 0 352.445n 0 352.450n 0 352.455n 0 352.460n 0
+ 352.465n 0 352.470n 0 352.475n 0 352.480n 0 352.485n 0 352.490n 0 352.495n 0 352.500n 0 352.505n 0 352.510n 0 352.515n 0 352.520n 0 352.525n 0 352.530n 0 352.535n 0 352.540n 0
+ 352.545n 0 352.550n 0 352.555n 0 352.560n 0 352.565n 0 352.570n 0 352.575n 0 352.580n 0 352.585n 0 352.590n 0 352.595n 0 352.600n 0 352.605n 0 352.610n 0 352.615n 0 352.620n 0
+ 352.625n 0 352.630n 0 352.635n 0 352.640n 0 352.645n 0 352.650n 0 352.655n 0 352.660n 0 352.665n 0 352.670n 0 352.675n 0 352.680n 0 352.685n 0 352.690n 0 352.695n 0 352.700n 0
+ 352.705n 0 352.710n 0 352.715n 0 352.720n 0 352.725n 0 352.730n 0 352.735n 0 352.740n 0 352.745n 0 352.750n 0 352.755n 0 352.760n 0 352.765n 0 352.770n 0 352.775n 0 352.780n 0
+ 352.785n 0 352.790n 0 352.795n 0 352.800n 0 352.805n 0 352.810n 0 352.815n 0 352.820n 0 352.825n 0 352.830n 0 352.835n 0 352.840n 0 352.845n 0 352.850n 0 352.855n 0 352.860n 0
+ 352.865n 0 352.870n 0 352.875n 0 352.880n 0 352.885n 0 352.890n 0 352.895n 0 352.900n 0 352.905n 0 352.910n 0 352.915n 0 352.920n 0 352.925n 0 352.930n 0 352.935n 0 352.940n 0
+ 352.945n 0 352.950n 0 352.955n 0 352.960n 0 352.965n 0 352.970n 0 352.975n 0 352.980n 0 352.985n 0 352.990n 0 352.995n 0 353.000n 0 400.000n 0 400.005n 0 400.010n 0 400.015n 0
+ 400.020n 0 400.025n 0 400.030n 0 400.035n 0 400.040n 0 400.045n 0 400.050n 0 400.055n 0 400.060n 0 400.065n 0 400.070n 0 400.075n 0 400.080n 0 400.085n 0 400.090n 0 400.095n 0
+ 400.100n 0 400.105n 0 400.110n 0 400.115n 0 400.120n 0 400.125n 0 400.130n 0 400.135n 0 400.140n 0 400.145n 0 400.150n 0 400.155n 0 400.160n 0 400.165n 0 400.170n 0 400.175n 0
+ 400.180n 0 400.185n 0 400.190n 0 400.195n 0 400.200n 0 400.205n 0 400.210n 0 400.215n 0 400.220n 0 400.225n 0 400.230n 0 400.235n 0 400.240n 0 400.245n 0 400.250n 0 400.255n 0
+ 400.260n 0 400.265n 0 400.270n 0 400.275n 0 400.280n 0 400.285n 0 400.290n 0 400.295n 0 400.300n 0 400.305n 0 400.310n 0 400.315n 0 400.320n 0 400.325n 0 400.330n 0 400.335n 0
+ 400.340n 0 400.345n 0 400.350n 0 400.355n 0 400.360n 0 400.365n 0 400.370n 0 400.375n 0 400.380n 0 400.385n 0 400.390n 0 400.395n 0 400.400n 0 400.405n 0 400.410n 0 400.415n 0
+ 400.420n 0 400.425n 0 400.430n 0 400.435n 0 400.440n 0 400.445n 0 400.450n 0 400.455n 0 400.460n 0 400.465n 0 400.470n 0 400.475n 0 400.480n 0 400.485n 0 400.490n 0 400.495n 0
+ 400.500n 0 400.505n 0 400.510n 0 400.515n 0 400.520n 0 400.525n 0 400.530n 0 400.535n 0 400.540n 0 400.545n 0 400.550n 0 400.555n 0 400.560n 0 400.565n 0 400.570n 0 400.575n 0
+ 400.580n 0 400.585n 0 400.590n 0 400.595n 0 400.600n 0 400.605n 0 400.610n 0 400.615n 0 400.620n 0 400.625n 0 400.630n 0 400.635n 0 400.640n 0 400.645n 0 400.650n 0 400.655n 0
+ 400.660n 0 400.665n 0 400.670n 0 400.675n 0 400.680n 0 400.685n 0 400.690n 0 400.695n 0 400.700n 0 400.705n 0 400.710n 0 400.715n 0 400.720n 0 400.725n 0 400.730n 0 400.735n 0
+ 400.740n 0 400.745n 0 400.750n 0 400.755n 0 400.760n 0 400.765n 0 400.770n 0 400.775n 0 400.780n 0 400.785n 0 400.790n 0 400.795n 0 400.800n 0 400.805n 0 400.810n 0 400.815n 0
+ 400.820n 0 400.825n 0 400.830n 0 400.835n 0 400.840n 0 400.845n 0 400.850n 0 400.855n 0 400.860n 0 400.865n 0 400.870n 0 400.875n 0 400.880n 0 400.885n 0 400.890n 0 400.895n 0
+ 400.900n 0 400.905n 0 400.910n 0 400.915n 0 400.920n 0 400.925n 0 400.930n 0 400.935n 0 400.940n 0 400.945n 0 400.950n 0 400.955n 0 400.960n 0 400.965n 0 400.970n 0 400.975n 0
+ 400.980n 0 400.985n 0 400.990n 0 400.995n 0 401.000n 0 401.005n 0 401.010n 0 401.015n 0 401.020n 0 401.025n 0 401.030n 0 401.035n 0 401.040n 0 401.045n 0 401.050n 0 401.055n 0
+ 401.060n 0 401.065n 0 401.070n 0 401.075n 0 401.080n 0 401.085n 0 401.090n 0 401.095n 0 401.100n 0 401.105n 0 401.110n 0 401.115n 0 401.120n 0 401.125n 0 401.130n 0 401.135n 0
+ 401.140n 0 401.145n 0 401.150n 0 401.155n 0 401.160n 0 401.165n 0 401.170n 0 401.175n 0 401.180n 0 401.185n 0 401.190n 0 401.195n 0 401.200n 0 401.205n 0 401.210n 0 401.215n 0
+ 401.220n 0 401.225n 0 401.230n 0 401.235n 0 401.240n 0 401.245n 0 401.250n 0 401.255n 0 401.260n 0 401.265n 0 401.270n 0 401.275n 0 401.280n 0 401.285n 0 401.290n 0 401.295n 0
+ 401.300n 0 401.305n 0 401.310n 0 401.315n 0 401.320n 0 401.325n 0 401.330n 0 401.335n 0 401.340n 0 401.345n 0 401.350n 0 401.355n 0 401.360n 0 401.365n 0 401.370n 0 401.375n 0
+ 401.380n 0 401.385n 0 401.390n 0 401.395n 0 401.400n 0 401.405n 0 401.410n 0 401.415n 0 401.420n 0 401.425n 0 401.430n 0 401.435n 0 401.440n 0 401.445n 0 401.450n 0 401.455n 0
+ 401.460n 0 401.465n 0 401.470n 0 401.475n 0 401.480n 0 401.485n 0 401.490n 0 401.495n 0 401.500n 0 401.505n 0 401.510n 0 401.515n 0 401.520n 0 401.525n 0 401.530n 0 401.535n 0
+ 401.540n 0 401.545n 0 401.550n 0 401.555n 0 401.560n 0 401.565n 0 401.570n 0 401.575n 0 401.580n 0 401.585n 0 401.590n 0 401.595n 0 401.600n 0 401.605n 0 401.610n 0 401.615n 0
+ 401.620n 0 401.625n 0 401.630n 0 401.635n 0 401.640n 0 401.645n 0 401.650n 0 401.655n 0 401.660n 0 401.665n 0 401.670n 0 401.675n 0 401.680n 0 401.685n 0 401.690n 0 401.695n 0
+ 401.700n 0 401.705n 0 401.710n 0 401.715n 0 401.720n 0 401.725n 0 401.730n 0 401.735n 0 401.740n 0 401.745n 0 401.750n 0 401.755n 0 401.760n 0 401.765n 0 401.770n 0 401.775n 0
+ 401.780n 0 401.785n 0 401.790n 0 401.795n 0 401.800n 0 401.805n 0 401.810n 0 401.815n 0 401.820n 0 401.825n 0 401.830n 0 401.835n 0 401.840n 0 401.845n 0 401.850n 0 401.855n 0
+ 401.860n 0 401.865n 0 401.870n 0 401.875n 0 401.880n 0 401.885n 0 401.890n 0 401.895n 0 401.900n 0 401.905n 0 401.910n 0 401.915n 0 401.920n 0 401.925n 0 401.930n 0 401.935n 0
+ 401.940n 0 401.945n 0 401.950n 0 401.955n 0 401.960n 0 401.965n 0 401.970n 0 401.975n 0 401.980n 0 401.985n 0 401.990n 0 401.995n 0 402.000n 0 402.005n 0 402.010n 0 402.015n 0
+ 402.020n 0 402.025n 0 402.030n 0 402.035n 0 402.040n 0 402.045n 0 402.050n 0 402.055n 0 402.060n 0 402.065n 0 402.070n 0 402.075n 0 402.080n 0 402.085n 0 402.090n 0 402.095n 0
+ 402.100n 0 402.105n 0 402.110n 0 402.115n 0 402.120n 0 402.125n 0 402.130n 0 402.135n 0 402.140n 0 402.145n 0 402.150n 0 402.155n 0 402.160n 0 402.165n 0 402.170n 0 402.175n 0
+ 402.180n 0 402.185n 0 402.190n 0 402.195n 0 402.200n 0 402.205n 0 402.210n 0 402.215n 0 402.220n 0 402.225n 0 402.230n 0 402.235n 0 402.240n 0 402.245n 0 402.250n 0 402.255n 0
+ 402.260n 0 402.265n 0 402.270n 0 402.275n 0 402.280n 0 402.285n 0 402.290n 0 402.295n 0 402.300n 0 402.305n 0 402.310n 0 402.315n 0 402.320n 0 402.325n 0 402.330n 0 402.335n 0
+ 402.340n 0 402.345n 0 402.350n 0 402.355n 0 402.360n 0 402.365n 0 402.370n 0 402.375n 0 402.380n 0 402.385n 0 402.390n 0 402.395n 0 402.400n 0 402.405n 0 402.410n 0 402.415n 0
+ 402.420n 0 402.425n 0 402.430n 0 402.435n 0 402.440n 0 402.445n 0 402.450n 0 402.455n 0 402.460n 0 402.465n 0 402.470n 0 402.475n 0 402.480n 0 402.485n 0 402.490n 0 402.495n 0
+ 402.500n 0 402.505n 0 402.510n 0 402.515n 0 402.520n 0 402.525n 0 402.530n 0 402.535n 0 402.540n 0 402.545n 0 402.550n 0 402.555n 0 402.560n 0 402.565n 0 402.570n 0 402.575n 0
+ 402.580n 0 402.585n 0 402.590n 0 402.595n 0 402.600n 0 402.605n 0 402.610n 0 402.615n 0 402.620n 0 402.625n 0 402.630n 0 402.635n 0 402.640n 0 402.645n 0 402.650n 0 402.655n 0
+ 402.660n 0 402.665n 0 402.670n 0 402.675n 0 402.680n 0 402.685n 0 402.690n 0 402.695n 0 402.700n 0 402.705n 0 402.710n 0 402.715n 0 402.720n 0 402.725n 0 402.730n 0 402.735n 0
+ 402.740n 0 402.745n 0 402.750n 0 402.755n 0 402.760n 0 402.765n 0 402.770n 0 402.775n 0 402.780n 0 402.785n 0 402.790n 0 402.795n 0 402.800n 0 402.805n 0 402.810n 0 402.815n 0
+ 402.820n 0 402.825n 0 402.830n 0 402.835n 0 402.840n 0 402.845n 0 402.850n 0 402.855n 0 402.860n 0 402.865n 0 402.870n 0 402.875n 0 402.880n 0 402.885n 0 402.890n 0 402.895n 0
+ 402.900n 0 402.905n 0 402.910n 0 402.915n 0 402.920n 0 402.925n 0 402.930n 0 402.935n 0 402.940n 0 402.945n 0 402.950n 0 402.955n 0 402.960n 0 402.965n 0 402.970n 0 402.975n 0
+ 402.980n 0 402.985n 0 402.990n 0 402.995n 0 403.000n 0)
Rgrid grid 0 1k

* The default trtol of 7 lets a 50 ps maximum step skip across the fast edges.
.options trtol=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
* write 12 digits, because fewer repeat time values near the grid's breakpoints
set numdgt=12
set wr_vecnames

* run with VCTRL at 0
save v(clk) v(out) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn) v(xtx.drvp) v(xtx.drvn) v(xtx.xcore.x) v(xtx.xcore.y) v(xtx.xcore.xp) v(xtx.xcore.yp) v(xtx.xcore.xn) v(xtx.xcore.yn) v(xtx.xcore.xdriverp_xg) v(xtx.xcore.xdriverp_yg) v(xtx.xcore.xdrivern_xg) v(xtx.xcore.xdrivern_yg)
tran 1p 404n 0 50p
wrdata edges_vctrl0.txt v(clk) v(out) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn) v(xtx.drvp) v(xtx.drvn) v(xtx.xcore.x) v(xtx.xcore.y) v(xtx.xcore.xp) v(xtx.xcore.yp) v(xtx.xcore.xn) v(xtx.xcore.yn) v(xtx.xcore.xdriverp_xg) v(xtx.xcore.xdriverp_yg) v(xtx.xcore.xdrivern_xg) v(xtx.xcore.xdrivern_yg)
destroy all

* run again with VCTRL at the supply
* Each setting starts from its own operating point, because VCTRL settles slowly
* through 10 kohm and its decoupling.
alterparam vctrl_share=1
reset
save v(clk) v(out) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn) v(xtx.drvp) v(xtx.drvn) v(xtx.xcore.x) v(xtx.xcore.y) v(xtx.xcore.xp) v(xtx.xcore.yp) v(xtx.xcore.xn) v(xtx.xcore.yn) v(xtx.xcore.xdriverp_xg) v(xtx.xcore.xdriverp_yg) v(xtx.xcore.xdrivern_xg) v(xtx.xcore.xdrivern_yg)
tran 1p 404n 0 50p
wrdata edges_vddctrl.txt v(clk) v(out) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn) v(xtx.drvp) v(xtx.drvn) v(xtx.xcore.x) v(xtx.xcore.y) v(xtx.xcore.xp) v(xtx.xcore.yp) v(xtx.xcore.xn) v(xtx.xcore.yn) v(xtx.xcore.xdriverp_xg) v(xtx.xcore.xdriverp_yg) v(xtx.xcore.xdrivern_xg) v(xtx.xcore.xdrivern_yg)
.endc
.end

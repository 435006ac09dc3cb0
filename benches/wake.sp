wake bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* supply and clock
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50

* Enable rises 20 ns before the first rising CLK edge, which is the wake case of
* the specification, so it is 5 ns later than the middle of the low clock half.
Ven ensource 0 PWL(0 0 30n 0 30.1n {vdd})
Ren ensource en 1k
Vdata datasource 0 {vdd}
Rdata datasource data 1k
Vvctrl vctrlsource 0 {vdd/2}
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

* start from discharged rails, so the header charges them from zero
.ic v(xtx.vddv)=0 v(xtx.vddp)=0 v(xtx.vddn)=0

* time points every 5 ps from 0.2 to 3 ns after each rising CLK edge, written by
* lorimp.bench.grid_lines(), so that every pulse is resolved for its measurements
Vgrid grid 0 PWL(0 0 50.200n 0 50.205n 0 50.210n 0 50.215n 0 50.220n 0 50.225n 0 50.230n 0 50.235n 0 50.240n 0 50.245n 0 50.250n 0 50.255n 0 50.260n 0 50.265n 0 50.270n 0
+ 50.275n 0 50.280n 0 50.285n 0 50.290n 0 50.295n 0 50.300n 0 50.305n 0 50.310n 0 50.315n 0 50.320n 0 50.325n 0 50.330n 0 50.335n 0 50.340n 0 50.345n 0 50.350n 0
+ 50.355n 0 50.360n 0 50.365n 0 50.370n 0 50.375n 0 50.380n 0 50.385n 0 50.390n 0 50.395n 0 50.400n 0 50.405n 0 50.410n 0 50.415n 0 50.420n 0 50.425n 0 50.430n 0
+ 50.435n 0 50.440n 0 50.445n 0 50.450n 0 50.455n 0 50.460n 0 50.465n 0 50.470n 0 50.475n 0 50.480n 0 50.485n 0 50.490n 0 50.495n 0 50.500n 0 50.505n 0 50.510n 0
+ 50.515n 0 50.520n 0 50.525n 0 50.530n 0 50.535n 0 50.540n 0 50.545n 0 50.550n 0 50.555n 0 50.560n 0 50.565n 0 50.570n 0 50.575n 0 50.580n 0 50.585n 0 50.590n 0
+ 50.595n 0 50.600n 0 50.605n 0 50.610n 0 50.615n 0 50.620n 0 50.625n 0 50.630n 0 50.635n 0 50.640n 0 50.645n 0 50.650n 0 50.655n 0 50.660n 0 50.665n 0 50.670n 0
+ 50.675n 0 50.680n 0 50.685n 0 50.690n 0 50.695n 0 50.700n 0 50.705n 0 50.710n 0 50.715n 0 50.720n 0 50.725n 0 50.730n 0 50.735n 0 50.740n 0 50.745n 0 50.750n 0
+ 50.755n 0 50.760n 0 50.765n 0 50.770n 0 50.775n 0 50.780n 0 50.785n 0 50.790n 0 50.795n 0 50.800n 0 50.805n 0 50.810n 0 50.815n 0 50.820n 0 50.825n 0 50.830n 0
+ 50.835n 0 50.840n 0 50.845n 0 50.850n 0 50.855n 0 50.860n 0 50.865n 0 50.870n 0 50.875n 0 50.880n 0 50.885n 0 50.890n 0 50.895n 0 50.900n 0 50.905n 0 50.910n 0
+ 50.915n 0 50.920n 0 50.925n 0 50.930n 0 50.935n 0 50.940n 0 50.945n 0 50.950n 0 50.955n 0 50.960n 0 50.965n 0 50.970n 0 50.975n 0 50.980n 0 50.985n 0 50.990n 0
+ 50.995n 0 51.000n 0 51.005n 0 51.010n 0 51.015n 0 51.020n 0 51.025n 0 51.030n 0 51.035n 0 51.040n 0 51.045n 0 51.050n 0 51.055n 0 51.060n 0 51.065n 0 51.070n 0
+ 51.075n 0 51.080n 0 51.085n 0 51.090n 0 51.095n 0 51.100n 0 51.105n 0 51.110n 0 51.115n 0 51.120n 0 51.125n 0 51.130n 0 51.135n 0 51.140n 0 51.145n 0 51.150n 0
+ 51.155n 0 51.160n 0 51.165n 0 51.170n 0 51.175n 0 51.180n 0 51.185n 0 51.190n 0 51.195n 0 51.200n 0 51.205n 0 51.210n 0 51.215n 0 51.220n 0 51.225n 0 51.230n 0
+ 51.235n 0 51.240n 0 51.245n 0 51.250n 0 51.255n 0 51.260n 0 51.265n 0 51.270n 0 51.275n 0 51.280n 0 51.285n 0 51.290n 0 51.295n 0 51.300n 0 51.305n 0 51.310n 0
+ 51.315n 0 51.320n 0 51.325n 0 51.330n 0 51.335n 0 51.340n 0 51.345n 0 51.350n 0 51.355n 0 51.360n 0 51.365n 0 51.370n 0 51.375n 0 51.380n 0 51.385n 0 51.390n 0
+ 51.395n 0 51.400n 0 51.405n 0 51.410n 0 51.415n 0 51.420n 0 51.425n 0 51.430n 0 51.435n 0 51.440n 0 51.445n 0 51.450n 0 51.455n 0 51.460n 0 51.465n 0 51.470n 0
+ 51.475n 0 51.480n 0 51.485n 0 51.490n 0 51.495n 0 51.500n 0 51.505n 0 51.510n 0 51.515n 0 51.520n 0 51.525n 0 51.530n 0 51.535n 0 51.540n 0 51.545n 0 51.550n 0
+ 51.555n 0 51.560n 0 51.565n 0 51.570n 0 51.575n 0 51.580n 0 51.585n 0 51.590n 0 51.595n 0 51.600n 0 51.605n 0 51.610n 0 51.615n 0 51.620n 0 51.625n 0 51.630n 0
+ 51.635n 0 51.640n 0 51.645n 0 51.650n 0 51.655n 0 51.660n 0 51.665n 0 51.670n 0 51.675n 0 51.680n 0 51.685n 0 51.690n 0 51.695n 0 51.700n 0 51.705n 0 51.710n 0
+ 51.715n 0 51.720n 0 51.725n 0 51.730n 0 51.735n 0 51.740n 0 51.745n 0 51.750n 0 51.755n 0 51.760n 0 51.765n 0 51.770n 0 51.775n 0 51.780n 0 51.785n 0 51.790n 0
+ 51.795n 0 51.800n 0 51.805n 0 51.810n 0 51.815n 0 51.820n 0 51.825n 0 51.830n 0 51.835n 0 51.840n 0 51.845n 0 51.850n 0 51.855n 0 51.860n 0 51.865n 0 51.870n 0
+ 51.875n 0 51.880n 0 51.885n 0 51.890n 0 51.895n 0 51.900n 0 51.905n 0 51.910n 0 51.915n 0 51.920n 0 51.925n 0 51.930n 0 51.935n 0 51.940n 0 51.945n 0 51.950n 0
+ 51.955n 0 51.960n 0 51.965n 0 51.970n 0 51.975n 0 51.980n 0 51.985n 0 51.990n 0 51.995n 0 52.000n 0 52.005n 0 52.010n 0 52.015n 0 52.020n 0 52.025n 0 52.030n 0
+ 52.035n 0 52.040n 0 52.045n 0 52.050n 0 52.055n 0 52.060n 0 52.065n 0 52.070n 0 52.075n 0 52.080n 0 52.085n 0 52.090n 0 52.095n 0 52.100n 0 52.105n 0 52.110n 0
+ 52.115n 0 52.120n 0 52.125n 0 52.130n 0 52.135n 0 52.140n 0 52.145n 0 52.150n 0 52.155n 0 52.160n 0 52.165n 0 52.170n 0 52.175n 0 52.180n 0 52.185n 0 52.190n 0
+ 52.195n 0 52.200n 0 52.205n 0 52.210n 0 52.215n 0 52.220n 0 52.225n 0 52.230n 0 52.235n 0 52.240n 0 52.245n 0 52.250n 0 52.255n 0 52.260n 0 52.265n 0 52.270n 0
+ 52.275n 0 52.280n 0 52.285n 0 52.290n 0 52.295n 0 52.300n 0 52.305n 0 52.310n 0 52.315n 0 52.320n 0 52.325n 0 52.330n 0 52.335n 0 52.340n 0 52.345n 0 52.350n 0
+ 52.355n 0 52.360n 0 52.365n 0 52.370n 0 52.375n 0 52.380n 0 52.385n 0 52.390n 0 52.395n 0 52.400n 0 52.405n 0 52.410n 0 52.415n 0 52.420n 0 52.425n 0 52.430n 0
+ 52.435n 0 52.440n 0 52.445n 0 52.450n 0 52.455n 0 52.460n 0 52.465n 0 52.470n 0 52.475n 0 52.480n 0 52.485n 0 52.490n 0 52.495n 0 52.500n 0 52.505n 0 52.510n 0
+ 52.515n 0 52.520n 0 52.525n 0 52.530n 0 52.535n 0 52.540n 0 52.545n 0 52.550n 0 52.555n 0 52.560n 0 52.565n 0 52.570n 0 52.575n 0 52.580n 0 52.585n 0 52.590n 0
+ 52.595n 0 52.600n 0 52.605n 0 52.610n 0 52.615n 0 52.620n 0 52.625n 0 52.630n 0 52.635n 0 52.640n 0 52.645n 0 52.650n 0 52.655n 0 52.660n 0 52.665n 0 52.670n 0
+ 52.675n 0 52.680n 0 52.685n 0 52.690n 0 52.695n 0 52.700n 0 52.705n 0 52.710n 0 52.715n 0 52.720n 0 52.725n 0 52.730n 0 52.735n 0 52.740n 0 52.745n 0 52.750n 0
+ 52.755n 0 52.760n 0 52.765n 0 52.770n 0 52.775n 0 52.780n 0 52.785n 0 52.790n 0 52.795n 0 52.800n 0 52.805n 0 52.810n 0 52.815n 0 52.820n 0 52.825n 0 52.830n 0
+ 52.835n 0 52.840n 0 52.845n 0 52.850n 0 52.855n 0 52.860n 0 52.865n 0 52.870n 0 52.875n 0 52.880n 0 52.885n 0 52.890n 0 52.895n 0 52.900n 0 52.905n 0 52.910n 0
+ 52.915n 0 52.920n 0 52.925n 0 52.930n 0 52.935n 0 52.940n 0 52.945n 0 52.950n 0 52.955n 0 52.960n 0 52.965n 0 52.970n 0 52.975n 0 52.980n 0 52.985n 0 52.990n 0
+ 52.995n 0 53.000n 0 100n 0) r=0
Rgrid grid 0 1k

* The default trtol of 7 lets a 50 ps maximum step skip across the monocycle.
.options trtol=1 reltol=1e-4
.tran 1p 456n 0 50p
.control
set num_threads=1
set wr_singlescale
* write 12 digits, because fewer repeat time values near the grid's breakpoints
set numdgt=12
set wr_vecnames
save v(vdd) v(out) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn)
run
meas tran rail_v max v(xtx.vddv) from=0 to=30n
meas tran rail_p max v(xtx.vddp) from=0 to=30n
meas tran rail_n max v(xtx.vddn) from=0 to=30n
let rails_start_mv = max(max(rail_v, rail_p), rail_n) * 1e3
print rails_start_mv
wrdata wake.txt v(out) v(vdd) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn)
.endc
.end

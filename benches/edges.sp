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

* time points every 7.5 ps over 3 ns from each measured CLK edge, rising and
* falling, written by lorimp.bench.grid_lines()
Vgrid grid 0 PWL(0 0 250.000n 0 250.007n 0 250.015n 0 250.022n 0 250.030n 0 250.037n 0 250.045n 0 250.053n 0 250.060n 0 250.067n 0 250.075n 0 250.082n 0 250.090n 0 250.097n 0 250.105n 0
+ 250.112n 0 250.120n 0 250.128n 0 250.135n 0 250.143n 0 250.150n 0 250.157n 0 250.165n 0 250.172n 0 250.180n 0 250.187n 0 250.195n 0 250.202n 0 250.210n 0 250.218n 0 250.225n 0
+ 250.232n 0 250.240n 0 250.248n 0 250.255n 0 250.262n 0 250.270n 0 250.277n 0 250.285n 0 250.292n 0 250.300n 0 250.308n 0 250.315n 0 250.322n 0 250.330n 0 250.337n 0 250.345n 0
+ 250.352n 0 250.360n 0 250.367n 0 250.375n 0 250.383n 0 250.390n 0 250.398n 0 250.405n 0 250.412n 0 250.420n 0 250.427n 0 250.435n 0 250.442n 0 250.450n 0 250.457n 0 250.465n 0
+ 250.472n 0 250.480n 0 250.488n 0 250.495n 0 250.502n 0 250.510n 0 250.517n 0 250.525n 0 250.532n 0 250.540n 0 250.548n 0 250.555n 0 250.562n 0 250.570n 0 250.577n 0 250.585n 0
+ 250.592n 0 250.600n 0 250.607n 0 250.615n 0 250.622n 0 250.630n 0 250.638n 0 250.645n 0 250.653n 0 250.660n 0 250.667n 0 250.675n 0 250.682n 0 250.690n 0 250.697n 0 250.705n 0
+ 250.712n 0 250.720n 0 250.728n 0 250.735n 0 250.743n 0 250.750n 0 250.757n 0 250.765n 0 250.772n 0 250.780n 0 250.787n 0 250.795n 0 250.803n 0 250.810n 0 250.817n 0 250.825n 0
+ 250.832n 0 250.840n 0 250.847n 0 250.855n 0 250.862n 0 250.870n 0 250.877n 0 250.885n 0 250.893n 0 250.900n 0 250.907n 0 250.915n 0 250.922n 0 250.930n 0 250.937n 0 250.945n 0
+ 250.952n 0 250.960n 0 250.968n 0 250.975n 0 250.983n 0 250.990n 0 250.998n 0 251.005n 0 251.012n 0 251.020n 0 251.027n 0 251.035n 0 251.042n 0 251.050n 0 251.058n 0 251.065n 0
+ 251.072n 0 251.080n 0 251.087n 0 251.095n 0 251.102n 0 251.110n 0 251.117n 0 251.125n 0 251.132n 0 251.140n 0 251.148n 0 251.155n 0 251.162n 0 251.170n 0 251.177n 0 251.185n 0
+ 251.192n 0 251.200n 0 251.207n 0 251.215n 0 251.223n 0 251.230n 0 251.238n 0 251.245n 0 251.252n 0 251.260n 0 251.267n 0 251.275n 0 251.282n 0 251.290n 0 251.297n 0 251.305n 0
+ 251.312n 0 251.320n 0 251.327n 0 251.335n 0 251.343n 0 251.350n 0 251.357n 0 251.365n 0 251.372n 0 251.380n 0 251.388n 0 251.395n 0 251.403n 0 251.410n 0 251.417n 0 251.425n 0
+ 251.432n 0 251.440n 0 251.447n 0 251.455n 0 251.462n 0 251.470n 0 251.478n 0 251.485n 0 251.493n 0 251.500n 0 251.507n 0 251.515n 0 251.522n 0 251.530n 0 251.537n 0 251.545n 0
+ 251.552n 0 251.560n 0 251.567n 0 251.575n 0 251.583n 0 251.590n 0 251.597n 0 251.605n 0 251.612n 0 251.620n 0 251.627n 0 251.635n 0 251.643n 0 251.650n 0 251.657n 0 251.665n 0
+ 251.672n 0 251.680n 0 251.687n 0 251.695n 0 251.702n 0 251.710n 0 251.717n 0 251.725n 0 251.733n 0 251.740n 0 251.748n 0 251.755n 0 251.762n 0 251.770n 0 251.777n 0 251.785n 0
+ 251.792n 0 251.800n 0 251.808n 0 251.815n 0 251.822n 0 251.830n 0 251.838n 0 251.845n 0 251.852n 0 251.860n 0 251.867n 0 251.875n 0 251.882n 0 251.890n 0 251.898n 0 251.905n 0
+ 251.912n 0 251.920n 0 251.927n 0 251.935n 0 251.942n 0 251.950n 0 251.957n 0 251.965n 0 251.972n 0 251.980n 0 251.988n 0 251.995n 0 252.002n 0 252.010n 0 252.017n 0 252.025n 0
+ 252.032n 0 252.040n 0 252.047n 0 252.055n 0 252.062n 0 252.070n 0 252.078n 0 252.085n 0 252.093n 0 252.100n 0 252.107n 0 252.115n 0 252.122n 0 252.130n 0 252.137n 0 252.145n 0
+ 252.153n 0 252.160n 0 252.167n 0 252.175n 0 252.182n 0 252.190n 0 252.197n 0 252.205n 0 252.212n 0 252.220n 0 252.228n 0 252.235n 0 252.243n 0 252.250n 0 252.257n 0 252.265n 0
+ 252.272n 0 252.280n 0 252.287n 0 252.295n 0 252.302n 0 252.310n 0 252.317n 0 252.325n 0 252.333n 0 252.340n 0 252.347n 0 252.355n 0 252.362n 0 252.370n 0 252.377n 0 252.385n 0
+ 252.393n 0 252.400n 0 252.407n 0 252.415n 0 252.422n 0 252.430n 0 252.438n 0 252.445n 0 252.452n 0 252.460n 0 252.467n 0 252.475n 0 252.483n 0 252.490n 0 252.498n 0 252.505n 0
+ 252.512n 0 252.520n 0 252.527n 0 252.535n 0 252.542n 0 252.550n 0 252.557n 0 252.565n 0 252.573n 0 252.580n 0 252.588n 0 252.595n 0 252.602n 0 252.610n 0 252.617n 0 252.625n 0
+ 252.632n 0 252.640n 0 252.648n 0 252.655n 0 252.662n 0 252.670n 0 252.677n 0 252.685n 0 252.692n 0 252.700n 0 252.707n 0 252.715n 0 252.722n 0 252.730n 0 252.738n 0 252.745n 0
+ 252.752n 0 252.760n 0 252.767n 0 252.775n 0 252.782n 0 252.790n 0 252.797n 0 252.805n 0 252.813n 0 252.820n 0 252.828n 0 252.835n 0 252.843n 0 252.850n 0 252.857n 0 252.865n 0
+ 252.872n 0 252.880n 0 252.887n 0 252.895n 0 252.903n 0 252.910n 0 252.917n 0 252.925n 0 252.933n 0 252.940n 0 252.947n 0 252.955n 0 252.962n 0 252.970n 0 252.977n 0 252.985n 0
+ 252.993n 0 253.000n 0 300.000n 0 300.007n 0 300.015n 0 300.022n 0 300.030n 0 300.037n 0 300.045n 0 300.053n 0 300.060n 0 300.067n 0 300.075n 0 300.082n 0 300.090n 0 300.097n 0
+ 300.105n 0 300.112n 0 300.120n 0 300.127n 0 300.135n 0 300.142n 0 300.150n 0 300.157n 0 300.165n 0 300.172n 0 300.180n 0 300.188n 0 300.195n 0 300.202n 0 300.210n 0 300.218n 0
+ 300.225n 0 300.233n 0 300.240n 0 300.248n 0 300.255n 0 300.262n 0 300.270n 0 300.277n 0 300.285n 0 300.292n 0 300.300n 0 300.308n 0 300.315n 0 300.322n 0 300.330n 0 300.337n 0
+ 300.345n 0 300.352n 0 300.360n 0 300.367n 0 300.375n 0 300.382n 0 300.390n 0 300.397n 0 300.405n 0 300.412n 0 300.420n 0 300.428n 0 300.435n 0 300.442n 0 300.450n 0 300.457n 0
+ 300.465n 0 300.473n 0 300.480n 0 300.488n 0 300.495n 0 300.502n 0 300.510n 0 300.517n 0 300.525n 0 300.532n 0 300.540n 0 300.548n 0 300.555n 0 300.562n 0 300.570n 0 300.577n 0
+ 300.585n 0 300.592n 0 300.600n 0 300.607n 0 300.615n 0 300.622n 0 300.630n 0 300.637n 0 300.645n 0 300.652n 0 300.660n 0 300.667n 0 300.675n 0 300.683n 0 300.690n 0 300.697n 0
+ 300.705n 0 300.712n 0 300.720n 0 300.728n 0 300.735n 0 300.743n 0 300.750n 0 300.757n 0 300.765n 0 300.772n 0 300.780n 0 300.787n 0 300.795n 0 300.803n 0 300.810n 0 300.817n 0
+ 300.825n 0 300.832n 0 300.840n 0 300.847n 0 300.855n 0 300.862n 0 300.870n 0 300.877n 0 300.885n 0 300.892n 0 300.900n 0 300.907n 0 300.915n 0 300.923n 0 300.930n 0 300.938n 0
+ 300.945n 0 300.952n 0 300.960n 0 300.968n 0 300.975n 0 300.983n 0 300.990n 0 300.998n 0 301.005n 0 301.012n 0 301.020n 0 301.027n 0 301.035n 0 301.042n 0 301.050n 0 301.058n 0
+ 301.065n 0 301.072n 0 301.080n 0 301.087n 0 301.095n 0 301.102n 0 301.110n 0 301.117n 0 301.125n 0 301.132n 0 301.140n 0 301.147n 0 301.155n 0 301.163n 0 301.170n 0 301.178n 0
+ 301.185n 0 301.192n 0 301.200n 0 301.207n 0 301.215n 0 301.223n 0 301.230n 0 301.238n 0 301.245n 0 301.252n 0 301.260n 0 301.267n 0 301.275n 0 301.282n 0 301.290n 0 301.297n 0
+ 301.305n 0 301.312n 0 301.320n 0 301.327n 0 301.335n 0 301.342n 0 301.350n 0 301.357n 0 301.365n 0 301.372n 0 301.380n 0 301.387n 0 301.395n 0 301.402n 0 301.410n 0 301.418n 0
+ 301.425n 0 301.433n 0 301.440n 0 301.447n 0 301.455n 0 301.462n 0 301.470n 0 301.478n 0 301.485n 0 301.493n 0 301.500n 0 301.507n 0 301.515n 0 301.522n 0 301.530n 0 301.537n 0
+ 301.545n 0 301.552n 0 301.560n 0 301.567n 0 301.575n 0 301.582n 0 301.590n 0 301.597n 0 301.605n 0 301.612n 0 301.620n 0 301.627n 0 301.635n 0 301.642n 0 301.650n 0 301.658n 0
+ 301.665n 0 301.673n 0 301.680n 0 301.688n 0 301.695n 0 301.702n 0 301.710n 0 301.717n 0 301.725n 0 301.733n 0 301.740n 0 301.748n 0 301.755n 0 301.762n 0 301.770n 0 301.777n 0
+ 301.785n 0 301.792n 0 301.800n 0 301.808n 0 301.815n 0 301.822n 0 301.830n 0 301.837n 0 301.845n 0 301.852n 0 301.860n 0 301.867n 0 301.875n 0 301.882n 0 301.890n 0 301.897n 0
+ 301.905n 0 301.913n 0 301.920n 0 301.928n 0 301.935n 0 301.942n 0 301.950n 0 301.957n 0 301.965n 0 301.973n 0 301.980n 0 301.988n 0 301.995n 0 302.002n 0 302.010n 0 302.017n 0
+ 302.025n 0 302.032n 0 302.040n 0 302.047n 0 302.055n 0 302.062n 0 302.070n 0 302.077n 0 302.085n 0 302.092n 0 302.100n 0 302.107n 0 302.115n 0 302.122n 0 302.130n 0 302.137n 0
+ 302.145n 0 302.153n 0 302.160n 0 302.168n 0 302.175n 0 302.183n 0 302.190n 0 302.197n 0 302.205n 0 302.212n 0 302.220n 0 302.228n 0 302.235n 0 302.243n 0 302.250n 0 302.257n 0
+ 302.265n 0 302.272n 0 302.280n 0 302.287n 0 302.295n 0 302.302n 0 302.310n 0 302.317n 0 302.325n 0 302.332n 0 302.340n 0 302.347n 0 302.355n 0 302.362n 0 302.370n 0 302.377n 0
+ 302.385n 0 302.393n 0 302.400n 0 302.408n 0 302.415n 0 302.423n 0 302.430n 0 302.438n 0 302.445n 0 302.452n 0 302.460n 0 302.467n 0 302.475n 0 302.483n 0 302.490n 0 302.498n 0
+ 302.505n 0 302.512n 0 302.520n 0 302.527n 0 302.535n 0 302.542n 0 302.550n 0 302.557n 0 302.565n 0 302.572n 0 302.580n 0 302.587n 0 302.595n 0 302.602n 0 302.610n 0 302.617n 0
+ 302.625n 0 302.632n 0 302.640n 0 302.648n 0 302.655n 0 302.663n 0 302.670n 0 302.678n 0 302.685n 0 302.692n 0 302.700n 0 302.707n 0 302.715n 0 302.722n 0 302.730n 0 302.738n 0
+ 302.745n 0 302.752n 0 302.760n 0 302.767n 0 302.775n 0 302.782n 0 302.790n 0 302.797n 0 302.805n 0 302.812n 0 302.820n 0 302.827n 0 302.835n 0 302.842n 0 302.850n 0 302.857n 0
+ 302.865n 0 302.873n 0 302.880n 0 302.887n 0 302.895n 0 302.903n 0 302.910n 0 302.918n 0 302.925n 0 302.933n 0 302.940n 0 302.947n 0 302.955n 0 302.962n 0 302.970n 0 302.977n 0
+ 302.985n 0 302.993n 0 303.000n 0 350.000n 0 350.007n 0 350.015n 0 350.022n 0 350.030n 0 350.037n 0 350.045n 0 350.053n 0 350.060n 0 350.067n 0 350.075n 0 350.082n 0 350.090n 0
+ 350.097n 0 350.105n 0 350.112n 0 350.120n 0 350.127n 0 350.135n 0 350.142n 0 350.150n 0 350.157n 0 350.165n 0 350.172n 0 350.180n 0 350.188n 0 350.195n 0 350.202n 0 350.210n 0
+ 350.218n 0 350.225n 0 350.233n 0 350.240n 0 350.248n 0 350.255n 0 350.262n 0 350.270n 0 350.277n 0 350.285n 0 350.292n 0 350.300n 0 350.308n 0 350.315n 0 350.322n 0 350.330n 0
+ 350.337n 0 350.345n 0 350.352n 0 350.360n 0 350.367n 0 350.375n 0 350.382n 0 350.390n 0 350.397n 0 350.405n 0 350.412n 0 350.420n 0 350.427n 0 350.435n 0 350.442n 0 350.450n 0
+ 350.457n 0 350.465n 0 350.473n 0 350.480n 0 350.488n 0 350.495n 0 350.502n 0 350.510n 0 350.517n 0 350.525n 0 350.532n 0 350.540n 0 350.548n 0 350.555n 0 350.562n 0 350.570n 0
+ 350.577n 0 350.585n 0 350.592n 0 350.600n 0 350.607n 0 350.615n 0 350.622n 0 350.630n 0 350.637n 0 350.645n 0 350.652n 0 350.660n 0 350.667n 0 350.675n 0 350.683n 0 350.690n 0
+ 350.697n 0 350.705n 0 350.712n 0 350.720n 0 350.728n 0 350.735n 0 350.743n 0 350.750n 0 350.757n 0 350.765n 0 350.772n 0 350.780n 0 350.787n 0 350.795n 0 350.803n 0 350.810n 0
+ 350.817n 0 350.825n 0 350.832n 0 350.840n 0 350.847n 0 350.855n 0 350.862n 0 350.870n 0 350.877n 0 350.885n 0 350.892n 0 350.900n 0 350.907n 0 350.915n 0 350.922n 0 350.930n 0
+ 350.938n 0 350.945n 0 350.952n 0 350.960n 0 350.968n 0 350.975n 0 350.983n 0 350.990n 0 350.998n 0 351.005n 0 351.012n 0 351.020n 0 351.027n 0 351.035n 0 351.042n 0 351.050n 0
+ 351.058n 0 351.065n 0 351.072n 0 351.080n 0 351.087n 0 351.095n 0 351.102n 0 351.110n 0 351.117n 0 351.125n 0 351.132n 0 351.140n 0 351.147n 0 351.155n 0 351.162n 0 351.170n 0
+ 351.178n 0 351.185n 0 351.192n 0 351.200n 0 351.207n 0 351.215n 0 351.223n 0 351.230n 0 351.238n 0 351.245n 0 351.252n 0 351.260n 0 351.267n 0 351.275n 0 351.282n 0 351.290n 0
+ 351.297n 0 351.305n 0 351.312n 0 351.320n 0 351.327n 0 351.335n 0 351.342n 0 351.350n 0 351.357n 0 351.365n 0 351.372n 0 351.380n 0 351.387n 0 351.395n 0 351.402n 0 351.410n 0
+ 351.418n 0 351.425n 0 351.433n 0 351.440n 0 351.447n 0 351.455n 0 351.462n 0 351.470n 0 351.478n 0 351.485n 0 351.493n 0 351.500n 0 351.507n 0 351.515n 0 351.522n 0 351.530n 0
+ 351.537n 0 351.545n 0 351.552n 0 351.560n 0 351.567n 0 351.575n 0 351.582n 0 351.590n 0 351.597n 0 351.605n 0 351.612n 0 351.620n 0 351.627n 0 351.635n 0 351.642n 0 351.650n 0
+ 351.657n 0 351.665n 0 351.673n 0 351.680n 0 351.688n 0 351.695n 0 351.702n 0 351.710n 0 351.717n 0 351.725n 0 351.733n 0 351.740n 0 351.748n 0 351.755n 0 351.762n 0 351.770n 0
+ 351.777n 0 351.785n 0 351.792n 0 351.800n 0 351.808n 0 351.815n 0 351.822n 0 351.830n 0 351.837n 0 351.845n 0 351.852n 0 351.860n 0 351.867n 0 351.875n 0 351.882n 0 351.890n 0
+ 351.897n 0 351.905n 0 351.913n 0 351.920n 0 351.928n 0 351.935n 0 351.942n 0 351.950n 0 351.957n 0 351.965n 0 351.972n 0 351.980n 0 351.988n 0 351.995n 0 352.002n 0 352.010n 0
+ 352.017n 0 352.025n 0 352.032n 0 352.040n 0 352.047n 0 352.055n 0 352.062n 0 352.070n 0 352.077n 0 352.085n 0 352.092n 0 352.100n 0 352.107n 0 352.115n 0 352.122n 0 352.130n 0
+ 352.137n 0 352.145n 0 352.152n 0 352.160n 0 352.168n 0 352.175n 0 352.183n 0 352.190n 0 352.197n 0 352.205n 0 352.212n 0 352.220n 0 352.228n 0 352.235n 0 352.243n 0 352.250n 0
+ 352.257n 0 352.265n 0 352.272n 0 352.280n 0 352.287n 0 352.295n 0 352.302n 0 352.310n 0 352.317n 0 352.325n 0 352.332n 0 352.340n 0 352.347n 0 352.355n 0 352.362n 0 352.370n 0
+ 352.377n 0 352.385n 0 352.392n 0 352.400n 0 352.408n 0 352.415n 0 352.423n 0 352.430n 0 352.438n 0 352.445n 0 352.452n 0 352.460n 0 352.467n 0 352.475n 0 352.483n 0 352.490n 0
+ 352.498n 0 352.505n 0 352.512n 0 352.520n 0 352.527n 0 352.535n 0 352.542n 0 352.550n 0 352.557n 0 352.565n 0 352.572n 0 352.580n 0 352.587n 0 352.595n 0 352.602n 0 352.610n 0
+ 352.617n 0 352.625n 0 352.632n 0 352.640n 0 352.648n 0 352.655n 0 352.663n 0 352.670n 0 352.678n 0 352.685n 0 352.692n 0 352.700n 0 352.707n 0 352.715n 0 352.722n 0 352.730n 0
+ 352.738n 0 352.745n 0 352.752n 0 352.760n 0 352.767n 0 352.775n 0 352.782n 0 352.790n 0 352.797n 0 352.805n 0 352.812n 0 352.820n 0 352.827n 0 352.835n 0 352.842n 0 352.850n 0
+ 352.857n 0 352.865n 0 352.872n 0 352.880n 0 352.887n 0 352.895n 0 352.903n 0 352.910n 0 352.918n 0 352.925n 0 352.933n 0 352.940n 0 352.947n 0 352.955n 0 352.962n 0 352.970n 0
+ 352.977n 0 352.985n 0 352.993n 0 353.000n 0 400.000n 0 400.007n 0 400.015n 0 400.022n 0 400.030n 0 400.037n 0 400.045n 0 400.053n 0 400.060n 0 400.067n 0 400.075n 0 400.082n 0
+ 400.090n 0 400.097n 0 400.105n 0 400.112n 0 400.120n 0 400.127n 0 400.135n 0 400.142n 0 400.150n 0 400.157n 0 400.165n 0 400.172n 0 400.180n 0 400.187n 0 400.195n 0 400.202n 0
+ 400.210n 0 400.218n 0 400.225n 0 400.233n 0 400.240n 0 400.248n 0 400.255n 0 400.262n 0 400.270n 0 400.277n 0 400.285n 0 400.292n 0 400.300n 0 400.308n 0 400.315n 0 400.322n 0
+ 400.330n 0 400.337n 0 400.345n 0 400.352n 0 400.360n 0 400.367n 0 400.375n 0 400.382n 0 400.390n 0 400.397n 0 400.405n 0 400.412n 0 400.420n 0 400.427n 0 400.435n 0 400.442n 0
+ 400.450n 0 400.457n 0 400.465n 0 400.473n 0 400.480n 0 400.488n 0 400.495n 0 400.502n 0 400.510n 0 400.517n 0 400.525n 0 400.532n 0 400.540n 0 400.548n 0 400.555n 0 400.562n 0
+ 400.570n 0 400.577n 0 400.585n 0 400.592n 0 400.600n 0 400.607n 0 400.615n 0 400.622n 0 400.630n 0 400.637n 0 400.645n 0 400.652n 0 400.660n 0 400.667n 0 400.675n 0 400.682n 0
+ 400.690n 0 400.697n 0 400.705n 0 400.712n 0 400.720n 0 400.728n 0 400.735n 0 400.743n 0 400.750n 0 400.757n 0 400.765n 0 400.772n 0 400.780n 0 400.787n 0 400.795n 0 400.803n 0
+ 400.810n 0 400.817n 0 400.825n 0 400.832n 0 400.840n 0 400.847n 0 400.855n 0 400.862n 0 400.870n 0 400.877n 0 400.885n 0 400.892n 0 400.900n 0 400.907n 0 400.915n 0 400.922n 0
+ 400.930n 0 400.938n 0 400.945n 0 400.952n 0 400.960n 0 400.968n 0 400.975n 0 400.983n 0 400.990n 0 400.998n 0 401.005n 0 401.012n 0 401.020n 0 401.027n 0 401.035n 0 401.042n 0
+ 401.050n 0 401.058n 0 401.065n 0 401.072n 0 401.080n 0 401.087n 0 401.095n 0 401.102n 0 401.110n 0 401.117n 0 401.125n 0 401.132n 0 401.140n 0 401.147n 0 401.155n 0 401.162n 0
+ 401.170n 0 401.177n 0 401.185n 0 401.192n 0 401.200n 0 401.207n 0 401.215n 0 401.223n 0 401.230n 0 401.238n 0 401.245n 0 401.252n 0 401.260n 0 401.267n 0 401.275n 0 401.282n 0
+ 401.290n 0 401.297n 0 401.305n 0 401.312n 0 401.320n 0 401.327n 0 401.335n 0 401.342n 0 401.350n 0 401.357n 0 401.365n 0 401.372n 0 401.380n 0 401.387n 0 401.395n 0 401.402n 0
+ 401.410n 0 401.417n 0 401.425n 0 401.433n 0 401.440n 0 401.447n 0 401.455n 0 401.462n 0 401.470n 0 401.478n 0 401.485n 0 401.493n 0 401.500n 0 401.507n 0 401.515n 0 401.522n 0
+ 401.530n 0 401.537n 0 401.545n 0 401.552n 0 401.560n 0 401.567n 0 401.575n 0 401.582n 0 401.590n 0 401.597n 0 401.605n 0 401.612n 0 401.620n 0 401.627n 0 401.635n 0 401.642n 0
+ 401.650n 0 401.657n 0 401.665n 0 401.673n 0 401.680n 0 401.688n 0 401.695n 0 401.702n 0 401.710n 0 401.717n 0 401.725n 0 401.733n 0 401.740n 0 401.748n 0 401.755n 0 401.762n 0
+ 401.770n 0 401.777n 0 401.785n 0 401.792n 0 401.800n 0 401.808n 0 401.815n 0 401.822n 0 401.830n 0 401.837n 0 401.845n 0 401.852n 0 401.860n 0 401.867n 0 401.875n 0 401.882n 0
+ 401.890n 0 401.897n 0 401.905n 0 401.912n 0 401.920n 0 401.928n 0 401.935n 0 401.942n 0 401.950n 0 401.957n 0 401.965n 0 401.973n 0 401.980n 0 401.988n 0 401.995n 0 402.002n 0
+ 402.010n 0 402.017n 0 402.025n 0 402.032n 0 402.040n 0 402.047n 0 402.055n 0 402.062n 0 402.070n 0 402.077n 0 402.085n 0 402.092n 0 402.100n 0 402.107n 0 402.115n 0 402.122n 0
+ 402.130n 0 402.137n 0 402.145n 0 402.152n 0 402.160n 0 402.168n 0 402.175n 0 402.183n 0 402.190n 0 402.197n 0 402.205n 0 402.212n 0 402.220n 0 402.228n 0 402.235n 0 402.243n 0
+ 402.250n 0 402.257n 0 402.265n 0 402.272n 0 402.280n 0 402.287n 0 402.295n 0 402.302n 0 402.310n 0 402.317n 0 402.325n 0 402.332n 0 402.340n 0 402.347n 0 402.355n 0 402.362n 0
+ 402.370n 0 402.377n 0 402.385n 0 402.392n 0 402.400n 0 402.407n 0 402.415n 0 402.423n 0 402.430n 0 402.438n 0 402.445n 0 402.452n 0 402.460n 0 402.467n 0 402.475n 0 402.483n 0
+ 402.490n 0 402.498n 0 402.505n 0 402.512n 0 402.520n 0 402.527n 0 402.535n 0 402.542n 0 402.550n 0 402.557n 0 402.565n 0 402.572n 0 402.580n 0 402.587n 0 402.595n 0 402.602n 0
+ 402.610n 0 402.617n 0 402.625n 0 402.632n 0 402.640n 0 402.647n 0 402.655n 0 402.663n 0 402.670n 0 402.678n 0 402.685n 0 402.692n 0 402.700n 0 402.707n 0 402.715n 0 402.722n 0
+ 402.730n 0 402.738n 0 402.745n 0 402.752n 0 402.760n 0 402.767n 0 402.775n 0 402.782n 0 402.790n 0 402.797n 0 402.805n 0 402.812n 0 402.820n 0 402.827n 0 402.835n 0 402.842n 0
+ 402.850n 0 402.857n 0 402.865n 0 402.872n 0 402.880n 0 402.887n 0 402.895n 0 402.903n 0 402.910n 0 402.918n 0 402.925n 0 402.933n 0 402.940n 0 402.947n 0 402.955n 0 402.962n 0
+ 402.970n 0 402.977n 0 402.985n 0 402.993n 0 403.000n 0)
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

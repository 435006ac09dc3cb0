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

* time points every 7.5 ps from 0.2 to 3 ns after each rising CLK edge, written by
* lorimp.bench.grid_lines(), so that every pulse is resolved for its measurements
Vgrid grid 0 PWL(0 0 50.200n 0 50.208n 0 50.215n 0 50.222n 0 50.230n 0 50.238n 0 50.245n 0 50.252n 0 50.260n 0 50.267n 0 50.275n 0 50.282n 0 50.290n 0 50.297n 0 50.305n 0
+ 50.312n 0 50.320n 0 50.328n 0 50.335n 0 50.343n 0 50.350n 0 50.358n 0 50.365n 0 50.372n 0 50.380n 0 50.388n 0 50.395n 0 50.402n 0 50.410n 0 50.418n 0 50.425n 0
+ 50.432n 0 50.440n 0 50.448n 0 50.455n 0 50.462n 0 50.470n 0 50.477n 0 50.485n 0 50.492n 0 50.500n 0 50.508n 0 50.515n 0 50.523n 0 50.530n 0 50.538n 0 50.545n 0
+ 50.553n 0 50.560n 0 50.568n 0 50.575n 0 50.582n 0 50.590n 0 50.598n 0 50.605n 0 50.612n 0 50.620n 0 50.627n 0 50.635n 0 50.642n 0 50.650n 0 50.657n 0 50.665n 0
+ 50.672n 0 50.680n 0 50.688n 0 50.695n 0 50.703n 0 50.710n 0 50.717n 0 50.725n 0 50.733n 0 50.740n 0 50.747n 0 50.755n 0 50.763n 0 50.770n 0 50.777n 0 50.785n 0
+ 50.792n 0 50.800n 0 50.807n 0 50.815n 0 50.822n 0 50.830n 0 50.837n 0 50.845n 0 50.852n 0 50.860n 0 50.867n 0 50.875n 0 50.883n 0 50.890n 0 50.897n 0 50.905n 0
+ 50.913n 0 50.920n 0 50.927n 0 50.935n 0 50.943n 0 50.950n 0 50.957n 0 50.965n 0 50.973n 0 50.980n 0 50.987n 0 50.995n 0 51.002n 0 51.010n 0 51.017n 0 51.025n 0
+ 51.032n 0 51.040n 0 51.047n 0 51.055n 0 51.062n 0 51.070n 0 51.078n 0 51.085n 0 51.093n 0 51.100n 0 51.107n 0 51.115n 0 51.123n 0 51.130n 0 51.137n 0 51.145n 0
+ 51.153n 0 51.160n 0 51.167n 0 51.175n 0 51.183n 0 51.190n 0 51.197n 0 51.205n 0 51.212n 0 51.220n 0 51.227n 0 51.235n 0 51.242n 0 51.250n 0 51.258n 0 51.265n 0
+ 51.273n 0 51.280n 0 51.288n 0 51.295n 0 51.303n 0 51.310n 0 51.317n 0 51.325n 0 51.333n 0 51.340n 0 51.347n 0 51.355n 0 51.363n 0 51.370n 0 51.377n 0 51.385n 0
+ 51.392n 0 51.400n 0 51.407n 0 51.415n 0 51.422n 0 51.430n 0 51.438n 0 51.445n 0 51.452n 0 51.460n 0 51.468n 0 51.475n 0 51.482n 0 51.490n 0 51.498n 0 51.505n 0
+ 51.512n 0 51.520n 0 51.528n 0 51.535n 0 51.542n 0 51.550n 0 51.557n 0 51.565n 0 51.572n 0 51.580n 0 51.587n 0 51.595n 0 51.602n 0 51.610n 0 51.617n 0 51.625n 0
+ 51.633n 0 51.640n 0 51.648n 0 51.655n 0 51.662n 0 51.670n 0 51.678n 0 51.685n 0 51.692n 0 51.700n 0 51.708n 0 51.715n 0 51.722n 0 51.730n 0 51.738n 0 51.745n 0
+ 51.752n 0 51.760n 0 51.767n 0 51.775n 0 51.782n 0 51.790n 0 51.797n 0 51.805n 0 51.812n 0 51.820n 0 51.828n 0 51.835n 0 51.843n 0 51.850n 0 51.858n 0 51.865n 0
+ 51.872n 0 51.880n 0 51.888n 0 51.895n 0 51.902n 0 51.910n 0 51.918n 0 51.925n 0 51.932n 0 51.940n 0 51.948n 0 51.955n 0 51.962n 0 51.970n 0 51.977n 0 51.985n 0
+ 51.992n 0 52.000n 0 52.008n 0 52.015n 0 52.023n 0 52.030n 0 52.038n 0 52.045n 0 52.053n 0 52.060n 0 52.068n 0 52.075n 0 52.082n 0 52.090n 0 52.098n 0 52.105n 0
+ 52.112n 0 52.120n 0 52.128n 0 52.135n 0 52.142n 0 52.150n 0 52.157n 0 52.165n 0 52.172n 0 52.180n 0 52.188n 0 52.195n 0 52.203n 0 52.210n 0 52.217n 0 52.225n 0
+ 52.233n 0 52.240n 0 52.247n 0 52.255n 0 52.263n 0 52.270n 0 52.277n 0 52.285n 0 52.292n 0 52.300n 0 52.307n 0 52.315n 0 52.322n 0 52.330n 0 52.337n 0 52.345n 0
+ 52.352n 0 52.360n 0 52.367n 0 52.375n 0 52.383n 0 52.390n 0 52.397n 0 52.405n 0 52.413n 0 52.420n 0 52.427n 0 52.435n 0 52.443n 0 52.450n 0 52.457n 0 52.465n 0
+ 52.473n 0 52.480n 0 52.487n 0 52.495n 0 52.502n 0 52.510n 0 52.517n 0 52.525n 0 52.532n 0 52.540n 0 52.547n 0 52.555n 0 52.562n 0 52.570n 0 52.578n 0 52.585n 0
+ 52.593n 0 52.600n 0 52.607n 0 52.615n 0 52.623n 0 52.630n 0 52.637n 0 52.645n 0 52.653n 0 52.660n 0 52.667n 0 52.675n 0 52.683n 0 52.690n 0 52.697n 0 52.705n 0
+ 52.713n 0 52.720n 0 52.727n 0 52.735n 0 52.742n 0 52.750n 0 52.758n 0 52.765n 0 52.773n 0 52.780n 0 52.788n 0 52.795n 0 52.803n 0 52.810n 0 52.818n 0 52.825n 0
+ 52.833n 0 52.840n 0 52.847n 0 52.855n 0 52.863n 0 52.870n 0 52.877n 0 52.885n 0 52.893n 0 52.900n 0 52.907n 0 52.915n 0 52.922n 0 52.930n 0 52.938n 0 52.945n 0
+ 52.953n 0 52.960n 0 52.968n 0 52.975n 0 52.982n 0 52.990n 0 52.998n 0 100n 0) r=0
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

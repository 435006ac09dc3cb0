"""Edge jitter added by the core, estimated from .noise."""

import argparse
import math
import sys

from lorimp.bench import Setting, SimulationError
from lorimp import bench

# block, input pin, output net, instance line, load and fixed-level lines
STAGES = {
    "receiver": ("Xblock in ckt ckr vdd 0 clock_receiver",
                 ["Xload1 ckt at vctrl vdd 0 delay_cell", "Xload2 ckr ar 0 vdd 0 delay_cell"], "ckt"),
    "delay": ("Xblock in at vctrl vdd 0 delay_cell",
              ["Xload at vdd p vdd 0 impulse_former"], "at"),
    "former_tunable": ("Xblock in vdd p vdd 0 impulse_former",
                       ["Xload p vdd vdd inp inn vdd 0 bpsk_modulator"], "p"),
    "former_reference": ("Xblock 0 in p vdd 0 impulse_former",
                         ["Xload p vdd vdd inp inn vdd 0 bpsk_modulator"], "p"),
    "modulator_p": ("Xblock in vdd vdd inp inn vdd 0 bpsk_modulator",
                    ["Xload1 inp drvp vdd 0 output_driver", "Xload2 inn drvn vdd 0 output_driver"], "inp"),
    "modulator_n": ("Xblock in 0 vdd inp inn vdd 0 bpsk_modulator",
                    ["Xload1 inp drvp vdd 0 output_driver", "Xload2 inn drvn vdd 0 output_driver"], "inn"),
    "driver": ("Xblock in drvp vdd 0 output_driver",
               ["Xload drvp vdd out 0 pulse_shaper", "Rload out 0 50", "Cpad out 0 150f"], "drvp"),
}
PATHS = {
    "tunable edge, P branch": ("receiver", "delay", "former_tunable", "modulator_p", "driver"),
    "reference edge, P branch": ("receiver", "delay", "former_reference", "modulator_p", "driver"),
    "tunable edge, N branch": ("receiver", "delay", "former_tunable", "modulator_n", "driver"),
}


def stage_jitter(setting, name, vctrl):
    """Output noise over slew rate of one block, in seconds."""
    # ngspice has no periodic noise analysis, so bias the block with its output at half
    # supply (a coarse, then a fine DC sweep), integrate the output noise from 1 MHz to
    # 100 GHz and divide by the slew of the rising output edge between 40% and 60%
    # of the supply

    instance, loads, output = STAGES[name]
    vdd = setting.vdd
    edge = "200p" if name == "receiver" else "30p"
    lines = [f"VDD vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl}",
             f"Vin in 0 dc 0 ac 1 pulse(0 {vdd} 1n {edge} {edge} 2n 5n)", instance, *loads,
             ".control", "set num_threads=1",
             f"dc Vin 0 {vdd} 10m",
             f"meas dc coarse when v({output})={vdd / 2} cross=1",
             "let low = coarse - 0.01",
             "let high = coarse + 0.01",
             "dc Vin $&low $&high 0.2m",
             f"meas dc trip when v({output})={vdd / 2} cross=1",
             "alter Vin dc = $&trip",
             f"noise v({output}) Vin dec 20 1meg 100g",
             "let noise_mv = onoise_total * 1e3",
             "print noise_mv",
             "tran 0.5p 5n 0 5p",
             f"meas tran early when v({output})={0.4 * vdd} rise=1",
             f"meas tran late when v({output})={0.6 * vdd} rise=1",
             f"let slew_mv_per_ps = {0.2 * vdd * 1e3} / ((late - early) * 1e12)",
             "print slew_mv_per_ps", ".endc"]
    figures = bench.run(setting, f"jitter_{name}", "benches/jitter.sp", lines)
    for key in ("noise_mv", "slew_mv_per_ps"):
        if key not in figures:
            raise SimulationError(f"jitter_{name}: {key} was not printed")
    if figures["slew_mv_per_ps"] <= 0:
        raise SimulationError(f"jitter_{name}: no edge at the output")
    sigma = figures["noise_mv"] / figures["slew_mv_per_ps"] * 1e-12
    print(f"{name}: {figures['noise_mv']:.3f} mV rms over {figures['slew_mv_per_ps']:.2f} mV/ps "
          f"gives {sigma * 1e12:.3f} ps", flush=True)
    return sigma


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args()
    setting = Setting(args.corner, args.folder)
    vctrl = setting.vdd / 2
    sigmas = {name: stage_jitter(setting, name, vctrl) for name in STAGES}
    totals = {path: math.sqrt(sum(sigmas[name] ** 2 for name in names)) for path, names in PATHS.items()}
    for path, total in totals.items():
        print(f"{path}: {total * 1e12:.3f} ps rms")
    print(f"jitter_ps = {max(totals.values()) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"jitter failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Model bench: line margin of a PRBS-15 train and model duration against transistors"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lorimp import measure, model
from lorimp.bench import FIRST_EDGE, PERIOD, Sample, Setting, SimulationError, grid_lines, run
from lorimp.benches import jitter, tune

WINDOW = 4e-9
SAMPLES = 10
WORKERS = 2
PROBES = ("v(out)", "v(xtx.drvp)", "v(xtx.drvn)")
# fire the positive pulse on the first CLK edge, the negative on the second
EDGES = {1: FIRST_EDGE, -1: FIRST_EDGE + PERIOD}
DRIVES = {1: "v(xtx.drvp)", -1: "v(xtx.drvn)"}


def transient(setting, name, vctrl):
    """One transmitter run at a VCTRL setting, its output and driver waveforms."""
    change = EDGES[-1] - PERIOD / 4
    stop = EDGES[-1] + WINDOW + 1e-9
    data = tune.pwl([(0.0, setting.vdd), (change, setting.vdd), (change + 100e-12, 0.0)])
    trace = setting.folder / f"{name}.txt"
    trace.unlink(missing_ok=True)
    lines = [f"Vdata datasource 0 PWL({data})", f"Vvctrl vctrlsource 0 dc {vctrl:.6g}",
             *grid_lines(edges=list(EDGES.values()), span=(0.3e-9, 2.8e-9)),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save " + " ".join(PROBES), f"tran 1p {stop:.6g} 0 500p",
             f"wrdata {trace.name} " + " ".join(PROBES), ".endc"]
    run(setting, name, "benches/tune.sp", lines)
    return measure.read_trace(trace)


def full_pulses(trace):
    """True where both pulses are present and of the right sign."""
    time, out = trace["time"], trace["v(out)"]
    return all(tune.pulse_figures(time, out, start, start + WINDOW, sign) is not None
               for sign, start in EDGES.items())


def run_jobs(jobs):
    """One transient for each job, WORKERS at a time, and whether each gives both pulses."""
    # Every job runs to its end before a missing pulse is reported, so the work is the
    # same whether or not a setting loses its pulse.
    def one(job):
        setting, name, vctrl, _ = job
        trace = transient(setting, name, vctrl)
        return trace, full_pulses(trace)

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(one, jobs))
    for (_, _, vctrl, label), (_, full) in zip(jobs, runs):
        if not full:
            print(f"{label}: no full pulse of both polarities at VCTRL {vctrl:.4f} V", flush=True)
    return runs


def shaper_response(setting):
    """OUT over DRV of each branch, idle branch held, as functions of frequency."""
    run(setting, "shaper_ac", "benches/shaper_ac.sp", [])
    table = measure.read_trace(setting.folder / "shaper_ac.txt")
    frequency = table["time"]
    if frequency[0] <= 0 or frequency[-1] < 50e9:
        raise SimulationError("the shaper AC run does not span 50 MHz to 50 GHz")
    responses = {}
    for sign, name in ((1, "positive"), (-1, "negative")):
        values = table[f"{name}_re"] + 1j * table[f"{name}_im"]
        responses[sign] = _interpolator(frequency, values)
    return responses


def _interpolator(frequency, values):
    def response(f):
        f = np.asarray(f, float)
        # hold zero at DC, where the shunt inductor shorts OUT, and past the AC run
        grid = np.concatenate([[0.0], frequency])
        table = np.concatenate([[0.0], values])
        inside = np.interp(f, grid, table.real) + 1j * np.interp(f, grid, table.imag)
        return np.where(f <= frequency[-1], inside, 0.0)
    return response


def evaluate(trace, responses, jitter_rms):
    """Monocycles of both polarities from the driver waveforms, and their figures."""
    missing = [probe for probe in PROBES if probe not in trace]
    if missing:
        raise SimulationError("the transient wrote no " + ", ".join(missing))
    time = trace["time"]
    polarities, errors, transistor = {}, [], {}
    for sign, start in EDGES.items():
        stop = start + WINDOW
        out = trace["v(out)"]
        measure.window(time, out, start, stop)
        if measure.polarity(time, out, start, stop) != sign:
            raise SimulationError(f"the transistor pulse after {start * 1e9:.0f} ns has the wrong polarity")
        duration = measure.duration(time, out, start, stop)
        polarity, _ = model.pulse_model(time, trace[DRIVES[sign]], responses[sign], start, stop, sign)
        polarities[sign] = polarity
        transistor[sign] = (duration, measure.peak_to_peak(time, out, start, stop))
        errors.append(model.duration_error_pct(polarity.duration, duration))
    train = model.Train(polarities[1], polarities[-1], jitter_rms)
    margin, frequency = train.worst_margin()
    imbalance = measure.mismatch_pct(polarities[1].peak_to_peak, polarities[-1].peak_to_peak)
    return {"polarities": polarities, "transistor": transistor, "margin": margin,
            "frequency": frequency, "error": max(errors), "imbalance": imbalance}


def report(label, figures):
    positive, negative = figures["polarities"][1], figures["polarities"][-1]
    (tp, ap), (tn, an) = figures["transistor"][1], figures["transistor"][-1]
    print(f"{label}: model {positive.duration * 1e12:.1f} / {negative.duration * 1e12:.1f} ps, "
          f"{positive.peak_to_peak * 1e3:.1f} / {negative.peak_to_peak * 1e3:.1f} mV, "
          f"centres {positive.delay * 1e12:.1f} / {negative.delay * 1e12:.1f} ps; "
          f"transistors {tp * 1e12:.1f} / {tn * 1e12:.1f} ps, {ap * 1e3:.1f} / {an * 1e3:.1f} mV; "
          f"imbalance {figures['imbalance']:.2f}%, "
          f"line margin {figures['margin']:.2f} dB at {figures['frequency'] / 1e9:.2f} GHz, "
          f"duration error {figures['error']:.2f}%", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--extracted", help="extracted tx_core netlist to use in place of its blocks")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    setting = Setting(args.corner, args.folder, args.extracted)
    settings = tune.recorded_band(setting.corner)
    print(f"model at {setting.corner}: band settings "
          + ", ".join(f"{value:.4f}" for value in settings) + " V", flush=True)

    # run the shaper and jitter blocks
    responses = shaper_response(setting.moved("shaper"))
    print("shaper transfer from its AC run", flush=True)
    jitter_rms = jitter.estimate(setting.leaves("jitter"))
    print(f"jitter estimate {jitter_rms * 1e12:.3f} ps rms", flush=True)

    # run the nominal band settings and the samples at the middle one
    distinct = sorted(set(settings))
    jobs = [(setting.moved(f"nominal_{index + 1}"), "nominal", value, "nominal")
            for index, value in enumerate(distinct)]
    jobs += [(Sample(setting, seed), "sample", settings[1], f"sample {seed}")
             for seed in range(1, args.samples + 1)]
    print(f"running {len(jobs)} transients, {WORKERS} at a time", flush=True)
    runs = run_jobs(jobs)

    results = []
    for job, (trace, full) in zip(jobs, runs):
        if full:
            figures = evaluate(trace, responses, jitter_rms)
            report(f"{job[3]}, VCTRL {job[2]:.4f} V", figures)
            results.append(figures)
    missing = len(jobs) - len(results)
    if missing:
        print(f"model failed: {missing} of {len(jobs)} runs give no full pulse of both polarities",
              file=sys.stderr)
        return 1
    print(f"line_margin_db = {min(result['margin'] for result in results):.3f}")
    print(f"duration_error_pct = {max(result['error'] for result in results):.3f}")
    print(f"polarity_mismatch_pct = {max(result['imbalance'] for result in results):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.TraceError, model.ModelError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)

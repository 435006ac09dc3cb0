"""Energy per pulse against burst length, from empty rails and after sleeps."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lorimp import measure
from lorimp.bench import (Setting, SimulationError, absolute_includes, defined, execute, own_copies,
                          parse_figures)
from lorimp.benches.tune import recorded_band
from lorimp.corners import ROOT

DECK = ROOT / "benches" / "burst.sp"
HEADER = ROOT / "spice" / "power_header.spice"
PULSES = 32
LENGTHS = (1, 8, 32, 128, 1000)
CASES = (("empty rails", None), ("10 us sleep", 10e-6), ("1 ms sleep", 1e-3), ("1 s sleep", 1.0))
RAILS = ("vddv", "vddp", "vddn")
BURST_FIGURES = ("rails_start_mv", "burst_energy_pj", "energy_per_pulse_pj", "wake_energy_pj",
                 "settled_pulse_pj")
INCLUDE = re.compile(r"^\s*\.include\s", re.IGNORECASE)
OUTPUTS = ("burst.log", "sleep.log", "sleep.txt", "balance.log", "mim.log")

# sleep run: two pulses, then enable falls where the burst bench lowers it
SLEEP_EDGE = 225e-9
SLEEP_SPAN = 10e-6
FULL_AT = 220e-9
INITIAL_FIT = (0.1e-6, 1.1e-6)

# Longer sleeps continue from the rate of the last 2 us, not the initial rate. The
# running clock empties VDDV within microseconds and VDDP falls only once its clamps
# droop, so an exponential from the initial rate misses the 10 us levels by 0.4 to
# 0.7 V. Leakage falls faster than the rail, so the exponential overstates the decay.
END_FIT = 2e-6

# balance run: enable low from the operating point, as the standby bench
BALANCE_STOP = 4.05e-6
BALANCE_AVERAGE = (1.05e-6, 4.05e-6)

# A balance level that moves by 5 mV changes the wake charge by 0.3%.
DRIFT_LIMIT_MV = 5.0
SETTLED_V = 1e-3


class InputError(ValueError):
    """A run left a file missing, garbled or incomplete."""


# Model
def decoupling(text):
    """MIM instances from each gated rail to VSS in the header netlist, as (w, l, count) lists."""
    found = {rail: [] for rail in RAILS}
    for line in text.splitlines():
        if "cap_mim_m3_1" not in line or line.lstrip().startswith("*"):
            continue
        match = re.match(r"^\s*X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1((?:\s+\w+=[0-9.]+)+)\s*$",
                         line, re.IGNORECASE)
        if not match:
            raise InputError(f"unparsed MIM line: {line.strip()}")
        ends = [match.group(1).lower(), match.group(2).lower()]
        params = dict(pair.split("=") for pair in match.group(3).split())
        params = {key.lower(): float(value) for key, value in params.items()}
        if "w" not in params or "l" not in params or set(params) - {"w", "l", "m", "mult"}:
            raise InputError(f"MIM line needs w and l only: {line.strip()}")
        count = params.get("m", 1.0) * params.get("mult", 1.0)
        for rail in RAILS:
            if sorted(ends) == sorted([rail, "vss"]):
                found[rail].append((params["w"], params["l"], count))
    for rail in RAILS:
        if not found[rail]:
            raise InputError(f"no MIM decoupling on {rail.upper()}")
    return found


def rail_capacitance(instances, unit):
    """Capacitance of each rail from its instances and the simulated capacitance of each size."""
    result = {}
    for rail, parts in instances.items():
        total = 0.0
        for width, length, count in parts:
            if (width, length) not in unit:
                raise InputError(f"no simulated capacitance for a {width:g} by {length:g} um MIM")
            total += count * unit[(width, length)]
        result[rail] = total
    return result


def recharge_fraction(capacitance, full, level):
    """Share of the full rail charge that the header puts back after the rails fell to level."""
    stored = sum(capacitance[rail] * full[rail] for rail in RAILS)
    if stored <= 0:
        raise ValueError("the rails store no charge")
    missing = sum(capacitance[rail] * (full[rail] - level[rail]) for rail in RAILS)
    return missing / stored


def slope(time, value):
    """Least-squares rate of change."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape:
        raise InputError("too few points for a rate")
    return float(np.polyfit(time - time[0], value, 1)[0])


def decay_constant(level, rate, balance):
    """Time constant of an exponential toward balance that starts at level with rate."""
    gap = level - balance
    if abs(gap) <= SETTLED_V:
        return 0.0
    if rate == 0 or gap * rate > 0:
        raise ValueError(f"a rail at {level:.4f} V moving {rate:.4g} V/s does not approach {balance:.4f} V")
    return -gap / rate


def rail_level(sleep, time, level, balance, span=END_FIT):
    """Rail level after a sleep: the simulated trace while it lasts, then an exponential
    toward the balance level with the rate of the trace's last span."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if sleep < 0:
        raise ValueError("negative sleep")
    if time.size < 3 or time[0] > 0 or np.any(np.diff(time) <= 0):
        raise InputError("the sleep trace must start at 0 and rise")
    if sleep <= time[-1]:
        return float(np.interp(sleep, time, level))
    tail = time >= time[-1] - span
    tau = decay_constant(level[-1], slope(time[tail], level[tail]), balance)
    if tau == 0:
        return float(level[-1])
    return balance + (level[-1] - balance) * math.exp(-(sleep - time[-1]) / tau)


def largest_drift(start, end):
    """Rail and size of the largest move over the balance run."""
    drifts = {rail: abs(end[rail] - start[rail]) for rail in RAILS}
    rail = max(drifts, key=drifts.get)
    return rail, drifts[rail]


def burst_energy(count, wake, settled, standby=0.0):
    """Supply energy of a sleep and the burst of count pulses that follows it."""
    if count < 1 or int(count) != count:
        raise ValueError(f"a burst holds a whole number of pulses, not {count}")
    if wake < 0 or settled <= 0 or standby < 0:
        raise ValueError("wake, settled and standby energies must not be negative")
    return wake + count * settled + standby


def energy_per_pulse(count, wake, settled, standby=0.0):
    return burst_energy(count, wake, settled, standby) / count


# Decks
def circuit(text, enable):
    """Sources, transmitter and load of the burst deck, with a new enable source and no includes."""
    lines = []
    for line in text.splitlines()[1:]:
        if re.match(r"^\s*\.(ic|options|tran|control)\b", line, re.IGNORECASE):
            break
        if not line.strip() or line.lstrip().startswith("*") or INCLUDE.match(line):
            continue
        lines.append(line)
    sources = [index for index, line in enumerate(lines) if re.match(r"^Ven\s", line)]
    if len(sources) != 1:
        raise InputError("the burst deck needs exactly one Ven line")
    lines[sources[0]] = f"Ven ensource 0 {enable}"
    return lines


def with_vctrl(text, vctrl):
    """The burst deck with VCTRL set to another band setting."""
    pattern = re.compile(r"^(Vvctrl\s+vctrlsource\s+0\s+)\S+\s*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise InputError("the burst deck needs exactly one Vvctrl line")
    return pattern.sub(lambda match: f"{match.group(1)}{vctrl:.4f}", text)


def sleep_deck(text):
    enable = f"PWL(0 {{vdd}} {SLEEP_EDGE * 1e9:g}n {{vdd}} {SLEEP_EDGE * 1e9 + 0.1:g}n 0)"
    stop = SLEEP_EDGE + SLEEP_SPAN
    probes = " ".join(f"v(xtx.{rail})" for rail in RAILS)
    return ["sleep after a burst, generated by lorimp.burst from benches/burst.sp",
            *circuit(text, enable),
            ".options trtol=1 reltol=1e-4",
            f".tran 1n {stop * 1e9:g}n 0 1n",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"save {probes}", "run", f"wrdata sleep.txt {probes}", ".endc"]


def balance_deck(text):
    lines = ["rails at balance with enable low, generated by lorimp.burst from benches/burst.sp",
             *circuit(text, "0"),
             ".options trtol=1 reltol=1e-4",
             f".tran 1n {BALANCE_STOP * 1e9:g}n 0 1n",
             ".control", "set num_threads=1",
             "save i(vdd) " + " ".join(f"v(xtx.{rail})" for rail in RAILS), "run",
             "let standby = 1",
             f"meas tran standby avg i(vdd) from={BALANCE_AVERAGE[0] * 1e9:g}n "
             f"to={BALANCE_AVERAGE[1] * 1e9:g}n"]
    checks = ["abs(standby) < 1e-3"]
    for rail in RAILS:
        lines += [f"let start_{rail} = -1", f"let end_{rail} = -1",
                  f"meas tran start_{rail} find v(xtx.{rail}) at=50n",
                  f"meas tran end_{rail} find v(xtx.{rail}) at={BALANCE_STOP * 1e9:g}n"]
        checks += [f"start_{rail} > -0.5", f"end_{rail} > -0.5"]
    lines += [f"if {' and '.join(checks)}", "  let standby_current_ua = -standby * 1e6",
              "  print standby_current_ua"]
    for rail in RAILS:
        lines += [f"  let start_{rail}_mv = start_{rail} * 1e3", f"  let end_{rail}_mv = end_{rail} * 1e3",
                  f"  print start_{rail}_mv", f"  print end_{rail}_mv"]
    lines += ["else", '  echo "Error: balance measures failed"', "end", ".endc"]
    return lines


def mim_deck(sizes):
    lines = ["MIM capacitance, generated by lorimp.burst", "Vsupply supply 0 {vdd}"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"Vramp{index} ramp{index} 0 PWL(0 0 1u {{vdd}})",
                  f"Xcap{index} ramp{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
    lines += [".tran 1n 1u 0 10n", ".control", "set num_threads=1", "run", "let supply = v(supply)[0]"]
    for index in range(len(sizes)):
        lines += [f"let charge{index} = 1", f"meas tran charge{index} integ i(vramp{index}) from=0 to=1u",
                  f"if charge{index} < 0",
                  f"  let mim{index}_ff = -charge{index} / supply * 1e15", f"  print mim{index}_ff",
                  "else", f'  echo "Error: MIM {index} charge not measured"', "end"]
    return lines + [".endc"]


# Runs
def run_ngspice(folder, name, lines, timeout=3600):
    """Run one deck in folder and return its wall time; raise on any failure."""
    start = time.monotonic()
    execute(folder, name, lines, timeout)
    return time.monotonic() - start


def simulate(setting, vctrl):
    """Burst, sleep, balance and MIM runs in the setting's folder, two at a time."""
    folder = setting.folder

    # clear the last run's results, so that a run that writes nothing fails
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # write the decks
    preamble = setting.preamble()
    text = with_vctrl(DECK.read_text(), vctrl)
    body = [line for line in text.splitlines()[1:] if line.strip().lower() != ".end"]
    includes = absolute_includes(own_copies(body, setting.netlist))
    cells = [line for line in includes if INCLUDE.match(line)]
    sizes = sorted({(w, l) for parts in decoupling(HEADER.read_text()).values() for w, l, _ in parts})

    def compose(lines, extra):
        return [lines[0], *extra, *lines[1:]]

    decks = {
        "burst": [text.splitlines()[0], *preamble, *includes],
        "sleep": compose(sleep_deck(text), preamble + cells),
        "balance": compose(balance_deck(text), preamble + cells),
        "mim": compose(mim_deck(sizes), preamble[:1]),
    }

    # run the long burst beside the three short runs

    def chain(names):
        times = {}
        for name in names:
            # write each line in one call, because the two chains print at once
            print(f"running {name} in {folder}\n", end="", flush=True)
            times[name] = run_ngspice(folder, name, decks[name])
            print(f"{name} done in {times[name]:.0f} s\n", end="", flush=True)
        return times

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(chain, ["burst"]), pool.submit(chain, ["mim", "balance", "sleep"])]
        times = {}
        for job in jobs:
            times.update(job.result())
    return times


# Inputs from the run folder
def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    text = path.read_text()
    for line in text.splitlines():
        if line.startswith("Error") or "failed!" in line:
            raise InputError(f"{path}: {line.strip()}")
    figures = parse_figures(text, special=False)
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")
    return {name: figures[name] for name in names}


def run_condition(folder):
    """VCTRL and core netlist of the burst run in folder."""
    folder = Path(folder)
    deck = folder / "burst.sp"
    if not deck.is_file():
        raise InputError(f"{deck} is missing")
    match = re.search(r"^Vvctrl\s+vctrlsource\s+0\s+([0-9.]+)\s*$", deck.read_text(), re.MULTILINE)
    if not match:
        raise InputError(f"{deck} has no Vvctrl line")
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise InputError(f"{cells} is missing")
    source = "extracted core" if "tx_core" in defined(cells) else "schematic"
    return float(match.group(1)), source


def collect(folder, vdd, header=None):
    """Every input of the model, read from the runs in folder; header is the power_header netlist."""
    folder = Path(folder)
    burst = read_figures(folder / "burst.log", BURST_FIGURES)
    if burst["rails_start_mv"] >= 50:
        raise InputError(f"the burst started with rails at {burst['rails_start_mv']:.1f} mV")

    # size the decoupling from the simulated MIM capacitance
    instances = decoupling(HEADER.read_text() if header is None else header)
    sizes = sorted({(w, l) for parts in instances.values() for w, l, _ in parts})
    mim = read_figures(folder / "mim.log", [f"mim{index}_ff" for index in range(len(sizes))])
    unit = {size: mim[f"mim{index}_ff"] * 1e-15 for index, size in enumerate(sizes)}
    capacitance = rail_capacitance(instances, unit)

    # The balance levels are the operating point with enable low, which is only
    # trusted when ngspice solved it directly and not as a transient.
    names = ["standby_current_ua"] + [f"{edge}_{rail}_mv" for rail in RAILS for edge in ("start", "end")]
    balance_figures = read_figures(folder / "balance.log", names)
    if "transient op" in (folder / "balance.log").read_text().lower():
        raise InputError("the operating point of the balance run fell back to a transient")
    start = {rail: balance_figures[f"start_{rail}_mv"] * 1e-3 for rail in RAILS}
    balance = {rail: balance_figures[f"end_{rail}_mv"] * 1e-3 for rail in RAILS}
    rail, drift = largest_drift(start, balance)
    if drift * 1e3 > DRIFT_LIMIT_MV:
        raise InputError(f"{rail.upper()} moved {drift * 1e3:.1f} mV in the balance run, "
                         f"more than {DRIFT_LIMIT_MV:g} mV, so it is not at balance")
    standby_current = balance_figures["standby_current_ua"] * 1e-6
    if standby_current < 0:
        raise InputError(f"the balance run returns {-standby_current * 1e6:.3g} uA into VDD")

    # shift the sleep trace to start when enable falls
    trace = measure.read_trace(folder / "sleep.txt")
    if trace["time"][0] > FULL_AT or trace["time"][-1] < SLEEP_EDGE + SLEEP_SPAN * (1 - 1e-6):
        raise InputError("the sleep trace does not cover the sleep")
    sleep = {}
    for rail in RAILS:
        key = f"v(xtx.{rail})"
        if key not in trace:
            raise InputError(f"the sleep trace lacks {key}")
        after = trace["time"] > SLEEP_EDGE
        sleep[rail] = {
            "full": float(np.interp(FULL_AT, trace["time"], trace[key])),
            "time": np.concatenate(([0.0], trace["time"][after] - SLEEP_EDGE)),
            "level": np.concatenate(([np.interp(SLEEP_EDGE, trace["time"], trace[key])], trace[key][after])),
        }
    return {"burst": burst, "capacitance": capacitance, "balance": balance,
            "standby_power": vdd * standby_current, "standby_current": standby_current, "sleep": sleep}


# Cases and report
def cases(inputs):
    """Wake and standby energy of each case, with the rail levels at the wake."""
    wake_empty = inputs["burst"]["wake_energy_pj"] * 1e-12
    full = {rail: inputs["sleep"][rail]["full"] for rail in RAILS}
    result = []
    for name, sleep in CASES:
        if sleep is None:
            level = {rail: 0.0 for rail in RAILS}
            standby = 0.0
        else:
            level = {rail: rail_level(sleep, inputs["sleep"][rail]["time"], inputs["sleep"][rail]["level"],
                                      inputs["balance"][rail]) for rail in RAILS}
            standby = inputs["standby_power"] * sleep
        fraction = recharge_fraction(inputs["capacitance"], full, level)
        result.append({"name": name, "sleep": sleep, "level": level, "fraction": fraction,
                       "wake": wake_empty * fraction, "standby": standby})
    return result


def report_levels(rows, span):
    for row in rows[1:]:
        source = "sleep run" if row["sleep"] <= span else "exponential"
        levels = ", ".join(f"{rail.upper()} {row['level'][rail]:.3f}" for rail in RAILS)
        print(f"{row['name']}: {levels} V ({source}), recharge {100 * row['fraction']:.1f}% of the "
              f"empty-rail wake")


def report_decay(inputs):
    print("rail decay with enable low and the clock running (sleep run, then an exponential)")
    print("rail   C (pF)  full (V)  10 us (V)  end rate (mV/us)  balance (V)  tau (us)  "
          "initial-rate 10 us (V)")
    for rail in RAILS:
        run = inputs["sleep"][rail]
        tail = run["time"] >= run["time"][-1] - END_FIT
        rate = slope(run["time"][tail], run["level"][tail])
        tau = decay_constant(run["level"][-1], rate, inputs["balance"][rail])

        # the exponential that the initial rate alone would give, for comparison
        early = (run["time"] >= INITIAL_FIT[0]) & (run["time"] <= INITIAL_FIT[1])
        start_level = float(np.interp(INITIAL_FIT[0], run["time"], run["level"]))
        initial_rate = slope(run["time"][early], run["level"][early])
        try:
            initial_tau = decay_constant(start_level, initial_rate, inputs["balance"][rail])
            guess = (inputs["balance"][rail] + (start_level - inputs["balance"][rail])
                     * math.exp(-(SLEEP_SPAN - INITIAL_FIT[0]) / initial_tau)) if initial_tau else start_level
            initial = f"{guess:.3f}"
        except ValueError:
            initial = "rises"
        print(f"{rail.upper():5} {inputs['capacitance'][rail] * 1e12:7.2f}  {run['full']:8.4f}  "
              f"{run['level'][-1]:9.4f}  {rate * 1e-3:16.3f}  {inputs['balance'][rail]:11.4f}  "
              f"{tau * 1e6:8.1f}  {initial:>22}")


def table(inputs, rows):
    burst = inputs["burst"]
    settled = burst["settled_pulse_pj"] * 1e-12
    lines = ["case          wake (pJ)  standby (pJ)  " + "  ".join(f"{f'N={n}':>8}" for n in LENGTHS)]
    for row in rows:
        cells = []
        for count in LENGTHS:
            if row["sleep"] is None and count == PULSES:
                cells.append(f"{burst['energy_per_pulse_pj']:7.2f}*")
            else:
                value = energy_per_pulse(count, row["wake"], settled, row["standby"]) * 1e12
                cells.append(f"{value:8.2f}")
        lines.append(f"{row['name']:12} {row['wake'] * 1e12:10.1f}  {row['standby'] * 1e12:12.3g}  "
                     + "  ".join(cells))
    return lines


def plot(rows, settled, simulated, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    counts = np.unique(np.round(np.logspace(0, 3, 200)).astype(int))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for row in rows:
        values = [energy_per_pulse(count, row["wake"], settled, row["standby"]) * 1e12 for count in counts]
        axis.plot(counts, values, label=row["name"])
    axis.axhline(settled * 1e12, color="grey", linestyle=":", label="settled pulse")
    axis.plot([PULSES], [simulated], "ko", markersize=4, label="burst bench (simulated)")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlim(1, 1000)
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([value for value in (5, 10, 20, 50, 100, 200, 500, 1000, 2000)
                     if settled * 1e12 / 2 < value < 2 * max(axis.get_ylim())])
    axis.set_xlabel("pulses in the burst")
    axis.set_ylabel("energy per pulse (pJ)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "lorimp.burst",
                                   "Description": "Generated by python3 -m lorimp.burst"})
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/burst/CORNER)")
    parser.add_argument("--extracted", help="extracted tx_core netlist to use in place of its blocks")
    parser.add_argument("--vctrl", type=float, help="VCTRL in V (default the recorded band middle)")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "energy_burst.png"))
    parser.add_argument("--reuse", action="store_true", help="read the finished runs in the folder")
    args = parser.parse_args()
    folder = Path(args.folder).resolve() if args.folder else ROOT / "build" / "burst" / args.corner
    setting = Setting(args.corner, folder, args.extracted)

    # run the decks, then read everything back from the folder
    try:
        if not args.reuse:
            vctrl = args.vctrl if args.vctrl is not None else recorded_band(setting.corner)[1]
            source = "extracted core" if args.extracted else "schematic"
            print(f"burst runs at {setting.corner}, {source}, VCTRL = {vctrl:.4f} V", flush=True)
            simulate(setting, vctrl)
        vctrl, source = run_condition(folder)
        inputs = collect(folder, setting.vdd)
        rows = cases(inputs)
    except (SimulationError, InputError, measure.TraceError, ValueError) as error:
        print(f"burst failed: {error}", file=sys.stderr)
        return 1

    # print the bench figures and the model inputs
    burst = inputs["burst"]
    for name in BURST_FIGURES[1:]:
        print(f"{name} = {burst[name]:.4f}")
    decoupling_energy = setting.vdd ** 2 * sum(inputs["capacitance"].values()) * 1e12
    print(f"decoupling charge VDD^2 x {sum(inputs['capacitance'].values()) * 1e12:.2f} pF = "
          f"{decoupling_energy:.1f} pJ, {100 * decoupling_energy / burst['wake_energy_pj']:.1f}% "
          f"of the simulated wake")
    print(f"standby current {inputs['standby_current'] * 1e6:.3g} uA "
          f"({inputs['standby_power'] * 1e9:.3g} nW)")
    report_decay(inputs)
    report_levels(rows, SLEEP_SPAN)

    # print the table and draw the plot
    settled = burst["settled_pulse_pj"] * 1e-12
    model = energy_per_pulse(PULSES, rows[0]["wake"], settled) * 1e12
    print(f"\nenergy per pulse at {setting.corner}, {source}, VCTRL = {vctrl:.2f} V, "
          "standby energy of the sleep included (pJ)")
    for line in table(inputs, rows):
        print(line)
    print(f"* simulated: the {PULSES}-pulse burst from empty rails (burst bench). Every other point is "
          f"computed as (wake + N x {burst['settled_pulse_pj']:.2f} pJ + standby) / N, which gives "
          f"{model:.2f} pJ at the simulated point.")
    title = (f"Energy per pulse at {setting.corner}, {source}, VCTRL = {vctrl:.2f} V, "
             "sleep standby included")
    plot(rows, settled, burst["energy_per_pulse_pj"], Path(args.plot).resolve(), title)
    return 0


if __name__ == "__main__":
    sys.exit(main())

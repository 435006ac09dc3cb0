"""Device, gm/ID and inverter tables from ngspice, and the sizes that follow from them."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lorimp.corners import ROOT, corners, header

TABLES = ROOT / "build" / "tables"
LENGTHS = (0.15, 0.18, 0.25, 0.35)
RATIOS = (2.0, 2.5, 3.0, 3.5, 4.0)


def ngspice(name, corner, body):
    """Run a generated deck in the tables folder and return its log."""
    folder = TABLES / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{corner}.sp"
    deck.write_text(f"{name} table\n{header(corner)}{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{corner}.log").write_text(log)
    if result.returncode != 0 or "\nError" in log:
        raise RuntimeError(f"table {name} at {corner} failed; see {folder}")
    return folder


def device(kind, width, length, drain, gate, source, body):
    area = 0.29 * width
    return (f"XM {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={width} l={length} "
            f"ad={area} as={area} pd={2 * (width + 0.29)} ps={2 * (width + 0.29)}")


def device_table(corner):
    """Saturation current, off current and on-resistance per um of width, nfet and pfet."""
    vdd = corners()[corner]["vdd"]
    rows = []
    for kind in ("nfet", "pfet"):
        for length in LENGTHS:
            sign = 1 if kind == "nfet" else -1
            body = "\n".join([
                device(kind, 10, length, "d", "g", "0", "0"),
                "Vd d 0 0", "Vg g 0 0",
                ".control", "set num_threads=1",
                *(f"alter Vd dc = {sign * vds}\nalter Vg dc = {sign * vgs}\nop\nprint i(Vd)"
                  for vgs, vds in ((vdd, vdd), (0, vdd), (vdd, 0.05))),
                ".endc"])
            folder = ngspice("device", corner, body)
            currents = [abs(float(line.split("=")[1])) for line in
                        (folder / f"{corner}.log").read_text().splitlines() if line.startswith("i(vd)")]
            if len(currents) != 3:
                raise RuntimeError(f"device table at {corner}: {len(currents)} currents read")
            rows.append((kind, length, currents[0] / 10 * 1e6, currents[1] / 10 * 1e12,
                         0.05 / currents[2] * 10))
    return rows


def gm_id_table():
    """gm/ID against current density of a 10 um by 0.15 um nfet at half supply on the drain."""
    body = "\n".join([
        device("nfet", 10, 0.15, "d", "g", "0", "0"), "Vd d 0 0.9", "Vg g 0 0",
        ".control", "set num_threads=1", "set wr_singlescale", "dc Vg 0.2 1.8 0.02",
        "let id = abs(i(Vd))", "let gm = abs(deriv(i(Vd)))", "wrdata gm_id.txt id gm", ".endc"])
    folder = ngspice("gm_id", "tt", body)
    data = np.loadtxt(folder / "gm_id.txt")
    vgs, current, gm = data[:, 0], data[:, 1], data[:, 2]
    return [(v, i / 10 * 1e6, g / i) for v, i, g in zip(vgs, current, gm)]


def inverter_table():
    """Rise and fall times of an inverter of 1 um nfet into a fan-out-of-four load, by p/n ratio."""
    rows = []
    for ratio in RATIOS:
        body = "\n".join([
            device("nfet", 1, 0.15, "y", "a", "0", "0").replace("XM", "XMN"),
            device("pfet", ratio, 0.15, "y", "a", "vdd", "vdd").replace("XM", "XMP"),
            device("nfet", 4, 0.15, "z", "y", "0", "0").replace("XM", "XMLN"),
            device("pfet", 4 * ratio, 0.15, "z", "y", "vdd", "vdd").replace("XM", "XMLP"),
            "VDD vdd 0 {vdd}", "Vin a 0 PULSE(0 {vdd} 100p 30p 30p 1n 2n)",
            ".tran 0.5p 2.2n 0 2p", ".control", "set num_threads=1", "run",
            "meas tran rise trig v(y) val=0.18 rise=1 targ v(y) val=1.62 rise=1",
            "meas tran fall trig v(y) val=1.62 fall=1 targ v(y) val=0.18 fall=1",
            "print rise fall", ".endc"])
        folder = ngspice("inverter", "tt", body)
        log = (folder / "tt.log").read_text().splitlines()
        values = {line.split("=")[0].strip(): float(line.split("=")[1].split()[0])
                  for line in log if line.startswith(("rise", "fall")) and "=" in line}
        rows.append((ratio, values["rise"] * 1e12, values["fall"] * 1e12))
    return rows


def capacitance_table():
    """MOS capacitor in inversion and cap_mim_m3_1, per square micron, from a charge ramp."""
    body = "\n".join([
        "XMC s vdd s 0 sky130_fd_pr__nfet_01v8 w=10 l=10",
        "XCM m 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "VDD vdd 0 {vdd}", "Vs s 0 PWL(0 0 1n 0.5)", "Vm m 0 PWL(0 0 1n 0.5)",
        ".tran 1p 1n 0 10p", ".control", "set num_threads=1", "run",
        "meas tran mos_a avg i(Vs) from=0.2n to=0.8n",
        "meas tran mim_a avg i(Vm) from=0.2n to=0.8n",
        "let mos_ff = abs(mos_a) / 0.5e9 / 100 * 1e15",
        "let mim_ff = abs(mim_a) / 0.5e9 / 100 * 1e15",
        "print mos_ff mim_ff", ".endc"])
    folder = ngspice("capacitance", "tt", body)
    log = (folder / "tt.log").read_text().splitlines()
    values = {line.split("=")[0].strip(): float(line.split("=")[1].split()[0])
              for line in log if line.startswith(("mos_ff", "mim_ff")) and "=" in line}
    if set(values) != {"mos_ff", "mim_ff"}:
        raise RuntimeError(f"capacitance table: read {sorted(values)}")
    return [("nfet_01v8 in inversion", values["mos_ff"]), ("cap_mim_m3_1", values["mim_ff"])]


def write(name, columns, rows):
    path = TABLES / f"{name}.csv"
    path.write_text(",".join(columns) + "\n" + "".join(",".join(f"{v:.6g}" if isinstance(v, float)
                                                               else str(v) for v in row) + "\n"
                                                      for row in rows))
    print(f"wrote {path.relative_to(ROOT)}")


def build():
    TABLES.mkdir(parents=True, exist_ok=True)
    for corner in corners():
        print(f"device table at {corner}", flush=True)
        write(f"device_{corner}", ("kind", "l_um", "idsat_ua_per_um", "ioff_pa_per_um", "ron_ohm_um"),
              device_table(corner))
    print("gm/ID table at tt", flush=True)
    write("gm_id", ("vgs_v", "id_ua_per_um", "gm_id_per_v"), gm_id_table())
    print("inverter table at tt", flush=True)
    write("inverter", ("p_n_ratio", "rise_ps", "fall_ps"), inverter_table())
    print("capacitance table at tt", flush=True)
    write("capacitance", ("device", "ff_per_um2"), capacitance_table())


def read(name):
    path = TABLES / f"{name}.csv"
    if not path.is_file():
        raise SystemExit(f"{path.relative_to(ROOT)} is missing: run make tables first")
    lines = path.read_text().splitlines()
    columns = lines[0].split(",")
    return [dict(zip(columns, line.split(","))) for line in lines[1:]]


def value(rows, column, **match):
    for row in rows:
        if all(str(row[key]) == str(wanted) for key, wanted in match.items()):
            return float(row[column])
    raise SystemExit(f"no table row for {match}")


def equal_edge_ratio(rows):
    """p/n ratio where rise and fall cross, linear between table points."""
    ratios = [float(row["p_n_ratio"]) for row in rows]
    gaps = [float(row["rise_ps"]) - float(row["fall_ps"]) for row in rows]
    for index in range(len(rows) - 1):
        if gaps[index] >= 0 >= gaps[index + 1]:
            share = gaps[index] / (gaps[index] - gaps[index + 1])
            return ratios[index] + share * (ratios[index + 1] - ratios[index])
    raise SystemExit("rise and fall never cross in the inverter table")


# Junction and overlap capacitance, estimates for the energy sum
JUNCTION_AREA = 1.0e-15     # F per um2 of drain or source
JUNCTION_SIDE = 0.2e-15     # F per um of drain or source perimeter
OVERLAP = 0.5e-15           # F per um of gate width, both edges
NATIVE_DROP = 0.3           # V a native switch leaves across itself at VCTRL = VDD


def subcircuits():
    """{name: (ports, devices, instances)} of every block in spice/.

    devices are (name, [d, g, s, b], model, sizes) and instances (name, [nets], subcircuit).
    """
    blocks = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        current = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = blocks.setdefault(words[1], (words[2:], [], []))
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and words[0][0] in "Xx" and len(words) > 5 and "sky130_fd_pr__" in words[5]:
                values = {key: float(number) for key, number in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
                current[1].append((words[0], words[1:5], words[5], values))
            elif current is not None and words[0][0] in "Xx":
                current[2].append((words[0], words[1:-1], words[-1]))
    return blocks


def flatten(blocks, name, prefix="", nets=None):
    """Devices of a block and everything below it, with nets named from the top."""
    ports, devices, instances = blocks[name]
    rename = dict(zip(ports, nets or ports))

    def net(local):
        return rename.get(local, f"{prefix}{local}")

    flat = [(prefix + device, [net(terminal) for terminal in terminals], model, size)
            for device, terminals, model, size in devices]
    for instance, connections, child in instances:
        flat += flatten(blocks, child, f"{prefix}{instance}.", [net(terminal) for terminal in connections])
    return flat


def node_capacitance(devices, node, gate_density):
    """Gate, overlap and junction capacitance that one node sees."""
    total = 0.0
    for _, (drain, gate, source, _), model, size in devices:
        if gate == node:
            total += size["w"] * size["l"] * gate_density + size["w"] * OVERLAP
        for terminal, area, side in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal == node:
                total += size.get(area, 0.0) * JUNCTION_AREA + size.get(side, 0.0) * JUNCTION_SIDE
    return total


# Nodes of tx_core that make one full swing every pulse: the edge pair and both
# splitters of the modulator, then the steered branch and its driver's path.
COMMON = [
    "Xreceiver.N1", "Xreceiver.N2", "CKT", "CKR", "AT", "AR",
    "Xformer.R1", "Xformer.R2", "X", "Xformer.T1", "Xformer.T2", "Xformer.BT", "Y",
    "Xmodulator.XB", "Xmodulator.XD", "Xmodulator.YB", "Xmodulator.YD",
]
PATH = ["XA", "XB", "MBX", "XC", "XG", "YA", "YB", "MBY", "YC", "YG", "MG"]
BRANCHES = {
    "P": ["XP", "YP", *(f"Xdriverp.{node}" for node in PATH), "DRVP"],
    "N": ["XN", "YN", *(f"Xdrivern.{node}" for node in PATH), "DRVN"],
}
TUNED = {"common": ["Xtunable.S"],
         "P": [f"Xdriverp.{node}" for node in ("SX1", "SX2", "SY1", "SY2")],
         "N": [f"Xdrivern.{node}" for node in ("SX1", "SX2", "SY1", "SY2")]}


def coupling_area():
    """Area of the shaper's coupling cap in um2, from its subcircuit."""
    text = (ROOT / "spice" / "pulse_shaper.spice").read_text()
    match = re.search(r"^XCP\s.*\bw=([0-9.]+)\s+l=([0-9.]+)", text, re.MULTILINE)
    if not match:
        raise SystemExit("pulse_shaper.spice: no XCP with w and l")
    return float(match.group(1)) * float(match.group(2))


def energy_terms(vdd, density):
    """(node, pJ) for every node that swings at VCTRL = VDD, and the total of an average pulse.

    Data alternates in the energy bench, so a branch's own nodes count at half weight.
    """
    devices = flatten(subcircuits(), "tx_core")
    gate_density = density["nfet_01v8 in inversion"] * 1e-15
    coupling = coupling_area() * density["cap_mim_m3_1"] * 1e-15
    extracted = ROOT / "build" / "extracted" / "tx_core.spice"
    wiring = extracted_wiring(extracted) if extracted.is_file() else None
    terms = []
    for group, nodes in (("common", COMMON), *BRANCHES.items()):
        weight = 1.0 if group == "common" else 0.5
        for node in nodes:
            load = node_capacitance(devices, node, gate_density) + (coupling if node.startswith("DRV") else 0.0)
            terms.append((node, weight * load * vdd * vdd * 1e12))

        # a tuned capacitor charges to VCTRL less the native switch's drop
        for node in TUNED[group]:
            capacitor = next(size for _, terminals, _, size in devices if terminals[0] == node == terminals[2])
            load = capacitor["w"] * capacitor["l"] * gate_density
            terms.append((f"{node} (tuned)", weight * load * (vdd - NATIVE_DROP) * vdd * 1e12))

        # wiring of the same nodes, where the core has been extracted
        if wiring is not None:
            load = sum(wiring.get(node.lower().replace(".", "_"), 0.0) for node in nodes)
            terms.append((f"wiring, {group} (extracted)", weight * load * vdd * vdd * 1e12))
    terms.append(("total", sum(term[1] for term in terms)))
    return terms


def extracted_wiring(path):
    """Capacitance of every net to anything, from the capacitors of a C-only extraction."""
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12}
    wiring = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            match = re.match(r"([-+0-9.eE]+)([afp]?)", words[3].lower())
            if not match:
                raise SystemExit(f"{path}: capacitor value {words[3]} not read")
            value = float(match.group(1)) * scale.get(match.group(2), 1.0)
            for net in words[1:3]:
                wiring[net.lower()] = wiring.get(net.lower(), 0.0) + value
    return wiring


def sizes():
    """Sizes that the subcircuits use, from the tables and the block budgets."""
    typical, slow, fast = read("device_tt"), read("device_ss_cold"), read("device_ff_hot")
    vdd = corners()["tt"]["vdd"]
    rows = []

    # inverters: equal rise and fall
    ratio = equal_edge_ratio(read("inverter"))
    rows.append(("inverters", "p/n ratio", f"{round(ratio * 2) / 2:g}",
                 f"rise equals fall at {ratio:.2f} into a fan-out of four"))

    # output gate: the stacked pair carries the opening edge into the shaper cap
    density = {row["device"]: float(row["ff_per_um2"]) for row in read("capacitance")}
    coupling = coupling_area() * density["cap_mim_m3_1"] * 1e-15
    load = coupling + 0.09e-12 + 0.01e-12
    current = load * 0.8 * vdd / 50e-12
    idsat_n = value(typical, "idsat_ua_per_um", kind="nfet", l_um="0.15") * 1e-6
    idsat_p = value(typical, "idsat_ua_per_um", kind="pfet", l_um="0.15") * 1e-6
    stack = 10 * round(2 * current / idsat_p / 10)
    rows.append(("output_driver", "NOR pull-up stack", f"2 x {stack} um",
                 f"{current * 1e3:.1f} mA for a 50 ps edge into {load * 1e15:.0f} fF through two in series"))
    rows.append(("output_driver", "NAND pull-down stack", f"2 x {2 * round(stack * idsat_p / idsat_n / 2)} um",
                 f"the dual of the NOR stack at p/n {idsat_n / idsat_p:.2f}"))

    # header: leakage picks the length, the pulse current the width
    limit = 0.6e-6
    switches = 1680
    for length in ("0.15", "0.18", "0.25"):
        leakage = value(fast, "ioff_pa_per_um", kind="pfet", l_um=length) * 1e-12
        if leakage * switches < limit:
            break
    rows.append(("power_header", "switch length", f"{length} um",
                 f"{switches} um leak {leakage * switches * 1e9:.0f} nA at ff_hot, under {limit * 1e9:.0f} nA"))

    # Nothing sits behind a switch, so its on-resistance alone carries the pulse current.
    peak = 10e-3
    resistance = 0.03 * vdd / peak
    ron = value(typical, "ron_ohm_um", kind="pfet", l_um=length)
    width = 10 * int(np.ceil(ron / resistance / 10))
    rows.append(("power_header", "driver rail switch", f"{width} um",
                 f"{resistance:.1f} ohm holds the rail within 3% at {peak * 1e3:.0f} mA peak at tt"))

    # output pole, in every duration and amplitude estimate
    node = 2 * coupling + 150e-15 + 10e-15
    pole = 50 * node
    rows.append(("pulse_shaper", "output pole", f"{pole * 1e12:.0f} ps",
                 f"50 ohm with both {coupling * 1e15:.0f} fF coupling caps, pad and wiring ({node * 1e15:.0f} fF)"))
    for width, edge in ((60e-12, 40e-12), (110e-12, 75e-12)):
        sigma = np.hypot(edge / 2.56, pole)
        estimate = width + 2 * np.sqrt(2 * np.log(10)) * sigma
        peak = coupling * 0.8 * vdd / edge * 50 * (edge / 2.56) / sigma
        rows.append(("pulse_shaper", f"pulse, W {width * 1e12:.0f} ps", f"{estimate * 1e12:.0f} ps",
                     f"{edge * 1e12:.0f} ps edges widened by the pole, lobes near {2 * peak * 1e3:.0f} mV peak to peak"))

    # energy per pulse, node by node
    for node, energy in energy_terms(vdd, density):
        source = "from the extracted wiring" if node.startswith("wiring") else "estimate from the sizes"
        rows.append(("energy", node, f"{energy:.2f} pJ", f"a pulse at VCTRL = VDD, {source}"))

    # delay cell switch: where a 1.8 V nfet starts to conduct
    table = read("gm_id")
    onset = next(row for row in table if float(row["id_ua_per_um"]) >= 1.0)
    rows.append(("delay_cell", "switch device", "nfet_03v3_nvt",
                 f"a 1.8 V nfet passes 1 uA/um only from {float(onset['vgs_v']):.2f} V "
                 f"(gm/ID {float(onset['gm_id_per_v']):.0f} /V there), so VCTRL below it would be dead"))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", action="store_true", help="build the tables before sizing")
    arguments = parser.parse_args()
    if arguments.tables:
        build()
    for block, item, size, reason in sizes():
        print(f"{block:15s} {item:28s} {size:22s} {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

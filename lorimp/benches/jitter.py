"""Edge jitter added by the core, estimated from .noise."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from lorimp import bench
from lorimp.bench import ROOT, Setting, SimulationError

TOP = ["Xcore clk data en vctrl drvp drvn vddv vddp vddn 0 tx_core",
       "Xshaper drvp drvn out 0 pulse_shaper", "RL out 0 50", "CL out 0 150f"]
RAILS = {"vddv": "vdd", "vddp": "vdd", "vddn": "vdd", "0": "0", "vss": "0", "gnd": "0"}
PASSIVE = ("r", "c", "l")
P_WINDOW = (5e-9, 15e-9)
N_WINDOW = (105e-9, 115e-9)

# stage: output node, swept input, [(noise node, edge, window)]
STAGES = {
    "receiver_1": ("xcore.xreceiver.n1", "clk", [("xcore.xreceiver.n1", "fall", P_WINDOW)]),
    "receiver_2": ("xcore.xreceiver.n2", "xcore.xreceiver.n1", [("xcore.xreceiver.n2", "rise", P_WINDOW)]),
    "receiver_tunable": ("xcore.ckt", "xcore.xreceiver.n2", [("xcore.ckt", "fall", P_WINDOW)]),
    "receiver_reference": ("xcore.ckr", "xcore.xreceiver.n2", [("xcore.ckr", "fall", P_WINDOW)]),
    "delay_tunable": ("xcore.at", "xcore.ckt", [("xcore.at", "rise", P_WINDOW)]),
    "delay_reference": ("xcore.ar", "xcore.ckr", [("xcore.ar", "rise", P_WINDOW)]),
    "former_t1": ("xcore.xformer.t1", "xcore.at", [("xcore.xformer.t1", "fall", P_WINDOW)]),
    "former_t2": ("xcore.xformer.t2", "xcore.xformer.t1", [("xcore.xformer.t2", "rise", P_WINDOW)]),
    "former_inverter": ("xcore.xformer.bt", "xcore.xformer.t2", [("xcore.xformer.bt", "fall", P_WINDOW)]),
    "former_y": ("xcore.y", "xcore.xformer.bt", [("xcore.y", "rise", P_WINDOW),
                                                 ("xcore.xmodulator.yd", "rise", N_WINDOW)]),
    "former_r1": ("xcore.xformer.r1", "xcore.ar", [("xcore.xformer.r1", "fall", P_WINDOW)]),
    "former_r2": ("xcore.xformer.r2", "xcore.xformer.r1", [("xcore.xformer.r2", "rise", P_WINDOW)]),
    "former_x": ("xcore.x", "xcore.xformer.r2", [("xcore.x", "fall", P_WINDOW),
                                                 ("xcore.xmodulator.xd", "fall", N_WINDOW)]),
    "splitter_x": ("xcore.xmodulator.xb", "xcore.x", [("xcore.xmodulator.xb", "rise", P_WINDOW)]),
    "splitter_y": ("xcore.xmodulator.yb", "xcore.y", [("xcore.xmodulator.yb", "fall", P_WINDOW)]),
    "steering_xp": ("xcore.xp", "xcore.xmodulator.xb", [("xcore.xp", "fall", P_WINDOW)]),
    "steering_yp": ("xcore.yp", "xcore.xmodulator.yb", [("xcore.yp", "rise", P_WINDOW)]),
    "steering_xn": ("xcore.xn", "xcore.xmodulator.xd", [("xcore.xn", "rise", N_WINDOW)]),
    "steering_yn": ("xcore.yn", "xcore.xmodulator.yd", [("xcore.yn", "fall", N_WINDOW)]),
}

# each path up to the modulator as (stage, noise node); the drivers are traced
SHARED = [("receiver_1", "xcore.xreceiver.n1"), ("receiver_2", "xcore.xreceiver.n2")]
TUNABLE = SHARED + [("receiver_tunable", "xcore.ckt"), ("delay_tunable", "xcore.at"),
                    ("former_t1", "xcore.xformer.t1"), ("former_t2", "xcore.xformer.t2"),
                    ("former_inverter", "xcore.xformer.bt")]
REFERENCE = SHARED + [("receiver_reference", "xcore.ckr"), ("delay_reference", "xcore.ar"),
                      ("former_r1", "xcore.xformer.r1"), ("former_r2", "xcore.xformer.r2")]
PATHS = {
    "tunable P": TUNABLE + [("former_y", "xcore.y"), ("splitter_y", "xcore.xmodulator.yb"),
                            ("steering_yp", "xcore.yp")],
    "reference P": REFERENCE + [("former_x", "xcore.x"), ("splitter_x", "xcore.xmodulator.xb"),
                                ("steering_xp", "xcore.xp")],
    "tunable N": TUNABLE + [("former_y", "xcore.xmodulator.yd"), ("steering_yn", "xcore.yn")],
    "reference N": REFERENCE + [("former_x", "xcore.xmodulator.xd"), ("steering_xn", "xcore.xn")],
}

# driver inputs: path, input node, its edge, output gate, window, stage prefix and gate stage
DRIVERS = [("tunable P", "xcore.yp", "rise", "drvp", P_WINDOW, "driver_p_y", "nor_close"),
           ("reference P", "xcore.xp", "fall", "drvp", P_WINDOW, "driver_p_x", "nor_open"),
           ("tunable N", "xcore.yn", "fall", "drvn", N_WINDOW, "driver_n_y", "nand_close"),
           ("reference N", "xcore.xn", "rise", "drvn", N_WINDOW, "driver_n_x", "nand_open")]


class Element:
    """One flattened primitive: name, nodes, model or value, and parameters."""

    def __init__(self, kind, name, nodes, model, params):
        self.kind, self.name, self.nodes, self.model, self.params = kind, name, nodes, model, params

    @property
    def mos(self):
        return self.kind == "x" and "fet" in self.model

    def line(self, prefix, rename):
        nodes = " ".join(rename(node) for node in self.nodes)
        name = self.kind + prefix + self.name.replace(".", "_")
        return f"{name} {nodes} {self.model} {' '.join(self.params)}".rstrip()


def netlist_lines():
    """Leaf cells and tx_core, as signoff or the work tree provides them."""
    if "SIGNOFF_NETLIST" in os.environ:
        files = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        files = [ROOT / "spice" / f"{cell}.spice" for cell in bench.CELLS]
    files.append(ROOT / "spice" / "tx_core.spice")
    lines = []
    for path in files:
        lines.extend(read_spice(path))
    return lines


def read_spice(path):
    """Lines of a SPICE file with continuations joined and includes followed."""
    if not path.is_file():
        raise SimulationError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
            continue
        match = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", text, re.IGNORECASE)
        if match:
            lines.extend(read_spice((path.parent / match.group(1)).resolve()))
            continue
        lines.append(text.strip())
    return lines


def subcircuits(lines):
    """Subcircuit bodies by name, with their ports."""
    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
    return cells


def flatten(words_list, cells, prefix, mapping, out):
    """Expand instances into primitives with ngspice's dotted node names."""
    for words in words_list:
        name = words[0]
        if name.startswith("."):
            continue
        local = lambda node: mapping.get(node, node if not prefix else f"{prefix}{node}")
        if name[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            model, nodes = plain[-1], plain[:-1]
            if model in cells:
                ports, body = cells[model]
                if len(ports) != len(nodes):
                    raise SimulationError(f"{name} gives {len(nodes)} nodes to {model} with {len(ports)} ports")
                inner = {port: local(node) for port, node in zip(ports, nodes)}
                flatten(body, cells, f"{prefix}{name}.", inner, out)
            else:
                out.append(Element(name[0], prefix + name, [local(node) for node in nodes], model, params))
        elif name[0] in PASSIVE:
            out.append(Element(name[0], prefix + name, [local(node) for node in words[1:3]], words[3], words[4:]))
        else:
            raise SimulationError(f"unexpected element {name} in the core netlist")


def core():
    """Flattened core with its shaper and antenna load."""
    cells = subcircuits(netlist_lines())
    for cell in ("tx_core", "pulse_shaper"):
        if cell not in cells:
            raise SimulationError(f"subcircuit {cell} not found in the netlist")
    elements = []
    flatten([line.lower().split() for line in TOP], cells, "", {}, elements)
    return elements


def rail(node):
    return RAILS.get(node)


def trace_drivers(elements):
    """Add every driver stage, from the modulator outputs to the output gates, to the tables."""
    gated = {element.nodes[1] for element in elements if element.mos}
    for path, node, edge, gate, window, prefix, last in DRIVERS:
        count = 0
        while node != gate:
            outputs = {element.nodes[0] for element in elements
                       if element.mos and element.nodes[1] == node and not rail(element.nodes[0])}
            if gate not in outputs:
                outputs &= gated
            else:
                outputs = {gate}
            if len(outputs) != 1:
                raise SimulationError(f"{path} path: no single stage after {node}")
            output = outputs.pop()
            edge = "fall" if edge == "rise" else "rise"
            name = last if output == gate else f"{prefix}{count}"
            STAGES[name] = (output, node, [(output, edge, window)])
            PATHS[path].append((name, output))
            node = output
            count += 1
            if count > 12:
                raise SimulationError(f"{path} path: no output gate within 12 stages")


def channel_group(elements, start):
    """Devices joined to start through drains and sources, and the nodes they join."""
    nodes, group = {start}, []
    grown = True
    while grown:
        grown = False
        for element in elements:
            if element.mos and element not in group:
                drain, source = element.nodes[0], element.nodes[2]
                if drain in nodes or source in nodes:
                    group.append(element)
                    for node in (drain, source):
                        if not rail(node) and node not in nodes:
                            nodes.add(node)
                            grown = True
    return group, nodes


def driven_nodes(elements):
    """Nodes that a drain or source reaches."""
    return {node for element in elements if element.mos for node in (element.nodes[0], element.nodes[2])}


def stage_circuit(elements, name, levels, vdd, vctrl, index):
    """Stage alone, its next stage as load, other inputs held at their levels in the pulse."""
    output, swept, _ = STAGES[name]
    group, own = channel_group(elements, output)
    if not group:
        raise SimulationError(f"stage {name}: no device drives {output}")
    driven = driven_nodes(elements)

    # next stages, whose gates sit on this stage's nodes
    chosen, nodes = list(group), set(own)
    for element in elements:
        if element.mos and element.nodes[1] in own and element not in chosen:
            more, more_nodes = channel_group(elements, element.nodes[0])
            chosen.extend(device for device in more if device not in chosen)
            nodes |= more_nodes

    # passive networks on those nodes, up to the next driven node
    frontier = set(nodes)
    while frontier:
        reached = set()
        for element in elements:
            if not element.mos and element not in chosen and set(element.nodes) & frontier:
                chosen.append(element)
                for node in element.nodes:
                    if node not in nodes and not rail(node) and node not in driven:
                        reached.add(node)
        nodes |= reached
        frontier = reached

    # every other node becomes a source at its level
    prefix = f"s{index}_"
    held = {}
    for element in chosen:
        for node in element.nodes:
            if node in nodes or rail(node) or node == swept:
                continue
            if node == "vctrl":
                held[node] = vctrl
            elif node in levels:
                held[node] = levels[node]
            else:
                raise SimulationError(f"stage {name}: no level for {node}")

    def rename(node):
        return rail(node) or prefix + node.replace(".", "_")

    lines = [f"* stage {name}", f"Vin{index} base{index} 0 dc 0 ac 1",
             f"Esweep{index} {rename(swept)} base{index} sweep 0 1"]
    lines += [f"Vhold{index}_{count} {rename(node)} 0 dc {level:.6g}"
              for count, (node, level) in enumerate(sorted(held.items()))]
    lines += [element.line(prefix, rename) for element in chosen]
    return lines, rename


def slopes(setting, elements, vctrl):
    """Edge slopes and the levels of every gate input, from one transient of the core."""
    vdd = setting.vdd
    gates = sorted({element.nodes[1] for element in elements if element.mos} - set(RAILS) - {"vctrl"})
    watched = sorted({node for _, _, targets in STAGES.values() for node, _, _ in targets})
    nodes = sorted(set(gates) | set(watched) | {"clk", "data", "en"})
    lines = [f"VDDV vddv 0 {vdd}", f"VDDP vddp 0 {vdd}", f"VDDN vddn 0 {vdd}",
             f"VCLK clock_source 0 PULSE(0 {vdd} 5n 200p 200p 49.8n 100n)", "RCLK clock_source clk 50",
             f"VDATA data_source 0 PWL(0 {vdd} 80n {vdd} 80.1n 0)", "RDATA data_source data 1k",
             f"VEN en_source 0 {vdd}", "REN en_source en 1k",
             f"VCTRL ctrl_source 0 {vctrl}", "RCTRL ctrl_source vctrl 10k",
             *[f"XCV{k} vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" for k in (1, 2, 3)],
             *TOP, ".options trtol=1 reltol=1e-4", ".tran 1p 120n 0 20p",
             ".control", "set num_threads=1", "save " + " ".join(nodes), "run"]
    for count, (name, (_, _, targets)) in enumerate(STAGES.items()):
        for number, (node, edge, (start, stop)) in enumerate(targets):
            key = f"e{count}_{number}"
            window = f"from={start:.6g} to={stop:.6g}"

            # levels from the swing in the window, so that a runt still has an edge
            lines += [f"let {key}lo = 0", f"let {key}hi = 0",
                      f"meas tran {key}lo min v({node}) {window}",
                      f"meas tran {key}hi max v({node}) {window}",
                      f"let {key}w = {key}hi - {key}lo", f"echo {key}w = $&{key}w"]
            for level, label in ((0.4, "a"), (0.5, "m"), (0.6, "b")):
                lines += [f"let {key}{label} = -1",
                          f"let {key}{label}v = {key}lo + {level}*({key}hi - {key}lo)",
                          f"meas tran {key}{label} when v({node})=$&{key}{label}v {edge}=1 {window}",
                          f"echo {key}{label} = $&{key}{label}"]
            for index, gate in enumerate(nodes):
                lines.append(f"let {key}_g{index} = -1")
                lines.append(f"meas tran {key}_g{index} find v({gate}) at=$&{key}m")
                lines.append(f"echo {key}_g{index} = $&{key}_g{index}")
    lines.append(".endc")
    figures = bench.run(setting, "jitter_slopes", "benches/jitter.sp", lines)

    result = {}
    for count, (name, (_, _, targets)) in enumerate(STAGES.items()):
        for number, (node, edge, _) in enumerate(targets):
            key = f"e{count}_{number}"
            early, middle, late = (figures.get(f"{key}{label}", -1) for label in "amb")
            swing = figures.get(f"{key}w", 0)
            if edge == "fall":
                early, late = late, early
            if not (0 < early < late and min(early, late) < middle < max(early, late)) or swing < 0.1 * vdd:
                raise SimulationError(f"stage {name}: no {edge} edge at {node} in the core transient")
            levels = {}
            for index, gate in enumerate(nodes):
                value = figures.get(f"{key}_g{index}")
                if value is None or value < -0.5:
                    raise SimulationError(f"stage {name}: level of {gate} not measured")
                levels[gate] = value
            result[(name, node)] = (0.2 * swing / (late - early), swing, levels)
    return result


def noise(setting, elements, edges, vctrl):
    """Trip point and integrated output noise of every stage, each biased alone."""
    vdd = setting.vdd
    circuits, renames, outputs = [], [], []
    for index, (name, (output, _, targets)) in enumerate(STAGES.items()):
        levels = edges[(name, targets[0][0])][2]
        lines, rename = stage_circuit(elements, name, levels, vdd, vctrl, index)
        circuits += lines
        renames.append(rename)
        outputs.append(rename(output))

    # Sweep every stage input at once, coarse and then fine around each trip point,
    # because each point needs gmin stepping under HSPICE compatibility.
    half = f"{vdd / 2:.6g}"
    control = [".control", "set num_threads=1", f"dc Vsweep 0 {vdd} 10m"]
    for index, out in enumerate(outputs):
        control += [f"let coarse{index} = -1", f"meas dc coarse{index} when v({out})={half} cross=1",
                    f"let base{index} = coarse{index} - 0.01", f"set coarse{index} = $&coarse{index}",
                    f"set base{index} = $&base{index}", f"alter Vin{index} dc = $&base{index}"]
    control.append("dc Vsweep 0 0.02 0.2m")
    for index, out in enumerate(outputs):
        control += [f"let fine{index} = -1", f"meas dc fine{index} when v({out})={half} cross=1",
                    f"let trip{index} = -1",
                    f"if $coarse{index} gt 0 and fine{index} ge 0",
                    f"  let trip{index} = $base{index} + fine{index}", "end",
                    f"echo trip{index} = $&trip{index}", f"alter Vin{index} dc = $&trip{index}"]
    control += ["alter Vsweep dc = 0", "destroy all"]

    # output noise of each stage at its trip point
    for index, (name, (_, _, targets)) in enumerate(STAGES.items()):
        for number, (node, _, _) in enumerate(targets):
            control += [f"noise v({renames[index](node)}) Vin{index} dec 20 1meg 100g",
                        f"echo noise{index}_{number} = $&onoise_total", "destroy all"]
    control.append(".endc")
    figures = bench.run(setting, "jitter_noise", "benches/jitter.sp",
                        [f"VDD vdd 0 {vdd}", "Vsweep sweep 0 dc 0", *circuits, *control])

    result = {}
    for index, (name, (_, _, targets)) in enumerate(STAGES.items()):
        trip = figures.get(f"trip{index}", -1)
        if not 0 < trip < vdd:
            raise SimulationError(f"stage {name}: no trip point found")
        for number, (node, _, _) in enumerate(targets):
            value = figures.get(f"noise{index}_{number}")
            if value is None or not math.isfinite(value) or value <= 0:
                raise SimulationError(f"stage {name}: no output noise at {node}")
            result[(name, node)] = (trip, value)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args()
    setting = Setting(args.corner, args.folder)
    print(f"jitter_ps = {estimate(setting) * 1e12:.4f}")
    return 0


def estimate(setting):
    """Worst path's rms jitter in seconds, printing each stage's share."""
    vctrl = setting.vdd / 2
    print(f"jitter estimate from .noise at {setting.corner}, VCTRL = {vctrl:.3f} V", flush=True)

    # flatten the core
    elements = core()
    trace_drivers(elements)
    print(f"core flattened to {len(elements)} elements, {len(STAGES)} stages", flush=True)

    # slopes from the whole core, then noise of each stage alone
    print("running the core transient for edge slopes", flush=True)
    edges = slopes(setting, elements, vctrl)
    print("running the stage noise analyses", flush=True)
    noises = noise(setting, elements, edges, vctrl)

    # per-stage terms
    terms = {}
    print(f"{'stage':20s} {'node':24s} {'trip V':>8s} {'noise mV':>9s} {'swing V':>8s} {'slope mV/ps':>12s} "
          f"{'sigma ps':>9s}")
    for key in noises:
        trip, volts = noises[key]
        slope, swing, _ = edges[key]
        terms[key] = volts / slope
        name, node = key
        print(f"{name:20s} {node:24s} {trip:8.4f} {volts * 1e3:9.4f} {swing:8.3f} {slope * 1e-9:12.3f} "
              f"{terms[key] * 1e12:9.4f}")

    # quadrature along each path
    totals = {}
    for path, stages in PATHS.items():
        totals[path] = math.sqrt(sum(terms[stage] ** 2 for stage in stages))
        print(f"{path} path: {totals[path] * 1e12:.4f} ps rms over {len(stages)} stages")
    worst = max(totals, key=totals.get)
    print(f"worst path {worst}; an estimate from .noise of each stage biased at its trip point, "
          f"not a periodic noise analysis")
    return totals[worst]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"jitter failed: {error}", file=sys.stderr)
        sys.exit(1)

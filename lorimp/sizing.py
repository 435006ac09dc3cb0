"""Device, gm/ID and inverter tables from ngspice, and the sizes that follow from them."""

import argparse
import subprocess
import sys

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


def read(name):
    path = TABLES / f"{name}.csv"
    if not path.is_file():
        raise SystemExit(f"{path.relative_to(ROOT)} is missing: run make tables first")
    lines = path.read_text().splitlines()
    columns = lines[0].split(",")
    return [dict(zip(columns, line.split(","))) for line in lines[1:]]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", action="store_true", help="build the tables before sizing")
    arguments = parser.parse_args()
    if arguments.tables:
        build()
    sys.exit(0)

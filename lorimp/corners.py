"""Corner definitions and the SKY130 model header for plain ngspice runs."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lorimp.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(name, mismatch=False, seed=1):
    """Model and condition lines for one corner, as signoff writes them."""
    return condition_header(corners()[name], mismatch, seed)


def condition_header(corner, mismatch=False, seed=1):
    """Model and condition lines for any process, supply, temperature and passives.

    corner holds process, vdd and temp, and optionally res and cap ("high" or "low"),
    as a [[corner]] entry of the limits file does.
    """
    combined = pdk_root()
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {combined}/continuous/{part}.spice")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines.append(f".include {combined}/rescap/{rescap}.spice")
    lines.append(f".include {combined}/rescap/{rescap}__lin.spice")
    lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"

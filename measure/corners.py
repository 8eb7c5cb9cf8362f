"""Corner headers, the ngspice lines that load the kit's models at a corner of the locked corner table."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
RESCAP = {"high": "high", "low": "low", None: "nom"}
RESCAP_FILE = {"high": "high", "low": "low", None: "typical"}


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech"
    if not path.is_dir():
        raise RuntimeError(f"no sky130A kit under {root}")
    return path


def table(path=LIMITS):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(name, path=LIMITS):
    """ngspice lines that load the kit's models at one corner of the specification."""
    corners = table(path)
    if name not in corners:
        raise KeyError(f"no corner {name} in {path.name}; it has {', '.join(corners)}")
    corner = corners[name]
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    combined = kit() / "combined"
    lines = [f"* {name}"]
    lines += [f".param {param}=1" if param.endswith("factor") else f".param {param}=0"
              for param in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor",
                            "mismatch_factor")]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{RESCAP[res]}.spice",
             f"continuous/parameters_cap_{RESCAP[cap]}.spice"]
    files += [f"continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{RESCAP_FILE[res]}__cap_{RESCAP_FILE[cap]}.spice",
              f"rescap/res_{RESCAP_FILE[res]}__cap_{RESCAP_FILE[cap]}__lin.spice"]
    for file in files:
        if not (combined / file).is_file():
            raise RuntimeError(f"the kit has no {file}")
        lines.append(f".include {combined / file}")
    lines += [f".temp {corner['temp']}", ""]
    return "\n".join(lines)


def header_file(name, folder, extra=""):
    """Write the corner's header, and extra lines after it, to folder/header.spice; return its path."""
    text = header(name) + extra
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text)
    return path

import os
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")

# res and cap follow the fet corner only at ss and ff
RESCAP = {
    "tt": ("nom", "typical"),
    "ss": ("high", "high"),
    "ff": ("low", "low"),
    "sf": ("nom", "typical"),
    "fs": ("nom", "typical"),
}


class KitError(RuntimeError):
    pass


def combined_dir(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the sky130A model files cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise KitError(f"no sky130A combined models under PDK_ROOT: {path}")
    return path


def header(corner, pdk_root=None):
    if corner not in RESCAP:
        raise KitError(f"unknown process corner {corner!r}, expected one of {', '.join(CORNERS)}")
    base = combined_dir(pdk_root)
    parameter_level, table_level = RESCAP[corner]
    includes = [
        f"continuous/parameters_fet_{corner}.spice",
        f"continuous/parameters_res_{parameter_level}.spice",
        f"continuous/parameters_cap_{parameter_level}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner}.spice",
        f"corners/{corner}/specialized_cells.spice",
        f"rescap/res_{table_level}__cap_{table_level}.spice",
        f"rescap/res_{table_level}__cap_{table_level}__lin.spice",
    ]

    missing = [name for name in includes if not (base / name).is_file()]
    if missing:
        raise KitError(f"model files missing under {base}: {', '.join(missing)}")

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {base / name}" for name in includes]
    return "\n".join(lines) + "\n"


def write_header(corner, path, pdk_root=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header(corner, pdk_root))
    return path

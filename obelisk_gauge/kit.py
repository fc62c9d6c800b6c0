"""Process kit lookup."""

import os
from pathlib import Path

from .errors import GaugeError

# Map kit names to their folder under PDK_ROOT
KIT_FOLDERS = {"sky130": "sky130A"}


def kit_root(kit):
    """Return the kit's folder under $PDK_ROOT, or refuse the kit."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise GaugeError("PDK_ROOT is not set; point it at the folder that holds the process kits")
    if kit not in KIT_FOLDERS:
        known = ", ".join(sorted(KIT_FOLDERS))
        raise GaugeError(f"kit '{kit}' is not supported (supported: {known})")
    root = Path(pdk_root) / KIT_FOLDERS[kit]
    if not root.is_dir():
        raise GaugeError(f"kit '{kit}' is not installed: {root} does not exist")
    return root


def model_library(kit):
    """Return the combined ngspice model library of the kit."""
    lib = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise GaugeError(f"kit '{kit}' has no combined model library at {lib}")
    return lib

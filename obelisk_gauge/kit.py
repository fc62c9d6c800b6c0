"""Process kit lookup."""

import functools
import os
import re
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


def _model_files(kit):
    folder = kit_root(kit) / "libs.tech" / "combined"
    files = sorted(folder.rglob("*.spice"))
    if not files:
        raise GaugeError(f"kit '{kit}' has no model files under {folder}")
    return files


def mismatch_coefficients(kit, models):
    """Threshold mismatch coefficient of each model, in V um, read from the kit's model files.

    It is sw_mm_vth0 times mismatch_factor, as the models' delvto applies it over sqrt(l*w*mult).
    """
    texts = {path: path.read_text(errors="replace") for path in _model_files(kit)}
    factors = set()
    for text in texts.values():
        factors |= {float(word) for word in re.findall(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", text, re.M)}
    if len(factors) != 1:
        raise GaugeError(f"kit '{kit}': mismatch_factor is set to {sorted(factors) or 'nothing'} in its model files")
    factor = factors.pop()
    result = {}
    for model in models:
        name = f"sw_mm_vth0_{model}"
        values = []
        for text in texts.values():
            values += re.findall(rf"^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if len(values) != 1:
            raise GaugeError(f"kit '{kit}': {name} is defined {len(values)} times in its model files, not once")
        use = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
        if not any(use in text for text in texts.values()):
            raise GaugeError(f"kit '{kit}': no model applies {name} as a threshold shift over sqrt(l*w*mult)")
        result[model] = float(values[0]) * factor
    return result


@functools.lru_cache(maxsize=None)
def corner_models(lib, section):
    """One section of a model library, its includes with whole paths, as deck lines.

    ngspice takes about 3 CPU s to load '.lib FILE SECTION' from the combined library, and
    0.2 s to read the same section's lines, so the tool's own decks carry the lines.
    """
    lib = Path(lib)
    try:
        text = lib.read_text()
    except OSError as error:
        raise GaugeError(f"model library {lib} cannot be read: {error}") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside:
            inside = len(words) == 2 and words[0].lower() == ".lib" and words[1] == section
            continue
        if words and words[0].lower() == ".endl":
            break
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            path = lib.parent / words[1].strip("\"'")
            if not path.is_file():
                raise GaugeError(f"model library {lib}: section {section} includes {path}, which does not exist")
            lines.append(f".include {path}")
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise GaugeError(f"model library {lib}: section {section} holds a line the tool cannot inline: {line!r}")
    else:
        raise GaugeError(f"model library {lib} has no whole section '{section}'")
    return "\n".join([f"* models of section {section} of {lib}"] + lines)


# Passive corner that signoff pairs with each device corner
PASSIVE_CORNER = {"tt": None, "ss": "high", "ff": "low"}
PASSIVE_LEVELS = ("high", "low")


@functools.lru_cache(maxsize=None)
def signoff_corner_models(lib, process):
    """The device section of process with signoff's resistor and capacitor corner, as deck lines.

    signoff runs ss with the kit's high resistor and capacitor parameters and ff with the low
    ones, which move a MIM capacitor by about 11 %; the kit's own ss and ff sections are nominal.
    """
    if process not in PASSIVE_CORNER:
        raise GaugeError(f"process '{process}' has no passive corner that signoff pairs with it")
    level = PASSIVE_CORNER[process]
    if level is None:
        return corner_models(lib, process)
    return passive_corner_models(lib, process, level, " as signoff runs it")


@functools.lru_cache(maxsize=None)
def passive_corner_models(lib, section, level, how=""):
    """A device section of the kit with its resistor and capacitor files swapped for level's, as deck lines.

    The section keeps its own device parameters, then reads the level's parameter files and
    the same model files, as the kit's own passive corners do around typical devices. how ends
    the section's first comment line.
    """
    if level not in PASSIVE_LEVELS:
        raise GaugeError(f"passive corner {level!r} is not one of {', '.join(PASSIVE_LEVELS)}")
    text = corner_models(lib, section)
    swaps = {
        "parameters_res_nom.spice": f"parameters_res_{level}.spice",
        "parameters_cap_nom.spice": f"parameters_cap_{level}.spice",
        "res_typical__cap_typical.spice": f"res_{level}__cap_{level}.spice",
        "res_typical__cap_typical__lin.spice": f"res_{level}__cap_{level}__lin.spice",
    }
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".include" and Path(words[1]).name in swaps:
            path = Path(words[1])
            path = path.with_name(swaps.pop(path.name))
            if not path.is_file():
                raise GaugeError(f"model library {lib}: the {level} passive file {path} does not exist")
            line = f".include {path}"
        lines.append(line)
    if swaps:
        raise GaugeError(f"model library {lib}: section {section} has no {', '.join(sorted(swaps))} to swap")
    lines[0] += f", with {level} resistors and capacitors{how}"
    return "\n".join(lines)

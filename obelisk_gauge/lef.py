"""LEF abstract reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import GaugeError

GRID_UM = 0.005
DIRECTIONS = {"INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size: tuple = ()
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


def _numbers(words, count, where):
    if len(words) != count:
        raise GaugeError(f"{where}: expected {count} numbers, found {' '.join(words) or 'none'}")
    try:
        return tuple(float(word) for word in words)
    except ValueError:
        raise GaugeError(f"{where}: '{' '.join(words)}' is not {count} numbers") from None


def _statement(words, at, where):
    """Words of the statement at words[at] up to its ';', and the index after it."""
    try:
        end = words.index(";", at)
    except ValueError:
        raise GaugeError(f"{where}: '{words[at]}' has no closing ';', so the file is cut off") from None
    return words[at + 1:end], end + 1


def parse(text, cell):
    """The MACRO of one cell in LEF text, with its pins in file order."""
    words = re.sub(r"#[^\n]*", " ", text).replace(";", " ; ").split()
    if "MACRO" not in words:
        raise GaugeError("no MACRO in the file; it is empty or not LEF")
    if words[-2:] != ["END", "LIBRARY"]:
        raise GaugeError("the file does not end with END LIBRARY, so it is cut off")
    try:
        at = next(i for i, word in enumerate(words[:-1]) if word == "MACRO" and words[i + 1] == cell) + 2
    except StopIteration:
        raise GaugeError(f"there is no MACRO {cell}") from None

    # Walk the macro's statements and blocks
    macro, pin, shapes, layer = Macro(cell), None, None, None
    while True:
        if at >= len(words):
            raise GaugeError(f"MACRO {cell} has no END {cell}, so the file is cut off")
        word = words[at]
        where = f"MACRO {cell}" + (f" PIN {pin.name}" if pin else "")
        if word == "END" and shapes is not None:
            shapes, at = None, at + 1
        elif word == "END" and pin:
            if at + 1 >= len(words) or words[at + 1] != pin.name:
                raise GaugeError(f"{where} is closed by END {words[at + 1] if at + 1 < len(words) else ''}")
            pin, at = None, at + 2
        elif word == "END":
            if at + 1 >= len(words) or words[at + 1] != cell:
                raise GaugeError(f"MACRO {cell} is closed by END {words[at + 1] if at + 1 < len(words) else ''}")
            break
        elif word == "PIN" and pin is None and shapes is None:
            name = words[at + 1]
            if name in macro.pins:
                raise GaugeError(f"MACRO {cell} has PIN {name} twice")
            pin = macro.pins[name] = Pin(name)
            at += 2
        elif word in ("PIN", "MACRO"):
            raise GaugeError(f"{where}: {word} {words[at + 1]} begins inside an open block, so the file is cut or garbled")
        elif word in ("PORT", "OBS") and shapes is None:
            if (word == "PORT") != (pin is not None):
                raise GaugeError(f"{where}: {word} out of place")
            shapes, layer, at = (pin.rects if pin else macro.obstructions), None, at + 1
        else:
            rest, at = _statement(words, at, where)
            if shapes is not None and word == "LAYER":
                if len(rest) != 1:
                    raise GaugeError(f"{where}: LAYER {' '.join(rest)} is not one layer name")
                layer = rest[0]
            elif shapes is not None and word == "RECT":
                if layer is None:
                    raise GaugeError(f"{where}: a RECT comes before any LAYER")
                shapes.append((layer, _numbers(rest, 4, f"{where} RECT")))
            elif shapes is not None:
                raise GaugeError(f"{where}: '{word}' is not read in a PORT or OBS")
            elif pin and word in ("DIRECTION", "USE"):
                value = " ".join(rest).upper()
                if value not in (DIRECTIONS if word == "DIRECTION" else USES):
                    raise GaugeError(f"{where}: {word} {value} is not a LEF {word.lower()}")
                setattr(pin, word.lower(), value)
            elif word == "SIZE":
                if len(rest) != 3 or rest[1] != "BY":
                    raise GaugeError(f"MACRO {cell}: SIZE {' '.join(rest)} is not 'width BY height'")
                macro.size = _numbers(rest[::2], 2, f"MACRO {cell} SIZE")
            elif word == "ORIGIN":
                macro.origin = _numbers(rest, 2, f"MACRO {cell} ORIGIN")
    if not macro.size:
        raise GaugeError(f"MACRO {cell} has no SIZE")
    return macro


def read_abstract(path, cell, ports):
    """The MACRO of a cell, held to its ports: one PIN each, in port order, with a direction, use and shape."""
    path = Path(path)
    if not path.is_file():
        raise GaugeError(f"{path} does not exist; run make lef")
    try:
        macro = parse(path.read_text(), cell)
    except GaugeError as error:
        raise GaugeError(f"{path}: {error}") from None
    missing = [port for port in ports if port not in macro.pins]
    if missing:
        raise GaugeError(f"{path}: MACRO {cell} has no PIN for {', '.join(missing)}")
    extra = [name for name in macro.pins if name not in ports]
    if extra:
        raise GaugeError(f"{path}: PIN {', '.join(extra)} is no port of {cell}")
    if list(macro.pins) != list(ports):
        raise GaugeError(f"{path}: the pins come as {' '.join(macro.pins)}, not in port order {' '.join(ports)}")
    for pin in macro.pins.values():
        if not pin.direction or not pin.use:
            raise GaugeError(f"{path}: PIN {pin.name} has no DIRECTION or no USE")
        if not pin.rects:
            raise GaugeError(f"{path}: PIN {pin.name} has no RECT")
    return macro


def compare_size(macro, box):
    """Hold SIZE and ORIGIN to a layout box (x1, y1, x2, y2) in um, to within half a grid step."""
    x1, y1, x2, y2 = box
    width, height = macro.size
    faults = []
    if abs(width - (x2 - x1)) > GRID_UM / 2 or abs(height - (y2 - y1)) > GRID_UM / 2:
        faults.append(f"SIZE {width:g} BY {height:g} differs from the layout's {x2 - x1:g} by {y2 - y1:g} um")
    if abs(macro.origin[0] + x1) > GRID_UM / 2 or abs(macro.origin[1] + y1) > GRID_UM / 2:
        faults.append(f"ORIGIN {macro.origin[0]:g} {macro.origin[1]:g} does not put the layout's corner "
                      f"({x1:g}, {y1:g}) at 0 0")
    if faults:
        raise GaugeError("; ".join(faults))


# Least drawn width of each routing layer in the sky130 rules, um
MIN_WIDTH_UM = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}


def check_pin_widths(macro):
    """Refuse a PIN whose every shape on a layer is narrower than the layer's least width."""
    faults = []
    for pin in macro.pins.values():
        widest = {}
        for layer, (x1, y1, x2, y2) in pin.rects:
            if layer not in MIN_WIDTH_UM:
                raise GaugeError(f"PIN {pin.name}: no least width is known for layer {layer}")
            widest[layer] = max(widest.get(layer, 0.0), min(x2 - x1, y2 - y1))
        faults += [f"PIN {pin.name} on {layer} is {width:.3f} um wide, under the least width {MIN_WIDTH_UM[layer]} um"
                   for layer, width in widest.items() if width < MIN_WIDTH_UM[layer] - GRID_UM / 2]
    if faults:
        raise GaugeError("; ".join(faults))

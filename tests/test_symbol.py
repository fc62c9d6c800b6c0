"""xschem symbol of cbcm_pair."""

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

from obelisk_gauge import kit, spice

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
SYMBOL = "cbcm_pair.sym"
EXAMPLE = "cbcm_pair_example.sch"
CELL = "cbcm_pair"
INSTANCE = "x1"
XSCHEM_TIMEOUT_S = 120

# Nominal MIM constants of the kit's combined models (parameters_cap_nom.spice)
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15


class SymbolError(Exception):
    """The netlisted symbol does not match the cell, or could not be netlisted."""


def subckt_ports(text, name=CELL):
    """Ports of the named .subckt in a SPICE text, continuation lines joined."""
    for words in (line.split() for line in _joined(text)):
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word and word != "params:"]
    raise SymbolError(f"no .subckt {name} line in the cell netlist")


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _kit_xschemrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SymbolError("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise SymbolError(f"no xschemrc of the kit at {rcfile}")
    return rcfile


def netlist_example(folder, work):
    """Netlist folder/EXAMPLE with xschem in batch into work; return what the check reads."""
    if shutil.which("xschem") is None:
        raise SymbolError("xschem is not on PATH")
    example = Path(folder) / EXAMPLE
    if not example.is_file():
        raise SymbolError(f"no example schematic {example}")
    work = Path(work)
    output = work / "netlist"
    output.mkdir(parents=True, exist_ok=True)

    # Give xschem its own HOME with a .xschem folder, because runs without one can exit 1
    # with no netlist, and a user's xschemrc there must not change the result
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # Ask xschem for the symbol's pin names in the order it netlists them
    pins = work / "pins.txt"
    script = work / "pins.tcl"
    script.write_text(
        f"set out [open {{{pins}}} w]\n"
        f"if {{[catch {{xschem instance_pins {INSTANCE}}} names]}} {{set names {{}}}}\n"
        "foreach name $names {puts $out $name}\n"
        "close $out\n")

    # Run in the example's folder, where xschem resolves the relative symbol reference
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(_kit_xschemrc()),
               "--tcl", "set undo_type memory", "-o", str(output), "--script", str(script), EXAMPLE]
    print("run:", shlex.join(command), f"(in {folder})")
    try:
        result = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)),
                                capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SymbolError(f"xschem did not finish {example} in {XSCHEM_TIMEOUT_S} s") from None
    return {
        "netlist": output / f"{example.stem}.spice",
        "pins": pins,
        "exit": result.returncode,
        "log": (result.stdout + result.stderr).strip(),
    }


def judge(run, ports):
    """Hold the netlisted cbcm_pair instance and the symbol's pins to the cell's ports."""
    status = f"xschem exit {run['exit']}"
    if run["log"]:
        status += ", output: " + run["log"][-400:]

    # Find exactly one subcircuit call of the cell
    netlist = Path(run["netlist"])
    if not netlist.is_file() or not netlist.read_text().strip():
        raise SymbolError(f"xschem wrote no netlist {netlist} ({status})")
    lines = _joined(netlist.read_text())
    missing = [line for line in lines if CELL in line and "IS MISSING" in line]
    if missing:
        raise SymbolError(f"xschem could not load the symbol: {missing[0].strip()} ({status})")
    calls = []
    for words in (line.split() for line in lines):
        terms = [word for word in words if "=" not in word]
        if len(terms) >= 2 and terms[0][0] in "xX" and terms[-1] == CELL:
            calls.append(terms)
    if len(calls) != 1:
        raise SymbolError(f"{netlist} has {len(calls)} instance lines of {CELL}, not one ({status})")
    name, nets = calls[0][0], calls[0][1:-1]
    print("instance:", " ".join(calls[0]))

    # Compare the nets with the ports, count first and then order
    if len(nets) != len(ports):
        lacking = [port for port in ports if port not in nets]
        extra = [net for net in nets if net not in ports]
        repeated = sorted({net for net in nets if nets.count(net) > 1})
        details = [f"{label} {' '.join(found)}" for label, found in (
            ("no net for", lacking), ("unknown nets", extra), ("repeated nets", repeated)) if found]
        raise SymbolError(f"instance {name} has {len(nets)} nets for the {len(ports)} ports of {CELL}"
                          + (f" ({'; '.join(details)})" if details else ""))
    swapped = [f"position {i + 1} has {net} where the cell has {port}"
               for i, (net, port) in enumerate(zip(nets, ports)) if net != port]
    if swapped:
        raise SymbolError(f"instance {name} nets are out of port order: " + "; ".join(swapped))
    print(f"nets in port order: {len(nets)} of {len(ports)}")

    # Compare the pin names, which the example's labels cannot see
    pins_file = Path(run["pins"])
    names = pins_file.read_text().split() if pins_file.is_file() else []
    if not names:
        raise SymbolError(f"xschem listed no pins of {INSTANCE} in {pins_file} ({status})")
    renamed = [f"pin {i + 1} is {pin} where the cell has {port}"
               for i, (pin, port) in enumerate(zip(names, ports)) if pin != port]
    if len(names) != len(ports):
        renamed.append(f"{len(names)} pins for {len(ports)} ports")
    if renamed:
        raise SymbolError("symbol pin names differ from the ports: " + "; ".join(renamed))
    print("pin names:", " ".join(names))

    if run["exit"] != 0:
        raise SymbolError(f"the instance matched but {status}")
    return " ".join(calls[0])


def check_symbol(folder, ports, work):
    """Netlist the example in folder and hold its cbcm_pair instance to ports."""
    return judge(netlist_example(folder, work), ports)


@pytest.fixture
def ports(cell_text):
    found = subckt_ports(cell_text)
    print("cell ports:", " ".join(found))
    return found


def _copy(tmp_path, edit):
    folder = tmp_path / "copy"
    folder.mkdir()
    shutil.copy(VIEWS / EXAMPLE, folder / EXAMPLE)
    text = (VIEWS / SYMBOL).read_text()
    (folder / SYMBOL).write_text(edit(text))
    return folder


def _pin_line(text, pin):
    lines = [line for line in text.splitlines() if line.startswith("B 5 ") and f"name={pin} " in line]
    assert len(lines) == 1, f"the committed symbol has {len(lines)} pin boxes of {pin}"
    return lines[0]


def _drop_pin(text):
    return text.replace(_pin_line(text, "VDDL") + "\n", "")


def _exchange_pins(text):
    # Swap the two phase pins in file order and in sim_pinnumber, so both orders agree
    first, second = _pin_line(text, "PHP_L"), _pin_line(text, "PHN_L")
    number = re.compile(r"sim_pinnumber=\d+")
    first_number, second_number = number.search(first).group(), number.search(second).group()
    first_moved = number.sub(second_number, first)
    second_moved = number.sub(first_number, second)
    return text.replace(first, "\0").replace(second, first_moved).replace("\0", second_moved)


def _rename_pins(text):
    first, second = _pin_line(text, "PHP_L"), _pin_line(text, "PHN_L")
    return text.replace(first, "\0").replace(second, second.replace("PHN_L", "PHP_L")).replace(
        "\0", first.replace("PHP_L", "PHN_L"))


def _truncate(text):
    # Cut the file inside the third pin box, as an interrupted write leaves it
    return text[:text.index(_pin_line(text, "VDDH")) + 20]


def _not_a_symbol(text):
    return "cbcm_pair symbol\n" + "".join(reversed(text))


def test_symbol_netlists_in_port_order(ports, tmp_path):
    before = sorted(path.name for path in VIEWS.iterdir())
    line = check_symbol(VIEWS, ports, tmp_path)
    assert line.split() == [INSTANCE, *ports, CELL]
    assert sorted(path.name for path in VIEWS.iterdir()) == before, "the xschem run wrote into views/"

    # Check that the symbol includes the cell netlist that make netlist writes
    text = (tmp_path / "netlist" / "cbcm_pair_example.spice").read_text()
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]
    print("include:", " ".join(includes))
    assert includes == [str(ROOT / "build" / "netlist" / "cbcm_pair.spice")]


@pytest.mark.parametrize("edit, message", [
    (_drop_pin, r"has 8 nets for the 9 ports .*no net for VDDL"),
    (_exchange_pins, r"position 6 has PHN_L where the cell has PHP_L; position 7 has PHP_L"),
    (_rename_pins, r"pin 6 is PHN_L where the cell has PHP_L; pin 7 is PHP_L"),
    (_truncate, r"has 2 nets for the 9 ports"),
    (_not_a_symbol, r"has 0 instance lines of cbcm_pair"),
], ids=["pin missing", "pins exchanged", "names exchanged", "truncated", "not a symbol"])
def test_broken_symbol_copies_fail(ports, tmp_path, edit, message):
    folder = _copy(tmp_path, edit)
    with pytest.raises(SymbolError, match=message) as failure:
        check_symbol(folder, ports, tmp_path / "work")
    print("refused:", failure.value)


def _run(tmp_path, netlist_text, pins="", exit_code=0):
    netlist = tmp_path / "example.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    pins_file = tmp_path / "pins.txt"
    pins_file.write_text(pins)
    return {"netlist": netlist, "pins": pins_file, "exit": exit_code, "log": ""}


PORTS = "VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF".split()
GOOD_PINS = "\n".join(PORTS)


def test_subckt_ports_read_continuations_and_refuse_a_text_without_the_cell():
    text = ".subckt cbcm_pair VDD_REF VDD_DUT VDDH VDDL VSS\n+ PHP_L PHN_L DUT REF\n.ends\n"
    assert subckt_ports(text) == PORTS
    with pytest.raises(SymbolError, match="no .subckt cbcm_pair line"):
        subckt_ports(".subckt other A B\n.ends\n")


def test_judge_joins_continuation_lines(tmp_path):
    text = "* example\nx1 VDD_REF VDD_DUT VDDH VDDL\n+ VSS PHP_L PHN_L\n+ DUT REF cbcm_pair\n.end\n"
    assert judge(_run(tmp_path, text, GOOD_PINS), PORTS) == "x1 " + " ".join(PORTS) + " cbcm_pair"


@pytest.mark.parametrize("text, pins, exit_code, message", [
    (None, GOOD_PINS, 0, r"xschem wrote no netlist"),
    ("", GOOD_PINS, 0, r"xschem wrote no netlist"),
    ("* x1 -  cbcm_pair  IS MISSING !!!!\n.end\n", "", 10, r"could not load the symbol"),
    ("XC1 DUT VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3\n.end\n", GOOD_PINS, 0,
     r"0 instance lines of cbcm_pair"),
    ("x1 " + " ".join(PORTS) + " cbcm_pair\nx2 " + " ".join(PORTS) + " cbcm_pair\n", GOOD_PINS, 0,
     r"2 instance lines of cbcm_pair"),
    ("x1 " + " ".join(PORTS) + " VSS cbcm_pair\n", GOOD_PINS, 0,
     r"has 10 nets for the 9 ports of cbcm_pair \(repeated nets VSS\)"),
    ("x1 " + " ".join(PORTS) + " cbcm_pair\n", "", 0, r"listed no pins"),
    ("x1 " + " ".join(PORTS) + " cbcm_pair\n", "\n".join(PORTS[:8]), 0, r"8 pins for 9 ports"),
    ("x1 " + " ".join(PORTS) + " cbcm_pair\n", GOOD_PINS, 10, r"the instance matched but xschem exit 10"),
], ids=["no netlist", "empty netlist", "symbol missing", "no instance", "two instances", "extra net",
        "no pins", "pin short", "exit code"])
def test_judge_refuses(tmp_path, text, pins, exit_code, message):
    with pytest.raises(SymbolError, match=message) as failure:
        judge(_run(tmp_path, text, pins, exit_code), PORTS)
    print("refused:", failure.value)


def test_missing_xschem_or_kit_fails(tmp_path, monkeypatch):
    with monkeypatch.context() as patch:
        patch.setenv("PATH", str(tmp_path))
        with pytest.raises(SymbolError, match="xschem is not on PATH") as failure:
            netlist_example(VIEWS, tmp_path / "no_tool")
        print("refused:", failure.value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SymbolError, match="no xschemrc of the kit") as failure:
        netlist_example(VIEWS, tmp_path / "no_kit")
    print("refused:", failure.value)


def test_example_dut_is_20_fF(tmp_path):
    run = netlist_example(VIEWS, tmp_path)
    lines = _joined(Path(run["netlist"]).read_text())
    capacitors = [line for line in lines if line.startswith("XC1 ")]
    assert len(capacitors) == 1, f"the example netlist has {len(capacitors)} XC1 lines"
    words = capacitors[0].split()
    assert words[1:4] == ["DUT", "VSS", "sky130_fd_pr__cap_mim_m3_1"], capacitors[0]
    params = dict(word.split("=", 1) for word in words[4:])
    w_um, l_um = float(params["W"]), float(params["L"])
    hand_ff = MIM_FF_PER_UM2 * (w_um + MIM_DW_UM) * (l_um + MIM_DW_UM)

    # Read the capacitance from the current of a 1 V AC source at 1 MHz
    deck = "\n".join((
        "* example DUT capacitance",
        kit.corner_models(str(kit.model_library("sky130")), "tt"),
        capacitors[0],
        "VDUT DUT 0 dc 0 ac 1",
        "VSS VSS 0 0",
        ".control",
        "ac lin 1 1meg 1meg",
        "let cdut = imag(-i(VDUT)) / (2 * pi * 1e6)",
        "print cdut",
        ".endc",
        ".end",
        ""))
    log = spice.run_deck(deck, tmp_path / "ac", "dut")
    found = re.search(r"^cdut\s*=\s*(\S+)", log, re.M)
    assert found, "ngspice printed no cdut"
    simulated_ff = float(found.group(1)) * 1e15
    print(f"C1 W={w_um} L={l_um}: ngspice {simulated_ff:.4f} fF, hand {hand_ff:.4f} fF")
    assert simulated_ff == pytest.approx(hand_ff, rel=1e-3)
    assert simulated_ff == pytest.approx(20.0, rel=0.01)

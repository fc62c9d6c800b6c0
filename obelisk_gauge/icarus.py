"""Icarus Verilog phase check."""

import argparse
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from .errors import GaugeError, exit_status

SOURCES = Path(__file__).resolve().parents[1] / "verilog"
SOURCE_FILES = ("phase_gen.v", "phase_gen_tb.v")
TOP = "phase_gen_tb"
DEFAULT_WORK = "build/verilog"
TIMING_NAMES = (
    "PHASE_CLOCK_HIGH_PS",
    "PHASE_CLOCK_LOW_PS",
    "PHASE_CLOCK_FIRST_RISE_PS",
    "PHASE_GATE_PS",
    "PHASE_GAP_DELAY_PS",
    "SIZING_PERIOD_PS",
    "SIZING_GAP_PS",
)
DEFINE = re.compile(r"^`define\s+(\S+)\s+(\S+)$")
PASS_LINE = "phase check: pass"
ERROR_MARK = "phase check: error: "
# Kill only a hung tool; the testbench stops itself after a fixed count of periods
GUARD_S = 120


def read_timing(path):
    """Return ({name: ps} of the seven timing defines, the file's text); refuse any other line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GaugeError(f"{path} does not exist; write it with obelisk-gauge netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GaugeError(f"cannot read {path}: {error}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        match = DEFINE.match(line)
        if not match:
            raise GaugeError(f"{path}:{number}: not a define or a comment: {line!r}")
        name, value = match.groups()
        if name not in TIMING_NAMES:
            raise GaugeError(f"{path}:{number}: unknown define {name}")
        if name in values:
            raise GaugeError(f"{path}:{number}: {name} is defined twice")
        if not value.isdecimal() or not value.isascii():
            raise GaugeError(f"{path}:{number}: {name} is {value!r}, not a whole number of ps")
        if int(value) < 1:
            raise GaugeError(f"{path}:{number}: {name} is {value}; every time must be at least 1 ps")
        values[name] = int(value)

    missing = [name for name in TIMING_NAMES if name not in values]
    if missing:
        raise GaugeError(f"{path} lacks {', '.join(missing)}")
    return values, text


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise GaugeError(f"{name} is not on PATH; install Icarus Verilog to run the phase check")
    return path


def stream(command, guard_s=GUARD_S, **options):
    """Run a command, echoing each line of its output; return (exit code, lines)."""
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, errors="replace", **options)
    killed = threading.Event()

    def kill():
        killed.set()
        process.kill()

    timer = threading.Timer(guard_s, kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            line = line.rstrip()
            print(line, flush=True)
            lines.append(line)
        returncode = process.wait()
    finally:
        timer.cancel()
        if process.poll() is None:
            process.kill()
            process.wait()
        process.stdout.close()
    if killed.is_set():
        raise GaugeError(f"{Path(command[0]).name} was killed after {guard_s} s without finishing")
    return returncode, lines


def judge(returncode, lines):
    """Raise unless the testbench exited cleanly with its pass line last and no errors."""
    errors = [line[len(ERROR_MARK):] for line in lines if line.startswith(ERROR_MARK)]
    if errors:
        raise GaugeError(f"phase check failed with {len(errors)} error(s), the first: {errors[0]}")
    if returncode != 0:
        raise GaugeError(f"vvp exited with {returncode}")
    last = next((line for line in reversed(lines) if line.strip()), None)
    if last != PASS_LINE:
        raise GaugeError(f"the testbench's last line is {last!r}, not {PASS_LINE!r}")


def run(timing_path, work_dir=DEFAULT_WORK):
    """Simulate phase_gen against the timing file and check its gaps and periods."""
    print(f"icarus: reading {timing_path}", flush=True)
    values, text = read_timing(timing_path)
    iverilog = find_tool("iverilog")
    vvp = find_tool("vvp")

    # Copy the timing under its include name into a folder of its own, so that the
    # generated file, which sits in the default work folder, is never rewritten.
    work_dir = Path(work_dir).resolve()
    include_dir = work_dir / "include"
    include_dir.mkdir(parents=True, exist_ok=True)
    (include_dir / "phase_timing.vh").write_text(text)
    image = work_dir / f"{TOP}.vvp"
    image.unlink(missing_ok=True)

    # Compile from the include folder. iverilog looks for an include in its working
    # folder before the -I folders, so a phase_timing.vh in the caller's folder would win.
    sources = [str(SOURCES / name) for name in SOURCE_FILES]
    print(f"icarus: compiling {', '.join(SOURCE_FILES)}", flush=True)
    returncode, _ = stream([iverilog, "-g2012", "-Wall", "-I", str(include_dir), "-s", TOP,
                            "-o", str(image), *sources], cwd=include_dir)
    if returncode != 0 or not image.is_file():
        raise GaugeError(f"iverilog exited with {returncode} on {', '.join(SOURCE_FILES)}")

    print(f"icarus: simulating {TOP}", flush=True)
    judge(*stream([vvp, "-n", str(image)], cwd=work_dir))
    print(f"icarus: pass, period {values['SIZING_PERIOD_PS']} ps and gap {values['SIZING_GAP_PS']} ps "
          f"as the sizing asks", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obelisk_gauge.icarus",
                                     description="Check the Verilog phase generator in Icarus Verilog.")
    parser.add_argument("--timing", required=True, help="phase_timing.vh from obelisk-gauge netlist")
    parser.add_argument("--work", default=DEFAULT_WORK, help=f"build folder (default: {DEFAULT_WORK})")
    args = parser.parse_args(argv)
    return exit_status(run, args.timing, args.work)


if __name__ == "__main__":
    sys.exit(main())

"""Real-DUT test cells against the kit's formula and their own extraction."""

import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from obelisk_gauge import extracted, kit, netlist, post, real_dut, spice

# The 20 fF MIM's reference against the kit's formula, and ss against tt
FORMULA_SHARE = 0.05
SS_RISE = (1.15, 1.21)
# The 10 fF finger against its extracted coupling, and the open cell against zero
COUPLING_SHARE = 0.05
OPEN_LIMIT_FF = 0.05
# A 0.2 ns step against the 0.05 ns reference of the pair benches
STEP_LIMIT_FF = 0.05
STEP_SHARE_200F = 0.001


@pytest.fixture(scope="module")
def built(sizing_path, root):
    """The test cells' layouts and signoff's extraction of them, made if out of date."""
    for tool in ("make", "magic", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    print("make real-dut extract (the test cells' layout and signoff's extraction, if out of date)")
    subprocess.run(["make", "-s", "-o", str(sizing_path), "real-dut", "extract"], cwd=root, check=True)
    return real_dut.load(root / real_dut.DEFAULT_CELLS)


def cell_of(data, kind, about):
    found = [cell for cell in data["cells"] if cell["kind"] == kind and cell["about_fF"] == about]
    assert len(found) == 1, f"the real-DUT file has {len(found)} {kind} cells of about {about} fF"
    return found[0]


def mim_parameters(level):
    """Area capacitance in F/um2 and edge growth in um of the kit's MIM at a parameter level.

    The model adds the growth to w and l, both in um, and multiplies their product by the area capacitance.
    """
    path = kit.kit_root("sky130") / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{level}.spice"
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param {name} = \{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}", text, re.M)
        assert match, f"{path} has no {name} in the form the test reads"
        # signoff's header sets corner_factor to 1
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def kit_formula_ff(cell, level):
    area, growth = mim_parameters(level)
    return area * (cell["w_um"] + growth) * (cell["l_um"] + growth) * 1e15


def references(root, tmp_path, jobs):
    """Run reference decks side by side: jobs maps a label to (netlist, cells, process)."""
    def one(label):
        path, cells, process = jobs[label]
        return real_dut.run_reference(path, cells, process, 27, 3.3, tmp_path / label)

    print(f"running {len(jobs)} AC reference deck(s): {', '.join(jobs)}")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {label: pool.submit(one, label) for label in jobs}
        return {label: future.result() for label, future in futures.items()}


def test_mim_reference_against_the_kit_formula(root, tmp_path, built):
    cell = cell_of(built, "mim", 20)
    path = root / "build" / "extracted" / f"{cell['name']}.spice"
    found = references(root, tmp_path, {"tt": (path, [cell["name"]], "tt"), "ss": (path, [cell["name"]], "ss")})
    tt, ss = found["tt"][cell["name"]], found["ss"][cell["name"]]
    nominal, high = kit_formula_ff(cell, "nom"), kit_formula_ff(cell, "high")
    print(f"{cell['name']}: C_ref {tt:.3f} fF at tt against {nominal:.3f} fF, {ss:.3f} fF at ss against "
          f"{high:.3f} fF, ss/tt {ss / tt:.4f}")
    assert abs(tt - nominal) <= FORMULA_SHARE * nominal
    assert abs(ss - high) <= FORMULA_SHARE * high
    assert SS_RISE[0] <= ss / tt <= SS_RISE[1]


def coupling_ff(text, net, other):
    """Sum of the extracted capacitors between two nets, in fF."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and {words[1], words[2]} == {net, other}:
            total += extracted.spice_number(words[3])
    return total * 1e15


def test_finger_reference_against_its_extracted_coupling(root, tmp_path, built):
    cell = cell_of(built, "finger", 10)
    path = root / "build" / "extracted" / f"{cell['name']}.spice"
    text = path.read_text()
    coupling = coupling_ff(text, "DUT", "VSS") - coupling_ff(text, "REF", "VSS")
    c_ref = references(root, tmp_path, {"tt": (path, [cell["name"]], "tt")})["tt"][cell["name"]]
    print(f"{cell['name']}: C_ref {c_ref:.4f} fF, DUT-VSS less REF-VSS coupling {coupling:.4f} fF")
    assert coupling > 0, "the extraction holds no finger coupling"
    assert abs(c_ref - coupling) <= COUPLING_SHARE * coupling


@pytest.fixture(scope="module")
def open_cells(root, built):
    """Test cells with the lead copy on both pins and no capacitor, drawn and extracted apart."""
    cases = root / "tests" / "cases"
    names = [cell["name"] for cell in real_dut.load(cases / "real_dut_open.json")["cells"]]
    print(f"drawing {', '.join(names)} into build/real_dut_open with layout/real_dut.tcl")
    env = {"REAL_DUT": str(cases / "real_dut_open.json"), "REAL_DUT_OUT": "build/real_dut_open",
           "LAYOUT_DIR": "build/layout"}
    magicrc = kit.kit_root("sky130") / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "layout/real_dut.tcl"],
                            cwd=root, env={**os.environ, **env}, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith("layout:")))
    for name in names:
        assert re.search(rf"^layout: {name} drc errors: 0$", result.stdout, re.M), f"{name} was not drawn clean"
    print(f"extracting {', '.join(names)} with signoff extract")
    (root / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    (root / "build" / "netlist" / "real_dut_open.spice").write_text(real_dut.render_schematic(
        real_dut.load(cases / "real_dut_open.json"), "tests/cases/real_dut_open.json"))
    subprocess.run(["signoff", "extract", "tests/cases/real_dut_open.toml", *names], cwd=root, check=True)
    return {name: root / "build" / "extracted" / f"{name}.spice" for name in names}


def test_open_cells_reference_is_zero(root, tmp_path, open_cells):
    found = references(root, tmp_path, {name: (path, [name], "tt") for name, path in open_cells.items()})
    for name in open_cells:
        c_ref = found[name][name]
        print(f"{name}: C_ref {c_ref:+.4f} fF with the lead copy on both pins")
        assert abs(c_ref) <= OPEN_LIMIT_FF


def test_bench_step_against_the_fine_step(root, tmp_path, sizing, sizing_path):
    """The real_dut bench's step against the pair benches' finer one, on the extracted pair."""
    print("make layout extract (the pair's extraction, if out of date)")
    subprocess.run(["make", "-s", "-o", str(sizing_path), "layout", "extract"], cwd=root, check=True)
    standalone = spice.standalone("tt", 27, 3.3, 1.8, netlist=root / "build" / "extracted" / "cbcm_pair.spice")
    fine = netlist.render_linearity(sizing, standalone=standalone, caps=(10, 200))
    coarse_step = real_dut.MAX_STEP_NS * 1e-9
    coarse = re.sub(r"^\.tran .*$", f".tran {coarse_step / 4:.6g} {netlist.measure_window(sizing)[1]:.6g} 0 "
                                    f"{coarse_step:.6g}", fine, flags=re.M)
    assert coarse != fine

    def run(label, deck):
        log = spice.run_deck(deck, tmp_path / label)
        (tmp_path / label / "run.out").write_text(log)
        vdd, pairs = post.bench_currents(tmp_path / label / "run.out", sizing, (10, 200))
        f_hz = sizing["timing"]["f_hz"]
        return {c: (i_dut - i_ref) / (vdd * f_hz) * 1e15 for c, (i_ref, i_dut) in pairs.items()}

    print(f"running the 10 and 200 fF pairs at the {sizing['bench']['max_step_ns']} ns and "
          f"{real_dut.MAX_STEP_NS} ns steps")
    with ThreadPoolExecutor(max_workers=2) as pool:
        fine_run, coarse_run = pool.submit(run, "fine", fine), pool.submit(run, "coarse", coarse)
        fine_ff, coarse_ff = fine_run.result(), coarse_run.result()
    print(f"10 fF: {fine_ff[10]:.4f} against {coarse_ff[10]:.4f} fF; 200 fF: {fine_ff[200]:.3f} against "
          f"{coarse_ff[200]:.3f} fF")
    assert abs(coarse_ff[10] - fine_ff[10]) <= STEP_LIMIT_FF
    assert abs(coarse_ff[200] - fine_ff[200]) <= STEP_SHARE_200F * fine_ff[200]

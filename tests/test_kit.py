"""Process kit refusals."""

import json
import os
import re
import subprocess
import sys

import pytest

from obelisk_gauge import kit, spice
from obelisk_gauge.errors import GaugeError


def run_netlist(root, sizing_path, out_dir, env):
    """Run the netlist command; return (exit code, stderr)."""
    result = subprocess.run(
        [sys.executable, "-m", "obelisk_gauge", "netlist", "--sizing", str(sizing_path), "--out", str(out_dir)],
        cwd=root, env=env, capture_output=True, text=True)
    return result.returncode, result.stderr.strip()


def test_project_kit_is_found():
    root = kit.kit_root("sky130")
    library = kit.model_library("sky130")
    print(f"sky130: {root}, models {library}")
    assert library.is_file(), f"no combined models at {library}"


def test_wrong_kit_name():
    with pytest.raises(GaugeError) as error:
        kit.kit_root("nokit")
    print(f"kit_root('nokit'): {error.value}")
    assert "'nokit'" in str(error.value) and "sky130" in str(error.value), f"message: {error.value}"

    # Refuse it for the models
    with pytest.raises(GaugeError, match="nokit"):
        spice.standalone("tt", 27, 3.3, kit_name="nokit")


def test_wrong_kit_in_sizing_file(root, sizing_path, tmp_path):
    data = json.loads(sizing_path.read_text())
    data["kit"] = "nokit"
    wrong = tmp_path / "sizing_nokit.json"
    wrong.write_text(json.dumps(data, indent=2))
    out_dir = tmp_path / "build"

    code, stderr = run_netlist(root, wrong, out_dir, dict(os.environ))
    print(f"netlist --sizing sizing_nokit.json: exit {code}, {stderr!r}")
    assert code != 0, "the netlist command accepted the kit 'nokit'"
    assert "error" in stderr and "'nokit'" in stderr, f"message: {stderr!r}"
    assert not out_dir.exists(), f"the refused run wrote {sorted(out_dir.rglob('*'))}"


def test_pdk_root_unset(root, sizing_path, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GaugeError) as error:
        kit.kit_root("sky130")
    print(f"kit_root without PDK_ROOT: {error.value}")
    assert "PDK_ROOT" in str(error.value), f"message: {error.value}"

    # Refuse it in the command
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    out_dir = tmp_path / "build"
    code, stderr = run_netlist(root, sizing_path, out_dir, env)
    print(f"netlist without PDK_ROOT: exit {code}, {stderr!r}")
    assert code != 0 and "PDK_ROOT" in stderr, f"exit {code}, message {stderr!r}"
    assert not out_dir.exists(), f"the refused run wrote {sorted(out_dir.rglob('*'))}"


def test_pdk_root_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GaugeError) as error:
        kit.kit_root("sky130")
    print(f"PDK_ROOT={tmp_path}: {error.value}")
    assert "not installed" in str(error.value) and str(tmp_path) in str(error.value), f"message: {error.value}"


# Mismatch coefficients from garbled model files

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
USE = f"+ delvto = {{sw_mm_vth0_{MODEL}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}\n"


def fake_kit(tmp_path, monkeypatch, text):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "models.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_mismatch_coefficient_is_read(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, f".param mismatch_factor=2\n.param\n+ sw_mm_vth0_{MODEL} = 8.2e-3\n{USE}")
    value = kit.mismatch_coefficients("sky130", [MODEL])[MODEL]
    print(f"coefficient {value * 1e3:g} mV um")
    assert value == pytest.approx(16.4e-3)


@pytest.mark.parametrize("text, words", [
    (f".param\n+ sw_mm_vth0_{MODEL} = 8.2e-3\n{USE}", "mismatch_factor is set to nothing"),
    (f".param mismatch_factor=1\n{USE}", "defined 0 times"),
    (f".param mismatch_factor=1\n+ sw_mm_vth0_{MODEL} = 8.2e-3\n+ sw_mm_vth0_{MODEL} = 9e-3\n{USE}",
     "defined 2 times"),
    (f".param mismatch_factor=1\n+ sw_mm_vth0_{MODEL} = 8.2e-3\n", "no model applies"),
], ids=["no_factor", "no_coefficient", "twice", "unused"])
def test_garbled_model_files_are_refused(tmp_path, monkeypatch, text, words):
    fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(GaugeError) as error:
        kit.mismatch_coefficients("sky130", [MODEL])
    print(f"refused: {error.value}")
    assert words in str(error.value)


# Inlined model sections

def test_inlined_section_matches_the_library(tmp_path):
    """An NMOS operating point with '.lib' and with the inlined section gives the same current."""
    lib = kit.model_library("sky130")
    body = ["v1 d 0 3.3", "X1 d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5", ".op", ".print op i(v1)", ".end"]
    currents = {}
    for name, header in (("lib", f".lib {lib} ss"), ("inlined", kit.corner_models(str(lib), "ss"))):
        log = spice.run_deck("\n".join([f"* {name}", header, *body]), tmp_path / name)
        currents[name] = float(re.search(r"v1#branch\s+(\S+)", log).group(1))
    print(f"diode-connected NMOS at ss: {currents}")
    assert currents["lib"] == currents["inlined"]


def test_inlined_section_has_whole_paths(cases):
    text = kit.corner_models(str(cases / "models_two_sections.lib"), "good")
    print(text)
    assert f".include {cases / 'models_two_sections.lib'}" in text
    assert ".param corner_factor=1" in text


@pytest.mark.parametrize("section, words", [
    ("odd", "cannot inline"), ("open", "no whole section"), ("nosection", "no whole section"),
], ids=["unknown_line", "no_endl", "missing"])
def test_inlined_section_refuses(cases, section, words):
    with pytest.raises(GaugeError, match=words):
        kit.corner_models(str(cases / "models_two_sections.lib"), section)


def test_inlined_section_refuses_a_missing_library(tmp_path):
    with pytest.raises(GaugeError, match="cannot be read"):
        kit.corner_models(str(tmp_path / "nokit.lib"), "tt")

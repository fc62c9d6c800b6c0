"""Ring sizing file and ring bench figures."""

import json

import pytest

from obelisk_gauge import post, ring
from obelisk_gauge.errors import GaugeError
from edits import setter

NS = 1e-9
PS = 1e-12
SIZING_NAME = "ring_sizing.json"
POINT = ("tt", 27, 3.3)
POINT_TEXT = "tt,27,3.3"

# Synthetic ring bench: T = T_ref + C * 23 ps/fF with C_X = 100 fF (0.33 pC at 3.3 V), except the
# 50 fF ring, which runs as if it held 51 fF and so reads 2 % high. Every crossing has six
# significant digits, as ngspice prints them.
T_REF_S = 36 * NS
SHIFT_S_PER_FF = 23 * PS
C_X_FF = 100.0
CX_CHARGE_C = -0.33e-12
CX_VOLTS = 3.3
AS_IF_FF = {"x": C_X_FF, "20": 20.0, "50": 51.0, "100": 100.0, "200": 200.0}
ERR_PCT = 2.0


@pytest.fixture(scope="module")
def ring_sizing_path(cases):
    return cases / SIZING_NAME


@pytest.fixture(scope="module")
def ring_sizing(ring_sizing_path):
    return ring.load(ring_sizing_path)


# Sizing file

def test_load_committed_sizing(ring_sizing):
    first, last = ring.crossings(ring_sizing)
    print(f"{SIZING_NAME}: {ring_sizing['stages']} stages, divider 2^{ring_sizing['divider_stages']}, "
          f"rings {ring.bench_tags(ring_sizing)}, crossings {first} to {last}")
    tags = ring.bench_tags(ring_sizing)
    assert tags == ["ref", "x", "20", "50", "100", "200"], f"the synthetic logs assume other rings than {tags}"
    assert ring_sizing["bench"]["measure_periods"] == 2, "the synthetic logs assume two measured periods"


SIZING_FAULTS = {
    "stages_even": setter(("stages",), 26),
    "stages_3": setter(("stages",), 3),
    "divider_stages_0": setter(("divider_stages",), 0),
    "no_mux_n": lambda data: data["devices"].pop("mux_n"),
    "range_equal": setter(("range", "c_min_fF"), 200.0),
    "range_reversed": setter(("range", "c_min_fF"), 250.0),
    "no_predictions": lambda data: data.pop("predictions"),
    "empty_predictions": setter(("predictions",), {}),
    "loads_empty": setter(("bench", "loads_fF"), []),
    "loads_text": setter(("bench", "loads_fF"), "20,50"),
    "loads_fraction": setter(("bench", "loads_fF"), [20, 50.5]),
    "loads_repeated": setter(("bench", "loads_fF"), [20, 50, 20]),
    "loads_zero": setter(("bench", "loads_fF"), [0, 50]),
    "measure_periods_0": setter(("bench", "measure_periods"), 0),
}


@pytest.mark.parametrize("fault", sorted(SIZING_FAULTS))
def test_load_refuses(ring_sizing_path, tmp_path, fault):
    data = json.loads(ring_sizing_path.read_text())
    SIZING_FAULTS[fault](data)
    path = tmp_path / "ring_monitor.json"
    path.write_text(json.dumps(data, indent=1))
    with pytest.raises(GaugeError) as caught:
        ring.load(path)
    print(f"{fault}: {caught.value}")


def test_prediction_at(ring_sizing):
    entry = ring.prediction_at(ring_sizing, *POINT)
    print(f"tt, 27 C, 3.3 V: f_ref {entry['f_ref_hz']:g} Hz, f_x {entry['f_x_hz']:g} Hz, C_X {entry['c_x_fF']} fF")
    assert entry is ring_sizing["predictions"]["tt/27/3.3"], "prediction_at found another entry"


@pytest.mark.parametrize("point", [("tt", 27, 1.8), ("tt", 26, 3.3), ("sf", 27, 3.3)],
                         ids=["vdd", "temp", "process"])
def test_prediction_at_refuses(ring_sizing, point):
    with pytest.raises(GaugeError) as caught:
        ring.prediction_at(ring_sizing, *point)
    print(f"{point}: {caught.value}")


# Bench logs

def synthetic_periods():
    return {tag: T_REF_S + SHIFT_S_PER_FF * AS_IF_FF.get(tag, 0.0) for tag in ("ref", *AS_IF_FF)}


def crossing_lines(sizing):
    """{measure name: log line} of a ring bench with every ring at its synthetic period."""
    periods = synthetic_periods()
    count = sizing["bench"]["measure_periods"]
    lines = {
        "cx_charge": f"cx_charge           =  {CX_CHARGE_C:e} from=  0.000000e+00 to=  1.900000e-09",
        "cx_volts": f"cx_volts            =  {CX_VOLTS:e}",
    }
    for index, tag in enumerate(ring.bench_tags(sizing)):
        start = (10 + index) * NS
        lines[f"start_{tag}"] = f"{f'start_{tag}':<20}=  {start:e}"
        lines[f"stop_{tag}"] = f"{f'stop_{tag}':<20}=  {start + count * periods[tag]:e}"
    return lines


def write_log(folder, lines, trailer=True):
    body = "\n".join(lines.values() if isinstance(lines, dict) else lines)
    text = ("\nCircuit: * ring bench of ring_monitor\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
            "  Measurements for Transient Analysis\n\n" + body)
    if trailer:
        text += "\n\nTotal analysis time (seconds) = 4.1\n\nTotal elapsed time (seconds) = 4.3 \n"
    path = folder / "run.log"
    path.write_text(text)
    return path


def test_ring_frequencies(ring_sizing, tmp_path):
    frequencies, c_x = post.ring_frequencies(write_log(tmp_path, crossing_lines(ring_sizing)), ring_sizing)
    print(f"frequencies {frequencies}, C_X {c_x:.6g} F")
    for tag, period in synthetic_periods().items():
        assert frequencies[tag] == pytest.approx(1 / period, rel=1e-9), f"ring {tag} runs at {frequencies[tag]} Hz"
    assert c_x == pytest.approx(C_X_FF * 1e-15, rel=1e-9), f"C_X is {c_x} F"


def test_ring_figures_by_hand(ring_sizing, tmp_path):
    figures = post.ring_figures(write_log(tmp_path, crossing_lines(ring_sizing)), ring_sizing, POINT)
    print(f"figures {figures}")

    # Gap of every ring to the sizing's predictions at tt, 27 C, 3.3 V
    prediction = ring_sizing["predictions"]["tt/27/3.3"]
    predicted = {"ref": prediction["f_ref_hz"], "x": prediction["f_x_hz"], **prediction["f_dut_hz"]}
    gaps = {tag: abs(1 / period - predicted[tag]) / predicted[tag] * 100
            for tag, period in synthetic_periods().items()}
    print(f"gaps by hand {gaps} %; reading error by hand {ERR_PCT} % at 50 fF")

    assert figures["err_pct"] == pytest.approx(ERR_PCT, abs=1e-6), f"err_pct is {figures['err_pct']}"
    assert figures["freq_gap_pct"] == pytest.approx(max(gaps.values()), abs=1e-6), \
        f"freq_gap_pct is {figures['freq_gap_pct']}, by hand {max(gaps.values())}"
    assert figures["f_ref_mhz"] == pytest.approx(1e-6 / T_REF_S, rel=1e-9), f"f_ref is {figures['f_ref_mhz']} MHz"
    assert figures["c_x_ff"] == pytest.approx(C_X_FF, rel=1e-9), f"C_X is {figures['c_x_ff']} fF"


def test_ring_figures_read_period_shifts(ring_sizing, tmp_path):
    # A reading from frequency differences would put the 200 fF ring 5.7 % low
    figures = post.ring_figures(write_log(tmp_path, crossing_lines(ring_sizing)), ring_sizing, POINT)
    f = {tag: 1 / period for tag, period in synthetic_periods().items()}
    by_frequency = max(abs(C_X_FF * (f["ref"] - f[tag]) / (f["ref"] - f["x"]) - float(tag)) / float(tag) * 100
                       for tag in ("20", "50", "100", "200"))
    print(f"err_pct {figures['err_pct']:.6f} %; from frequency differences it would be {by_frequency:.6f} %")
    assert by_frequency > ERR_PCT + 3, f"the frequency-difference reading gives {by_frequency} %, too near"
    assert abs(figures["err_pct"] - by_frequency) > 3, f"err_pct {figures['err_pct']} follows frequency differences"


def replace(name, line):
    def change(lines):
        lines[name] = line
        return lines
    return change


def drop(name):
    def change(lines):
        del lines[name]
        return lines
    return change


def twice(name):
    def change(lines):
        return [*lines.values(), lines[name]]
    return change


def cut_before(name, keep):
    """The log up to the first keep characters of the line of name."""
    def change(lines):
        names = list(lines)
        kept = [lines[key] for key in names[:names.index(name)]]
        return [*kept, lines[name][:keep]]
    return change


def stop_before_start(lines):
    lines["stop_20"] = "stop_20             =  9.000000e-09"
    return lines


LOG_FAULTS = {
    "missing_crossing": drop("stop_200"),
    "cut_between_lines": cut_before("start_200", 8),
    "printed_twice": twice("start_x"),
    "stop_before_start": stop_before_start,
    "stop_at_start": replace("stop_x", "stop_x              =  1.100000e-08"),
    "failed_word": replace("stop_50", "stop_50             =  failed"),
    "not_a_number": replace("start_100", "start_100           =  1.2.3e-08"),
    "nan": replace("start_ref", "start_ref           =  nan"),
    "no_cx_volts": drop("cx_volts"),
    "no_cx_charge": drop("cx_charge"),
    "zero_cx_volts": replace("cx_volts", "cx_volts            =  0.000000e+00"),
    "positive_cx_charge": replace("cx_charge", "cx_charge           =  3.300000e-13 from=  0.000000e+00 "
                                               "to=  1.900000e-09"),
}


@pytest.mark.parametrize("fault", sorted(LOG_FAULTS))
def test_ring_figures_refuse(ring_sizing, tmp_path, fault):
    lines = LOG_FAULTS[fault](crossing_lines(ring_sizing))
    path = write_log(tmp_path, lines, trailer=not fault.startswith("cut"))
    with pytest.raises(GaugeError) as caught:
        post.ring_figures(path, ring_sizing, POINT)
    print(f"{fault}: {caught.value}")


def test_ring_figures_refuse_cut_in_number(ring_sizing, tmp_path):
    lines = crossing_lines(ring_sizing)
    last = lines["stop_200"]
    print(f"last line {last!r}, cut to {last[:-1]!r}")
    lines["stop_200"] = last[:-1]
    with pytest.raises(GaugeError) as caught:
        post.ring_figures(write_log(tmp_path, lines, trailer=False), ring_sizing, POINT)
    print(f"cut inside a number: {caught.value}")


@pytest.mark.parametrize("name, share, refused", [
    ("stop_200", 1 + 1e-6, True), ("stop_200", 1.0, False), ("start_ref", 0.0, True), ("start_ref", -1.0, True),
], ids=["just_past_the_run", "at_the_run_end", "at_zero", "negative"])
def test_crossing_outside_the_run_is_refused(ring_sizing, tmp_path, name, share, refused):
    stop = ring_sizing["bench"]["stop_ns"] * NS
    lines = crossing_lines(ring_sizing)
    value = stop * share if name.startswith("stop") else share * NS
    lines[name] = f"{name:<20}=  {value:.9e}"
    path = write_log(tmp_path, lines)
    print(f"{name} at {value:.9e} s, run {stop:.9e} s")
    if not refused:
        post.ring_frequencies(path, ring_sizing)
        return
    with pytest.raises(GaugeError) as caught:
        post.ring_frequencies(path, ring_sizing)
    print(caught.value)
    assert "lies outside the run" in str(caught.value)


def test_ring_figures_missing_log(ring_sizing, tmp_path):
    with pytest.raises(GaugeError) as caught:
        post.ring_figures(tmp_path / "run.log", ring_sizing, POINT)
    print(f"no log: {caught.value}")


# Post script

def test_main_prints_figures(ring_sizing, ring_sizing_path, tmp_path, capsys):
    log = write_log(tmp_path, crossing_lines(ring_sizing))
    code = post.main(["ring", "--log", str(log), "--sizing", str(ring_sizing_path), "--point", POINT_TEXT])
    out, err = capsys.readouterr()
    print(out + err)
    assert code == 0, f"post ring returned {code}: {err}"
    for name in ("err_pct", "freq_gap_pct"):
        assert any(line.startswith(f"{name} = ") for line in out.splitlines()), f"no {name} line in {out!r}"


def test_main_refuses_garbled_log(ring_sizing, ring_sizing_path, tmp_path, capsys):
    lines = [line.replace("e-0", "x-0") for line in crossing_lines(ring_sizing).values()]
    log = write_log(tmp_path, lines)
    code = post.main(["ring", "--log", str(log), "--sizing", str(ring_sizing_path), "--point", POINT_TEXT])
    out, err = capsys.readouterr()
    print(out + err)
    assert code != 0, "post ring returned 0 on a garbled log"
    assert "error:" in err, f"post ring gave no error message: {err!r}"

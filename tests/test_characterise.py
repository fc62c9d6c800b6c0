"""Sizing run handling with a stand-in ngspice."""

import pytest

from obelisk_gauge import characterise
from obelisk_gauge.errors import GaugeError

DECK = "* stand-in\n.options {options}\n.end\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice on PATH that stops on a time step too small unless the deck holds the key."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(key, failure="doAnalyses: TRAN:  Timestep too small; time = 1e-9"):
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n"
                          f"if grep -q '{key}' \"$2\"; then echo 'a = 1.5'; exit 0; fi\n"
                          f"echo '{failure}'; exit 1\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")

    return install


def run(tmp_path, options):
    lines = []
    values = characterise.run_points({"tt/27/3.3": (DECK.format(options=options), ["a"])}, tmp_path / "runs",
                                     1, "test", lines.append)
    for line in lines:
        print(line)
    return values, lines


def test_stalled_run_is_run_again_with_the_next_setting(tmp_path, fake_ngspice):
    fake_ngspice("gmin=1e-13")
    values, lines = run(tmp_path, characterise.TIMING_OPTIONS)
    assert values == {"tt/27/3.3": {"a": 1.5}}
    retries = [line for line in lines if "running again" in line]
    assert len(retries) == 2, f"expected two retries, saw {retries}"


def test_run_that_stalls_every_time_fails(tmp_path, fake_ngspice):
    fake_ngspice("never-in-a-deck")
    with pytest.raises(GaugeError) as error:
        run(tmp_path, characterise.TIMING_OPTIONS)
    print(f"refused: {error.value}")
    assert "each fallback" in str(error.value)


def test_other_failure_is_not_retried(tmp_path, fake_ngspice):
    fake_ngspice("trtol=1", failure="Error: unknown subckt")
    with pytest.raises(GaugeError):
        run(tmp_path, characterise.TIMING_OPTIONS)
    log = (tmp_path / "runs" / "tt_27_3.3" / "run.sp").read_text()
    assert "trtol=1" not in log, "a failure other than a stalled step was run again"


# Garbled logs of the sizing runs

@pytest.mark.parametrize("log, words", [
    ("a = 1.5\n", "no value for b"),
    ("a = 1.5\nb = abc\n", "'b' has no number"),
    ("a = 1.5\nb = inf\n", "'b' is inf"),
    ("a = 1.5\nb = 2\na = 1.5\n", "'a' is printed twice"),
], ids=["missing", "text", "infinite", "twice"])
def test_garbled_log_is_refused(log, words):
    with pytest.raises(GaugeError) as error:
        characterise.read_values(log, ["a", "b"], "test log")
    print(f"refused: {error.value}")
    assert words in str(error.value)

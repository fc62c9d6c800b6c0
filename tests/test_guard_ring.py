"""Guard-ring check of the branch devices."""

import re
import shutil
import subprocess

import pytest

TAP_WIDTH = 0.29


@pytest.fixture(scope="module")
def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH"
    return path


@pytest.fixture
def check(klayout, root):
    """Return a function that runs the check on a GDS and gives its exit code and output."""

    def run(gds, top="cbcm_pair"):
        print(f"checking {gds.name}, cell {top}")
        result = subprocess.run(
            [klayout, "-b", "-r", str(root / "layout" / "check_guard_ring.py"), "-rd", f"gds={gds}", "-rd", f"top={top}"],
            cwd=root, capture_output=True, text=True, timeout=120,
        )
        print(result.stdout + result.stderr)
        return result.returncode, result.stdout

    return run


@pytest.fixture
def pair(klayout, cases, tmp_path):
    """Return a function that writes a synthetic pair with the given faults into tmp_path."""

    def write(name="pair", **options):
        path = tmp_path / f"{name}.gds"
        defines = [f"out={path}"] + [f"{key}={value}" for key, value in options.items()]
        command = [klayout, "-b", "-r", str(cases / "guard_ring_layouts.py")]
        for define in defines:
            command += ["-rd", define]
        print(f"writing {path.name} with {options or 'intact rings'}")
        subprocess.run(command, check=True, capture_output=True, text=True, timeout=120)
        assert path.is_file(), f"the generator wrote no {path}"
        return path

    return write


def device_lines(output):
    return [line for line in output.splitlines() if re.match(r"guard-ring: M[NP][DR] ", line)]


def worst(output):
    found = re.search(r"^guard-ring: FAIL: .*worst (M[NP][DR]) \(gap ([0-9.]+) um\)", output, re.MULTILINE)
    assert found, "the verdict names no worst device"
    return found.group(1), float(found.group(2))


def test_intact_rings_pass(pair, check):
    code, output = check(pair())
    assert code == 0
    assert len(device_lines(output)) == 4
    assert all(line.endswith(", pass") for line in device_lines(output))
    assert "guard-ring: PASS:" in output


@pytest.mark.parametrize("device, ring", [("MND", "p-tap"), ("MPR", "n-tap")])
def test_gap_of_one_tap_width_fails(pair, check, device, ring):
    code, output = check(pair(gaps=f"{device}:{TAP_WIDTH}"))
    assert code == 1
    assert f"guard-ring: FAIL {device}: no closed {ring} ring (largest gap {TAP_WIDTH:.3f} um at" in output
    failing = {line.split()[2].rstrip(":") for line in output.splitlines() if line.startswith("guard-ring: FAIL M")}
    assert failing == {device}
    assert worst(output) == (device, pytest.approx(TAP_WIDTH))


@pytest.mark.parametrize("device, ring, found", [("MNR", "p-tap", "n-tap"), ("MPD", "n-tap", "p-tap")])
def test_wrong_tap_type_fails(pair, check, device, ring, found):
    code, output = check(pair(wrong=device))
    assert code == 1
    assert f"guard-ring: FAIL {device}: no {ring} ring (a closed {found} ring instead)" in output


def test_missing_ring_fails(pair, check):
    code, output = check(pair(missing="MPD"))
    assert code == 1
    assert "guard-ring: FAIL MPD: no n-tap ring (no n-tap within" in output
    assert re.search(r"worst MPD \(no ring\)", output)


@pytest.mark.parametrize("gaps, expected", [
    ({"MND": TAP_WIDTH, "MPR": 2 * TAP_WIDTH}, "MPR"),
    ({"MND": 2 * TAP_WIDTH, "MPR": TAP_WIDTH}, "MND"),
])
def test_worst_device_follows_the_larger_gap(pair, check, gaps, expected):
    code, output = check(pair(gaps=",".join(f"{name}:{gap}" for name, gap in gaps.items())))
    assert code == 1
    for name, gap in gaps.items():
        assert f"guard-ring: FAIL {name}: no closed" in output
        assert re.search(rf"^guard-ring: {name} .* gap {gap:.3f} um at", output, re.MULTILINE)
    assert worst(output) == (expected, pytest.approx(max(gaps.values())))


def test_open_li_over_a_closed_ring_fails(pair, check):
    code, output = check(pair(li_gaps="MND:0.17"))
    assert code == 1
    assert "guard-ring: FAIL MND: li1 over the ring open (largest gap 0.170 um at" in output
    assert "no closed p-tap ring" not in output


def test_side_without_contacts_fails(pair, check):
    code, output = check(pair(bare="MNR:top"))
    assert code == 1
    assert "guard-ring: FAIL MNR: no ring contacts on the top side" in output


def test_ring_on_another_net_fails(pair, check):
    code, output = check(pair(source="MPD:VDD_REF"))
    assert code == 1
    assert "guard-ring: FAIL MPD: ring on VDD_REF, not VDD_DUT" in output


def test_missing_gds_fails(check, tmp_path):
    code, output = check(tmp_path / "absent.gds")
    assert code == 2
    assert "guard-ring: FAIL: check could not run: no GDS at" in output


def test_junk_gds_fails(check, tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(256)) * 8)
    code, output = check(junk)
    assert code == 2
    assert "guard-ring: FAIL: check could not run: cannot read" in output


def test_truncated_gds_fails(pair, check, tmp_path):
    whole = pair().read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    print(f"kept {len(whole) // 2} of {len(whole)} bytes")
    code, output = check(cut)
    assert code == 2
    assert "guard-ring: FAIL: check could not run: cannot read" in output


def test_missing_top_cell_fails(pair, check):
    code, output = check(pair(), top="cbcm_other")
    assert code == 2
    assert "has no cell cbcm_other" in output


@pytest.mark.parametrize("options, found", [
    ({"drop": "MPR"}, "MND MNR MPD"),
    ({"extra": 1}, "MND MND MNR MPD MPD MPR"),
])
def test_other_than_four_branch_devices_fails(pair, check, options, found):
    code, output = check(pair(**options))
    assert code == 2
    assert f"expected the branch devices MND MNR MPD MPR, found {found}" in output


def test_built_layout_passes(check, root):
    print("make layout")
    subprocess.run(["make", "-s", "layout"], cwd=root, check=True)
    code, output = check(root / "build" / "layout" / "cbcm_pair.gds")
    assert code == 0
    lines = device_lines(output)
    assert sorted(line.split()[1] for line in lines) == ["MND", "MNR", "MPD", "MPR"]
    assert all(line.endswith(", pass") for line in lines)
    assert "guard-ring: PASS:" in output

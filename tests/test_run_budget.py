"""ngspice run count of the sign-off configuration."""

import itertools
import tomllib
from collections import defaultdict

import pytest

# Runs of one sign-off, per bench, and of the fault copies
BENCH_BUDGET = {"offset": 27, "linearity": 27, "charge": 27, "mismatch": 40, "ring": 27, "real_dut": 27}
MAIN_BUDGET = 175
FAULT_BUDGET = 162
LIST_TABLES = ("corner", "spec", "bench", "cell", "fault")


def load_config(path, root):
    """Read a configuration with its included files, paths from root."""
    data = tomllib.loads(path.read_text())
    included = data.pop("include", [])
    if isinstance(included, str):
        included = [included]
    for relative in included:
        part = load_config(root / relative, root)
        for key, value in part.items():
            if key in LIST_TABLES:
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data


def row_points(row, corners):
    """Set of (corner, setting, sample) at which a row is simulated."""
    samples = row.get("samples")
    names = row.get("corners")
    if names is not None:
        chosen = [corner for corner in corners if corner["name"] in names]
        unknown = set(names) - {corner["name"] for corner in chosen}
        assert not unknown, f"row {row['name']} names unknown corners {sorted(unknown)}"
    elif samples:
        # Sample at the typical corner
        chosen = [corner for corner in corners if corner["process"] == "tt"]
    else:
        chosen = corners
    at = row.get("at", {})
    keys = sorted(at)
    values = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    points = set()
    for corner in chosen:
        for combination in itertools.product(*values):
            setting = {"temp": corner["temp"], "vdd": corner["vdd"], **corner.get("params", {})}
            setting.update(zip(keys, combination))
            frozen = tuple(sorted((key, str(value)) for key, value in setting.items()))
            for sample in range(samples) if samples else [None]:
                points.add((corner["name"], frozen, sample))
    return points


def count_runs(config):
    """Return ({bench: runs}, {fault: runs}) that a configuration asks for."""
    corners = config.get("corner", [])
    cells = {cell["name"] for cell in config.get("cell", [])}
    rows = {row["name"]: row for row in config.get("spec", [])}

    # Merge row points per bench
    bench_points = defaultdict(set)
    for row in config.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench in cells:
            continue
        bench_points[bench] |= row_points(row, corners)

    # Count each fault's row
    fault_runs = {}
    for fault in config.get("fault", []):
        aim = fault.get("fails", "")
        if "command" in fault or not aim.startswith("spec:"):
            continue
        row_name = aim.removeprefix("spec:")
        assert row_name in rows, f"fault {fault.get('name')} aims at an unknown row {row_name}"
        fault_runs[fault.get("name", fault.get("patch"))] = len(row_points(rows[row_name], corners))
    return {bench: len(points) for bench, points in bench_points.items()}, fault_runs


def over_budget(bench_runs, fault_runs):
    """Return a message for each budget that the counts exceed."""
    messages = []
    for bench, runs in sorted(bench_runs.items()):
        if bench not in BENCH_BUDGET:
            messages.append(f"bench {bench}: {runs} runs and no budget line")
        elif runs > BENCH_BUDGET[bench]:
            messages.append(f"bench {bench}: {runs} runs, budget {BENCH_BUDGET[bench]}")
    main = sum(bench_runs.values())
    if main > MAIN_BUDGET:
        messages.append(f"main sign-off: {main} runs, budget {MAIN_BUDGET}")
    faults = sum(fault_runs.values())
    if faults > FAULT_BUDGET:
        messages.append(f"fault copies: {faults} runs, budget {FAULT_BUDGET}")
    return messages


def report(name, bench_runs, fault_runs):
    print(f"{name}: benches {dict(sorted(bench_runs.items()))}, main {sum(bench_runs.values())}; "
          f"faults {fault_runs}, total {sum(fault_runs.values())}")


def test_project_configuration_within_budget(root):
    config = load_config(root / "signoff" / "gauge.toml", root)
    bench_runs, fault_runs = count_runs(config)
    report("signoff/gauge.toml", bench_runs, fault_runs)

    # Show the written benches
    written = {bench["name"] for bench in config.get("bench", [])}
    now = {bench: runs for bench, runs in bench_runs.items() if bench in written}
    print(f"  benches written now: {now}, {sum(now.values())} runs")

    messages = over_budget(bench_runs, fault_runs)
    assert not messages, "signoff/gauge.toml is over its run budget: " + "; ".join(messages)


@pytest.mark.parametrize("case, benches, faults", [
    ("budget_at_limit.toml", {"offset": 27, "mismatch": 40}, 162),
    ("budget_overlap.toml", {"offset": 27}, 0),
    ("budget_new_bench.toml", {"sweep": 1}, 0),
    ("budget_over_points.toml", {"offset": 28, "mismatch": 40}, 162),
    ("budget_over_samples.toml", {"offset": 27, "mismatch": 41}, 162),
    ("budget_over_faults.toml", {"offset": 27, "mismatch": 40}, 189),
])
def test_counter_on_cases(root, cases, case, benches, faults):
    config = load_config(cases / case, root)
    bench_runs, fault_runs = count_runs(config)
    report(case, bench_runs, fault_runs)
    assert bench_runs == benches, f"{case}: counted {bench_runs}, expected {benches}"
    assert sum(fault_runs.values()) == faults, f"{case}: counted {sum(fault_runs.values())} fault runs, expected {faults}"

    # Recount in reverse order
    config["spec"].reverse()
    assert count_runs(config)[0] == benches, f"{case}: the count depends on the order of the rows"


@pytest.mark.parametrize("case, words", [
    ("budget_at_limit.toml", None),
    ("budget_overlap.toml", None),
    ("budget_new_bench.toml", "bench sweep: 1 runs and no budget line"),
    ("budget_over_points.toml", "bench offset: 28 runs, budget 27"),
    ("budget_over_samples.toml", "bench mismatch: 41 runs, budget 40"),
    ("budget_over_faults.toml", "fault copies: 189 runs, budget 162"),
])
def test_budget_check_on_cases(root, cases, case, words):
    messages = over_budget(*count_runs(load_config(cases / case, root)))
    print(f"{case}: {messages or 'within budget'}")
    if words is None:
        assert not messages, f"{case} is within every budget, yet: {messages}"
    else:
        assert messages == [words], f"{case} should fail only with '{words}', got {messages}"


def test_main_budget_is_the_sum_of_bench_budgets():
    print(f"bench budgets {BENCH_BUDGET} add up to {sum(BENCH_BUDGET.values())}")
    assert sum(BENCH_BUDGET.values()) == MAIN_BUDGET, "the bench budgets do not add up to the main budget"

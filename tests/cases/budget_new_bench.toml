# A bench with no budget line
include = "tests/cases/budget_corners.toml"

[[bench]]
name = "sweep"
deck = "build/benches/sweep.sp"

[[spec]]
name = "sweep_gain"
figure = "sweep.gain"
max = 1
corners = ["tt"]
reason = "a typical check only"

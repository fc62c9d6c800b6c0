# One fault copy too many
include = "tests/cases/budget_corners.toml"

[[bench]]
name = "offset"
deck = "build/benches/offset.sp"

[[bench]]
name = "mismatch"
deck = "build/benches/mismatch.sp"

[[spec]]
name = "zero_offset"
figure = "offset.zero_raw"
max = 2
at = {temp = [-40, 27, 125], vdd = [2.97, 3.3, 3.63]}

[[spec]]
name = "error_10f"
figure = "offset.err_10f"
min = -1
max = 1
at = {temp = [-40, 27, 125], vdd = [2.97, 3.3, 3.63]}

[[spec]]
name = "mismatch_50f"
figure = "mismatch.err_50f"
max = 1.5
statistic = "3sigma"
samples = 40

[[spec]]
name = "mismatch_50f_each"
figure = "mismatch.err_50f"
min = -1.5
max = 1.5
samples = 40

[[fault]]
name = "first"
patch = "tests/faults/first.patch"
fails = "spec:zero_offset"

[[fault]]
name = "second"
patch = "tests/faults/second.patch"
fails = "spec:zero_offset"

[[fault]]
name = "third"
patch = "tests/faults/third.patch"
fails = "spec:zero_offset"

[[fault]]
name = "fourth"
patch = "tests/faults/fourth.patch"
fails = "spec:error_10f"

[[fault]]
name = "fifth"
patch = "tests/faults/fifth.patch"
fails = "spec:error_10f"

[[fault]]
name = "sixth"
patch = "tests/faults/sixth.patch"
fails = "spec:error_10f"

[[fault]]
name = "own_check"
build = "true"
command = "python3 layout/check.py"
says = "ring missing"

[[fault]]
name = "seventh"
patch = "tests/faults/seventh.patch"
fails = "spec:zero_offset"

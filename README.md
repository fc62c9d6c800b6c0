# obelisk-gauge

obelisk-gauge is an on-chip capacitance monitor for SKY130. Its block, `cbcm_pair`, is a
charge-based capacitance measurement (CBCM) pair at 3.3 V on nfet_g5v0d10v5 and
pfet_g5v0d10v5. A tester drives two 1.8 V phases and reads two DC supply currents, and the
capacitance on the DUT pin is

    C = (I_DUT - I_ref) / (Vdd f)

The Python package `obelisk_gauge` sizes the block from the kit's device data, writes its
schematic and testbenches from templates, and a Magic script draws its layout from the same
sizing file. `make` runs these steps in order: size, netlist, ring, layout.

Its second block, `ring_monitor`, reads a capacitor as the slowing of a ring oscillator,
counted on one pin (see Ring-oscillator monitor). It is sized and benched on its
schematic; it has no layout in this release.

## Set-up and use

You need ngspice, Magic, netgen, KLayout, Icarus Verilog (iverilog and vvp), xschem,
OpenVAF, GNU make, Python 3.11 or newer with its venv module, and the sign-off command
`signoff` on the PATH, and the sky130A kit under `$PDK_ROOT`. `signoff` judges what the
project builds. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`.

On a fresh clone, either command below does all the set-up itself. Nothing has to run first.

| Command | What it does |
|---|---|
| `make run` | sizes the pair and the ring monitor, builds every view into `build/`, runs `signoff run signoff/gauge.toml`, which prints the specification table, then sets the mismatch spread against the sizing (`obelisk-gauge spread`), and repeats signoff's verdict as its last line |
| `make test` | runs the pytest suite, the Icarus check of the phase logic and the guard-ring check, then `make run`, writes a datasheet from that run into `build/datasheet/`, then prints `signoff/pending` |

Both first run `.ci/check-setup`, which stops with one line that names a missing tool or a
`$PDK_ROOT` without sky130A. They then make the virtual environment `.venv` from
`pyproject.toml` when it is missing or older than `pyproject.toml`, and every Python step
runs in it, never in the system's python3. The CI script `.ci/run` calls the same check and
then `make test`.

The Python packages are the ones the tool imports:

| Package | Used for |
|---|---|
| numpy | the best-fit line and its residual, the band interpolation of the estimator, the mismatch spread |
| scipy | the chi-square band of the mismatch σ |
| jinja2 | the schematic, bench and sizing decks, rendered from `obelisk_gauge/templates/` |
| spicelib | reading the raw file of the datasheet's timing diagram |
| matplotlib | the datasheet's plots |
| pytest | the test suite (the `test` extra) |

### Run time

The newest two-core figures are from a clean clone of commit 8a1b90e with HOME empty, run
with `taskset -c 6,7` while the `.ci/run` of two other clones used six other cores for all
but its last seven minutes. The whole CI took 3049 s (50 min 49 s), within the 60 minutes
that a two-core machine allows. The crossings tests of pytest took 14.3 CPU s and the
datasheet tests of the crossings inputs 7 CPU s, timed alone with `/usr/bin/time`, and
`make crossings` stays outside CI. The run of commit 7ceb5f0 took 3460 s (57 min 40 s) in the
same way, and its signoff spec checks took 1665 s against 1177 s on commit 1271ff7, so the
load of the machine moves these figures by minutes. In the run of 7ceb5f0 the prove tests of
pytest took 105 CPU s when timed alone, and `make prove` took 120 CPU s (pair 24 CPU s, ring
96 CPU s), about 70 s on two cores, because each prove runs its two points side by side. Its pytest holds the pair's sizing,
which the step guide of commit 3fc0f5d made shorter. The specification's checks run 175 spec
runs (27 offset, 27 linearity, 27 charge, 40 mismatch samples, 27 ring and 27 real_dut) and
eight faults, each of those on a pair row run at all 27 points. Commits 1271ff7 and e4f9c19
ran the same way beside other runs. The
columns of commit 002ecd8, before the real_dut bench, ran at the same time on separate
cores of one eight-core machine: `.ci/run` on two cores, `.ci/run` on three cores, and
`make run` alone, as a new user would run it, on three other cores.

| Part | 8a1b90e, `.ci/run`, two cores | 7ceb5f0, `.ci/run`, two cores | 1271ff7, `.ci/run`, two cores | e4f9c19, `.ci/run`, two cores | 002ecd8, `.ci/run`, two cores | 002ecd8, `.ci/run`, three cores | 002ecd8, `make run`, three cores |
|---|---|---|---|---|---|---|---|
| virtual environment | 19 s | 26 s | 17 s | 17 s | 29 s | 24 s | 25 s |
| pytest, with both sizings | 747 s | 923 s | 615 s | 885 s | 1027 s | 826 s | not run |
| pair and ring sizing | in pytest | in pytest | in pytest | in pytest | in pytest | in pytest | 424 s and 96 s |
| `make prove` | 165 CPU s, about 90 s | about 70 s, from its CPU s | not run | not run | not run | not run | not run |
| signoff spec, with the ring and real_dut benches | 1449 s | 1665 s | 1177 s | 1359 s | 1476 s | 976 s | 959 s |
| signoff faults | 719 s | 760 s | 640 s | 737 s | 896 s | 690 s | 711 s |
| whole run | 3049 s | 3460 s | 2458 s | 3008 s | 3441 s | 2531 s | 2219 s |

The runs of 002ecd8 shared the machine with more busy cores, so the two two-core columns
are not a like-for-like comparison.

Each post script and command loads numpy with its BLAS on one thread, and loads scipy and
spicelib only where they are used. On commit ac833a8, before that, the package's import cost
2.75 CPU s in every command and 0.89 CPU s in every post script (`/usr/bin/time python -c
"import ..."`). Its two CI runs, on two and three cores as for 002ecd8, took 3440 s and 2582 s, and `make run` of
commit 7d2bc3b took 2140 s. The two-core CI of commit 49c543d took 3302 s (pytest 848 s,
spec 1575 s, faults 845 s).

Each new bench or sizing carries the CPU time of one run, timed with `/usr/bin/time` on
commit 145d717 while other runs shared the machine:

| Run | CPU s of one run | Runs in one CI |
|---|---|---|
| ring bench at tt, 27 °C, 3.3 V (six `ring_core` copies) | 68 | 27 |
| ring sizing (`make ring`, 31 short decks) | 285, 74 s on four jobs | 1 |
| prove of the pair on its schematic (`make prove`, one point) | 12 | 2 |
| prove of the ring on its schematic (`make prove`, one point) | 42 to 69 | 2 |

One run of the real_dut bench at tt, 27 °C, 3.3 V (five test cells, each with its copy for
the reference) took 12.9 CPU s in ngspice and 0.2 CPU s in its post script, timed the same
way on commit 1161e8a on an otherwise idle core. Its 27 runs add about 175 s to a two-core
CI.

The same steps on commit 69a5d8d, before the ring, took 1359 s on two cores. The ring bench
alone adds about 920 s there (27 runs of 68 CPU s over two cores).

At 5 MHz every bench is a count of periods twice as long as at 9.5 MHz, so the benches now
run two measured periods after the two skipped ones instead of four. On the offset deck at
two points the pair was periodic after one period, and shorter windows moved err_10f by less
than 0.004 fF. The tool's decks read the kit's model section inline instead of through
`.lib`, which saves about 3 CPU s on every ngspice run. The pair's sizing costs about
450 CPU s (the 10f:200f run of `make ranges` on commit 3fc0f5d), against about 1,200 CPU s
before. A six-core run of another clean clone of
commit 69a5d8d ran at the same time on the other cores and took 633 s.

## Block ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD_REF | supply | Vdd | reference branch supply and its PMOS n-well, measured by the tester |
| VDD_DUT | supply | Vdd | DUT branch supply and its PMOS n-well, measured by the tester |
| VDDH | supply | Vdd | level shifters and gate drivers |
| VDDL | supply | 1.8 V | level shifter input stage and its n-well |
| VSS | ground | 0 | branch NMOS sources, substrate, DUT return |
| PHP_L | input | 1.8 V | charge phase, high while the branch PMOS conducts |
| PHN_L | input | 1.8 V | discharge phase, high while the branch NMOS conducts |
| DUT | analog | 0 to Vdd | DUT branch node, to the DUT's top terminal (metal3 pad over the node) |
| REF | analog | 0 to Vdd | reference branch node; leave it open or give it a copy of the DUT's lead without the DUT |

The ports are in this order in the schematic, the extracted netlist and the layout.

## Driving the phases

Nothing on the die makes the non-overlap gap. The tester must apply PHP_L and PHN_L with the
timing below, which `make size` chose and wrote to the sizing file
`build/design/cbcm_pair.json`.

| Figure | Value | Source |
|---|---|---|
| frequency f | 5 MHz | `timing.f_hz` of the sizing file |
| gap from PHP_L falling to PHN_L rising, at 0.9 V | 25 ns | `timing.t_nov_ns` of the sizing file |
| gap from PHN_L falling to PHP_L rising, at 0.9 V | 25 ns | `timing.t_nov_ns` of the sizing file |
| input edge, 0 to 100 % | 2 ns (1.6 ns from 10 to 90 %), the edge of every row's runs | `timing.t_input_edge_ns`, from `design/start.json` |
| levels | 0 V and VDDL (1.8 V) | the benches' phase model |

Apply a gap of 16 to 50 ns, a frequency of 2.5 to 5 MHz and input edges of 1 to 5 ns. The
crossings study (`doc/crossings.md`, run of commit 60d91d5) stepped each of them alone, the
others at the table's values, at ss, 125 °C, 2.97 V and at ff, 125 °C, 2.97 V, with the offset
and charge benches on the extracted pair. Every row held over that window. At 15.5 ns the
DUT branch alone read 2.16 fF at zero at ss, past the 2 fF of zero_offset. The gap was
not stepped past 50 ns, where the benches' phase model stops making it, and f and the edges
met no miss within their counts. The window replaces the 24.9 to 33 ns that the sizing
rules' margins gave (rules 3 and 2 in the sizing file), which bound the gate ramps and a
0.1 % settling, not the rows. A gap that closes is not a small error. With the phases
overlapping by 1 ns, the DUT branch alone reads far above its 2 fF limit at zero at every
point (the phase_overlap fault in the datasheet's Planted faults).

The driver paths of the two phases differ in delay, so the gap reaches the 3.3 V branch
gates less their skew. `tests/test_phases.py` measures it at mid-swing on the schematic pair,
driven by the phase model, at the points of slowest and fastest drivers in the sizing file
(`pytest -s tests/test_phases.py` on commit 1d554fc).

| Point | PMOS off to NMOS on | NMOS off to PMOS on |
|---|---|---|
| ss, 125 °C, 2.97 V (slowest drivers) | 25.11 ns | 24.73 ns |
| ff, -40 °C, 3.63 V (fastest drivers) | 24.95 ns | 24.85 ns |

Every bench drives the pair from an XSPICE model of the tester's pattern generator, which
`obelisk-gauge netlist` renders from the sizing file. A d_osc clock, buffered and inverted,
sets a latch of two d_nor gates whose feedback passes through a delay line, so that one phase
rises exactly t_nov after the other falls. Two dac_bridge outputs turn the phases into
ramps of the input edge time between 0 and VDDL at the level shifter inputs. The sizing
tool's own survey and confirmation runs keep plain pulse sources of the same timing on
PHP_L and PHN_L. When the tool chose the former sizing (0.42/0.84 µm branch devices at
9.5 MHz) with the model in those runs, three of the 27 survey points stopped on a
time step too small and passed only with gmin=1e-13. The confirmation's injection figure
also moved by -0.15 to +0.13 % from point to point, which is more than the chosen
candidate's 0.02 % margin, so the model would have rejected it at ss, -40 °C, 2.97 V
(1.108 % against 0.978 % with pulse sources).

The same logic is written in Verilog in `verilog/phase_gen.v`, with its delays in
`build/verilog/phase_timing.vh`, which `obelisk-gauge netlist` also writes.
`make check-phases` runs `verilog/phase_gen_tb.v` in Icarus Verilog. The testbench measures
the gap on both edges and the period of both phases over six periods, and fails if any of
them is 1 ps away from the sizing file or if the phases overlap. The check fails when
iverilog or vvp is missing.

## Reading a tester file

Turn the tester's currents into capacitance with

    obelisk-gauge estimate READINGS.csv --sizing build/design/cbcm_pair.json --out RESULT.csv

Each row of `READINGS.csv` is one structure at one supply. The columns are found by name,
and any others (wafer, die, lot) are copied to the result unchanged.

| Column | Unit | Required |
|---|---|---|
| `site` | name of the structure | yes |
| `vdd_V` | V, the branch supply | yes |
| `f_Hz` | Hz, the phase frequency | yes |
| `i_ref_A` | A, mean current into VDD_REF | yes |
| `i_dut_A` | A, mean current into VDD_DUT | yes |
| `temp_C` | °C, where the tester logs it | no, and a cell may be empty |

The result repeats every input column and adds these:

| Column | Meaning |
|---|---|
| `c_fF` | calibrated reading (I_DUT - I_ref)/(Vdd f) |
| `raw_fF` | DUT branch alone, I_DUT/(Vdd f) |
| `i_ref_low_A`, `i_ref_high_A` | the band of I_ref that the sizing file allows at this Vdd and temperature |
| `flags` | the flags below, separated by spaces, or empty |

| Flag | Raised when | What it usually means |
|---|---|---|
| `iref_low` | I_ref is below its band | REF tied to VDDH or VDD_DUT, a dead reference branch |
| `iref_high` | I_ref is above its band | REF tied to DUT or VSS, the two current channels swapped |
| `below_zero` | c_fF < 0 | REF loaded more than DUT, or the channels swapped |
| `above_range` | c_fF is above the sized range (200 fF) | a DUT out of range, or DUT tied to a supply |
| `vdd_outside` | Vdd is outside 2.97 to 3.63 V | the band is taken at the nearest supply point |
| `temp_outside` | the temperature is outside -40 to 125 °C | the band is taken at the nearest temperature |
| `f_above` | f is above the sizing file's 5 MHz | the node may not settle, so the reading is low |

The band is the sizing file's predicted C_eff at every process, interpolated to the row's Vdd
(and temperature, where one is given), times Vdd·f. It is widened to C_eff/1.1 and C_eff/0.9,
because the predicted_cl row allows the prediction 10 % of error. A flagged row keeps its
reading; judge it before you use it. `tests/test_ref_wiring.py` ties REF to DUT, VDDH, VSS
and VDD_DUT on the schematic pair with 20 fF, at tt, 27 °C, 3.3 V, and checks the flags
of each. REF tied to DUT goes unflagged when the DUT is small. I_ref then rises by half the
DUT only, and at tt, 27 °C, 3.3 V it leaves the band above about 0.35 fF. The test keeps a
0.3 fF case as a known miss.

A missing file, an empty file, a missing column, a value that is not a number, a Vdd or f
that is not positive, and a row of the wrong length each stop the command with a message
that names the line and site. The result file is written only after every row has been read,
so a refused input leaves an earlier result as it was. The command refuses to write its
result over the readings.

## Sizing the pair

    obelisk-gauge size --range 10f:200f [--out build/design/cbcm_pair.json] [--kit sky130] [--jobs N]

`make size` runs this command. It reads the fixed parts of the pair, the width ladder of the
branch devices and the edge-control stages from `design/start.json`, and writes the sizing
file `build/design/cbcm_pair.json`, which every later step reads. Do not edit the sizing file.
To change the design, edit the start file and run `make` again. You can size any range that
the rules allow. A range with min at or above max, a value that is zero, negative or not a
capacitance, a missing `$PDK_ROOT` and a kit that is not installed are refused before any run.

The tool works at 27 points: tt, ss and ff, each at -40, 27 and 125 °C and at 2.97, 3.3 and
3.63 V. It runs ngspice in four stages, one run for each point and one thread for each run.
Each call works in its own run folder beside its output, `OUT.runs/` (for example
`build/design/cbcm_pair.json.runs/`), which it clears when it starts and holds with a lock
while it runs, so a second call on the same output is refused.

| Stage | Circuit | What it measures |
|---|---|---|
| devices | every width of the ladder, NMOS and PMOS alone | device load (junction and overlap), on-resistance at 50 mV, and the off current with the supply across the device at gate offsets of 0, ±10 mV and 0.25 V |
| survey | the chosen branch pairs and every edge-control stage's driver chain | device load, on-resistance, settling of C_max from a full-swing step, gate edge times and delays |
| timing | every candidate's branch, gates driven by ramps rebuilt from the survey, at its own f and gap | charge a period at each load, crowbar charge, node at the end of each phase |
| confirmation | one candidate's drivers, each loading a REF branch and a DUT branch as in the cell | the predictions: charge a period at each load, crowbar charge, phase-end error, threshold sensitivities at rule 6's load |

The branch candidates come from the range. The ladder holds seven widths from 0.42 µm, each
√2 times the last (L 0.5 µm). A pair of an NMOS and a PMOS at least as wide is kept when its
device load plus the wiring allowance stays under rule 4's limit at every point, and when the
settling equation, ln(1000)·R_on·(C_max + C_L), fits within half a period at the frequency
floor. Measured step settling runs 1.0 to 1.6 times the equation, so the pruning takes the
lower figure and drops no pair that might settle. The kept pairs are tried one at a time in
order of device load, each with every edge-control stage, until one candidate meets every
rule (`tried` in the start file). The survey's phases hold the 60 ns probe gap plus twice the
upper settling figure of C_max, and never run faster than 2.5 MHz, so a slow C_max is
measured and not lost. The timing and confirmation runs are counts of the candidate's own
period.

A run's cost follows the edges, not the period. Each timing and confirmation deck carries a
step guide, a PWL source with a corner every 0.5 ns from each input or gate edge until its
ramps have ended and 20 ns more. ngspice lands on every corner, so the step stays short
through the edges, and between them it grows up to 10 ns. A confirmation at 0.2 MHz takes
6215 time points against 4571 at 5 MHz (`tests/test_step_guide.py`). The charges come from
meters: each branch has a capacitor that a B source charges with its supply current, so
ngspice integrates the charge with the circuit. `.meas integ` of the same current moved by
0.008 fC between fixed steps of 0.05 and 0.025 ns, and the meter by 0.0001 fC.

Leakage enters before any timing run. The off device of a branch leaks while the other one
holds the node, from its turn-on to its turn-off at mid-swing, so the tool adds
I_leak/(Vdd·f) to the device and wiring load and judges rule 4 on it before the timing run.
It also judges rule 6 there on the leakage part of σ(Ĉ), from each device's off-current slope
against its gate offset. The timing run's charge a period holds the leakage already, so
C_eff from that run is not given it twice. The confirmation shifts each branch threshold by
0.25 V to find the edge part of σ(Ĉ). Over that shift the off current grows about 150 times
at 125 °C, so the tool takes the off current's change over the shift out of each
sensitivity and puts its slope in.

The frequency floor is where the tester's resolution starts to matter. A tester reads each
supply current to about 0.1 nA, and the reading is the difference of the two, so f must be
high enough that 0.2 nA is at most 1 % of the current of C_min (a third of the 3 % cal_error
limit). At 2.97 V that is 673 kHz for 10 fF, 337 kHz for 20 fF, 135 kHz for 50 fF and 67 kHz
for 100 fF. A candidate below the floor fails rule 5. Above it, a lower f costs no resolution.
The 0.1 nA is an assumed figure for a parametric tester's supply meter, not a measured one.

For each candidate the tool sets the gap t_nov, the smallest gap on a 1 ns grid that clears
the gate ramps, and f, the highest frequency that settles C_max, on a grid of half its decade
(0.5 MHz steps from 1 to 10 MHz, 50 kHz steps from 100 kHz to 1 MHz). It then keeps the
candidates that meet every rule, takes the least C_eff, because C_eff sets zero_offset, and
only among C_eff within 0.001 fF of each other the highest f. The chosen candidate must also
meet every rule in the confirmation run with its own drivers, or the next one is tried. A
failure of rule 4 or rule 6 there, which the edge stage does not set, also drops every later
candidate with the same branch pair and f, with one progress line. The tool reads the mismatch
coefficients (sw_mm_vth0 times mismatch_factor) from the kit's model files.

Rule 6 judges three sigma of the reading at 5·C_min within 3 % of that load: 1.5 fF at 50 fF
for 10f:200f, the specification's mismatch row, 15 fF at 500 fF for 100f:2p and 150 fF at
5 pF for 1p:10p. The sizing file's mismatch row gives the load as `at_fF`, and
`obelisk-gauge spread` refuses a sizing whose load is not the mismatch bench's 50 fF.

A sizing that cannot meet a rule fails with the rule and the point. A measure that ngspice
did not print is reported as the rule that it serves, with the candidate, the point and the
run folder, for example `rule 2, settling: 200 fF has not settled (rise) within the run for
branch 0 (N 0.42 um, P 0.42 um) at ss, 125 °C, 2.97 V; run folder ...`. Such a measure fails
only the candidates that own it. A failed call leaves an earlier sizing file as it was.

A run can stop on a time step too small. The tool then runs it again with `trtol=1`, and then
with `gmin=1e-13`, and says so in its progress lines.

The sizing that `make size` chose for 10 to 200 fF (the 10f:200f sizing of `make ranges` on
commit 3fc0f5d, 450 CPU seconds of user and system time on eight cores, the same as `make size`):

| Item | Value |
|---|---|
| branch NMOS, PMOS (W/L, µm) | 0.42/0.5, 0.42/0.5 |
| edge-control stage NMOS, PMOS (W/L, µm) | 0.42/20, 1.5/20 |
| f | 5 MHz |
| t_nov (gap at PHP_L and PHN_L) | 25 ns |
| slowest gate edge (10 to 90 %) | 20.2 ns, budget 20.5 ns |

The seven edge-control stages of the narrowest pair, L 5 to 20 µm, all came before any wider
pair. L 5 to 10 µm break the injection budget in the timing run. L 12.5, 15 and 17.5 µm meet
every rule there but not with their own drivers, where injection at ss, -40 °C, 2.97 V reads
1.35, 1.11 and 1.006 % against 1 %. The tool took L 20 µm at 5 MHz, which has the least C_eff
of all (1.372 fF at its worst point in the timing run). The former sizing (0.42/0.84 µm, L 15 µm, 9.5 MHz) had
1.70 fF.

Rule 1 of the plan is the source of the data above, not a limit. Every other rule is judged
at all 27 points, and the table gives the worst point of each.

| Rule | Figure | Worst | Limit | Where |
|---|---|---|---|---|
| 2, settling | step settling of 200 fF to 0.1 % | 42.96 ns, 8.39 ns inside the conduction window | conduction window | ss, 125 °C, 2.97 V |
| 2, settling | node's distance from its rail at phase end | 0.0053 % | 0.1 % | ss, 125 °C, 2.97 V |
| 3, crowbar | gate gap less the two half ramps | 0.13 ns | at least 0 | ss, 125 °C, 2.97 V |
| 3, crowbar | charge through both devices, share of C_min·Vdd | 0.53 % | 1 % | ff, 125 °C, 2.97 V |
| 4, effective load | C_eff with wiring | 1.369 fF | 2 fF | ss, -40 °C, 2.97 V |
| 5, frequency | highest f that settles | 5.46 MHz | at least f | ss, 125 °C, 2.97 V |
| 5, frequency floor | chosen f against the floor | 5 MHz | at least 0.673 MHz | every point at 2.97 V |
| 6, mismatch | 3σ of the reading at 5·C_min, 50 fF | 0.0327 fF | 1.5 fF | ff, 125 °C, 2.97 V |
| finding 5, injection | calibrated error at 10 and 200 fF, share of C | 0.90 % | 1 % | ss, -40 °C, 2.97 V |

The injection budget is the project's own. It is a third of the 3 % cal_error limit, and it
is the rule that sets the edge-control stage's length.

The sizing file holds, at every point, the device load, the wiring allowance, C_eff, the edge
charge at 0, 10, 20, 50, 100 and 200 fF, I_ref, I_DUT at each load, the current per fF, the
settling time, the gate edges and delays, the crowbar charge, the injection, the leakage term
C_leak with both devices' off currents, and σ(Ĉ) at rule 6's load. The wiring allowance is
0.417 fF plus 0.312 fF for each µm of branch device width. It is a straight line through two
extracted layouts, with branch widths of 0.42 and 0.84 µm and
of 0.42 and 0.42 µm: at tt, 27 °C, 3.3 V, each gives the branch's C_eff from the supply
current of the extracted pair without a DUT, less the tool's device part. That is more than
the capacitance that the extraction puts on the node (0.628 fF for the present layout,
against 0.679 fF of allowance), because the node's coupling to the gate routes moves against
the gates. With the first layout's allowance (0.36 fF plus 0.29 fF per µm) the present
layout failed predicted_cl at 12.9 % at ff, 125 °C, 3.63 V.

### Other ranges

`make ranges` sizes the pair for each DUT range in `RANGES` (by default 10f:200f, 20f:500f,
50f:1p, 100f:2p and 1p:10p) into `build/ranges/<range>/`, apart from the sizing of the views,
and writes `doc/ranges.md`. Each sizing is then proved on its own schematic at all 27 points,
as `obelisk-gauge prove` does (see Proving a sizing), with one pair at each load of its
grid. The report gives prove's worst gap of I_DUT, I_ref and C_eff for each range, each
point's gaps, and cal_err_pct from the same runs, taken over 2·C_min to C_max. It also gives
each range's rule 6 load and limit. A range that cannot be sized is listed with the rule that
stops it. Every range costs a whole sizing, so the target is not part of `make all` or
`make test`. The views always use the 10f:200f sizing.

The committed `doc/ranges.md` is from `make ranges` on commit 0fe493d, on eight cores, while
a ring prove of four jobs ran beside it for 12 of its 32 minutes. All five ranges sized with
the same devices and f as on commit 3fc0f5d, and every one proved within tolerance at every
point:

| Range | f | Worst I_DUT gap | Worst C_eff gap | Sizing CPU s | Prove CPU s |
|---|---|---|---|---|---|
| 10f:200f | 5 MHz | 0.051 % | 0.328 % | 515 | 332 |
| 20f:500f | 3 MHz | 0.035 % | 0.347 % | 511 | 476 |
| 50f:1p | 1.5 MHz | 0.013 % | 0.417 % | 682 | 978 |
| 100f:2p | 1 MHz | 0.0064 % | 0.329 % | 561 | 1304 |
| 1p:10p | 0.2 MHz | 0.0022 % | 0.317 % | 1142 | 4768 |

A prove run's cost follows the period, because the linearity bench keeps the sizing file's
0.05 ns step over four periods: about 12 CPU s a point at 5 MHz and 177 CPU s at 0.2 MHz.
`obelisk-gauge size --range 1p:10p --jobs 8` alone took 135 s and 933 CPU seconds, and
100f:2p 77 s and 524 CPU seconds, with nothing else running, on the working tree just
before commit 3fc0f5d, which differed from it in two messages and a comment.

## Proving a sizing

    obelisk-gauge prove --sizing FILE --netlist FILE [--points all|P/T/V,...] [--jobs N] [--out DIR] [--wiring with|without]

Use prove before you draw a layout for a new sizing, or when you change a schematic by hand.
It holds the sizing file's predictions against ngspice on the netlist that you name, at every
point of the sizing (`--points all`, the default) or at the points you list, such as
`tt/27/3.3,ss/125/2.97`. The sizing file tells it the block.

| Block | Subcircuit it runs | Bench | Figures and tolerance |
|---|---|---|---|
| pair | `cbcm_pair` | the linearity bench with one pair at each load of the sizing's grid (C_min, the 1-2-5 values between, C_max) | I_DUT at every load, 5 %; I_ref and C_eff = I_ref/(Vdd·f) at every load, 10 % |
| ring | `ring_core` | the ring bench with the sizing's loads | f_ref, f_X and f_DUT at every load, 10 % |

A gap is |predicted − simulated| over the simulated value. I_ref carries C_eff's tolerance,
because it is C_eff times Vdd·f. The tolerances are those of the rows predicted_currents,
predicted_cl and ring_predicted_frequency. prove never judges a sign-off row, and signoff's
own runs stay the gate of the signed-off design.

prove tells a schematic from an extracted netlist by the capacitors in the block's
subcircuit. An extracted pair carries capacitors on DUT or REF. On a schematic it compares the
pair's currents and C_eff with the predictions less the sizing's wiring allowance on the
branch nodes (`c_wire_fF` of each point), and on an extracted netlist with the whole
prediction. It prints which it chose, and `--wiring with` or `--wiring without` overrides
the choice. The ring's sizing keeps no wiring allowance, so the ring is always compared
with its whole prediction.

Each point runs in its own folder `DIR/runs/<point>/`, one ngspice thread each, `--jobs` at
a time (every core by default). The default DIR is `build/prove/pair` or
`build/prove/ring`. prove prints a line for each point as it ends, then one table for each
figure with each point's worst gap, headed by the worst point. Every figure of every point
is written to `DIR/prove.csv`.

| Exit | Meaning |
|---|---|
| 0 | every figure within its tolerance |
| 1 | a figure out of tolerance; the last line names each one, its gap, point and load |
| 2 | the run was refused or failed: a missing or garbled sizing or netlist, no subcircuit of the block or one with other ports, a point that the sizing does not predict, an ngspice failure or a measure without a value |

A refused or failed run writes no CSV. A `prove.csv` already in DIR stays as it was, from
its own run.

`make prove` proves the pair's and the ring's sizings on their own schematics at tt, 27 °C,
3.3 V and at ss, 125 °C, 2.97 V, four runs in all, and `make test` runs it.

The shipped sizings prove with wide margins. These are the worst gaps of `obelisk-gauge
prove` with the sizings and netlists in `build/`: the pair on commit 5f94a49 at tt, 27 °C,
3.3 V and at ss, 125 °C, 2.97 V, and the ring on commit 0fe493d at all 27 points, on four
jobs beside `make ranges`.

| Sizing and netlist | I_DUT | I_ref | C_eff | CPU s |
|---|---|---|---|---|
| pair, schematic | 0.016 % at ss, 125 °C, 2.97 V, 10 fF | 0.138 % | 0.139 % at tt, 27 °C, 3.3 V, 200 fF | 26.7 |
| pair, extracted | 0.393 % at tt, 27 °C, 3.3 V, 10 fF | 0.298 % | 0.298 % at ss, 125 °C, 2.97 V, 200 fF | 30.4 |

| Sizing and netlist | f_ref | f_X | f_DUT | CPU s |
|---|---|---|---|---|
| ring, schematic | 3.75 % at ff, 125 °C, 2.97 V | 4.55 % at ff, 125 °C, 2.97 V | 3.8 % at ff, 125 °C, 2.97 V, 200 fF | 1928 |

The pair's schematic meets the device part of C_eff within 0.14 %, because the sizing tool
runs the same devices in its own decks. At tt, 27 °C, 3.3 V, the schematic with `--wiring
with` reads C_eff 107 % off, and the extracted pair with `--wiring without` 51.7 % off, so
the wrong choice of kind fails at once. The ring's predictions, from short decks of single
stages, lie up to 4.6 % above the simulated frequencies when the ring is hot.

## Crossings and resolution

    make crossings
    obelisk-gauge crossings [--groups GROUP,...] [--jobs N] [--out DIR] [--doc FILE] [--table FILE] [--report-only]

signoff proves the blocks at tt, ss and ff over its temperatures and supplies. `make
crossings` runs each block's shortest benches once more at the crossings that the
specification's ranges allow but signoff's corners leave out, and answers how small a
capacitor the pair resolves. It runs outside `make test`. Run it again after you change the
sizing, the pair's layout or the phase timing, and commit the two files that it writes. The
datasheet refuses a table of other supplies, timing or devices, of another extracted pair,
or judged by limits that the configuration no longer gives, so CI tells you when the table
is stale.

| Group | Benches | Cases |
|---|---|---|
| skewed | offset and real_dut on the extracted pair and test cells, ring on its schematic | sf and fs at -40 and 125 °C, at 2.97 and 3.63 V |
| passives | the same | ss devices with the kit's low resistor and capacitor parameters and ff with the high ones, at the same temperatures and supplies |
| wiring | offset and real_dut | every extracted capacitor scaled by 0.85 and by 1.15, at ss and ff with signoff's capacitor corners, at the same temperatures and supplies |
| vddl | offset, real_dut and ring | VDDL at 1.62 and 1.98 V, at ss, 125 °C, 2.97 V and at ff, -40 °C, 3.63 V |
| timing | offset and charge | the gap stepped down and up by 0.5 ns, f stepped down by 10 % to half, the input edge stepped to 1, 3 and 5 ns, each at ss, 125 °C, 2.97 V and at ff, 125 °C, 2.97 V, until a binding row misses or the series' count ends |
| resolution | pairs with 0, 0.5, 1, 2 and 5 fF on the extracted pair | all 27 points |
| mismatch | the same | tt, 27 °C, 3.3 V, 40 mismatch seeds |

The study renders its own model sections from the kit's files under `$PDK_ROOT`. A section
keeps the corner's device parameters, reads the capacitor and resistor parameter files of
the chosen level, then the same model files. It copies no kit file. The ring's C_X and the
real DUTs' references are taken in the same ngspice run as their readings, as in signoff.
A timing series takes four steps at once and stops at the first step where a binding row of
the offset or charge bench misses. The gap up stops below a quarter period, because the
benches' phase model swallows a phase whose gap delay outlasts it.

The resolution study reads the calibrated reading, (I_DUT − I_ref)/(Vdd·f). The smallest C
is the smallest of 0.5, 1, 2 and 5 fF that reads within 10 % at every point, with every larger
load. The smallest step moves the reading by three times the σ of the zero-DUT reading over
the 40 seeds, plus the tester's resolution, an assumed 0.1 nA a channel, so 0.2 nA over
Vdd·f. The step is that sum over the reading's slope from 0 to 5 fF at tt, 27 °C, 3.3 V. The
spread covers the kit's device and MIM mismatch only, not lead or wiring mismatch.

Each run has its own folder under `DIR/runs/` (`build/crossings/` by default), with one ngspice
thread, `--jobs` at a time. The study writes every figure, each row's limits and each run's
CPU seconds to `DIR/values.csv`, then the report `doc/crossings.md` and the committed copy of
the values, `doc/crossings.csv`, which the datasheet reads. `--report-only` writes the two
from `DIR/values.csv` without running anything. A run with `--groups` writes its report to
`DIR/crossings.md` and keeps the committed files.

| Exit | Meaning |
|---|---|
| 0 | every crossing holds its binding rows, and the window and the resolution were found |
| 1 | a binding row missed, a run failed, or the window or the resolution could not be found; the report lists each miss |
| 2 | the study was refused, or the values file is missing, cut or garbled; nothing is written |

The committed report is from `make crossings` on a clean clone of commit 60d91d5, which took
15 min 14 s on eight cores with the sizing, layout and extraction. Its 475 ngspice runs took
5933 CPU s, 2887 of them in the timing series. Every crossing held every row. The figures
nearest their limits were zero_offset at 1.565 fF (sf, 125 °C, 3.63 V, limit 2 fF),
error_10f at +0.096 fF (fs, 125 °C, 2.97 V), lead_cancel_10f at -0.039 fF (ff, 125 °C,
2.97 V, wiring × 0.85), real_dut_error at 0.55 % (fs, 125 °C, 2.97 V) and the ring's
ring_error at 3.44 % (ff, -40 °C, 3.63 V, high capacitor parameters). The smallest step is
0.0163 fF, from a zero-DUT σ of 0.0014 fF and the tester's 0.0121 fF, and 0.5 fF, the
smallest load tried, reads within 2.44 % at every point.

## Verification

The figures of every row, the readings at tt, 27 °C, 3.3 V, the mismatch spread, the
timing diagram and the planted faults are in the datasheet, `doc/datasheet.md`, which
`make datasheet` makes from a signoff run and which names that run. They are not repeated
here. Parts not built yet are listed in `signoff/pending`.

Eight faults are planted in copies of the project, and `make run` checks that each is caught.
The datasheet gives each fault's patch, the check that caught it and the caught row's value
at its worst point. The widened NMOS reads more than its device capacitance alone, because
the wider device also brings more extracted wiring onto the DUT node. A shorter metal run is
caught too. `layout/metal_run_study.sh` builds the dut_metal_run fault at other lengths and
runs the offset bench on the extracted pair at ss, 125 °C, 2.97 V. On the former sizing
(0.42/0.84 µm at 9.5 MHz) the shortest run that error_10f caught there was 10 µm
(1.005 fF), and the reading grew by about 0.086 fF per µm. The study has not been run on the
present sizing. `doc/metal_run.md` gives the table and the run that made it. Any lead that
you draw on DUT therefore needs its copy on REF.

The charge bench checks every estimate against the charge that reaches the DUT node. It
loads two pairs with 20 and 200 fF, each DUT capacitor returned to ground through a 0 V
source. Over each of the two measured periods the deck integrates that source's current
in the charge phase, which `netlist.charge_windows` times from the sizing file and never
from the simulated signals. A window runs from the middle of the gate gap before the PMOS
turns on to the middle of the one after it turns off. C_q is that charge over the measured
branch supply, and charge_gap_pct is the largest |C - C_q|/|C_q| over both pairs and the
two periods, with C from the estimator's arithmetic. On the schematic at tt, 27 °C, 3.3 V,
the 20 fF node swings from -0.014 to 3.311 V over the window, and C_q (20.148 fF) lies
within 0.003 % of 20 fF times that swing over Vdd (`pytest -s tests/test_charge.py` on
commit 1d554fc).

The linearity bench loads five pairs with 10, 20, 50, 100 and 200 fF, and its post script
compares each pair with the sizing file's predictions at the run's point
(`SIGNOFF_PROCESS`, `SIGNOFF_TEMP` and `SIGNOFF_VDD`). The best-fit line of fit_residual is
numpy's least-squares line through the readings.

### Mismatch

The mismatch bench loads one pair with 50 fF and is driven and measured as the offset
bench. signoff runs it on the extracted pair at tt, 27 °C, 3.3 V with 40 fixed seeds, each
run one sample of the kit's threshold mismatch, and its post script prints err_50f, the
calibrated reading minus 50 fF. One run takes about 2 CPU seconds.

After signoff, `make run` calls `obelisk-gauge spread`, which reads the 40 samples from
`build/signoff/gauge/spec/values.csv` and sets their spread against σ(Ĉ) at 50 fF, which
the sizing tool predicts from the kit's mismatch coefficients. It stops with an error when
the simulated spread is not within 0.5 to 2 times the prediction. Beside the ratio it
prints the 95 % band of σ from the chi-square distribution with 39 degrees of freedom
(0.82 to 1.28 times the sample σ), which is printed but never judged.

### Timing diagram

`make datasheet` runs `obelisk-gauge diagram`, which simulates one period of the extracted
pair (`build/extracted/cbcm_pair.spice`, written by `make extract` with `signoff extract`)
at tt, 27 °C, 3.3 V with 50 fF on DUT, and writes the raw file
`build/datasheet/diagram/diagram.raw` with its stamp. The datasheet reads it with
spicelib and plots PHP_L, PHN_L, both branch gates, the DUT node and the current into
VDD_DUT. It checks that each phase is high in the middle of its own window and low in the
other's, and that the NMOS gate is below Vdd/2 and the PMOS gate above it as the charge
window opens. It stops without writing anything when a check fails or the raw file is
missing, garbled, or lacks a trace. `tests/test_diagram.py` compares the run with hand figures: DUT must swing by
Vdd within 1 % over the charge window, and the charge drawn from VDD_DUT over it, divided
by Vdd, must lie within 3 % of 50 fF plus the sizing file's C_eff.

### Guard rings

signoff judges no guard rings, so the project checks them itself. `make check-guard-ring`
reads `build/layout/cbcm_pair.gds` in KLayout, extracts its connectivity and finds the four
branch transistors by their drains on DUT and REF. It fails unless each sits inside a
closed ring of tap of its own type (p-tap around MND and MNR, n-tap in the well around MPD
and MPR), with li1 closed over the ring, contacts on every side, and the ring on the
device's own supply (VSS, VDD_DUT or VDD_REF). It prints one line for each device and then
its verdict. A missing or unreadable GDS, a missing top cell, or any count of branch
devices other than four stops it with `guard-ring: FAIL: check could not run`.

### Real DUTs

The pair is also read on the capacitors that the group places: kit MIM capacitors
(sky130_fd_pr__cap_mim_m3_1) and metal fingers. Each capacitor sits in a test cell of its own,
which places the pair once, puts the capacitor on DUT through a 3 µm lead, and draws a mirror
copy of that lead on REF that ends open. The test cells have the pair's ports.

| Cell | Capacitor |
|---|---|
| `cbcm_mim20` | MIM, w = l = 3.0 µm, about 20 fF |
| `cbcm_mim60` | MIM, w = l = 5.3 µm, about 60 fF |
| `cbcm_mim170` | MIM, w = l = 9.05 µm, about 170 fF |
| `cbcm_finger10` | four DUT fingers of 4.83 µm, about 10 fF |
| `cbcm_finger50` | ten DUT fingers of 9.85 µm, about 50 fF |

`design/real_dut.json` gives every cell, and `make real-dut` draws them with
`layout/real_dut.tcl` into `build/real_dut/`, next to the pair's own layout, which it does not
change. It also writes `build/real_dut/real_dut_sizes.json`, the drawn size of each
capacitor. The MIMs come from Magic's device generator. The metal fingers are two combs
on metal1 and metal2, one on DUT and one on VSS, with 0.14 µm lines and spaces over an li1
shield on VSS. The largest MIM stays near 170 fF because signoff's ss corner loads the kit's
high capacitor parameters, which make it about 193 fF, still inside the 200 fF range.

The MIM's top plate goes to DUT and its bottom plate (metal3) to VSS. The bottom plate
couples to the substrate and to the wiring under it, and on VSS that coupling lies between
VSS and VSS, so the pair reads the MIM as the kit models it plus the small fringe of the top
plate. With the plates the other way round, the reading would add the bottom plate's
parasitics to the MIM. The top plate is contacted over 20 % of its area, on the lead's side.
Magic counts metal4 over the bottom plate as wiring capacitance, although the top plate
lies between them. At full contact that adds 1.34, 3.43 and 8.77 fF to the three MIMs in
the extraction, and at 20 % it adds 0.57, 1.22 and 2.70 fF (DUT to VSS less REF to VSS, from
`signoff extract` of both drawings).

A test cell's schematic, `build/netlist/real_dut.spice`, holds the pair and, for a MIM cell,
the MIM. The fingers and the leads are wiring, which the extraction brings in. signoff
judges all five cells in drc, lvs and pex, and `make extract` writes their extracted
netlists into `build/extracted/`.

The bench real_dut reads the five extracted cells at all 27 points. Each reading,
(I_DUT − I_ref)/(Vdd·f), is held to C_ref = C_AC(DUT) − C_AC(REF). The deck takes C_ref in
the same ngspice run, so under the same corner models, from a second instance of each cell
with both phases low and DUT and REF held at Vdd/2 by AC sources at 1 MHz. The difference
removes the lead and the branch drains. The post script prints real_err_pct, the largest
|reading − C_ref|/C_ref over the cells whose C_ref lies within 20 to 200 fF at that point,
and real_err_10f, the reading minus C_ref of `cbcm_finger10` in fF. The project rows
real_dut_error and real_dut_10f hold them to the limits of cal_error (3 %) and error_10f
(±1 fF). The post script stops with an error when a cell's C_ref is not within half to twice
its drawn value, because its capacitor is then not on DUT. The datasheet gives each cell's
reading and C_ref at every corner and its worst point.

The real_dut deck integrates at a 0.2 ns step, four times the step of the other pair
benches. On the extracted pair at tt, 27 °C, 3.3 V, the coarser step moved the 10 fF
reading by −0.011 fF and the 200 fF reading by +0.036 %, and `tests/test_real_dut.py`
holds these to 0.05 fF and 0.1 %. In the CI run of commit e4f9c19 on eight cores, the 27
real_dut runs took 328 s of ngspice analysis, 12.2 s a run on average and 15.1 s at most.

`tests/test_real_dut.py` also checks the references against hand figures. C_ref of
`cbcm_mim20` is 20.43 fF at tt against 19.85 fF from the kit's formula C = C_a (w + dw)
(l + dw) with its nominal parameters, and 24.07 fF at ss against 23.48 fF with its high
parameters, 17.8 % above tt. C_ref of `cbcm_finger10` is 10.07 fF against 10.04 fF, the
capacitors between DUT and VSS less those between REF and VSS in its extracted netlist.
Two cells drawn from `tests/cases/real_dut_open.json` with the lead copy on both pins and
no capacitor, one with each lead shape, give a C_ref of 0.0000 fF. These figures are from
`pytest -s tests/test_real_dut.py` on a built clone of commit e4f9c19, whose test drew only
the open cell with the MIM's lead, and of the next commit's test for the second open cell.

## Ring-oscillator monitor

`ring_monitor` is the second monitor. It reads a capacitor as the slowing of a ring
oscillator, so the tester needs only a frequency counter on one pin. One stage of the ring,
the loaded stage, drives three transmission gates. Each gate leads to one path:

- the reference path, which ends in an open landing, so the ring sees one gate's load;
- C_X, an on-chip MIM capacitor of known size;
- the DUT pin.

You select one path at a time and count the pin. Each path goes through a gate of the same
size on the same node, so the gate's own load is in all three periods and cancels. A
reading taken with every gate off would not cancel it (Design review of cbcm_pair, Review
of the plan, finding 13). Only one stage is ever loaded, since two ring nodes joined
through the DUT make a latch (the same review, finding 14).

### Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDH | supply | Vdd | ring, mux, divider and pin driver |
| VDDL | supply | 1.8 V | input stage of the four level shifters |
| VSS | ground | 0 | all NMOS sources, substrate, C_X and DUT return |
| EN | input | 1.8 V | high runs the ring; low holds it still |
| SEL_REF | input | 1.8 V | selects the reference path |
| SEL_X | input | 1.8 V | selects C_X |
| SEL_DUT | input | 1.8 V | selects the DUT pin |
| DUT | analog | 0 to Vdd | to the DUT's top terminal, its other plate on VSS |
| OUT | output | 0 to Vdd | the ring frequency divided by the sizing file's `divider_ratio` (2) |

The ports are in this order in the schematic.

Raise exactly one select at a time. The cell also holds `ring_core`, which is the ring and
its mux without the divider, with the ring node on port RING. The ring bench runs
`ring_core`, so that it simulates no divider.

### Reading

Count OUT with each select in turn, and multiply each count by `divider_ratio`. The
periods give the capacitance:

    C_DUT = C_X (1/f_DUT - 1/f_ref) / (1/f_X - 1/f_ref)

C_X moves with the MIM process. Take it from your wafer's MIM monitor, or use the sizing
file's `predictions`, which give C_X at each point (102.5 fF at tt, about 117 fF at ss and
89 fF at ff). `obelisk-gauge estimate` reads ring files too. It knows a ring file from its
header, and by default it reads `build/design/ring_monitor.json`:

    obelisk-gauge estimate RING_READINGS.csv --sizing build/design/ring_monitor.json --out RESULT.csv

| Column | Unit | Required |
|---|---|---|
| `site` | name of the structure | yes |
| `f_ref_Hz` | Hz, ring frequency with SEL_REF | yes |
| `f_x_Hz` | Hz, ring frequency with SEL_X | yes |
| `f_dut_Hz` | Hz, ring frequency with SEL_DUT | yes |
| `c_x_fF` | fF, C_X of this die | yes |

The result repeats every input column and adds `c_dut_fF`, `shift_dut_ns`, `shift_x_ns`
and `flags`:

| Flag | Raised when | What it usually means |
|---|---|---|
| `f_ref_out_of_band` | f_ref is outside the sizing file's band, its predicted f_ref over the 27 points widened by 10 % | the pin count was not multiplied by the ratio, or the ring is not this design |
| `wrong_sign` | a shift is zero or negative | the selects or the columns swapped |
| `out_of_range` | c_dut_fF is outside 20 to 200 fF | a DUT out of range, or a short or open on DUT |

A flagged row keeps its reading. Bad input is refused as for the pair, with the line and
site named, and the result file is written only after every row has been read.

### Sizing the ring

`make ring` runs `obelisk-gauge size --block ring --range 20f:200f` from
`design/ring_start.json`, and writes `build/design/ring_monitor.json`, the schematic
`build/netlist/ring_monitor.spice` and the bench `build/benches/ring.sp`. The tool measures
each stage's delays, the mux gate's on-resistance and C_X at all 27 points. It measures the
period shift of each load behind the selected gate, and it measures the first divider
stage on a ladder of clocks at ff, -40 °C, 3.63 V. Then it judges each pair of drive and
mux gate sizes from the start file. For each pair it takes the least odd stage count for
which R4 and R6 hold, the C_X side of least reading error, and the fewest divider stages
for R3. It keeps the passing pair of least nonlinearity, and within a tie, the one of least
gate area.

| Rule | Holds | Limit | Chosen design, worst | At |
|---|---|---|---|---|
| R1, gate_rc | mux gate R_on·C_max over one loaded edge | 0.1 | 0.032 | ff, 125 °C, 2.97 V |
| R2, shift_at_c_min | C_min's period shift over the reference period | at least 0.01 | 0.0114 | ff, 125 °C, 2.97 V |
| R3, pin_frequency | f_ref over the divider ratio | 25 MHz | 20.74 MHz | ff, -40 °C, 3.63 V |
| R4, divider_toggle | 1.2 f_ref against the first divider stage's highest clock | 1540.7 MHz | 49.8 MHz | ff, -40 °C, 3.63 V |
| R5, nonlinearity | reading error over the range from the shift equation | 2 % | 1.78 % | ff, -40 °C, 2.97 V |
| R6, loaded_swing | loaded stage's edges at C_max over the period | 0.25 | 0.2425 | ss, -40 °C, 3.63 V |

The chosen design has 27 stages: a NAND with EN (N 1.68/0.5, P 2.5/0.5), a pre-driver
and the loaded stage (N 0.42/0.5, P 1.26/0.5), a shorter stage after the loaded node
(N 0.42/1, P 0.84/1) and slow stages (N 0.42/2, P 0.84/2). The three mux gates are N and P
32/0.5 µm, C_X is a 7 by 7 µm MIM, and one toggle stage divides by 2. The predicted f_ref
is 27.46 MHz at tt, 27 °C, 3.3 V, 17.04 MHz at ss, 125 °C, 2.97 V and 41.49 MHz at ff,
-40 °C, 3.63 V. These figures are from `make ring` in the `.ci/run` of a clean clone of
commit 145d717.

R6 sets the stage count, because the toggle stage follows far faster clocks than any ring
here. The five other drive and mux pairs each fail one rule:

| Drive | Mux gate | Stages | Nonlinearity | Fails |
|---|---|---|---|---|
| N 0.42/0.5, P 1.26/0.5 | 16 µm | 23 | 3.23 % | R5 at ss, -40 °C, 2.97 V |
| N 0.42/0.5, P 1.26/0.5 | 48 µm | 31 | 2.84 % | R2 at ff, 125 °C, 2.97 V |
| N 0.84/0.5, P 2.5/0.5 | 16 µm | 15 | 4.65 % | R1 at ff, 125 °C, 2.97 V |
| N 0.84/0.5, P 2.5/0.5 | 32 µm | 17 | 2.31 % | R5 at ss, -40 °C, 2.97 V |
| N 0.84/0.5, P 2.5/0.5 | 48 µm | 19 | 1.41 % | R2 at ss, 125 °C, 2.97 V |

The last pair reads the least nonlinearity, but its wide gates load the ring so much that
20 fF moves the period by less than 1 % (R2). Each candidate's figures are in the sizing
file's `candidates`.

### Ring bench

`build/benches/ring.sp` runs six copies of `ring_core` at each of the 27 points: the
reference path, C_X, and 20, 50, 100 and 200 fF on DUT. It skips one period, measures two
periods at the ring node, and reads C_X as a copy's charge over its voltage in the same run.
ngspice 45 prints no `.meas ac` figure in a deck that also runs `.tran`. signoff's rows are:

| Row | Figure | Limit |
|---|---|---|
| ring_error | largest error of C from the shifts at 20, 50, 100 and 200 fF, as a share of C | 5 % |
| ring_predicted_frequency | sizing file's f_ref, f_X and f_DUT against the bench | 10 % |

The figures of both rows are in the datasheet's electrical characteristics, marked
schematic.

The ring has no layout in this release, so these rows are measured on the schematic, and
`signoff/pending` keeps `unbuilt:block:ring_monitor:layout`.

## Views

The pair ships with the views below. All of them follow the port order of the Block ports
table.

| View | File | Made by | Checked by |
|---|---|---|---|
| schematic | `build/netlist/cbcm_pair.spice` | `make netlist` | LVS |
| layout | `build/layout/cbcm_pair.gds` | `make layout` | DRC, LVS, extraction, guard-ring check |
| LEF abstract | `views/cbcm_pair.lef` | `make lef` | signoff's lef and rebuilt checks, `tests/test_lef.py` |
| xschem symbol | `views/cbcm_pair.sym` | committed | `tests/test_symbol.py` |
| Verilog-A model | `views/cbcm_pair.va` | committed, compiled by `make views` | `tests/test_verilog_a.py` |
| datasheet | `doc/datasheet.md` | `make datasheet` | generated from a signoff run, never edited |

### Symbol

`views/cbcm_pair.sym` is an xschem symbol with the supplies at the top, VSS at the bottom,
the phases on the left and DUT and REF on the right. Every pin carries a `sim_pinnumber` in
port order, so it netlists as `x1 VDD_REF VDD_DUT VDDH VDDL VSS PHP_L PHN_L DUT REF cbcm_pair`.
The symbol includes `build/netlist/cbcm_pair.spice`, so run `make netlist` before you simulate
a schematic that uses it. Without that include, xschem writes an empty `.subckt cbcm_pair`
into the netlist, which would silently stand in for the cell.

`views/cbcm_pair_example.sch` places the symbol with a 20 fF kit MIM capacitor
(sky130_fd_pr__cap_mim_m3_1, W 3.01 µm, L 3.015 µm) from DUT to VSS, and leaves REF open.
xschem finds the symbol relative to the folder it starts in, so open the example from `views/`:

    cd views && xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc cbcm_pair_example.sch

`tests/test_symbol.py` netlists the example in batch and holds the instance's nets and the
symbol's pin names to the ports of the rendered cell. Copies of the symbol with a pin missing,
with two pins exchanged and with a garbled file each fail it.

### LEF abstract

`make lef` writes `build/lef/cbcm_pair.lef` from the built layout with Magic's
`lef write -hide`. Each pin is the labelled metal of its own net, and all other metal from
li1 to metal3 is one obstruction, so a router crosses the block only on metal4 and metal5 and
never lands on the wiring of a branch node. The script stops when a port is missing, out of
order, or of the wrong direction or use. The file holds no date or path, so it is the same on
every run.

| Pin | Direction | Use | Layer |
|---|---|---|---|
| VDD_REF, VDD_DUT | inout | power | metal1 strap to the top edge |
| VDDH | inout | power | metal1 rail |
| VDDL | inout | power | metal3 rail |
| VSS | inout | ground | metal1 rail, full width |
| PHP_L, PHN_L | input | signal | metal2 column to the bottom edge |
| DUT, REF | inout | analog | the 0.5 µm metal3 pad over the branch node |

The abstract is 90.44 by 22.28 µm, exactly the layout's bounding box, with its origin at
(45.22, 7.22) µm because the layout is drawn about x = 0. After a layout change, run
`make lef`, copy `build/lef/cbcm_pair.lef` to `views/cbcm_pair.lef` and commit it. signoff's
rebuilt check fails while the two differ, and its lef check holds the committed file to the
layout.

### Verilog-A model

`views/cbcm_pair.va` models the pair for top-level simulation. Each branch node is switched
to its own supply through r_on_p while PHP_L is above v_switch, and to VSS through r_on_n
while PHN_L is above it, and carries its own C_eff to VSS. The supply currents are then
(C_eff + C_DUT)·Vdd·f where the node settles, and fall short where it does not. VDDH and VDDL
draw no current in the model, and the drivers' gate delays are left out. `make views`
compiles it with OpenVAF into `build/views/cbcm_pair.osdi`. Load that file with `pre_osdi`
in a `.control` block (or `osdi` in `.spiceinit`), and give the instance a name that starts
with N.

| Parameter | Default (tt, 27 °C, 3.3 V) | Meaning |
|---|---|---|
| c_eff_ref, c_eff_dut | 1.3139 fF, 1.3120 fF | effective load of each branch |
| r_on_p, r_on_n | 17297 Ω, 5259 Ω | on-resistance of the branch PMOS and NMOS |
| v_switch | 0.9 V | switching threshold of PHP_L and PHN_L against VSS |
| v_width, g_off | 0.2 V, 1 pS | half-width of the switch's turn-on, off conductance |

For the figures of another point, extract the pair and write a model card:

    signoff extract signoff/gauge.toml cbcm_pair
    obelisk-gauge netlist --model-point ss/125/2.97

This writes `build/views/cbcm_pair_ss_125_2.97.spice` with a `.model` card and an example
instance. The on-resistances are the sizing file's predictions at that point, and each C_eff
is the branch's supply current over Vdd·f in one run of the extracted pair without a DUT
(about 4 CPU seconds). Note that ngspice silently drops the first parameter of a `.model`
line written as `cbcm_pair(c_eff_ref=...)` with no space before the parenthesis, so keep the
space if you write cards by hand.

`tests/test_verilog_a.py` drives the model and the extracted pair from the same phase model
at tt, 27 °C, 3.3 V, at ss, 125 °C, 2.97 V and at ff, -40 °C, 3.63 V, with 0, 10, 50 and
200 fF, and holds I_ref and I_DUT within 2 % or 0.05 fF·Vdd·f, whichever is larger. The
model reads low by the edge charge that grows with the DUT, which it leaves out. Its largest
gap against its tolerance is at ss, 125 °C, 2.97 V with 10 fF, where I_DUT is 0.88 %
(0.10 fF) low, 44 % of its tolerance. The three model runs took 0.41 CPU seconds against
26.2 for the extracted pair (1 : 63). These figures are from
`pytest -s tests/test_verilog_a.py` on commit 1d554fc, whose layout and extraction are those
of the present sizing. The whole test, with its three model cards and the extraction, costs
about 45 CPU seconds.

### Datasheet

`make datasheet` runs `make run`, then `obelisk-gauge diagram` on the extracted pair, and then
`obelisk-gauge datasheet`, which writes `doc/datasheet.md` and its plots in `doc/datasheet/`.
To remake it from the last run without signing off again, use `make -o run datasheet`. Before signoff, `make run` writes
`build/signoff/gauge.run` with the commit, whether tracked files had changes, the UTC date
and the sha256 of the sizing file, and it keeps signoff's output in
`build/signoff/gauge.out`. The datasheet names that commit, date and signoff's verdict line.
It reads signoff's `spec/values.csv`, `spec/table.md` and `report.json`, the linearity and
real_dut run logs, the sizing file, the test cells' drawn sizes, the timing diagram's raw file
and the committed crossings values `doc/crossings.csv`, and never runs signoff itself. Each
worst value that it picks is checked against `spec/table.md`. The command stops and writes
nothing when an input is missing or garbled, a row is absent, a value is not a number, a
pick disagrees with the table, the sizing file is not the run's, the timing diagram's raw
file is missing, garbled, short of a trace or from another sizing file, or the crossings
values are from other supplies, timing, devices, extracted pair or limits. `make test` writes the same files into
`build/datasheet/`, so every CI run exercises the generator. The committed datasheet is the
one that `.ci/run` wrote on a clean clone of commit 8a1b90e, whose signoff run ended in
`SIGNOFF PASS`.

## Files

| Folder | Contains |
|---|---|
| `.ci/` | `run`, the CI script, and `check-setup`, the tool and kit check that `make` and `run` share |
| `obelisk_gauge/` | the package: sizing tool, sizing file reader, netlist writer, prove command, estimator, bench post scripts, range study, crossings and resolution study, timing diagram, command line |
| `obelisk_gauge/templates/` | jinja2 templates of the cell, the benches and the sizing tool's decks |
| `design/` | `start.json`, the fixed parts, the branch width ladder and the edge-control stages that `obelisk-gauge size` chooses from; `real_dut.json`, the real-DUT test cells; `ring_start.json`, the ring monitor's fixed parts and the drive, mux gate, stage and C_X candidates that `make ring` chooses from |
| `layout/` | the Magic Tcl layout and LEF scripts, the real-DUT test cell script `real_dut.tcl`, the KLayout guard-ring check and the metal-run study |
| `verilog/` | the Verilog twin of the phase model and its Icarus testbench |
| `signoff/` | `gauge.toml`, the locked `gauge.limits.toml` and `pending` |
| `views/` | the xschem symbol and its example, the committed LEF abstract and the Verilog-A model |
| `doc/` | the design review table, the metal-run study, the range report `ranges.md`, the crossings report `crossings.md` with its values `crossings.csv`, and the generated datasheet with its plots in `doc/datasheet/` |
| `tests/` | the pytest suite; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults, `tests/record_size_values.py` writes `tests/cases/size_values_one.json`, the recorded runs that `tests/test_size_flow.py` replays, `tests/record_ring_values.py` writes `tests/cases/ring_values.json` for `tests/test_ring_size_flow.py`, and `tests/crossings_case.py` writes the recorded crossings tables of `tests/test_crossings.py` and `tests/test_datasheet.py` when they run |

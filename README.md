# obelisk-gauge

obelisk-gauge is an on-chip capacitance monitor for SKY130. Its block, `cbcm_pair`, is a
charge-based capacitance measurement (CBCM) pair at 3.3 V on nfet_g5v0d10v5 and
pfet_g5v0d10v5. A tester drives two 1.8 V phases and reads two DC supply currents, and the
capacitance on the DUT pin is

    C = (I_DUT - I_ref) / (Vdd f)

The Python package `obelisk_gauge` writes the block's schematic and testbenches from the
sizing file `design/cbcm_pair.json`, and a Magic script draws its layout from the same file.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make run` | builds every view into `build/` and runs `signoff run signoff/gauge.toml`, which prints the specification table |
| `make test` | runs the pytest suite, then `make run`, then prints `signoff/pending` |

`.ci/run` makes the virtual environment `.venv` with the Python packages and then calls
`make test`. Run it once on a new clone (`bash .ci/run`); after that `make` uses `.venv`.

The project needs ngspice, Magic, netgen, KLayout, Icarus Verilog and the sign-off command
`signoff` on the PATH, and the sky130A kit under `$PDK_ROOT`. `signoff` judges what the project
builds. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`.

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

## Results

These figures are from `make run` on the extracted layout, at tt, ss and ff, each at -40, 27
and 125 °C and at 2.97, 3.3 and 3.63 V (27 points). Rows that need benches not built yet are
listed in `signoff/pending`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| zero_offset (DUT branch alone, no DUT) | at most 2 fF | 1.741 fF | ss, 125 °C, 2.97 V |
| zero_offset_pair (calibrated, no DUT) | within ±2 fF | -0.003 fF | ss, 125 °C, 2.97 V |
| error_10f | within ±1 fF | +0.076 fF | ss, -40 °C, 2.97 V |
| error_5f (stretch) | within ±0.5 fF | +0.053 fF | ss, 125 °C, 2.97 V |
| lead_cancel_10f (project row) | within ±0.2 fF | -0.027 fF | ss, 125 °C, 2.97 V |
| pair_area (stretch) | at most 2500 µm² | 1588 µm² | 71.3 µm by 22.3 µm |

## Files

| Folder | Contains |
|---|---|
| `obelisk_gauge/` | the package: sizing file reader, netlist writer, estimator, bench post scripts, command line |
| `obelisk_gauge/templates/` | jinja2 templates of the cell and the benches |
| `design/` | the starting sizing file |
| `layout/` | the Magic Tcl layout script |
| `signoff/` | `gauge.toml`, the locked `gauge.limits.toml` and `pending` |
| `doc/` | the design review table |
| `tests/` | the pytest suite; `tests/cases/` holds inputs the project writes |

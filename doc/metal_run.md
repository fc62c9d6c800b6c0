# Metal run on the DUT node

Any wire that is drawn on the DUT branch node and not mirrored on REF adds to the DUT
reading, because the reference branch cannot subtract it. The layout faults are aimed at
the error_10f row (within ±1 fF at 10 fF). This page gives the shortest run of
minimum-width metal1 (0.14 µm) that error_10f catches.

## The run

The dut_metal_run fault (`tests/faults/dut_metal_run.patch`) paints a straight metal1 run
outward from the DUT drain landing and past the block edge, where it lies over bare
substrate. Its length beyond the landing is the value `dut_run_um` in the patched layout
script, 40 µm in the fault. With 40 µm, err_10f reads from 3.43 fF (tt, 27 °C, 3.3 V) to
3.56 fF (ss, 125 °C, 2.97 V) over the 27 points, and the study is run at the highest of
these points.

`layout/metal_run_study.sh` copies the committed tree into `build/metal_run_study/copy`,
applies the fault there and takes the sizing file from your `build/design/cbcm_pair.json`.
For each length it sets `dut_run_um`, builds the layout, extracts the pair with
`signoff extract` and runs the offset bench on the extracted pair at ss, 125 °C, 2.97 V.
It runs a coarse list (0, 10, 20 and 40 µm, or the lengths you give it), then bisects
between the longest run that passes and the shortest that fails until they are 0.5 µm
apart. Each length takes about 10 s on one core. The table is kept in
`build/metal_run_study/results.csv` and the logs of each length beside it.

## Results

The study was run on 2026-12-24 on commit 0cc9dff, with the command

    taskset -c 4-7 layout/metal_run_study.sh

and took 97 s. The same figures came from an earlier run on commit 06295e4, whose patch
differed only in its line numbers. At 0 µm the layout is the unpatched one.

| Run length (µm) | err_10f (fF) | error_10f |
|---|---|---|
| 0 | 0.117 | passes |
| 5 | 0.579 | passes |
| 7.5 | 0.792 | passes |
| 8.5 | 0.877 | passes |
| 9 | 0.920 | passes |
| 9.5 | 0.962 | passes |
| 10 | 1.005 | fails |
| 20 | 1.857 | fails |
| 40 | 3.561 | fails |

The shortest run that error_10f catches is 10 µm, at 1.005 fF. The reading grows by about
0.086 fF per µm of run. Note that 10 µm clears the limit by only 0.005 fF, and only at this
point. A lead that you draw on DUT must therefore have its copy on REF, as the pin table
asks, since the row will not catch a few µm of unmatched wire.

The zero_offset row, which judges the DUT branch alone against 2 fF, fails a shorter run.
At this point the logs give zero_raw of 1.689 fF at 0 µm, 2.158 fF at 5 µm and 2.593 fF at
10 µm. Its shortest caught run was not bisected.

## What was not run

- The shorter runs were simulated at ss, 125 °C, 2.97 V only, not at the other 26 points.
  Since the 40 µm run reads less at every other point, a run near 10 µm may pass there.
- Only a straight run over bare substrate was drawn. A run beside another net, on another
  metal or wider than the minimum has a different capacitance per µm and was not tried.
- No run on REF alone was drawn.
- Of the bench's other figures, only zero_raw was read from the logs.
- The study is not part of CI and is not run by `make test`.

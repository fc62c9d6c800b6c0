Design review of cbcm_pair
==========================

Three reviews feed these tables. The first is the review of the plan, made before any
design work. A second reading of the plan, with no simulation, gave two more cases. The REF
pin that came out of that reading changes the pin table, so it had a review of its own
before it was built, by one reviewer who had only the specification and the plan. That
reviewer ran short ngspice, Magic and netgen cases on a bare branch with ideal gate pulses,
not on this block.

Each table gives the failing case, its severity, what was done about it, and the project's
test or run that covers it. Where nothing covers a case yet, the table says which part of
the work brings it. Figures from the sign-off run are from ``make run`` on the extracted
pair, sized by ``make size`` for 10 to 200 fF, at all 27 points (tt, ss and ff at -40, 27 and 125 °C and at 2.97, 3.3 and 3.63 V).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - A fault aimed at a row re-runs that row at all 27 points, so six faults on a long
       linearity bench would take about 95 minutes on two cores against a 60 minute CI
       limit.
     - serious
     - Faults aim at the short offset and charge benches. Budgets are counts of runs.
       signoff runs every ngspice job on its own core.
     - ``tests/test_run_budget.py`` counts the runs that ``signoff/gauge.toml`` asks for
       against the budget table. The CI wall time is in each closing note.
   * - 2
     - A configuration with only stretch rows ends in "no binding row is measured by a
       bench", so every landing would fail.
     - serious
     - One configuration, ``gauge``, holds every row. The ring rows are stretch rows.
     - ``make run``: the ring rows are printed as not measured and the verdict is OPEN,
       not FAIL. The ring cell joins the configuration with the ring monitor.
   * - 3
     - I_ref = C_L·Vdd·f leaves out the edge charge Q_e, so the 5 % current row could never
       hold.
     - serious
     - The sizing tool predicts I = ((C_L + C_wire + C)·Vdd + Q_e(C))·f, with Q_e measured
       at each point and each load by its confirmation run, which drives a REF and a DUT
       branch from the chosen drivers as the cell does.
     - predicted_currents (worst 1.21 %) and predicted_cl (worst 7.85 %) at 27 points after
       extraction. ``tests/test_size_figures.py`` compares the tool's Q_e at tt, 27 °C,
       3.3 V with a charge integral of the reference supply over one period of the cell
       (0.365 fC against 0.343 fC, within the 10 % bound).
   * - 4
     - Nothing on the die makes the non-overlap gap, and a 0.2 ns gap reads 29 fF at zero.
     - serious
     - The tester supplies PHP_L and PHN_L with the gap, and the README gives the timing
       that it must apply. Every bench drives the pair from an XSPICE model of the
       tester's pattern generator, rendered from the sizing file.
     - ``make check-phases`` runs the Verilog twin in Icarus and holds the gap on both
       edges and the period to the sizing file to 1 ps. ``tests/test_icarus.py`` holds a
       gap 1 ps short and a period 1 ps long as failing cases. ``tests/test_phases.py``
       measures the model's gap at the level shifter inputs in ngspice (16.0000 ns on both
       edges at tt) and the gap at the branch gates at the slowest and fastest points
       (at least 15.42 ns). The phase_overlap fault, 1 ns of overlap, reads 29.8 to
       104.5 fF on zero_offset against its 2 fF limit.
   * - 5
     - A near-minimum last driver stage switches the gates in 0.14 to 0.33 ns and reads
       +0.44 fF at 20 fF.
     - serious
     - The last driver stage is a long-channel inverter whose length the sizing tool
       chooses. Its injection budget, a calibrated error of at most 1 % of C at 10 and
       200 fF at every point, rejects the shorter stages. It chose L 15 µm.
     - ``tests/test_size_figures.py`` compares the tool's gate edges and delays at ff,
       -40 °C, 3.63 V and at ss, 125 °C, 2.97 V with the same figures read off a
       transient of the cell (all within 3 %), and its 10 fF error at tt with the offset
       bench. ``tests/test_circuit.py`` holds the edges to the sizing file's edge budget.
       cal_error at 27 points after extraction (worst 0.79 %).
   * - 6
     - Sized at ss, -40 °C, the pair misses settling at ss, 125 °C, 2.97 V.
     - serious
     - Every rule is evaluated at all 27 points and the sizing file names each rule's
       worst point.
     - ``tests/test_size_figures.py`` reads the settling rule's worst point from the sizing
       file that ``make size`` wrote: ss, 125 °C, 2.97 V. The offset and linearity rows at
       27 points after extraction.
   * - 7
     - With the PMOS well on VDDH and VDDH down, the PMOS source junction of a powered
       branch conducts about 6 mA.
     - serious
     - Each branch PMOS and its n-tap ring sit on their own branch supply.
     - LVS (the wells are on VDD_REF and VDD_DUT), and ``tests/test_circuit.py``, which
       runs the schematic with VDDH and VDDL at 0 V and bounds each branch supply current.
   * - 8
     - The swapped_phase fault had nothing to act on.
     - serious
     - The charge bench integrates the current of each DUT capacitor over the charge phase
       of every measured period, in windows that ``netlist.charge_windows`` takes from the
       sizing file's period and gate delays, and divides by the measured branch supply.
     - ``tests/test_charge.py`` (window on each phase) reads 0.41 % with the window on the
       charge phase and 199.97 % with it moved half a period, on the schematic at tt,
       27 °C, 3.3 V. The swapped_phase fault fails charge_check in ``make run``
       (200.63 % at its worst point, ss, 125 °C, 2.97 V, and
       199.97 % at its best).
   * - 9
     - Both layout faults aimed at the ±2 fF zero row, with 0.5 fF of margin.
     - minor
     - The layout faults aim at error_10f. nmos_widened draws and netlists the DUT branch
       NMOS ten times wider, so LVS still matches. dut_metal_run adds 40 µm of
       minimum-width metal1 to the DUT node in the layout only.
     - Both faults fail error_10f at all 27 points in ``make run``. nmos_widened reads
       +4.82 fF at ss, 125 °C, 2.97 V and +3.22 fF at its least (ff, 27 °C, 3.63 V).
       dut_metal_run reads +3.56 fF and +3.43 fF (tt, 27 °C, 3.3 V). The shortest run that
       error_10f catches is 10 µm (1.005 fF at ss, 125 °C, 2.97 V), from
       ``layout/metal_run_study.sh`` on commit 0cc9dff (``doc/metal_run.md``).
   * - 10
     - The devices leave about 0.65 fF of the 2 fF zero-DUT limit for wiring.
     - minor
     - The branch devices are turned a quarter turn so that their drains face each other
       across a 2 µm metal2 link, and the DUT pad sits on metal3 straight over the link.
       The extracted DUT node still carries 0.72 fF. About 0.36 fF of it is the
       generator's own metal over the two devices, and 0.10 fF is coupling to the NMOS
       gate route, so the plan's 0.25 fF aim is not met.
     - zero_offset at 27 points after extraction: worst 1.806 fF at ss, 27 °C, 2.97 V.
       ``tests/test_layout.py`` compares the tool's C_eff at tt with its device part plus
       the extracted REF node (1.626 fF against 1.625 fF). signoff's cbcm_pair.wiring_fF
       sums every net of the cell (121.8 fF), so the test reads the node from the
       extracted netlist. The tool's wiring allowance was fitted to the first layout,
       whose branch widths the tool chose again, so this test does not check its width
       term. The metal-run study prices unmatched wiring on DUT at 0.086 fF per µm of
       minimum metal1, and zero_raw already reads 2.158 fF with 5 µm of it at ss, 125 °C,
       2.97 V (``doc/metal_run.md``).
   * - 11
     - The level shifter's 1.8 V PMOS was drawn in a VDDH well.
     - minor
     - The input stage sits in its own n-well on VDDL.
     - LVS, and ``tests/test_circuit.py``, which runs the level shifter at VDDL 1.62 V
       against VDDH 3.63 V at ss, -40 °C and at ff, 125 °C.
   * - 12
     - ``ad=0.12p`` silently removes the junction capacitance.
     - minor
     - The template writes areas in µm² and perimeters in µm.
     - ``tests/test_circuit.py`` compares C_eff at tt with a second figure and shows that a
       netlist with the areas scaled by 1e-12 fails.
   * - 13
     - The ring's f_ref taken with every mux gate off misses the selected gate's own load,
       so a DUT away from C_X reads high (11.7 % at 20 fF with 3 fF of gate and C_X at
       100 fF), and a DUT equal to C_X hides it.
     - serious
     - f_ref is taken with the reference path selected: a transmission gate of the same
       size as the C_X and DUT gates on the same loaded node, ending in an open landing.
       The sizing's shift equation and rules R1, R2 and R5 all use the shift measured
       behind the selected gate.
     - signoff's ring_error row (the ring bench's err_pct at 20, 50, 100 and 200 fF, each
       read against C_X) at 27 points: worst 3.233 % at ss, -40 °C, 3.3 V against 5 %, in
       the ``.ci/run`` of a clean clone of commit 145d717. ``tests/test_ring_readings.py``
       reads 20 and 200 fF with C_X at 102.5 fF between them against hand periods.
   * - 14
     - k loaded stages cannot share one DUT; two ring nodes joined through the mux make a
       latch or a shorter loop.
     - serious
     - Exactly one stage is loaded. The three mux gates all sit on that one node, and
       ``ring_core`` has one loaded stage by construction of its template.
     - signoff's ring_error and ring_predicted_frequency rows, which run the ring bench
       at 27 points (ring_predicted_frequency worst 3.654 % at ff, 125 °C, 2.97 V against
       10 % in the same run), and ``tests/test_ring_circuit.py``, which checks the DUT shift
       against the loaded stage's current at tt, 27 °C, 3.3 V.
   * - 15
     - The ring bench was priced as a short deck. Six rings with a mux, shifters, a buffer
       and a divider make about 1,000 transistors, near a minute a run, and two-core CI
       would pass 60 minutes.
     - serious
     - Each bench and the sizing carry the CPU seconds measured on one run, and the whole of
       ``.ci/run`` is timed on two cores before a change lands. The ring bench runs
       ``ring_core``, the ring and its mux, at the ring node and simulates no divider.
       One ring bench run at tt, 27 °C, 3.3 V took 68 CPU s, and the ring sizing
       (``make ring``) took 285 CPU s, 74 s on four jobs, both timed with
       ``/usr/bin/time`` on commit 145d717.
     - The budget table in the README and the two-core run of ``.ci/run`` named there:
       3302 s on a clean clone of commit 49c543d, with 5 minutes to spare.
   * - 16
     - The Verilog-A model put one C_eff on both branches. The DUT branch reads 1.807 fF at
       zero where the predicted C_eff is at most 1.70 fF, so its I_DUT at 0 fF would be at
       least 6 % low against a 2 % test.
     - minor
     - The model carries c_eff_ref and c_eff_dut, each taken from a run of the extracted
       pair without a DUT (``obelisk-gauge netlist --model-point``). In the present
       extraction the two differ by less than 0.004 fF, because REF runs to a landing of
       the same shape as the DUT pad, and both read 1.81 fF at ss, 27 °C, 2.97 V. The gap
       to the prediction is in both branches, so a single C_eff taken from the prediction
       would still have failed.
     - ``tests/test_verilog_a.py`` at tt, 27 °C, 3.3 V, at ss, 125 °C, 2.97 V and at ff,
       -40 °C, 3.63 V with 0, 10, 50 and 200 fF, within 2 % or 0.05 fF·Vdd·f. Largest
       gap against its tolerance: I_DUT 1.29 % low at ss, 125 °C, 2.97 V with 10 fF, on
       commit f4ff307.
   * - 17
     - No rule tied the stage count to the divider; a short ring at ff, -40 °C, 3.63 V can
       outrun the first toggle stage, and a bench at the ring node would not see it.
     - minor
     - Rule R4: the first divider stage must follow 1.2 f_ref at ff, -40 °C, 3.63 V. The
       sizing measures the highest clock that the toggle stage divides by two on a ladder
       of clocks. The chosen 27-stage ring needs 49.8 MHz, and the stage follows
       1540.7 MHz.
     - ``tests/test_ring_circuit.py::test_pin_follows_ring_through_divider``, which runs
       the whole ring_monitor at ff, -40 °C, 3.63 V and holds the pin frequency times the
       ratio equal to the ring-node frequency (41.2863 MHz at the node, 20.6430 MHz at
       the pin), and ``tests/test_ring_rules.py`` for R4's limit.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The reference node had no pin, so a user could not cancel the capacitance of the
       DUT's leads. 20 µm of minimum metal1 on DUT alone reads about 1.7 fF high.
     - serious
     - Fixed. The reference node is the ninth port, REF, in the schematic and the layout,
       on a metal3 pad that mirrors the DUT pad. You draw the same lead on REF without the
       DUT.
     - The offset bench has a fourth pair, 10 fF with 1.7 fF on both DUT and REF. The
       project row lead_cancel_10f holds its reading within ±0.2 fF of the bare 10 fF
       pair (worst -0.027 fF at ss, 125 °C, 2.97 V). ``tests/test_leads.py`` runs the
       schematic at tt with the lead on DUT alone, which reads +1.72 fF, and with the
       copy on REF, which reads -0.015 fF.
   * - 2
     - The ring monitor reads C from 1/f_DUT − 1/f_ref = k·C·Vdd/I, and a tester never
       knows I. A die with I 20 % low reads 125 fF for 100 fF.
     - serious
     - Not built yet. The ring monitor must scale its reading by a selectable reference
       capacitor that the CBCM pair measures, and ring.err_pct must come from frequencies
       and that measured value only, never from device data of the point.
     - The rule stands in the pending row unbuilt:block:ring_monitor until the ring
       monitor is built.

Review of the REF pin change
----------------------------

The reviewer found the change sound. Equal leads on DUT and REF cancelled to within 0.05 fF
in every case the reviewer ran. The cases below are about the views, the benches and what
you must be told.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Plain labels give a LEF with no pins and an extracted netlist with no ports.
     - serious
     - The layout script makes each label a port with ``port make``, numbered in the
       schematic's order, with REF as 9.
     - signoff's lvs checks the extracted port order (item cbcm_pair/port_order). The LEF
       pin test comes with the LEF view.
   * - 2
     - LVS might pass a layout whose REF has no label.
     - serious
     - None needed in the design. signoff's lvs refuses it.
     - The fault ref_label_removed, a patch that drops the REF label, is caught by lvs
       ("the port REF has no label on a drawn shape of the top cell").
   * - 3
     - REF tied to DUT reads 0 fF, like an open DUT.
     - serious
     - ``obelisk-gauge estimate`` writes the band of I_ref that the sizing file predicts at
       the row's Vdd beside each reading and flags a current outside it (iref_low,
       iref_high). The band is the predicted C_eff over every process, widened by the
       10 % of the predicted_cl row.
     - ``tests/test_ref_wiring.py`` on the schematic pair with 20 fF at tt, 27 °C, 3.3 V:
       REF tied to DUT reads 0.000 fF with I_ref 366.9 nA against a band of 45.1 to
       58.1 nA, and is flagged iref_high. ``tests/test_readings.py`` holds each flag just
       past and just inside its limit. The datasheet note comes with the datasheet.
   * - 4
     - REF tied to VDDH reads high by the whole C_eff, about +1.6 fF.
     - serious
     - The same band as case 3.
     - ``tests/test_ref_wiring.py``: I_ref reads 0.017 nA, flagged iref_low, while the
       reading is 21.75 fF for 20 fF.
   * - 5
     - REF tied to VSS, VDDL or VDD_DUT reads thousands of fF off.
     - minor
     - The I_ref band, and the flags below_zero and above_range.
     - ``tests/test_ref_wiring.py``: REF on VSS reads -1388 fF, flagged iref_high and
       below_zero. REF on VDD_DUT reads 1744 fF, flagged iref_low and above_range. REF on
       VDDL was not run.
   * - 6
     - REF held at 3.3 V with VDD_REF down forward-biases the reference PMOS drain.
     - minor
     - The datasheet will say that DUT and REF connect only to passive leads and DUTs.
     - Comes with the datasheet.
   * - 7
     - The lead case with ±1 fF alone passes a REF lead 0.9 fF short.
     - minor
     - Fixed. The row lead_cancel_10f holds the gap to the bare 10 fF pair within
       ±0.2 fF, a fifth of the error_10f allowance.
     - The offset bench at 27 points.
   * - 8
     - A lead case must never feed zero_raw, which would then measure the user's lead.
     - minor
     - zero_raw comes from the bare zero pair only. The lead pair feeds lead_gap alone.
     - ``tests/test_estimate.py`` on the offset figures.
   * - 9
     - Pairs that share one REF node split a lead between their references.
     - minor
     - Every pair of a bench gets its own REF node (``ref_0``, ``ref_5``, ``ref_10``,
       ``ref_lead``).
     - ``tests/test_netlist.py`` checks that each REF node of the offset bench belongs to
       one pair.
   * - 10
     - Magic's default LEF pin covers the whole route, not the pad.
     - minor
     - Not built yet. The LEF will be written with ``-pinonly`` and the labels cover the
       pads.
     - Comes with the LEF view.
   * - 11
     - A wrong port order with the right count passes ngspice silently.
     - minor
     - The layout numbers its ports in the schematic's order, and the cell's ``ports`` in
       the configuration name that order.
     - LVS, and ``tests/test_layout.py``.
   * - 12
     - Leads in different surroundings do not cancel. A VSS neighbour beside 20 µm of the
       DUT lead alone reads +1.47 fF.
     - serious
     - The pins stay on opposite sides of the mirror axis, which keeps the two nodes
       equal inside the block. The datasheet will tell you to copy the DUT lead on REF
       with its layers, neighbours and crossings.
     - Comes with the datasheet and the real-DUT bench.
   * - 13
     - The DUT and REF nodes may extract to different capacitances.
     - minor
     - Both branches are drawn from one mirrored description, and the gate trunks span
       both branches.
     - ``tests/test_layout.py`` sums the extracted capacitance on DUT and on REF and
       holds them within 0.05 fF (0.7236 fF on each). zero_cal after extraction is within
       0.0032 fF of zero.
   * - 14
     - A Verilog-A model with REF carrying only a capacitance gave a singular matrix.
     - minor
     - Not built yet. The model will switch REF between VDD_REF and VSS as the DUT branch.
     - Comes with the Verilog-A view.
   * - 15
     - A symbol with the pins in another order wires users' DUTs to the wrong pin.
     - minor
     - Not built yet. The symbol test will compare the pins in order.
     - Comes with the symbol.
   * - 16
     - The offset bench grows from three pairs to four.
     - minor
     - The run count does not change (27 offset runs). Each run carries one more pair.
     - ``tests/test_run_budget.py``.
   * - 17
     - REF and DUT have no ESD protection.
     - minor
     - The datasheet will say that neither pin may reach a pad, and that anything added to
       DUT must be copied on REF.
     - Comes with the datasheet.

Findings while building the phase model
---------------------------------------

These came from runs of this change, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The sizing tool's injection figure moves by -0.15 to +0.13 % from point to point
       when the confirmation run takes its phases from the XSPICE model instead of pulse
       sources of the same timing. The chosen candidate meets the project's 1 % budget by
       0.02 %, and with the model it reads 1.108 % at ss, -40 °C, 2.97 V.
     - serious
     - None in this change. The budget is the project's own screen, and the rows that
       signoff measures with the model hold with wide margins (cal_error 0.79 % against
       3 %, error_10f +0.118 fF against 1 fF). The sizing tool keeps pulse sources, so
       its choice is the same as before. The margin is inside the solver's scatter, so a
       candidate at the budget line is not told apart by the circuit.
     - A trial ``make size`` with the model in the confirmation decks, against the
       confirmation runs of the sizing that ``make size`` writes, for candidate 9 at all
       27 points. No test holds it.
   * - 2
     - With the XSPICE model in the survey run, three of the 27 points stopped on a time
       step too small at the 1 ns maximum step, and passed only with gmin=1e-13.
     - minor
     - The survey keeps pulse sources. The benches run at a 0.05 ns maximum step, and the
       offset and linearity benches finished at all 27 points with the model.
     - ``make run``.
   * - 3
     - d_osc of ngspice 45 ignores its rise_delay and fall_delay, so a clock placed by
       them would be 0.1 ns early.
     - minor
     - The clock is placed by init_phase alone.
     - ``tests/test_phases.py`` holds every input crossing of one period to the time the
       sizing file gives, to 1 ps.
   * - 4
     - The reference branch current differs by 0.7 % at tt between the model and pulse
       sources of the same timing, at the same maximum step. Halving the step moves each
       by about 0.1 %, towards the other.
     - minor
     - The raw zero reading moves by 0.007 fF, and the calibrated figures subtract it.
     - zero_offset at 27 points (worst 1.806 fF, as before).

Findings while building the charge check
----------------------------------------

These came from runs and tests of this change, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - REF tied to DUT with a small DUT goes unflagged. Both branches then share the node,
       so I_ref rises by half the DUT only. At tt, 27 °C, 3.3 V it leaves the band above
       about 0.44 fF.
     - minor
     - None. The reading is then 0 fF where the DUT is under 0.44 fF, inside the ±2 fF of
       zero_offset_pair. The datasheet will say so.
     - ``tests/test_ref_wiring.py`` keeps a 0.3 fF case as a strict expected failure.
   * - 2
     - One charge deck serves all 27 points, so its window bounds are centred over the
       points' gate delays. At ss, 125 °C, 2.97 V the closing bound falls 1.69 ns before
       the end of the PMOS turn-off ramp (the sizing file's 10 to 90 % edge times 1.25).
       The node has settled by then, so only the edge's coupling charge is cut.
     - minor
     - None. ``netlist.charge_windows`` refuses a bound that falls outside the mid-swing
       gate gap at any point, and the closest is 1.30 ns from the NMOS ramp at ff,
       125 °C, 2.97 V.
     - charge_check at 27 points. Its worst figure, 0.645 % against 3 %, is at ss, 125 °C,
       2.97 V.
   * - 3
     - The estimator took ``1_7e-7`` as a number, named the wrong line after a quoted line
       break, read a spreadsheet's byte order mark into the first column name, and crashed
       on a directory.
     - minor
     - Fixed. Digit groups are refused, each row is named by the line it starts on, the
       file is read as UTF-8 with an optional byte order mark, and an unreadable path
       stops with a message.
     - ``tests/test_readings.py`` (digit_groups, quoted_break, directory, and the byte
       order mark test).
   * - 4
     - With REF tied to VDDH, ngspice stopped on a time step too small in the phase
       model's output at the first phase edge after the measured periods.
     - minor
     - The REF wiring decks end 0.05 periods after the window. The signoff benches
       finished at all 27 points.
     - ``tests/test_ref_wiring.py``.

Findings while building the mismatch bench and the layout faults
----------------------------------------------------------------

These came from runs and tests of this change, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - zero_offset catches an unmatched metal run on DUT before error_10f does. At ss,
       125 °C, 2.97 V zero_raw reads 2.158 fF with 5 µm, while error_10f first fails at
       10 µm, by 0.005 fF and at that point only.
     - minor
     - None in the design. The layout faults aim at error_10f as finding 9 asks, and both
       are caught with over 2 fF of margin. The datasheet will quote 10 µm and tell you to
       copy every DUT lead on REF.
     - ``doc/metal_run.md``. The zero_offset threshold was read from the study's logs at
       0, 5 and 10 µm and not bisected.
   * - 2
     - nmos_widened reads +3.2 to +4.8 fF, not the planned +2.7 fF. The wider device
       brings 0.79 fF of extracted wiring onto DUT, and its ring reaches 1.3 µm past the
       block edge, because the patch moves the DUT branch outward to keep the metal2
       columns apart.
     - minor
     - None. It is a planted fault, and it is caught.
     - The nmos_widened fault in ``make run``.
   * - 3
     - With the ring around the DUT branch NMOS removed, the layout passes signoff's DRC
       and LVS, because the NMOS bulk is the substrate on VSS.
     - serious
     - The project's own check, ``make check-guard-ring``, runs in ``make test`` and is the
       command of the guard_ring_removed fault.
     - The guard_ring_removed fault (``guard-ring: FAIL MND: no p-tap ring``), and
       ``tests/test_guard_ring.py`` on synthetic layouts and on the built one.
   * - 4
     - The layout script called ``fail``, which it never defined, so its own checks ended
       with "invalid command name" instead of their message. The build still stopped.
     - minor
     - Fixed. ``fail`` prints ``layout: error:`` and the message, and stops the script.
     - No test holds it.
   * - 5
     - The sizing tool's σ(Ĉ) at 50 fF is conservative. At tt, 27 °C, 3.3 V the 40
       samples give 0.00398 fF against 0.00548 fF predicted, a ratio of 0.725.
     - minor
     - None. The ratio lies within the 0.5 to 2 that ``obelisk-gauge spread`` holds, and
       the 3σ figure is 0.082 fF against 1.5 fF.
     - ``obelisk-gauge spread`` after signoff in ``make run``, and
       ``tests/test_mismatch.py``.
   * - 6
     - The guard-ring check gives a gap's place as the middle of the ring when a whole side
       is missing, and it takes ring tap from 2 µm around the device, so a ring of the
       same type within that distance could shorten the reported gap.
     - minor
     - None. With one side deleted from the built GDS the check gave the right length
       (2.57 µm) and verdict. The neighbouring ring was not tried, and no ring of the
       same type lies that close in the present layout.
     - ``tests/test_guard_ring.py`` holds the gap length, not its place.

Findings while building the views
---------------------------------

These came from runs and tests of this change, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - ngspice reads ``.model name cbcm_pair(c_eff_ref=...)``, with no space before the
       parenthesis, without its first parameter and uses the default. At ff, -40 °C,
       3.63 V the model's I_ref was 8 % off.
     - serious
     - The card writer puts a space before the parenthesis, and the README warns you who
       write cards by hand.
     - ``tests/test_verilog_a.py`` at ff, -40 °C, 3.63 V, where the tt default and the
       card's figure differ.
   * - 2
     - A symbol with no ``spice_sym_def`` makes xschem write an empty ``.subckt cbcm_pair``
       into every netlist, which silently stands in for the cell.
     - serious
     - The symbol includes ``build/netlist/cbcm_pair.spice``.
     - ``tests/test_symbol.py`` holds the include line of the netlisted example.
   * - 3
     - xschem 3.4.7 netlists pins in file order when any one pin lacks ``sim_pinnumber``,
       and a symbol with two pin names exchanged in place still gives nets in the right
       positions.
     - minor
     - The pin boxes are written in port order and every pin carries its number. The test
       also compares the pin names that xschem reports in netlist order.
     - ``tests/test_symbol.py``: copies with a pin missing, with two pins exchanged and
       with two names exchanged each fail.
   * - 4
     - Magic's ``lef write`` made the DUT and REF pins only the 0.28 µm via tile under the
       label, under the 0.30 µm least width of metal3.
     - minor
     - The layout script labels the whole 0.5 µm metal3 pad of each branch node.
     - ``tests/test_lef.py`` holds every pin to its layer's least width, and a 0.29 µm
       metal3 pin fails.
   * - 5
     - The model leaves out the edge charge that grows with C_DUT (``q_e_fC`` in the sizing
       file), so I_DUT reads low by an amount that grows with the DUT.
     - minor
     - None. The gap is 0.13 to 1.29 % of I_DUT over the three points, within the 2 %
       test. The model also leaves out the drivers' gate delays, so only currents averaged
       over whole periods match.
     - ``tests/test_verilog_a.py``.

Review of sizing from the range
-------------------------------

Sizing any DUT range changed the sizing tool's method, so it had a review of its own before
it was built. One reviewer had the requirements, the plan, the specification and a one-page
proposal: a frequency floor, branch widths from a ladder pruned by the settling equation and
rule 4, survey windows from C_max, the least C_eff first, rule-named failures and a run
folder for each call. The reviewer worked the cases below by reading and arithmetic, with no
simulation. Figures marked as estimates are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Pruning with the upper settling figure, 1.6·ln(1000)·R_on·C, drops pairs that would
       settle. 10f:10p with 0.42/0.84 µm would be pruned although it sizes near 364 kHz
       (estimate).
     - serious
     - Fixed. The ladder is pruned with ln(1000)·R_on·(C_max + C_L), the lower bound of
       the measured settling, against half a period at the floor. The upper figure only
       sets the survey's window.
     - ``tests/test_size_range.py``: the narrowest pair for 1 pF at 2 MHz settles within
       the half period by the equation at ss, 125 °C, 2.97 V and the next narrower PMOS
       does not.
   * - 2
     - An empty ladder had no message. For 2f:50f rule 4's limit is 0.4 fF, and for 10f:10p
       every pair fails settling at the floor.
     - serious
     - Fixed. An empty ladder fails with rule 4 or rule 5, or both, naming the figure, the
       limit, the point and the nearest pair.
     - ``tests/test_size_range.py`` with the committed ladder data (2 to 50 fF names rule 4,
       10 pF at 2 MHz names rule 5), and ``tests/test_size_failure.py`` (a ladder from
       1.68 µm names rule 4 at ss, 125 °C, 2.97 V).
   * - 3
     - A missing measure of one candidate stopped the whole sizing, although another
       candidate could size the range.
     - serious
     - Fixed. A measure that candidates own fails only those candidates, under its rule,
       and the sizing fails when none is left. Measures of the devices stage fail the
       stage, and a missing measure of a confirmation run fails that candidate.
     - ``tests/test_size_range.py`` maps measures to their candidates.
       ``tests/test_size_flow.py`` replays a recorded one-candidate sizing without one
       measure of each stage. No test replays two candidates with one failing.
   * - 4
     - With a 0.02 fF tie band, the highest f inside the band takes the shortest edge
       stage, which injects the most.
     - serious
     - Fixed by dropping the band to 0.001 fF, so the least C_eff decides and the highest f
       only breaks a true tie, as rule 5 of the plan reads. With the 0.02 fF band the tool
       confirmed L 12.5, 15 and 17.5 µm one after another, and each failed injection with
       its own drivers (1.35, 1.11 and 1.006 % at ss, -40 °C, 2.97 V) before L 20 µm met
       every rule. The strict order takes L 20 µm first.
     - Sign-off at 27 points on the new sizing, with zero_offset before and after in the
       README.
   * - 5
     - A run folder shared by calls on the same output can feed an old log to a new call,
       and a lock left by a killed call blocks every later one.
     - serious
     - Fixed. Each call takes an flock on ``OUT.runs/lock``, which the system releases when
       the process ends, and clears the folder's runs before it starts.
     - ``tests/test_size_range.py``: a second call on the same output is refused, and the
       next call finds no runs of the last one.
   * - 6
     - predicted_cl keeps its absolute gap while C_eff falls, so it loses margin.
     - minor
     - None needed if the sign-off row holds. The wiring allowance was fitted to a layout
       with 0.42 and 0.84 µm branch devices, and the new sizing has 0.42 and 0.42 µm.
     - signoff's predicted_cl row, given in the README.
   * - 7
     - Three pairs at a time can refuse a range that a fourth pair sizes.
     - minor
     - Fixed. The kept pairs are tried in order of static load, ``tried`` at a time (one in
       ``design/start.json``), until a candidate meets every rule or the ladder ends.
     - The first trial run of 10f:200f reached the second batch of pairs.
   * - 8
     - The reading is a difference of two currents, so 0.1 nA on each gives up to 2 % of
       C_min's current, not 1 %.
     - minor
     - Fixed. The floor adds the two resolutions: f at least 2·0.1 nA / (1 %·C_min·Vdd).
       The README gives 0.1 nA as an assumed figure.
     - ``tests/test_size_range.py``: the floor by hand, and f just above and just below it.
   * - 9
     - Branch leakage adds I_leak/(Vdd·f) to zero_raw, which grows as f falls.
     - minor
     - None. The offset rows at 27 points are simulated at the chosen f, so the leakage of
       the extracted pair at 5 MHz is in zero_offset. Sizings near their floor have no such
       row.
     - zero_offset at 125 °C in the sign-off run. Not covered for other ranges.
   * - 10
     - The ladder had no end.
     - minor
     - The start file gives the ladder's count (seven widths, 0.42 to 3.36 µm).
     - ``tests/test_size_range.py`` checks the ladder's widths and the start file's checks.
   * - 11
     - The map from measures to rules was incomplete.
     - minor
     - Every measure that the four stages' decks print maps to a rule, and a measure that
       maps to none stops the tool with its name.
     - ``tests/test_size_range.py`` renders each stage's deck and maps every measure.
   * - 12
     - A failed call could leave an earlier sizing file changed.
     - minor
     - None needed. The tool writes a draft and renames it only after every rule is met.
     - ``tests/test_size_flow.py`` holds an earlier file byte for byte.
   * - 13
     - A range with min equal to max has nothing to fit.
     - minor
     - None needed. A range whose min is not below max is refused before any run.
     - ``tests/test_size_input.py``.
   * - 14
     - A lower f makes every bench longer (estimate: 36 minutes on two cores).
     - minor
     - Measured. See the budget in the README.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone.

Findings while sizing from the range
------------------------------------

These came from runs and tests of this change, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The timing run's ramps understate injection for the narrowest branch pair. L 12.5,
       15 and 17.5 µm met the 1 % budget there, and read 1.35, 1.11 and 1.006 % at ss,
       -40 °C, 2.97 V with their own drivers.
     - minor
     - The start file gained edge-control stages of L 17.5 and 20 µm, and the
       confirmation run with the cell's own drivers still judges every rule before a
       candidate is taken. L 20 µm reads 0.91 %.
     - The confirmation stage of ``make size``, and cal_error and error_10f at 27 points.
   * - 2
     - With f on a grid of two significant figures, the chosen f sat so close to its
       settling limit that the confirmation run failed settled_at_phase_end (0.112 % and
       0.110 % against 0.1 %), and each failed confirmation costs 27 runs.
     - minor
     - f is taken on a grid of half its decade, which leaves the room below f_max that the
       0.5 MHz grid left at 5 to 10 MHz.
     - ``tests/test_size_range.py`` checks the grid at 44.9 kHz to 12.3 MHz.
   * - 3
     - With the first layout's wiring allowance, the 0.42/0.42 µm layout failed
       predicted_cl: 12.9 % at ff, 125 °C, 3.63 V against 10 %. The grounded allowance left
       out the node's coupling to the gate routes, which the branch current sees.
     - serious
     - The allowance is refitted through both extracted layouts from the branch current,
       not from the node's capacitance (0.417 fF plus 0.312 fF per µm).
     - signoff's predicted_cl row at 27 points.
   * - 4
     - Loading the kit with ``.lib FILE SECTION`` costs about 3 CPU s of every ngspice run,
       more than most of the tool's decks take to simulate.
     - minor
     - The tool's own decks and the test decks carry the section's lines, its includes with
       whole paths, read from the kit's library. signoff's benches are unchanged.
     - ``tests/test_kit.py`` compares an operating point with ``.lib`` and with the inlined
       section, and refuses a section it cannot inline. The sizing file of 10f:200f was
       the same with both headers.

Findings while building the ring monitor
----------------------------------------

These came from runs and tests of this change, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - ngspice 45 prints no ``.meas ac`` figure in a deck that also runs ``.tran``, so
       C_X could not be read by an AC run in the ring bench.
     - minor
     - The bench charges a copy of C_X to the supply once and reads its capacitance as
       the charge over the voltage in the same transient run.
     - ``tests/test_ring_post.py`` reads C_X from a log by hand, and refuses a log whose
       copy holds no charge.
   * - 2
     - signoff refuses a bench that instantiates no listed cell, and the ring bench that
       simulates no divider instantiated none.
     - minor
     - The schematic holds ``ring_core``, the ring and its mux without the divider, as a
       subcircuit that ``ring_monitor`` instantiates. It is listed as a cell in
       ``signoff/gauge.toml``, and the bench runs it.
     - signoff's ring rows at 27 points.
   * - 3
     - The first shift equation added the gate's on-resistance to the loaded node as an
       R-correction. It overstated the nonlinearity, so candidates that meet R5 in
       ngspice were refused.
     - serious
     - The sizing measures each load's period shift behind the selected gate, at C_min,
       C_max and points between, and fits the shift equation to those runs.
     - ``tests/test_ring_rules.py`` for the shift equation at the range ends and between,
       and signoff's ring_error row at 27 points: 2.414 % at tt, 27 °C, 3.3 V and 3.233 %
       at worst in the ``.ci/run`` of a clean clone of commit 145d717.
   * - 4
     - In a short ring the loaded node never swung fully at C_max, so the period no longer
       grew with C and the reading flattened.
     - serious
     - Rule R6: the loaded stage's rise and fall delay at C_max fill at most a quarter of
       the period. The chosen design reads 0.2425 at ss, -40 °C, 3.63 V.
     - ``tests/test_ring_rules.py`` (a case just past 0.25, the worst point in both
       orders, and the share by hand).
   * - 5
     - The divider's toggle stage follows clocks up to 1540.7 MHz at ff, -40 °C,
       3.63 V, so R4 never bounds the stage count here.
     - minor
     - None needed. R6 sets the stage count at 27, and R4 stays a rule for other
       ranges and start files.
     - The sizing file's R4 row and ``tests/test_ring_size_flow.py``, which shows the
       limit fall when the ladder's last stage prints no value.
   * - 6
     - Every stage at the pre-driver's length made a ring too fast for R6 unless it had
       many stages, and a long stage right after the loaded node slowed its edges.
     - minor
     - The stages after the loaded node are a shorter stage (L 1 µm) and then slow stages
       (L 2 µm), chosen from a scan of the reading's linearity against the stage
       lengths.
     - The ring sizing's R5 and R6 rows, and signoff's ring_error row at 27 points.

Findings while sizing the picofarad ranges
------------------------------------------

These came from runs and tests of this change, not from a reviewer. Rule 6 at 5·C_min and
the leakage before the confirmation are in the plan already, so the change had no review of
its own. The 1p:10p and 100f:2p figures are from ``obelisk-gauge size --jobs 8`` on the
working tree of this change, on an eight-core machine with nothing else running.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Rule 6 held three sigma at 50 fF to 1.5 fF for every range, below C_min for 100f:2p
       and 1p:10p.
     - serious
     - Fixed. Rule 6 takes the reading at 5·C_min and holds three sigma within 3 % of it:
       50 fF and 1.5 fF for 10f:200f, the specification's row, 500 fF and 15 fF for
       100f:2p, 5 pF and 150 fF for 1p:10p. The rule row gives the load as ``at_fF``.
     - ``tests/test_rules.py``: the load and limit of the three ranges, a case just past
       each limit, the widest point in both orders.
   * - 2
     - The confirmation shifts each branch threshold by 0.25 V to find the reading's
       sensitivity. Subthreshold leakage grows about 150 times over that shift at
       125 °C, so the finite difference overstated the leakage part of σ(Ĉ) by about
       6.5 times (the off current of the 0.42/0.5 µm NMOS at ff, 125 °C, 3.63 V: 0.94 nA,
       slope 11.3 nA/V, 19.3 nA at the shift). At 0.2 MHz this alone read 3σ of 3.83 fF
       at 50 fF.
     - serious
     - Fixed. The devices stage measures each width's off current at gate offsets of 0,
       ±10 mV and the shift. The confirmation's sensitivities lose the off current's
       change over the shift, times the time it flows, and gain its slope at ±10 mV. The
       mismatch figure of 10f:200f fell from 0.1227 fF to 0.0327 fF.
     - ``tests/test_leakage.py``: the swap by hand. The leakage change found in the
       confirmation at 0.2 and 5 MHz (tt, 27 °C, 3.3 V: 0.226 nA; ff, 125 °C, 2.97 V:
       15.1 nA) matched the devices stage's 0.2265 and 15.1 nA.
   * - 3
     - Leakage was not judged before the confirmation, the costliest stage.
     - serious
     - Fixed. From the devices stage, the tool adds I_leak/(Vdd·f) to the device and
       wiring load before the timing run, and judges rule 6 on the leakage part of σ(Ĉ)
       there and in the timing stage. The timing run's own charge a period held the
       leakage already, so it is not added to C_eff a second time.
     - ``tests/test_leakage.py``: C_leak against a DC operating point of the branch (2.8 %
       apart) and against two timing runs at f and f/5 (0.10875 fF both ways).
   * - 4
     - The timing stage's σ(Ĉ) is the leakage part alone, and the edge part often has the
       other sign: in 42 of 61 device-points of the 1p:10p confirmation, and 18 of 25 of
       10f:200f, where leakage is over a tenth of the edge part. A candidate dropped before
       its confirmation might then have met rule 6 with its own drivers.
     - minor
     - None. The largest edge part against a leakage part was the DUT NMOS at 5 pF, ff,
       125 °C, 3.63 V: -15.7 fC/V against +28.0 fC/V. Most of it is the leakage change at
       the 0.25 V shift that flows for a shorter time on a large load than the exposure
       gives (-8.6 % at 5 pF, -5.5 % at 500 fF), while the REF branch's edge part is
       +1.03 fC/V at both loads, as at 5 MHz. The 1p:10p and 100f:2p sizings meet rule 6
       with 320 and 140 times margin.
     - Not covered by a test. The figures are from the confirmation and devices logs of
       the 1p:10p, 100f:2p and 10f:200f sizings above.
   * - 5
     - A confirmation failure of rule 4 or 6 was found again for every later candidate
       with the same branch pair and f.
     - minor
     - Fixed. Such a failure drops those candidates with one line. A failure of any other
       rule, or a missing measure, drops none.
     - ``tests/test_size_shared.py`` on the rows of a recorded sizing, in both orders.
       Rule 4's C_eff moves a little with the edge stage (1.953 to 1.996 fF over the seven
       stages at 1p:10p), so a dropped twin with less C_eff could have passed; later
       candidates have at least the timing C_eff of the failed one.
   * - 6
     - Every timing and confirmation deck held its step at 0.05 ns, so a run cost grew with
       the period: about 110 CPU s a confirmation run at 0.2 MHz.
     - serious
     - Fixed. A step guide, a PWL source with a corner every 0.5 ns from each input or
       gate edge until the ramps have ended and 20 ns more, keeps the step short there,
       and the step grows to 10 ns between edges. A confirmation at 0.2 MHz takes 6215
       time points against 4571 at 5 MHz, 8.9 against 6.4 CPU s.
     - ``tests/test_step_guide.py``. 1p:10p now sizes in 135 s on eight jobs, 933 CPU s;
       100f:2p in 77 s, 524 CPU s; 10f:200f in 58 s, 399 CPU s.
   * - 7
     - ``.meas integ`` of a Gear current is not the charge that ngspice integrated. On the
       confirmation deck of 10f:200f at ff, 125 °C, 3.63 V, the REF branch's charge moved
       by 0.008 fC between fixed steps of 0.05 and 0.025 ns, and by 0.06 fC at 0.1 ns.
     - serious
     - Fixed. Each branch has charge meters: a capacitor that a B source charges with the
       supply current, so ngspice integrates the charge with the circuit. On the same deck
       the meters moved by 0.0001 fC between 0.05 and 0.025 ns. The guided confirmation of
       start_one at ss, -40 °C, 2.97 V read the REF branch's C_eff 0.00023 fF from a fixed
       0.025 ns step.
     - ``tests/test_step_guide.py`` against a fixed 0.025 ns step.
   * - 8
     - The issue asked that no figure of the 10f:200f sizing move by more than 0.1 % of
       its limit. Several do: effective_load by 0.0077 fF (0.4 %), crowbar by up to
       0.013 % of C_min·Vdd, injection by up to 0.014 %, and the phase-end error, which
       sits at the solver's tolerance of about 0.3 mV, by up to 0.0099 % of Vdd. The
       chosen devices, f and gap did not change.
     - minor
     - None. The recorded 0.05 ns run is further from a 0.025 ns run than the guided run
       is (effective_load 0.0075 fF against 0.0002 fF, injection 0.013 % against 0.0014 %,
       crowbar 0.008 % against 0.004 % at ss, -40 °C, 2.97 V), so the recorded figures
       carry the larger step error. Crowbar and injection still move past 0.1 % of their
       limits against the 0.025 ns run.
     - ``tests/test_step_guide.py`` lists each move past 0.1 % as a miss, 16 against the
       recorded run and 2 against the 0.025 ns run.

Findings while building the prove command
-----------------------------------------

These came from runs and tests of this change, not from a reviewer. The first is finding 21
of the plan's third review round, worked through on the built pair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The schematic held to C_eff with the wiring allowance in it. On the 10f:200f sizing
       at tt, 27 °C, 3.3 V (``prove --wiring with`` on the schematic), C_eff read 107 % off
       and I_DUT at 10 fF 6.34 % off. The extracted pair held to the device part alone
       (``--wiring without``) read C_eff 51.7 % and I_DUT 5.6 % off.
     - serious
     - Fixed as the plan's review asked. prove tells an extracted netlist by capacitors on
       DUT or REF and compares the device part on a schematic and the sum on an extracted
       netlist. It prints the choice, and ``--wiring`` overrides it. On the same point the
       schematic reads C_eff within 0.14 % and the extracted pair within 0.05 %.
     - ``tests/test_prove.py``: the shipped sizing on its schematic passes, a doubled C_eff
       fails on C_eff, the rows of a hand sizing with and without wiring, and the kind of
       the rendered cell and of a small extracted netlist.
   * - 2
     - The hand sizing files of the older tests give no ``i_ref_nA`` or ``i_dut_nA``.
       prove compares the file's own current predictions, so a file without them cannot be
       proved.
     - minor
     - prove refuses such a file and names the missing key. Every sizing that the tool
       writes carries both.
     - ``tests/test_prove.py``, a sizing without currents.
   * - 3
     - A hand check of the ring's f_ref as 1/(2·N·t_d), with t_d = C·Vdd/(2·I) from the
       slow stage's on-currents and op-point capacitances, gave 70 MHz against 27 MHz
       simulated at tt, 27 °C, 3.3 V. Na's effective current gave 21.2 MHz. Neither holds
       the issue's 20 %, and the first would not catch a factor of 2.
     - minor
     - The test takes each node's charge between the ring's two static states from op
       points, and each stage's edge from an alpha-power fit of its held currents with the
       previous node's edge as its input ramp. That sums to 27.44 MHz, 1.7 % above the
       simulated 26.97 MHz. The loaded stage takes 4.1 ns of the 36.4 ns period.
     - ``tests/test_prove_ring.py``, with a doubled and a halved f_ref that must fail.
   * - 4
     - prove takes a gap over the simulated value, as the pair's predicted_currents and
       predicted_cl rows do. The ring's ring_predicted_frequency row takes it over the
       predicted value, so a ring figure near 10 % can read either side of the tolerance
       in the two.
     - minor
     - None. The two differ by the square of the gap, 1 % of the figure at a 10 % gap. The
       ring sizing, proved on its schematic at all 27 points, reads at most 4.55 %.
     - ``tests/test_prove.py``, gaps just past each tolerance in both senses.

Findings while building the crossings study
-------------------------------------------

These came from runs and tests of this change and from a reading of its code by a helper
with small probe scripts, not from a reviewer. The first is finding 24 of the plan's third
review round, worked through. The figures are from ``make crossings`` on a clean clone of
commit 60d91d5, which ``doc/crossings.md`` names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Finding 24 of the plan's review. The pair's extracted wiring does not move with any
       corner, so the passives crossing changes nothing on the offset bench. The crossed
       ss and ff runs read zero_offset 1.374 fF at ff, 125 °C, 3.63 V with the high
       capacitor parameters, the same figure as signoff's ff with the low ones.
     - minor
     - The study scales every extracted capacitor of the pair and the test cells by 0.85
       and 1.15 against ss and ff devices. zero_offset moves from 1.14 to 1.49 fF over those
       runs and every row holds.
     - The wiring group of ``make crossings``; ``tests/test_crossings.py`` scales a small
       netlist by hand figures.
   * - 2
     - The tester timing search first stepped the gap 12 steps down and 30 up. The pair's
       figures hardly move over that span (zero_offset 1.33 to 1.37 fF at ss, 125 °C,
       2.97 V), so neither count would have reached a miss, and the window would only have
       been the counts' ends.
     - moderate
     - The counts now reach a 1 ns gap and a quarter period, and each series runs four
       steps at once. The gap down misses zero_offset at 15.5 ns at ss, 125 °C, 2.97 V
       and at 14.5 ns at ff, 125 °C, 2.97 V.
     - ``tests/test_crossings.py``, the window on recorded tables and the search with one
       and four steps at once.
   * - 3
     - At a gap of 51 ns at 5 MHz the DUT branch alone read 23.3 fF at zero at ff and
       4.26 fF at ss, at the same step at both points. The phases overlapped because the
       phase model's delay line, an XSPICE buffer, swallows a pulse shorter than its own
       delay, and at a gap over a quarter period each phase is high for less than the gap.
       The pair did not fail; the bench's tester did.
     - serious
     - The phase model refuses a gap at or over a quarter period plus half a gate delay,
       and the gap-up series stops below it, at 50 ns. A real tester has no such limit, and
       the report says that no wider gap was simulated.
     - ``tests/test_netlist.py``, 50 ns passes and 50.05 ns is refused;
       ``tests/test_crossings.py``, the series' last steps.
   * - 4
     - The helper's probes found that a values file cut at a line end, or with a renamed
       series or lost steps, was read, and that the cut could widen the window. A blank gap
       or a row without limits crashed with a Python error and exit 1, the status of a miss.
     - serious
     - The first line counts the records, and the reader refuses another count, an unknown
       series, a series whose steps do not run 1, 2, 3, a series that goes on after its
       miss or stops short of its count without one, a step without its timing figure, a
       row without a limit and a figure given twice.
     - ``tests/test_crossings.py``, the garbled and cut tables, which must fail and write
       nothing.
   * - 5
     - An unexpected error in one task let the running series start new batches until the
       end, and then the study wrote nothing. A failed resolution run or a miss at the
       sizing's own timing stopped the report instead of listing a miss.
     - moderate
     - A failure stops every series at its next step. A window or a resolution that cannot
       be found is written into the report as a miss, and the study exits 1.
     - ``tests/test_crossings.py``, a fake bench that fails on its fifth run, and a table
       with a failed run and a baseline miss.
   * - 6
     - The datasheet took the window and the resolution from a table of another sizing or
       layout with only a hash to show it, and judged it by limits copied into the table.
     - moderate
     - The datasheet refuses a table of other supplies, timing or devices, of another
       extracted pair, with limits that the configuration no longer gives, or of only some
       groups. It names the table's run. The ring sizing's sha256 is recorded but not
       compared, and the test cells' extractions are neither recorded nor compared.
     - ``tests/test_datasheet.py``, one bad input for each.
   * - 7
     - The smallest C that reads within 10 % is sought only over 0.5, 1, 2 and 5 fF, as the
       issue lists them. 0.5 fF reads within 2.44 % at every point, so the answer
       is a bound, not the smallest C itself.
     - minor
     - None in this change. The report and the datasheet say that 0.5 fF is the smallest
       load tried.
     - The resolution group of ``make crossings``.

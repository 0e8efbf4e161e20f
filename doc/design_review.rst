=============
Design review
=============

Findings
========

The design review was held on the plan before design work began. Each finding
was shown with a failing case and changed the plan. The last column names the
test or run that covers the finding now, or the part of the work that will
cover it. The design choices for findings 4 and 6 are recorded in the
Specification (sections "Circuits chosen before the template was frozen" and
"fd_bias_mirror").

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 27 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - fd_ecl_div2 built from two abutted latch slices. A straight clock
       pass-through clocks both latches in the same phase, and a crossed one
       makes fd_ecl_chain4 divide by 2.
     - serious
     - fd_ecl_div2 is one slice with the feedback and clock crossover inside.
       Each track has one function, direction and level at each edge.
     - fd_ecl_div2 is built as planned (Specification, section
       "fd_ecl_div2"), and tests/test_array.py walks every array junction by
       function, direction and level. chain4_count_1g passes on the extracted
       array, and chain4_count_10g is open (Specification, section
       "Results").
   * - 2
     - rsil rises about 47 % from tt to ss, which moves the swing, the tail
       current and a 50 ohm termination out of their windows together.
     - serious
     - Resistors are derived at both signed corners, a set that leaves a window
       is refused naming the resistor key, and the defaults use rppd.
     - tests/test_headroom.py refuses rsil loads of fd_ecl_latch and an rsil
       reference of fd_bias_mirror, naming the resistor key, and the
       latch_swing rows bound the swing. fd_term50 will add its own rsil case
       and the termination row at ss.
   * - 3
     - A 2 um Metal1 and Metal2 rail is past its current-density limit in the
       arrays, and its drop starves the far tails by 10 to 13 %.
     - serious
     - VCC and VEE are strapped on TopMetal1 with via stacks in every slice.
       The template computes array current against the limit at 125 C and the
       rail drop against 5 mV.
     - The TopMetal1 strap was widened to 18 um (the VEE strap is now 6.5 um,
       see Specification, section "Slice template"), and tests/test_template.py
       checks the straps and via stacks. tests/test_rails.py holds hand
       figures and cases just past the current limit and the drop, and
       tests/test_rail_bench.py compares fd_ecl_chain4 on resistor-ladder
       rails with hand figures (Specification, section "Rails").
   * - 4
     - The off B-side level-2 device of a series-gated AND, and a reset device
       driven from level B, see about 2.1 V.
     - serious
     - Such paths get a level-1 cascode with its base at a level-A DC
       reference, and the headroom module lists every device.
     - Partly. The headroom module lists every device of a topology, and
       tests/test_headroom.py fails a device that gets no figure. fd_ecl_and
       and fd_rz_latch are not built yet, and their part adds their headroom
       cases and vce benches at both supply ends.
   * - 5
     - At ss and 3.465 V the sink under level B exceeds 1.6 V, and raising its
       emitter drop starves the tail at 3.135 V. A diode shift closes the
       window.
     - serious
     - Resistive shifts of the reference's material, a bias current
       proportional to VCC - VB, and a printed window that is refused under
       50 mV.
     - tests/test_headroom.py, with cases 10 mV past each bound on both sides
       and on the window, and test_plan_against_operating_point, which holds
       the plan within 20 mV of an ngspice operating point at tt, 27 C,
       3.135 V and at ss, 125 C, 3.465 V.
   * - 6
     - An rppd-referenced mirror moves -14 % from tt to ss, twelve tails on VB
       take ss to -29 %, and a helper collector on VCC sees 2.25 V.
     - serious
     - The reference is centred in the tt to ss spread, the helper collector
       is fed through two diode-connected devices, and the reference is sized
       against the array's VB load.
     - The bias bench with VB loaded by vb_loads tails (22, and 12 since the
       speed study) at both corners, and through bias_current_range at both
       supply ends and temperatures,
       and test_bias_bench_against_mirror_equation (within 2 %). The circuit
       has since changed. The beta helper and its diodes are gone, and the
       reference is a diode-connected device (Specification, section
       "fd_bias_mirror").
   * - 7
     - fd_cml2cmos puts at least 2.15 V across a follower and forward-biases a
       pair loaded to VDD, and no VCE was measured in three cells.
     - serious
     - A vce bench runs on every cell with an npn13G2 and fails on a device
       with no figure. In fd_cml2cmos it also bounds the MOS terminal pairs.
     - Partly. The vce bench runs on every built cell, and
       tests/test_vce_bench.py holds the case of an uncovered npn13G2.
       fd_cml2cmos, fd_ecl_and and fd_prescaler are not built yet, and
       fd_cml2cmos will add its MOS bound.
   * - 8
     - Deleting the RZ dummy raises the ripple by only 2 to 7 points, and with
       data held at 0 it changes nothing.
     - serious
     - The rz bench holds data at 1, both cells are measured at both corners,
       and a fault that is not caught stays a listed miss.
     - Not covered yet. The part with fd_rz_latch adds the fault entry and the
       two measurements.
   * - 9
     - xschem exits cleanly with a missing symbol, and ngspice exits 0 after a
       failed measure.
     - serious
     - The xschem output is scanned and compared with the topology, and the
       project's ngspice runs fail on an error, a failed measure or a short
       run.
     - tests/test_xschem.py stops the build on a misspelt symbol and compares
       the netlist with the topology. tests/test_spice.py holds a truncated
       run and a failed measure, both of which must fail.
   * - 10
     - The off level-1 pair reaches 1.602 V with wcs models at 27 C, a point no
       signed corner ran.
     - serious
     - VCE rows run 27 C and 125 C at both corners and supply ends, with a
       50 mV static margin. Finding 16 of the second round replaced the
       margin with the overshoot of a committed table.
     - The vce rows of every built cell, at every combination of 3.135 V and
       3.465 V with 27 C and 125 C in both corners, and the refusal tests of
       tests/test_headroom.py named under finding 16.
   * - 11
     - The xschem netlist comments out .subckt and starts with an absolute
       path, so it is no LVS reference and differs between build folders.
     - minor
     - top_is_subckt in the project's xschemrc, and a first line that names
       the generating command.
     - tests/test_xschem.py. The netlist opens with .subckt CELL in the
       symbol's pin order, its first line names the generating command, and
       two build folders give identical netlists.
   * - 12
     - Level-A logic levels move 76 mV from tt to ss, which fixed thresholds do
       not follow.
     - minor
     - Corner parameters vbe and vdd_cmos, and levels written in vdd and vbe.
     - The logic check of the current-mode cells in signoff/ecl.toml, with
       levels written in the corner parameters vdd and vbe.
   * - 13
     - resistor_past_lvs at +5 nm stays inside the LVS tolerance, and changing
       only the PCell length fails DRC as well.
     - minor
     - One grid step past 1 % of the extracted length, in the size source the
       layout writer reads, and one recorded drc, lvs and spec run.
     - The resistor_past_lvs fault, and its recorded drc, lvs and spec run
       (Specification, section "Planted faults").
   * - 14
     - The CI budget added to exactly 60 minutes with nothing for set-up or
       extraction.
     - minor
     - A short vce bench apart from the long runs, 12 minutes of slack, and
       each stage timed.
     - The CI log, which prints the time of each stage.
   * - 15
     - A series-gated divide-by-2 ripples 66 % with a square clock and 15.6 %
       with a sine, so a 10 % ripple target says nothing about symmetry.
     - serious
     - A VCO-like sine clock, a 20 % ripple row with a 10 % stretch, and a
       0.5 % row on the half-period-average imbalance.
     - The div2_ripple and div2_imbalance rows, which both pass
       (Specification, section "Results"). On the single-row layout of commit
       273aab8, the div2 bench at tt gave
       ripple_pct 5.57 % and imbalance_pct 0.36 % with the sine, and
       ripple_square_pct 12.99 % and imbalance_square_pct 0.37 % with a
       square clock of 25 ps edges (``signoff sim signoff/ecl.toml div2
       --corner tt``). The part with fd_rz_latch adds the rz bench and the
       fault against both rows.

Cases from the second review
============================

.. list-table::
   :header-rows: 1
   :widths: 7 33 60

   * - case
     - failing case
     - handling
   * - 1
     - The imbalance windows split each clock-edge pulse in half, so unequal
       pulses cancel.
     - Built into benches/divider.py and flint_divider/measure.py, and
       tests/test_measure.py holds unequal pulses centred on the crossings
       (Specification, section "Supply ripple"). The case held on an
       earlier extracted divider, whose layout coupled its long tracks
       unevenly: at ss the windows at the crossings alone read 3.79 %,
       against 6.18 % for the larger of both window phases. On the current
       layout both phases read under the 0.5 % limit.
   * - 2
     - The bias row skipped the supply ends.
     - Held, because the bias bench measured +24.2 % on the previous circuit
       (tt, 125 C, 3.465 V). The reference change fixed it (Specification,
       section "fd_bias_mirror"), and the project rows bias_current_range and
       latch_swing_range cover it.
   * - 3
     - The modulus pair had no path to fd_div23 inside fd_prescaler.
     - Handled in the template. fd_bias_mirror carries the signal, clock and
       modulus pairs through, and fd_ef_shift and fd_term50 must carry the
       modulus pair through (Specification, section "Track functions").
       fd_ef_shift does, and the pending row of fd_term50 says so. The
       junction walk of tests/test_array.py checks every array.

Round 2
=======

The second round was held on the Speed section of the plan, after the central
cells had been built. Findings 17 and 20 were taken up by the repairs of the
central cells, and finding 16 by the speed work. Findings 18 and 19 belong to
the placement work and are in the third round's table.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 27 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - The margin rule "static plan margin = measured overshoot + 10 mV"
       comes down to a transient VCE of 1.590 V or less for every set. It
       refused the sizes then chosen (1.565 V static, 27 mV overshoot,
       ceiling 1.563 V) and the committed sets of that time (1.547 V static,
       49 mV overshoot with data edges in the transparent phase, ceiling
       1.541 V). It was also circular: the overshoot came from a bench on the
       very set that had to be refused before anything was built.
     - serious
     - One number. A set is refused when its static plan plus the overshoot
       read from a committed table exceeds 1.6 V, and the transient vce bench
       at 1.6 V is the gate. tools/overshoot_table.py makes the table from
       the schematic vce bench at ss, 27 C and VCC 3.465 V over swing and
       pair Nx. A set between grid points takes the larger neighbour, and a
       set outside the grid is refused. fd_ef_shift and fd_bias_mirror, which
       hold no switching pair, are judged with the overshoot of the committed
       fd_ecl_latch.
     - tests/test_headroom.py: test_a_set_between_table_points_takes_the_larger_neighbour,
       test_a_set_outside_the_table_is_refused (swing above and below, pair
       Nx below), test_a_set_one_millivolt_past_the_limit_is_refused (a
       table that puts the committed latch 1 mV under and 1 mV over),
       test_one_millivolt_past_the_limit_is_refused,
       test_a_missing_or_garbled_table_fails_the_check and
       test_committed_sets_take_the_overshoot_of_their_table_point, then
       tests/test_overshoot.py for the table's reader, and the vce rows.
   * - 17
     - The vce bench drove its inputs at logic levels built from the corner
       parameter vbe, which is meant for 125 C. With wcs models at 27 C the
       data high level sat 95 mV above the cell's own Q high and hid the off
       data device. A latch with pairs at Nx 2 and followers at Nx 8 read
       1.585 V on that bench and 1.604 V when its inputs came through
       followers of its own size.
     - serious
     - Every input pair is driven through replica stages of the cell's own
       parameter set (current switch, level-A followers, level-B stages), the
       bench prints the data pair's high level against the cell's own Q high
       and fails past 10 mV, and the data edges step across both clock phases
       in one run.
     - tests/test_vce_bench.py: test_mislevelled_data_fails (20 mV offset on
       the committed schematic netlists must fail),
       test_data_at_replica_level_passes, test_level_error_bound (10.1 mV
       fails and 9.9 mV passes, both signs) and
       test_clock_steps_from_2_to_10_ghz_with_data_edges_in_both_phases. The
       vce rows (Specification, sections "VCE" and "Results").
   * - 20
     - The worst VCE is not at the fastest clock. A resized latch peaked at a
       10 GHz clock and the committed one at 5 GHz, while the bench ran one
       clock rate.
     - minor
     - One transient per signed point with the clock stepped through 10, 8, 6,
       5, 4, 3 and 2 GHz. fd_ecl_chain4 runs at one rate (10 GHz) and ends
       with four cycles at 2 GHz, which resolve its dividers before the level
       check. The stage is timed in CI.
     - test_clock_steps_from_2_to_10_ghz_with_data_edges_in_both_phases, and
       the signoff stage time that the CI log prints.

Round 3
=======

The third round was held on the four-row placement, by one reviewer with no
part in it, who had the Specification and the layout writer at commit 2bdeb3c
(whose layouts are geometrically the same as those of ce248b4). The reviewer
built and extracted every cell, ran signoff's drc, lvs, pex and lef checks,
``tools/abut_drc.py``, an abutment probe of every pair of the four slices in
four orientations, ``flint-divider char fd_ecl_div2`` on the extracted and the
schematic netlists, and probes of the wiring, rings, pin columns and a
longer RREF. The fixes below were made after the review, and the figures in
the fix column come from the layout of this change, with the wiring from
``signoff extract``. The reviewer did not run the signoff spec benches,
antenna or density rules, vertical abutment or a CMOS neighbour. Findings 18
and 19 of round 2 are taken up here.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 27 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - Round 2: a toggle-rate rule of 80 % on a coarse grid of rates lets a
       slow layout pass.
     - serious
     - Rates are found by bisection to 0.25 GHz on the stated window and edge
       time, on the extracted and the schematic netlists, and the goal is
       85 %.
     - The search tests in tests/test_measure.py, the toggle_schematic_ghz
       column of the measured table and the datasheet's ratio, and
       test_extracted_divider_reaches_the_toggle_goal, a listed miss (21).
   * - 19
     - Round 2: a follower at 0.25 mA slews a 0.109 V edge into 160 fF in
       about 70 ps.
     - serious
     - Every signal net of every slice carries at most 30 fF of extracted
       wiring.
     - The characteriser's wiring check (WIRING_LIMIT), which fails
       ``make char`` past 30 fF, with its tests in tests/test_characterise.py.
       The largest net of fd_ecl_div2 carried 20.6 fF before the speed study
       and carries 27.8 fF (QN) at its sizes.
   * - 21
     - The extracted fd_ecl_div2 reached 10.75 GHz at tt and 6.75 GHz at ss,
       against 12.75 and 8.00 GHz on its schematic (84.3 % and 84.4 %). A
       finer search of the reviewer gave 83.3 % and 84.5 %.
     - serious
     - Open. Stub lengths, track heights and layers were changed in several
       steps after the review, and the level-A nets fell from 24.4 to 20.6
       fF, without moving either rate by a search step. Halving the wiring of
       the collector or emitter nets, or cutting the level-A nets by 30 %, in
       a copy of the extracted netlist divided at the next step at both
       corners. Much of what is left lies in the devices' own bars and
       emitter strips. At the speed study's sizes the ratio is 80.9 % at tt
       and 82.1 % at ss (Speed study, "Extracted").
     - test_extracted_divider_reaches_the_toggle_goal (a listed miss) and the
       reason of div2_count_10g on signoff/pending.
   * - 22
     - The complementary nets of a pair on a slice edge were not mirror
       images, because both leave at one edge. In fd_ecl_latch QBN ran
       71.2 um against 9.6 um for QB (11.0 against 8.1 fF).
     - serious
     - The two nets of an edge pair take the same span, and a complement
       takes the track farthest from its net, out from under the VCC strap.
       fd_ecl_latch now carries 14.3 and 14.7 fF on Q and QN, 10.5 and 12.4 fF
       on QB and QBN, and fd_ecl_div2 20.6 and 20.5 fF on Q and QN.
     - test_edge_pairs_have_equal_tracks.
   * - 23
     - No violation. The slave is the master shifted by one group width, and
       each slave net was within 0.3 fF of its master net. Imbalance 0.09 % at
       tt and 0.10 % at ss, ripple 5.5 %.
     - none
     - None needed.
     - test_div2_slave_is_the_master_translated, and the div2_imbalance and
       div2_ripple rows.
   * - 24
     - CK, QN, MQN, CKN and Q still ran 100 to 117 um of the 153.6 um slice,
       as the feedback and the clock must. Every net of every slice stayed
       under 30 fF, but in an array of fd_bias_mirror, fd_ecl_div2 and
       fd_ecl_latch that the reviewer built, the net between two slices
       reached 30.6 fF.
     - minor
     - The 30 fF bound is per slice, as the placement asks. The net at a
       junction of two slices holds the wiring of both, and no bound is set
       on it.
     - The wiring check on every slice and on fd_ecl_chain4.
   * - 25
     - The CK and CKN pin columns ran 0.72 um apart for 11.9 um in
       fd_ecl_div2 (1.60 fF between them), and D and DN for 9.0 um.
     - minor
     - The true ports of an edge take the first columns and each complement
       stands two or more columns from its own.
     - test_complement_pin_columns_are_apart.
   * - 26
     - No violation. ``tools/abut_drc.py`` found none, nor did every pair of
       the four slices in four orientations (64 rows), except the kit's
       chip-wide count of 4000 emitters, which the probe's 128 slices exceed.
     - none
     - ``make abut`` now abuts every slice to itself, plain and mirrored, and
       every ordered pair of two different slices, 24 pairs in one GDS.
     - ``make abut`` and test_every_slice_meets_itself_and_every_other.
   * - 27
     - The Metal2 VDD band lay over the HBTs of the fourth row, coupling up
       to 0.67 fF into nets.
     - minor
     - The fourth row moved down to 44.52 to 54.39 um, so the band lies over
       its ring only.
     - test_no_device_under_the_vdd_band.
   * - 28
     - A bias mirror at 0.15 mA built DRC-clean with RREF under all six
       feed-throughs.
     - minor
     - A row without a ring stops 1 um below the lowest pin track, so a
       longer RREF is refused. Folding it is not built.
     - test_reference_resistor_stops_below_the_pin_tracks.
   * - 29
     - Inner nets of fd_ecl_div2 (MKC2, SKC2) lay on Metal2 0.04 um from the
       height of the CK pin track, inside the slice.
     - minor
     - Within reach of the pin stubs of an edge no Metal2 track takes the pin
       height of another port. Away from the edges a pin height is ordinary
       channel space, because the pin tracks exist only at the edges.
     - test_plan_fits_the_template.
   * - 30
     - The committed tables and datasheets were those of the single-row
       layout.
     - minor
     - Made again with ``make char`` in this change.
     - The rebuilt check.

Repairs after the third review
==============================

Repairs R1 to R8 were found on the landed tree at b02d7d9 by trying it as a
new user would, or with decks of its own, and R9 on b87577a with a loaded
bench. Each fix came with the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 7 33 27 33

   * - repair
     - failing case
     - fix
     - covered by
   * - R1
     - On a clean clone with an empty HOME, ``make`` and then ``make test``
       ended in SIGNOFF FAIL, because only ``make char`` wrote the measured
       tables that the rebuilt check compares, and the README's commands
       never called it.
     - ``make`` installs, builds and measures every cell, and ``make test``
       runs pytest, the abutment DRC and signoff. .ci/run runs exactly these
       two commands after installing make and git.
     - .ci/run on a clean clone, whose log prints the stages ``make`` and
       ``make-test``.
   * - R2
     - With Debian's python3 (PEP 668), ``make install`` stopped at pip with
       "externally-managed-environment".
     - ``make install`` makes the virtual environment .venv in the project
       folder from ``$(PYTHON)``, and every target puts .venv/bin first on
       PATH.
     - The .ci/run stage ``install-debian-python``, which runs
       ``make install PYTHON=/usr/bin/python3`` in a clone of its own and
       imports the project from that environment.
   * - R3
     - The extracted fd_ecl_div2 at ss and 5.75 GHz gave 93 mV of output
       swing and counted as dividing on the crossing hysteresis alone, and
       the schematic at tt and 11.75 GHz divided only from the bench's own
       start state.
     - A rate counts only where the divider divides from each of four start
       states and keeps at least half its own 1 GHz swing at the same
       corner. The div2 and chain4 count benches apply the same rule. The
       table gives the swing at the toggle rate.
     - test_swing_of_one_half_is_kept_and_just_under_is_not,
       test_start_states_that_disagree_give_the_lower_rate,
       test_a_start_state_run_that_cannot_be_made_fails,
       test_a_rate_prints_its_ratio_only_with_half_the_swing,
       test_start_states_that_disagree_print_no_ratio and the
       toggle_swing_v column of the measured tables.
   * - R4
     - The imbalance read 0.132 % from the bench's start state and up to
       0.166 % from the other three (extracted fd_ecl_div2 at tt).
     - The ripple and imbalance figures of the div2 bench and of the
       characteriser are the worst over the four start states.
     - test_ripple_run_takes_the_worst_start_state_in_either_order,
       test_worst_supply_takes_each_figure_on_its_own_in_either_order,
       test_worst_supply_with_a_missing_start_state_fails and the div2
       ripple and imbalance rows.
   * - R5
     - A resistor drawn 0.49 um wide was clamped by the kit's rppd PCell,
       which printed "Width < 0.5", and the build went on. Only DRC caught
       it.
     - The layout script captures what each PCell prints and stops before
       the GDS is written, naming the cell and the device.
     - test_narrow_resistor_stops_the_build and
       test_every_device_below_its_pcell_minimum_is_named.
   * - R6
     - The random fault draw of seed 61220 left one survivor: RG1_3 of
       fd_ef_shift drawn 2.09 % short, one of three series segments, which
       LVS merges and compares within 1 % as a whole (0.70 %).
     - Every resistor too long for its row is one rppd PCell bent into three
       legs, so LVS compares its whole length. The row
       survivor:series_segments was listed and then removed.
     - signoff's lvs check, and LVS runs of copies with RG1 drawn 2.17 % and
       1.55 % short and RF1 2.1 % short, which failed, with
       test_long_resistor_is_drawn_as_one_bent_device_that_keeps_its_ends.
       RF1 drawn 1.05 % short still passed, because LVS counts each bend as
       a fixed length, so one leg fails only past 1.21 % (RF) or 1.49 % (RG)
       short.
   * - R7
     - The Specification said that an Nx outside 1 to 10 is refused, while
       the code takes up to 20 where the value splits into equal devices in
       parallel.
     - The Specification states the range once, in section "Parameter
       sets".
     - The nx cases of tests/test_params.py (10, 11, 12, 13, 20 and 21).
   * - R8
     - operating.py imported the topology package, whose bias mirror
       imported operating.
     - tail_spread takes the tail device from its caller, so operating
       imports no topology module.
     - test_operating_does_not_import_the_topology_package.
   * - R9
     - With QB and QBN clocking a further fd_ecl_div2, the imbalance read
       0.72 % at tt and 0.89 % at ss.
     - The slave's level-B followers share SKC, held to VEE by the MIM SCKC.
     - div2_imbalance on the loaded div2 bench.

Round 3 of the architecture review
==================================

The architecture review's third round was held on the level-1 cascode and the
supply filter, by one reviewer with no part in either, who ran ngspice decks
on the probes' schematic netlists at ss. Its findings are numbered as in the
architecture review, and this table holds those that the supply filter
answers.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 25 27

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - The filter hides the symmetry dummy of fd_rz_latch. With 25 ohm and
       5 pF the filtered divider's ripple moved from 4.8 % to 5.2 % with
       10 fF of imbalance on one load node (18.3 % unfiltered either way), so
       the ripple entry of delete_rz_dummy cannot cross the 20 % row, while
       the imbalance moved from 0.18 % to 0.40 %.
     - serious
     - The dummy of fd_rz_latch is kept whatever the imbalance row shows. The
       ripple entry of delete_rz_dummy is expected to be a listed miss, the
       imbalance entry is kept, and no target moves.
     - Not covered yet. The two delete_rz_dummy entries and the intact and
       deleted cells measured at both corners cover it once fd_rz_latch
       exists, and the pending rows fault:delete_rz_dummy and rz_ripple
       and rz_imbalance hold it open until then.
   * - 35
     - The TSPC comparison credited the ECL topology with its filter. 25 ohm
       and 5 pF alone took the fast divider from 471 uA to 121 uA peak to
       peak, a factor of 3.9 that a TSPC slice with the same MIM could also
       claim.
     - minor
     - Every ripple comparison gives the ECL figure at the pin and, beside
       it, the same cell's figure with the capacitor removed from a copy.
     - Not covered yet for the TSPC comparison, which comes with
       fd_tspc_div2. The copy without the capacitor is made by
       ``tools/filter_attenuation.py``, which measures fd_ecl_div2 at the
       pin with and without CFIL (Specification, section "Supply filter results").

..
   ------------------------------------------------------------------------------------------------
   design_review.rst: review findings and the tests that hold them
   ------------------------------------------------------------------------------------------------

======================
spotmatch review table
======================

1. Scope
========

Each finding of a design review has one row here: the case that failed, its severity, the fix or the reason
for none, and the test or run that holds it. A finding with nothing to hold it yet has a row on
``signoff/pending``, named in its last column.

Rust tests run under ``cargo test``, Python tests under ``pytest tests``, and sign-off runs under
``signoff run signoff/arrays.toml`` and ``signoff run signoff/vref.toml``. ``make test`` runs all three. Severity is *serious* where the failing case
stops a block, a check or CI, and *minor* where it narrows a margin or a convenience.

2. Review of the plan
=====================

Three reviewers read the specification and the plan, one hunting faults of ordinary operation, one of limits and
mode changes, one of budgets. Their findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - An array with ``stack = 2`` and ``counts = "1:2"``. The netlister wrote two series lines with ``m = 2``
       and one shared inner node, while the tiler drew a chain per unit. Netgen merges parallel devices only, so
       LVS failed every stack and the count check still passed.
     - serious
     - Each unit of a stack is written as its own chain of ``stack`` lines, ``m = 1``, with inner nets
       ``DEVICE_UNIT_K`` that are not ports. The tiler draws the unit's gates on one diffusion strip.
     - ``tests/netlist.rs``: ``stack_units_are_chains_with_inner_nets``, ``stack_inner_nets_are_not_ports``,
       ``stacked_dummies_are_chains_with_floating_inner_nets``,
       ``the_committed_stack_array_writes_a_chain_per_unit``. ``tests/build.rs``:
       ``a_unit_is_one_diffusion_with_gates_of_the_spec_w_and_l``. ``tests/test_layout_checks.py``:
       ``test_every_built_array_passes_every_check[nstack12]`` (gates equal lines times stack). Run: LVS of
       nstack12 matched 30 devices, 15 chains of two (section 16).
   * - R2
     - The ring check merged tap with metal. A correct nmirror1234 failed, since straps and dummy ties join the
       ring's metal and leave several holes, and a 0.5 um gap in the tap under unbroken li1 and met1 passed.
     - serious
     - Closed is judged on the tap layer alone (one region, one hole, every unit inside). Tied is judged by
       connectivity from the tap through licon, li1, mcon and met1 to a label of the ring's net.
     - ``tests/test_layout_checks.py``: ``test_a_closed_and_tied_ring_passes``,
       ``test_a_one_grid_tap_gap_under_unbroken_li1_and_met1_fails``,
       ``test_metal_over_the_tap_without_contacts_proves_nothing``,
       ``test_a_ring_whose_metal_reaches_no_label_of_its_net_fails``,
       ``test_a_label_of_another_net_on_the_ring_fails``, ``test_a_unit_outside_the_hole_fails``,
       ``test_a_ring_in_the_wrong_implant_fails``, and on copies of the built nmirror1234 with a 5 nm gap cut
       in the ring's tap, the top cell's licon removed or the vss labels removed,
       ``test_an_edit_of_the_built_array_fails_its_check``. Run: ``make check-layout`` passes the ring of
       nmirror1234 (section 16).
   * - R3
     - ``guard = "double"`` named one net. The outer n-tap ring could only be tied to vss, and a one-region,
       one-hole check failed every correct double ring.
     - serious
     - ``outer`` is required with a double guard and refused without one. The ring check runs once per ring,
       with the inner ring in the outer ring's hole.
     - ``tests/spec.rs``: ``double_guard_without_outer_refused``, ``outer_without_double_guard_refused``,
       ``double_guard_with_outer_accepted_and_outer_is_a_port``. ``tests/test_layout_checks.py``, on drawn
       stand-ins: ``test_a_ptap_ring_inside_an_ntap_ring_passes``, ``test_a_tap_gap_in_the_outer_ring_fails``,
       ``test_a_tap_gap_in_the_inner_ring_fails``, ``test_an_outer_ring_tied_to_the_inner_ring_net_fails``,
       ``test_an_outer_ring_tied_to_another_net_fails``, ``test_an_outer_ptap_ring_fails``,
       ``test_an_outer_ring_without_its_well_fails``, ``test_three_rings_fail``; on copies of the built
       native_pair_double, ``test_an_edit_of_a_built_ring_fails_the_ring_check``. ``tests/build.rs``:
       ``a_double_guard_draws_an_n_tap_ring_in_an_n_well_ring_around_the_p_tap_ring``. Run: native_pair_double
       DRC-clean and LVS-clean (section 16).
   * - R4
     - All four planted faults sat in the reference's configuration, where no check can fail for the two
       compiler faults. A fault built with ``make`` ran a sign-off inside signoff's copy, nesting until a
       time-out.
     - serious
     - The compiler faults are listed in ``signoff/arrays.toml``. Every fault builds with ``make views``, which
       signs nothing off.
     - ``make views`` runs no sign-off (Makefile). Run: ``signoff run signoff/arrays.toml --only faults``
       caught tiler_off_centroid through ``make check-layout`` ("off centroid") and netlister_three_units
       through ``lvs`` (section 16).
   * - R5
     - A fault without a build of its own ran on the old views, so no item went from pass to fail. A widened
       M9 that no longer places is an error, not a catch.
     - serious
     - Each fault has ``build = "make views"``, and the views depend on ``src/`` and ``arrays/``.
     - Makefile: the compiler depends on ``src/*.rs``, ``Cargo.toml`` and ``Cargo.lock``, and ``arrays``
       rebuilds every spec. Run: in ``signoff run signoff/arrays.toml --only faults`` each fault's copy was
       rebuilt by ``make views`` and then judged, and a patch that did not compile was called a failed build,
       not a catch (V1, section 16).
   * - R6
     - ``xschem -n`` from the root writes the top ``.subckt`` only as a comment, reads the root's xschemrc, needs a
       display and writes into its own netlist folder.
     - serious
     - The netlist is written with ``-q -x -n -s``, the project's rc file, an output folder, and
       ``top_is_subckt`` set. The cell's ports are ``vdd vss vref``.
     - Makefile target ``netlist``, which fails on xschem's exit code and on an empty netlist (S1).
       ``tests/test_vref_schematic.py``: ``test_header`` (``.subckt vref vdd vss vref``, one ``.ends``).
   * - R7
     - The top level placed every GDS in ``build/arrays``. In the startup_removed copy the stale start-up array
       was still placed, so LVS failed and the crash counted as no catch.
     - serious
     - The top level places exactly the arrays of ``layout/vref_map.toml``. ``make views`` empties
       ``build/arrays`` before spotmatch runs.
     - Makefile target ``arrays`` removes ``build/arrays`` first. The startup_removed patch deletes the
       start-up's two array specs, their map rows and their places in the floorplan, and its copy builds with
       ``make views``. ``layout/floorplan.py`` reads only the arrays that the map's floorplan names and refuses
       one that no device row maps. ``tests/test_floorplan.py``: the map refusals. Run: ``startup_removed``
       built with 8 arrays and caught (section 16).
   * - R8
     - ``.ci/run`` with an empty HOME. ``cargo`` is rustup's proxy and found no toolchain, so CI failed at its
       first step.
     - serious
     - ``.ci/run`` sets ``RUSTUP_HOME`` to the machine's rustup folder and a ``CARGO_HOME`` of its own.
       ``rust-toolchain.toml`` pins 1.95.0.
     - Run: ``.ci/run`` on a clean clone with an empty HOME on 2 cores (section 16).
   * - R9
     - An alive guard that asks for more than 50 pA of supply current rejects a live reference at ss, -20 °C,
       where it draws about 39 pA, so every row there has no value.
     - serious
     - The bound lies between the dead and the lowest live supply current, which the analysis computes per
       corner.
     - ``analysis/report.md``, table of section 7.6: dead and live supply current per corner, and the bound at
       their geometric mean, which ``analysis/sizing.toml`` records. ``tests/test_analysis.py``:
       ``test_sizing_file_alive_bound_lies_between_dead_and_live``. ``tests/test_vref_benches.py``:
       ``test_guard_bounds`` (each deck's bound equals the analysis's), ``test_alive_guard`` (0.9 and 1.1 times
       each bound, every deck), ``test_guard_over_the_sweep``. Run: ``signoff run signoff/vref.toml``, where
       every deck printed its figures at ss, -20 °C (least Iq 66.6 pA at 5 V). The mirror bench's own guard:
       ``tests/test_mirror_bench.py``: ``test_alive_guard_vg``, ``test_alive_guard_current_ma``.
   * - R10
     - Start-up at ss, -20 °C. A 10-unit mirror gate of 1.5 pF charged by 10.8 pA has tau = 6.3 ms and needs
       28 ms to come within 1 % of a 0.5 V step, and only 19 ms remain after the ramp.
     - serious
     - Every high-impedance node has tau at most 3.8 ms at ss, -20 °C, or the start-up brings it within 10 %
       before it lets go. Units of about 20 um² of gate where a node carries many.
     - ``analysis/report.md``, table of section 7.2: tau of every high-impedance node at ss, -20 °C. The sizing
       keeps only designs whose every tau meets 3.8 ms, and the mirror takes 2.5/8 units for it. Run: ``signoff
       run signoff/vref.toml``, startup met at every corner, temperature and load, worst 0.146 % at ss, -20 °C,
       100 fF. ``make settling`` with the arrays' extracted capacitance, as the stacks are folded now: the loop's
       tails settle with 6.0 to 7.3 ms, past 3.8 ms, and the start-up lets go by 0.32 ms after the ramp. Every
       node but x still settles by 14.6 ms (vref schematic datasheet, section 7). The slow mode stays open (``spotmatch:vref:settling:tail``).
   * - R11
     - An nfet M1 at a native-set bias current, sized for zero TC at tt alone, leaves at least 15.6 mV of box at
       ss, about 250 ppm/°C at 0.63 V.
     - serious
     - The sizing minimises the worst of tt, ss and ff and picks the devices of M1, M9 and the pairs from the
       fits. A 5 V pfet diode as M1 is the next candidate.
     - ``analysis/report.md``, tables of sections 5 and 6: the sizing search on the worst of tt, ss and ff,
       the four leaders run in ngspice as a core with ideal mirrors, and the TC per corner and supply. A 5 V
       pfet M1 won. ``tests/test_analysis.py``: ``test_worst_picks_the_greatest_in_either_order``. Run:
       ``signoff run signoff/vref.toml``, tc met on the schematic at every corner, worst 115.9 ppm/°C at ff,
       3.3 V (vref schematic datasheet, sections 4 and 5).
   * - R12
     - At 2.5 V a self-biased pfet cascode adds its own VSG and 0.20 to 0.24 V of body effect. The diode branch
       needs 2.48 V at 10.8 pA, under 0.1 V of margin.
     - serious
     - Cascodes are biased from low-voltage bias branches, counted in Iq.
     - ``analysis/report.md``, table of section 7.3: each branch at 2.5 V, ss, -20 °C, with the cascodes
       biased from MCB in a branch of its own. Run: ``signoff run signoff/vref.toml``, line met on the
       schematic down to 2.5 V at every corner, worst 0.293 %/V at ss, 80 °C.
   * - R13
     - The netlister wrote ``m`` equal to the count. The kit scales mismatch by 1/sqrt(W L mult) and ``m``
       does not enter it. A 4-unit 2.5/20 device gave a sigma/mean of 2.38 % written as ``m=4``, 1.24 % as
       ``mult=4 m=4`` and 1.03 % as four lines.
     - serious
     - One line a unit with ``m = 1``. The kit's xschem symbols write ``mult`` and ``m`` together.
     - ``tests/netlist.rs``: ``a_4_unit_device_gives_4_lines_of_m_1``. Run: row ``ratio_d_mismatch`` of
       ``signoff/arrays.toml`` after extraction, held to 1.25 times Pelgrom's prediction (``benches/README.md``
       gives the arithmetic).

3. Output load
==============

One case was filed after the first array landed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - S1
     - No output load was stated or simulated. At ss, -20 °C the block draws about 0.13 nA, and a 10 pF load
       charged to 0.63 V by all of it takes 48 ms, past the 20 ms of the startup row. A DC load of a few pA
       moves VREF on a branch of about 10 pA.
     - serious
     - The output drives gates only, at most 100 fF and no DC current. The startup row is held unloaded and at
       100 fF. Every reference deck carries ``.param cload=0`` and ``Cload vref 0 {cload}``, and the datasheet
       states the load.
     - The locked limits copy holds the startup row at ``cload`` 0 and 1e-13 F (``signoff lock`` passes).
       ``tests/test_vref_benches.py``: ``test_deck_expects_the_cell`` (``.param cload=0`` and ``Cload`` in all
       six decks). Run: ``signoff run signoff/vref.toml``, startup met at both loads, every corner and
       temperature, worst 0.146 % at 100 fF (ss, -20 °C). ``make settling``: 0.32 % at 100 fF with the arrays'
       extracted capacitance.

4. Review of the plan's changes
===============================

One reviewer read the specification, the changed plan and its diff, with small ngspice checks. T6 was found
while the schematic's work was written up.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - T1
     - The settling rule counted tau alone, while a subthreshold node first slews at I / C. At ss, -20 °C,
       5 pA into a 2.5/20 diode of 0.42 pF stood at 0.20 V of 0.51 V after 20 ms.
     - serious
     - For every high-impedance node at ss, -20 °C, t_lock + C dV / I + 4.6 tau is at most 19 ms with the
       100 fF load counted, or the start-up precharges the node.
     - ``analysis/report.md``, table of section 7.2: slew, tau and their sum per node, and the start-up
       current that each slow node needs. ``analysis/settling.py`` (``make settling``) measures slew, tail tau
       and settling of each node on the startup ramp at ss, -20 °C, both loads, with and without the arrays'
       extracted capacitance. ``tests/test_settling.py``: ``test_settling_just_past_and_just_under_the_budget``
       and the tests beside it, and ``test_doc_tables_are_the_run``. Run: every node but x within 1 % of its
       swing by 14.6 ms after the ramp. x takes 28.7 ms (``spotmatch:vref:settling:x``).
   * - T2
     - A native M9 near 1/20 passes 5.8 nA at ff, 80 °C at 50 mV of VGS, about 70 nA over 12 branch units
       against the 20 nA of the iq row.
     - serious
     - M9 is sized from the Iq budget, about five times weaker, as narrow units in series, each size with a
       model bin. ibias_widened makes it four times wider.
     - ``analysis/report.md``, tables of sections 4 and 7.1: the loops whose Iq at ff, 80 °C, 5 V lies in 10 to
       16 nA, and Iq per corner and temperature. M9 is a stack of two native 1/20 units, with a model bin.
       ``tests/test_analysis.py``: ``test_loop_band_holds_its_edges_in_either_order``,
       ``test_loop_current_against_the_loop_alone_in_ngspice``. Run: ``signoff run signoff/vref.toml``, iq met
       on the schematic, worst 15.46 nA at ff, 80 °C, 5 V. ``signoff run signoff/vref.toml --only faults``:
       ibias_widened caught by ``spec:iq/schematic``, 63.6 nA at ff, 80 °C, 5 V.
   * - T3
     - A stacked device drawn in xschem with ``mult = 2`` is two devices and one inner net, while its layout is
       two chains. LVS fails every stacked device.
     - serious
     - Each unit is its own chain with ``mult = 1``, typed out by a committed script. A test holds the
       netlist's device and inner-net counts to units times stack.
     - ``xschem/vref_sch.py`` types the chains. ``tests/test_vref_schematic.py``: ``test_device_as_sized``
       (for each device, model, W, L, ``mult`` and nets as ``analysis/sizing.toml`` gives them, and for a stack
       units times stack devices of ``mult`` = 1 and units times (stack - 1) inner nets),
       ``test_every_device_is_sized``, ``test_schematic_is_generated``.
   * - T4
     - The plan gave CI 120 minutes where the specification allows 60. One ngspice run that loads the combined
       library takes 4 to 7 s.
     - serious
     - 60 minutes, 40 planned on 2 cores. The project's arithmetic tests run stand-ins without the kit's
       models, and ``.ci/run`` is timed on 2 cores at every step.
     - Run: ``.ci/run`` on 2 cores (section 16). ``tests/test_mirror_bench.py`` runs the deck on a stand-in cell
       without the kit's models.
   * - T5
     - The 5 pA alive bound. Dead, an off pfet over an off nfet leaks 0.22 pA at ff, 80 °C and 5.5 V, 3.3 pA
       over 15 branches, and the VREF window cannot tell a floating dead stack from a live one.
     - minor
     - The analysis computes dead and live supply currents per corner at the highest supply, and the bound lies
       between them with margin on both sides.
     - ``analysis/report.md``, table of section 7.6, and ``tests/test_analysis.py``:
       ``test_sizing_file_alive_bound_lies_between_dead_and_live``. The benches' guard tests at 0.9 and 1.1
       times the bound: ``tests/test_vref_benches.py``: ``test_alive_guard``.
   * - T6
     - A start-up that kicks only on a supply edge leaves the zero-current state a DC solution, and ``.nodeset``
       would hide which state a bench found. An independent port's operating point landed live at 45 of 45
       crossings with the start-up removed.
     - serious
     - The start-up senses the loop and injects while its current is absent. No bench sets ``.ic`` or
       ``.nodeset``. The startup transient from 0 V is the proof, and startup_removed is judged there.
     - ``tests/test_vref_benches.py``: ``test_deck_expects_the_cell`` (no ``.ic`` or ``.nodeset`` in any deck).
       ``tests/test_vref_dynamic.py``: ``test_startup_never_starts`` (live at the operating point, dead after
       the ramp, 100 %). Run: ``signoff run signoff/vref.toml``, startup met at every corner, temperature and
       load, with the start-up's share 0.28 to 0.67 % of Iq once locked. ``signoff run signoff/vref.toml
       --only faults``: startup_removed caught by ``spec:startup/schematic``, all 18 points over 1 %, worst
       96.4 %, while its operating points stayed live.

5. Findings on the first array
==============================

The first array was tried with bad specs and bad command lines, as a new user would. U1 to U4 came from
those tries, and U5 was found while U1 was mended.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - U1
     - Two specs with the same cell name in one ``spotmatch build`` call were both accepted, and the second
       overwrote the first's views.
     - serious
     - Equal cell names are refused, naming both files, and nothing is written.
     - ``tests/build.rs``: ``equal_cell_names_refused_in_either_order``,
       ``every_failure_is_printed_and_nothing_written``, ``good_specs_are_all_written``.
   * - U2
     - Cell names that differ only in case (``nmirror1234``, ``NMIRROR1234``) were both written, though SPICE
       reads them as one cell.
     - serious
     - Names equal but for case are refused in the same way.
     - ``tests/build.rs``: ``cell_names_differing_only_in_case_refused_in_either_order``.
   * - U3
     - ``spotmatch --help`` printed nothing useful, since the command line was read by a loop of its own.
     - minor
     - The command line is read by clap: ``--help``, ``build --help`` and ``--version`` work, and an unknown
       flag is refused with a usage line and a non-zero exit.
     - ``tests/cli.rs``: ``unknown_flag_refused_with_usage``, ``unknown_subcommand_refused_with_usage``,
       ``no_subcommand_refused_with_usage``, ``build_without_a_spec_refused_with_usage``,
       ``out_flag_without_a_folder_refused``, ``help_prints_usage_and_exits_0``,
       ``build_help_prints_usage_and_exits_0``, ``version_prints_name_and_cargo_version``.
   * - U4
     - A pfet spec with ``guard = "ptap"`` was accepted. The tiler refused it only because pfets are not drawn
       yet.
     - minor
     - The spec reader refuses a guard that does not suit the device. The nfets take ``ptap`` or ``double``,
       the pfet takes ``ntap``.
     - ``tests/spec.rs``: ``pfet_with_ptap_refused_at_guard_line``, ``pfet_with_double_refused``,
       ``nfet_with_ntap_refused``, ``native_nfet_with_ntap_refused``, ``pfet_with_ntap_accepted``,
       ``nfet_with_double_and_outer_accepted``, ``nfets_with_ptap_accepted``.
   * - U5
     - Unit cells are named ``NAME__DEVICE``. A spec ``uc`` with device ``_MA`` and a spec ``uc_`` with device
       ``MA`` both make ``uc___MA``, and a layout that places both arrays would merge the two cells.
     - minor
     - Every cell name of a spec, top and unit cells, is compared with every cell name of the others in one
       build call, ignoring case.
     - ``tests/build.rs``: ``unit_cell_names_clashing_across_specs_refused_in_either_order``.

6. Findings on the layout checks and views
==========================================

These came up while the layout checks, the LEF, the report and the compiler faults were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - V1
     - The first tiler_off_centroid patch borrowed the slot grid mutably and immutably in one statement. Its
       copy did not compile, and signoff reported the fault as a failed build, not a catch.
     - serious
     - The moving slot is cloned before the swap.
     - Run: ``signoff run signoff/arrays.toml --only faults`` (section 16).
   * - V2
     - lef21 3.0.0-pre.2 writes ``MACRO NAME ;``, a line that LEF has not and that lef21's own reader refuses.
     - serious
     - ``lef.rs`` mends that one line and fails when it does not find it, so a changed writer is seen.
     - ``tests/views.rs``: ``the_lef_gives_the_outline_and_one_met1_pin_per_port_on_its_trunk``,
       ``the_lef_covers_every_other_piece_of_metal_with_obs``, both of which read the LEF back with lef21.
       Run: signoff's ``lef`` check.
   * - V3
     - The outline's lower-left corner lay below and left of the origin, so a LEF would need an ORIGIN and a
       top level placing from LEF sizes would be off by the ring's width.
     - minor
     - The top cell is moved so that the outline starts at the origin. The LEF writer refuses an outline
       elsewhere.
     - ``tests/views.rs``: ``the_layout_starts_at_the_origin``, ``an_outline_off_the_origin_is_refused``.
   * - V4
     - The placement report is written from the placer's grid, not read back from the GDS. In the
       tiler_off_centroid copy the report showed the intended grid while the drawn units sat off centroid.
     - minor
     - None. The report describes the placement the compiler meant, and the layout checks judge what was
       drawn. At one point the report's offsets, counts and area are held to the GDS and a hand calculation.
     - ``tests/test_layout_checks.py``: ``test_the_report_table_matches_the_hand_calculation``,
       ``test_the_report_counts_match_the_gds``, ``test_the_report_outline_and_area_match_the_gds``.

7. Findings on the hand analysis
================================

These cases were found while the analysis was built and checked against ngspice.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - W1
     - Equation (2) fitted as one line from 10 pA to 10 nA misses by up to 45 % on the 5 V nfet, whose m changes
       with current, and no fitted current could meet a 2 % check.
     - serious
     - The fit runs over one decade at a time, centred from 3.16 pA to 3.16 nA. The tables give m and I0 per
       window.
     - ``tests/test_analysis.py``: ``test_fitted_current_against_an_operating_point`` for the three devices,
       ``test_fit_returns_the_curve_it_was_made_from``.
   * - W2
     - At ss, -20 °C each M8 unit carries about 3 pA, under the 10 pA where the fits began. The lowest window
       carried on downwards and put the loop's current at -20 °C 30 % high.
     - serious
     - The fits reach down to 1 pA, a hundred times over the leakage floor. The cold corner stays inside them.
     - ``tests/test_analysis.py``: ``test_loop_current_against_the_loop_alone_in_ngspice`` at -20, 27 and 80 °C,
       within 10 %.
   * - W3
     - The core solved on the fitted windows moved by several mV between neighbouring temperatures, since
       neighbouring windows disagree by a few mV. Every box TC it gave was noise.
     - serious
     - The core is solved on the swept curves, read in log current. The fits feed the closed forms and the
       tables.
     - ``analysis/report.md``, section 4 (loop against ngspice at three temperatures) and section 5 (the
       leaders run in ngspice).
   * - W4
     - The low-VDS shift was tabled against the device's current and read at the current over
       (1 - exp(-VDS / VT)). A native diode at 0.81 nA, tt, 80 °C read 8.4 mV where ngspice gives 6.5 mV.
     - serious
     - The shift is read at the device's own current. The same diode now reads 6.55 mV.
     - ``tests/test_analysis.py``: ``test_loop_current_against_the_loop_alone_in_ngspice`` (M9's diode sits
       under 2 VT). The pairs' diodes are compared through the core in ``analysis/report.md``, section 5.
   * - W5
     - The closed forms put I_BIAS at twice the numerical solution at tt, 27 °C. M8's source sits at VX and its
       body at vss, and equation (4) has no body effect.
     - minor
     - None in the closed forms, which are the paper's. The sizing uses the numerical solution, and the report
       sets both side by side with a run of M8 without body effect.
     - ``analysis/report.md``, table of section 3.
   * - W6
     - The core with ideal mirrors at reltol 1e-6 landed at tt, 20 °C on a false state with -10 nA in its
       loop, and printed a TC of 3500 ppm/°C.
     - serious
     - The ideal mirrors pass no negative current, reltol is 1e-5, and a core run whose loop current is not
       positive or jumps between temperature steps fails instead of giving a figure.
     - ``tests/test_analysis.py``: ``test_core_run_off_the_live_state_fails``.
   * - W7
     - The numerical solution reads the TC lower than ngspice on the same core: 85 against 116 ppm/°C for the
       chosen sizing, since its loop current runs up to 5 % low between the fitted temperatures.
     - minor
     - The search ranks on the numerical solution, and the four leaders are run in ngspice. The choice is made
       on ngspice's figure.
     - ``analysis/report.md``, table of section 5.
   * - W8
     - spicelib starts ngspice in its own compatibility mode, and the kit's library then stops with "Could not
       find include file tt".
     - serious
     - The analysis sets spicelib's compatibility mode off, so ngspice reads the library as the benches do.
     - Every sweep of ``tests/test_analysis.py`` and ``make analysis``.

8. Findings on the other devices and structures
===============================================

These came up while the pfet, the native nfet, the stack and the double guard were drawn and signed off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - X1
     - nstack12 failed LVS with 18 devices in the layout against 6 in the schematic. The netlister wrote each
       stacked dummy's inner net on bulk, so netgen dropped the dummies as shorted, while the drawn dummies'
       inner diffusions touch no contact and float.
     - serious
     - A stacked dummy is written as a chain with its own inner nets ``dummy_U_K``. A net named like any inner
       net, a device's or a dummy's, is refused in a stacked spec.
     - ``tests/netlist.rs``: ``stacked_dummies_are_chains_with_floating_inner_nets``. ``tests/spec.rs``:
       ``net_named_like_a_stack_inner_net_refused``, ``net_named_like_an_inner_net_accepted_without_a_stack``.
       Run: LVS of nstack12 (section 16).
   * - X2
     - A ring check that counts tap rings cannot tell a double guard whose outer ring is broken from a single
       guard, since the broken ring is no ring at all and one closed ring is left.
     - serious
     - The check reads the subcircuit. A port that no unit reaches is the outer ring's net, and then exactly
       two rings must be found, the outer an n-tap ring in n-well tied to that port alone.
     - ``tests/test_layout_checks.py``: ``test_a_tap_gap_in_the_outer_ring_fails``,
       ``test_an_outer_ring_where_every_port_reaches_a_unit_fails``,
       ``test_two_ports_that_reach_no_unit_fail``.
   * - X3
     - A 2:2 pair of 20 um units places as a column B A A B, not as a cross-quad, since the placer ranks a
       block's shape by the larger side of its outline and a 2 x 2 block of 21 um slots is wider than a
       column is tall.
     - minor
     - None in the placer. The column is common-centroid in both axes. native_quad uses 4 um units, where the
       2 x 2 block is the smaller shape and places as the cross-quad.
     - ``tests/place.rs``: ``the_native_pair_is_a_cross_quad_in_its_dummy_ring``.
   * - X4
     - pmirror_ratio_d_mismatch read 0.0445 from signoff's 40 fixed seeds, 1.22 x the prediction against a bar
       of 1.25 x. A new layout of the same mirror may draw the seeds differently and fail the bar with no change
       in the devices' matching.
     - minor
     - None. Neither the bar nor the seeds change. Seeds 41 to 440 on the extracted deck gave 0.0372 and 300
       samples on the schematic gave 0.0390, so the prediction holds and the forty seeds draw high.
     - Runs in ``benches/README.md``, section 2.4.
   * - X5
     - The arrays native_quad, nstack12 and native_pair_double have no bench. signoff notes them as cells that
       no bench measured.
     - minor
     - None. They stand for structures, whose DRC, LVS with sizes, LEF and layout checks are their sign-off.
       Their matching is the mirrors' rows by the same Pelgrom law.
     - Run: ``signoff run signoff/arrays.toml`` (section 16).

9. Findings of the layout step's review
======================================

The layout step's review gave five findings, named L1 to L5 there. L3 and L5 changed the sizing, L2 changed
the tiler, and L1 and L4 are held by the settling table and the placement report until the top level exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - L1
     - M1's n-well sits on vref, and the settling table counted only the 100 fF load there. A one-device 2.5/20
       array's well extracts at about 136 fF, and vref with it missed 19 ms at ss, -20 °C on I_BIAS alone.
     - serious
     - The settling table takes every net's capacitance from signoff's extraction of the arrays, and a net that
       is an array's n-well has its capacitance to the substrate in a well column. vref_top's well gives vref
       132 fF, which with the load and 14 fF of coupling makes 248 fF: slew and 4.6 tau 30.8 ms. The remedy is a
       start-up that pulls vref while it injects, 16 pA in all. M1's body stays on vref, since the TC fit
       rests on it.
     - ``tests/test_capacitance.py``: ``test_vref_counts_the_well_of_m1``,
       ``test_the_well_of_m1_matches_its_drawn_area`` (within 10 % of the drawn area at 120 aF/um²).
       ``spotmatch:vref:settling:vref`` on ``signoff/pending`` until the start-up exists.
   * - L2
     - Wiring inside the arrays was not counted. The first extraction of the eight arrays put 498 fF on vc
       and 229 fF on vp: vc at 927 fF reached tau 4.87 ms and vp 4.28 ms, against 3.8 ms. Most of it was met2
       tracks that the tiler drew for every net in every row, dummy rows included: MCB's array alone put
       320 fF on vc.
     - serious
     - The tiler draws a net's track only in the rows where a unit reaches the net, and ends it in the last
       slot that does. The bulk net still runs every row. The same arrays then extract at 143 fF on vc (572 fF
       in all, tau 3.00 ms) and 95 fF on vp (810 fF, tau 3.67 ms). Coupling is counted whole in the table,
       as if the neighbour held still. Tracks are not reordered to keep settling nodes apart: the largest
       coupling between two of them is 12 fF (g4 and g6, in vref_pairs).
     - ``tests/draw.rs`` (every test). ``tests/test_capacitance.py``: ``test_vc_keeps_under_the_tau_limit``,
       ``test_each_settling_row_adds_up_and_gives_tau_from_its_parts``,
       ``test_the_committed_table_is_the_fresh_extraction``. ``signoff run signoff/arrays.toml`` on the
       arrays as drawn now, ``SIGNOFF PASS``.
   * - L3
     - The mirror group (M11 to M16, one unit each) and the cascode group (MC11 to MC16) did not place: "no
       placement holds M15's centroid within half a pitch". Doubling the cascodes would put 18 units on vc,
       about 1071 fF and tau 5.0 ms. The analysis could not check a group, since spotmatch only placed what it
       drew.
     - serious
     - ``spotmatch place`` places each spec without drawing, with build's refusals, the unit's gate span
       included. The analysis writes every group it searches as a spec into a scratch folder and keeps only
       groups that place: loops, pairs and M1, the mirror's units a device, the split of the cascodes. The
       mirror has two 2.5/8 units a device (6 x 5 slots, vp 714 fF, tau 3.24 ms). The cascodes are two arrays of
       three, one 2.5/4 unit each. ``sizing.toml`` names every array. MCB, ten 0.42/20 units in series, makes a
       unit over 200 um long, which the top-level floorplan has to take.
     - ``tests/cli.rs``: the ``place_*`` tests. ``tests/test_analysis.py``:
       ``test_every_group_of_the_sizing_places``, ``test_placer_refuses_six_single_units_and_places_them_doubled``,
       ``test_mirror_takes_the_fewest_units_that_place_then_the_longest_that_meets_tau``,
       ``test_placer_fails_without_spotmatch_or_on_a_spec_it_refuses``,
       ``test_rebuilt_sizing_matches_the_committed_one``. Settling table in ``analysis/report.md``, section 7.2.
   * - L4
     - Magic's full deck holds any two HV n-wells 2.0 um apart whatever their nets, and the LEF outline is the
       thick-oxide marker, not the well. A top that abuts two pfet arrays by their LEFs would fail.
     - minor
     - The LEF's SIZE is the thick-oxide marker, which holds everything an array draws, its n-well too. The
       placement report gives the distance from the n-well to the outline, 0.300 um on every side of each
       pfet array. The top level's floorplanner takes each gap from the two reports, 2.0 um less both
       distances and never under 0.7 um, so two pfet arrays stand 1.4 um apart.
     - ``tests/views.rs``: ``the_report_gives_the_n_well_to_outline_distance``.
       ``tests/test_layout_checks.py``: ``test_the_report_well_clearance_matches_the_gds``.
       ``tests/test_floorplan.py``: the well-gap tests, both orders. Run: drc of the block ``vref`` in
       ``signoff run signoff/vref.toml``, KLayout's deck and Magic's full rules (section 16).
   * - L5
     - A second simulation of the committed sizing with real cascoded mirrors read each mirror's VSD at 47 to
       50 mV (2.2 VT) at 2.5 V, ss, -20 °C, where the analysis gave 71 mV (3.3 VT), and the line at 0.29 to
       0.32 %/V against 0.16 to 0.19.
     - serious
     - Two causes were found. The cascode unit had no body-bias sweep, so its body effect at VSB = VSD was not
       counted, and MCB's stack was read as one unit at six times the current, 6.3 mV over the stack in ngspice.
       The cascode units are now swept at VSB up to 0.4 V and VDS up to 5.5 V, and the bias stacks are swept
       whole as diodes. The search takes the least gate area on vc that keeps every mirror and cascode device at
       4 VT at every corner and temperature at 2.5 V. At ss, -20 °C the least mirror VSD is 90.6 mV (4.15 VT),
       and ngspice on the cascoded core reads 91.2 mV. The line now counts each cascode's barrier lowering
       through the mirrors' gains. It still reads 26 to 40 % under the ngspice core (0.191 against 0.263 %/V
       end-point at ss, -20 °C). At 5.5 V, 2.1 to 2.2 % of M11's current is M8's substrate current, which the
       swept curves do not separate, and the rest was not traced. The ngspice core's worst whole-range line is
       0.292 %/V.
     - ``tests/test_analysis.py``: ``test_headroom_keeps_the_least_area_at_four_vt_and_refuses_just_under``,
       ``test_headroom_takes_the_worst_corner_in_either_order``,
       ``test_headroom_reads_every_mirror_and_cascode_device``,
       ``test_mirror_vsd_against_the_cascoded_core_in_ngspice`` (within 10 %),
       ``test_line_against_the_cascoded_core_in_ngspice`` (within 35 %). ``analysis/report.md``, sections 7.3
       and 7.4.

10. Findings on the schematic
=============================

The schematic's work gave the findings below. S1 stopped ``make netlist``, and S2 to S4 were found while the
benches and their tests were written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - S1
     - xschem wrote a correct ``build/netlist/vref.spice`` and exited with 10. Its log said "Unmatched
       subcircuit schematic pin direction: vref", since the symbol's pin is an output and the sheet's an
       iopin.
     - serious
     - The sheet's vref is an ``opin``. ``make netlist`` keeps failing on any non-zero exit.
     - Makefile target ``netlist``. ``tests/test_vref_schematic.py``: ``test_schematic_is_generated``.
   * - S2
     - A start-up on the supply ramp alone, or one that needs room the floorplan lacks. A sensor on vc lagged
       behind vc on the ramp. A sensor on vp driving an inverter and nfet injectors needed more capacitance
       than fits, and unloaded at ss, -20 °C it drove vref up to vdd.
     - serious
     - MS1 senses vp against the native leak MS2, and MS3 injects into a while sense is low. MS4 holds sense
       low on the ramp. Its share once locked is MS2's leakage.
     - Run: ``signoff run signoff/vref.toml``, share 0.28 to 0.67 % at 5 V, and startup met at every corner,
       temperature and load. ``tests/test_vref_schematic.py``: ``test_startup_share_against_the_stack_alone``.
   * - S3
     - The iq deck finds MS1 and MS3 by their schematic names. signoff renumbers devices in an extracted
       netlist, so after layout the share would have no probe.
     - minor
     - Mended by B2: replicas of MS1 and MS3 in the deck, biased from the block's own nets, carry the share on
       the extracted netlist too.
     - ``tests/test_vref_benches.py``: ``test_iq_replicas_against_the_devices``. Run: the iq row after
       extraction, share 0.287 to 0.668 % (section 16).
   * - S4
     - The stand-in's start-up pfets, level 1 with kp = 1e-5, carried 40 pA at 2.8 mV of overdrive, and the
       deck read 49.9 pA from their ``id``. At so small an overdrive the last Newton step moves the current more
       than the tolerance allows.
     - minor
     - The stand-in's kp is 1e-10, which puts the overdrive near 1 V.
     - ``tests/test_vref_benches.py``: ``test_iq_known_current``, ``test_iq_share_both_pfets``.

11. Findings on the dynamic benches
===================================

The psrr and startup benches, their tests, the settling study, the faults and the crossings gave the findings
below. D1 and D2 were found by the startup deck's tests on a programmed stand-in, D3, D4 and D8 by the crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - The startup deck's ``max`` and ``min`` window opens at the first step past 20 ms. A tail through 1.01 %
       at 20 ms, decaying with 2 ms, read 0.9975 % and passed.
     - serious
     - The error at 20 ms itself, found by interpolation, joins the window's two ends in the worst.
     - ``tests/test_vref_dynamic.py``: ``test_startup_decaying_tail_past_the_row``.
   * - D2
     - A transient that stopped at 30 ms with "Timestep too small" still printed a passing figure from the part
       it ran, although ngspice exited with 1.
     - serious
     - The deck prints no figure unless the transient reached 40 ms.
     - ``tests/test_vref_dynamic.py``: ``test_startup_aborted_run_gives_no_figure``.
   * - D3
     - At the crossing sf, 80 °C the block draws 22.3 nA at 5 V and 23.3 nA at 5.5 V, over the iq row's 20 nA.
       The kit's sf corner runs the 5 V nfet faster than ff does at 80 °C, and I_BIAS rises to 3.15 nA against
       2.19 nA at ff.
     - serious
     - None yet. The spread of the block's current over the crossings is about 900 to 1, from 26.2 pA at fs,
       -20 °C, 2.5 V. A lower I_BIAS would put that crossing under the alive bound (D4), so the mend is a
       sizing held over all five process corners at once, a change of the analysis.
     - Run: ``make crossings`` (vref crossings, section 3). ``vref-crossings:spec:iq/schematic``.
   * - D4
     - The alive bound, 25.25 pA, was set between dead and live currents at tt, ss and ff. At fs, -20 °C, 2.5 V
       the live block draws 26.2 pA, 4 % over it, and no dead current at sf or fs was computed.
     - minor
     - None yet. The analysis's alive table needs the sf and fs corners.
     - ``spotmatch:vref:alive_skewed``.
   * - D5
     - The start-up overshoots x to 0.147 V from its final value. x returns within 1 % of its 26 mV swing only
       28.7 ms after the ramp, at ss, -20 °C with the arrays' capacitance, against 19 ms. vref's own error is
       0.33 % there.
     - minor
     - None yet. The band of x is 0.26 mV, about 1.4 % of I_BIAS, the strictest of the nine nodes.
     - Run: ``make settling`` (vref schematic datasheet, section 7). ``spotmatch:vref:settling:x``.
   * - D6
     - The schematic's netlist carries no wiring capacitance, so its startup row reads 0.146 % at ss, -20 °C,
       100 fF, and the arrays' extracted capacitance raises it to 0.33 %.
     - minor
     - ``make settling`` adds the arrays' capacitance inside the cell, with the wiring to the supplies once on
       vss and once on vdd. The route's capacitance comes with the top level.
     - ``tests/test_settling.py``: ``test_each_coupling_is_written_once_and_the_supply_share_goes_to_its_side``,
       ``test_the_capacitors_go_inside_the_cell``, ``test_doc_tables_are_the_run``.
   * - D7
     - ibias_widened is caught at 80 °C alone. At 27 °C the widened M9 reads 15.0 nA at ff, under the row.
     - minor
     - None. The row holds 80 °C, where the budget is used. A widening under about 1.29 times would pass the
       row, as the design's margin allows.
     - Run: ``signoff run signoff/vref.toml --only faults`` (vref schematic datasheet, section 8).
   * - D8
     - At the crossing fs, -20 °C, 2.5 V the startup row reads 0.917 % on the schematic, and 1.64 to 1.67 % at
       100 fF once the settling study adds the arrays' extracted capacitance. The block draws 26.2 pA there.
     - serious
     - None yet, for the reason of D3. More current there from the same bias raises Iq at sf, 80 °C.
     - Run: ``python -m analysis.settling build/settling_fs fs 2.5`` (vref crossings, section 5).
       ``spotmatch:vref:crossing_fs``.

12. Findings of the second review's repair
==========================================

A fresh clone, a random draw of 30 layout faults (seed 20261224) on three arrays, and a reading of the mirror
bench and the analysis's fits gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - E1
     - On a fresh clone with an empty HOME, ``make test`` stopped at the Python tests with "No module named
       pytest", since only ``.ci/run`` exported the venv's Python. ``make check-layout`` ran the system
       ``python3``, and the README listed five commands under "Two commands are run".
     - serious
     - Every Python step runs the venv's interpreter, which ``make`` and ``make test`` create from
       ``requirements.txt``. The README's Use section begins with ``make`` and ``make test`` and gives the
       other targets in a table.
     - ``tests/test_readme.py``. Run: ``make`` and ``make test`` on a fresh clone with an empty HOME (section 16).
   * - E2
     - Three of the 30 faults survived, all one fault: the ring's met1 strap to the vss trunk removed. The
       ring kept its own vss label, so the ring check called it tied, and DRC and LVS passed. Such a ring is
       tied through the substrate alone.
     - serious
     - The ring check follows the ring's own shapes through licon, li1, mcon, met1, via1 and met2 to the LEF
       pin of the body net. A label proves no tie, and a label or pin of another net on the ring fails.
     - ``tests/test_layout_checks.py``: ``test_an_edit_of_the_built_array_fails_its_check`` (``no_strap``,
       ``strap_to_g``, ``no_vss_label`` passing), ``test_a_label_on_the_ring_without_a_strap_to_the_pin_fails``,
       ``test_a_met2_strap_to_another_net_fails``, ``test_the_built_array_copied_whole_passes``, and the LEF's
       missing and garbled cases.
   * - E3
     - A ring moved 0.54 to 0.6 um inward passed the ring check and was caught by DRC alone.
     - minor
     - The ring's hole keeps the tiler's 0.6 um from the units and trunks on every side, and no part of the
       ring comes nearer.
     - ``tests/test_layout_checks.py``: ``right_side_in_500nm`` and ``right_side_in_5nm`` on nmirror1234,
       ``test_a_hole_5_nm_short_of_the_tiler_clearance_fails``, ``test_a_tooth_of_the_ring_into_the_hole_fails``.
   * - E4
     - The mirror bench's ``ratio_err`` read 5.7e-06 %, ngspice's residue. Identical units at matched VDS
       cannot differ, so the row could not fail, and a 1 MOhm leak from g to o2 passed it (M1, M2).
     - serious
     - Each mirror bench adds an operating point with every output at VDS (VSD for the pfet) 0.5 V and then
       4.5 V and prints the signed worst error at each. Rows ``ratio_vds`` (11.9 %) and ``pmirror_ratio_vsd``
       (46.8 %) take 1.25 times the first-order estimate from gds / ID at the worst corner. The matched rows
       stay. The leak now reads -30.9 % and 920 % in the nfet bench.
     - ``tests/test_mirror_bench.py`` and ``tests/test_pmirror_bench.py``: ``test_ratio_vds_by_hand``,
       ``test_ratio_vds_row_limit``, ``test_worst_vds_is_picked``, ``test_ratio_vds_against_a_single_unit``,
       ``test_failed_drain_op_gives_no_figure``, ``test_g_to_output_leak_is_flagged`` (and the ``vsd`` tests of
       the pfet bench). Run: ``signoff run signoff/arrays.toml`` (benches README, sections 1.7 and 2.5).
   * - E5
     - The native's VTH at ff ran 0.029, 0.004 and 0.034 V at 27, 55 and 80 °C (2.5/20), and I0 at 100 pA
       jumped 4.4 times at 80 °C. The sweep took the model's threshold as its magnitude, so a native threshold
       that crosses zero going hot was flipped and I0 absorbed the error.
     - minor
     - The sweep keeps the threshold's sign. The native reads -0.004 and -0.034 V there, and I0 steps by under
       7 % between neighbouring temperatures. ``sizing.toml`` is unchanged, since the sizing solves on the
       swept curves.
     - ``tests/test_analysis.py``: ``test_native_threshold_keeps_its_sign_and_i0_runs_smoothly``,
       ``test_rebuilt_sizing_matches_the_committed_one``.
   * - E6
     - The fits' residuals reached 4.6 to 5.2 % on the 5 V nfet and 10 % on the 0.42/20 pfet, while the test
       held 2 % at one window centre.
     - minor
     - Each unit's fit is held to a stated residual over every window and at both of its edges, and the
       analysis stops on a fit that misses it. The analysis report, section 2, gives the residual held per unit.
     - ``tests/test_analysis.py``: ``test_edge_check_holds_just_inside_the_residual_and_fails_just_past``,
       ``test_edge_check_returns_the_worst_edge_in_either_order``,
       ``test_edge_check_refuses_a_garbled_or_short_sweep``,
       ``test_built_fits_hold_their_residual_at_every_window_edge``.
   * - E7
     - The analysis report quoted ngspice's VREF at 26 °C in a table introduced as 27 °C.
     - minor
     - The report says that ngspice's temperature steps by 2 °C, so its VREF is read at 26 °C.
     - ``tests/test_analysis.py``: ``test_rebuilt_report_matches_the_committed_one``.
   * - E8
     - The refusal "device pfet_g5v0d10v5 is not drawn yet" named no line.
     - minor
     - The refusal went when the pfet was drawn. An unknown device names its file and line.
     - ``tests/spec.rs``.
   * - E9
     - The placement report's y pitch changed between arrays of one unit size (6.3 and 6.8 um) without saying
       why.
     - minor
     - The report says that the y pitch holds the unit's width and one met2 track for each net that reaches a
       unit, 0.5 um apart.
     - ``tests/views.rs``: ``the_report_says_why_the_y_pitch_follows_the_nets``.

13. Findings of the first designer's try
========================================

A fresh clone of the commit "Analysis: the start-up target's remedy and M1 sentences only where they hold" was
tried as a new user would, with an empty HOME on two cores. A 1:4 pfet mirror and a 2:2 nfet pair of stack 3
were written from the README alone, and five bad specs were tried. R1 to R8 came from that try. R9 to R11 came
up while R1 to R8 were mended.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - The README named no key of the array spec and none of their values. The first spec took ten runs, each
       mended from the refusal.
     - serious
     - README section 2.1 gives every key in a table (type, values, default, meaning), the model ranges and the
       net rules, then one complete spec that uses every key, ``tests/cases/specs/pair3.toml``.
     - ``tests/test_readme.py``: ``test_the_readme_spec_is_the_signed_off_case``,
       ``test_the_readme_spec_builds``, ``test_the_table_names_every_key_of_the_spec_and_no_other``,
       ``test_a_required_key_dropped_is_refused_by_name``, ``test_a_terminal_dropped_is_refused_by_name``.
   * - R2
     - The README did not say how to sign off one's own array. ``signoff/arrays.toml`` lists its cells by name,
       so a scratch configuration had to be written from signoff's help.
     - serious
     - ``make array SPEC=FILE`` builds the spec into ``build/own/STEM``, runs the layout checks there, writes a
       bench and a configuration with ``benches/own_array.py`` and requires ``SIGNOFF PASS``. signoff needs a
       row that a bench measures, so the configuration holds ``unit_match``: each device's current per unit
       within 0.5 % of one kit unit at the same bias. ``make test`` runs it on ``pair3``.
     - ``tests/test_own_array.py``. Run: ``make test-array`` in ``.ci/run`` (section 16), ``SIGNOFF PASS
       array-pair3``.
   * - R3
     - ``make`` emptied ``build/arrays``, where the README built a single array, so a designer's views there
       went at the next ``make``.
     - serious
     - ``make array`` builds into ``build/own``, and ``make`` empties only ``build/arrays`` and
       ``build/netlist``, the folders of what it builds itself.
     - ``tests/test_readme.py``: ``test_make_empties_only_what_it_builds``,
       ``test_a_removal_of_build_own_is_found``.
   * - R4
     - The README said the verdict is the last line, while ``make test`` prints ``signoff/pending`` after it.
     - minor
     - README section 6 gives the order of the three verdicts in ``make test``'s output and says that the open
       list comes last.
     - ``tests/test_readme.py``: ``test_the_verdicts_come_in_the_order_the_readme_gives``.
   * - R5
     - "missing field 'bulk'" was placed at line 1 and said "field" where every other refusal says "key", and
       only the first missing key was named.
     - minor
     - Every missing key of the spec is named in one pass, each table's keys together at that table's line,
       and a top-level key at the end of the top-level table. The refusals print a line each, in line order.
       No refusal says "field", and the counts' refusal speaks of counts.
     - ``tests/spec.rs``: ``missing_top_key_refused_at_the_top_table_end``, ``two_missing_top_keys_both_named``,
       ``missing_keys_of_three_tables_each_at_its_table_in_line_order``,
       ``missing_keys_of_header_tables_refused_at_their_headers``, ``an_empty_spec_names_every_key``,
       ``no_refusal_says_field``. ``tests/cli.rs``: ``every_missing_key_is_printed_on_a_line_of_its_own``.
   * - R6
     - "unit is not a table" and "[nets] MA is not a table" did not name the keys wanted.
     - minor
     - Each wrong shape names what it takes: ``w`` and ``l``, ``d``, ``g`` and ``s``, or a key for each device.
     - ``tests/spec.rs``: ``wrong_shaped_tables_name_the_keys_they_take``.
   * - R7
     - A unit too short to draw and a group that does not place named the file but no line.
     - minor
     - The first is refused at the line of ``unit`` and the second at the line of ``counts``, by ``build`` and
       ``place`` alike.
     - ``tests/build.rs``: ``every_failure_is_printed_and_nothing_written``,
       ``a_placement_off_centroid_is_refused``. ``tests/cli.rs``: ``place_refuses_six_single_units``,
       ``place_refuses_a_unit_the_tiler_cannot_draw``.
   * - R8
     - Short names stood where whole words were wanted: ``r0``, ``off2``, ``mr``, ``mc``, ``sr``, ``sc``,
       ``dr``, ``dc``, ``nr``, ``nc`` and ``o`` in the placer, ``flat`` and ``inst`` in the layout checks,
       ``SD``, ``UnitGeom`` and ``dx`` in the tiler, and ``ima``, ``mvt_mv`` and ``gmgds_per_id`` in the
       mirror benches.
     - minor
     - Written out in whole words. The bench's printed figure is now ``m_vt_mv``, which no row binds.
     - Run: every spec of ``arrays/`` and ``tests/cases/specs/`` built alone before and after, with the same
       ``spice``, ``gds``, ``lef``, report and ``spotmatch place`` output byte for byte (section 16). The layout
       checks printed the same output byte for byte.
   * - R9
     - A spec with a header table under a dotted name, such as ``[nets.MA]``, was refused with "not TOML:
       invalid type: string "MA", expected a borrowed string". toml gives such a table and its key no span.
     - minor
     - The spec is read with toml_edit, which gives each header table the span of its header. A table opened
       only by a dotted header takes the span of what it holds, and a header table reads as an inline one.
     - ``tests/spec.rs``: ``header_tables_read_as_inline_ones``. ``tests/build.rs``:
       ``a_spec_in_header_tables_builds_the_same_views`` (``tests/cases/specs/m1234_headers.toml``).
   * - R10
     - ``spotmatch build`` panicked ("every terminal net has a track") on a spec whose ``outer`` was a
       device's terminal or the bulk net. ``spotmatch place`` accepted both.
     - serious
     - Both are refused at their line: a terminal on the outer ring's net, which no unit reaches, and an
       ``outer`` equal to ``bulk``.
     - ``tests/spec.rs``: ``a_terminal_on_the_outer_net_refused``, ``outer_on_the_bulk_net_refused``.
   * - R11
     - The first mend of R9 read the spec through toml's serde interface with spans filled by hand. It leaned on
       a hidden interface of serde_spanned, and a date-time value came through as a table, so ``stack =
       1979-05-27T07:32:00Z`` was refused as "stack is not an integer" instead of as a date-time.
     - minor
     - The tree is read from toml_edit's parsed document, the one toml itself reads, and a date-time is refused
       at its line wherever it stands. The views and refusals of every spec of ``arrays/`` and
       ``tests/cases/specs/`` stayed the same byte for byte (section 16).
     - ``tests/spec.rs``: ``a_date_time_is_refused_as_one``, which fails on the first mend.

14. Findings of the top level's review
======================================

One review read the plan's sections on the top level and tried them on the built arrays: signoff's LVS of the
reference's arrays against their active devices alone, a scan of every LEF pin's met2 access, Magic's
extraction of 100 um test wires, and DRC of arrays placed side by side. P1 to P4 are its findings. F1 to F5
came up while P1 to P3 were mended, B1 to B6 while the block was drawn and signed off, and B7 after it. The
block's own runs for P1 to P4 are those of section 16.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - P1
     - A stacked dummy was a chain whose inner nets floated, and the top's schematic draws no dummies, so LVS
       could not drop it. signoff's LVS of vref_bias against its active devices found 10 native nfets in the
       layout and 2 in the schematic, and vref_cascode_bias 90 against 10.
     - serious
     - The tiler contacts every inner diffusion of a dummy and straps it to the bulk with the dummy's source
       and drain, and the netlister writes each dummy gate with all four terminals on the bulk. signoff then
       drops every dummy on both sides. A new compiler fault, ``dummy_inner_floating``, leaves the inner
       diffusions bare.
     - ``tests/test_array_signoff.py``: ``test_every_built_array_matches_its_active_devices_alone`` (vref_bias 2
       devices, vref_cascode_bias 10, vref_leak 12, nstack12 6). ``tests/netlist.rs``:
       ``every_dummy_of_every_committed_array_has_all_four_terminals_on_the_bulk``,
       ``stacked_dummies_have_every_terminal_of_every_gate_on_bulk``. Run: ``signoff run
       signoff/arrays.toml``, ``dummy_inner_floating`` caught by lvs on nstack12, and lvs of the block ``vref``
       in ``signoff run signoff/vref.toml``, 48 devices and 3 ports with the dummies dropped (section 16).
   * - P2
     - Every pin was a met1 trunk just inside the array's left edge, crossed above and below by the bulk's met2
       tracks. None of the 34 signal pins of the eight arrays could be reached on met2 from the top or bottom
       edge, and a met2 drop to vp in vref_mirror would short it to vdd.
     - serious
     - Each port leaves on a met2 stub at its trunk's middle track row, out to the outline's left edge, and the
       outer net's stub leaves from the outer ring's lower left corner. The LEF names trunk and stub as the
       pin, and the placement report gives each stub's height. The top level carries each stub on met2 to its
       net's met3 track in one channel between two columns, the left one mirrored.
     - ``tests/views.rs``: ``every_pin_of_every_committed_array_touches_the_outline_on_met2``,
       ``the_lef_gives_the_outline_and_each_port_on_its_met1_trunk_and_met2_stub``,
       ``the_lef_covers_every_other_piece_of_metal_with_obs``. ``tests/test_capacitance.py``:
       ``test_the_pin_table_gives_each_stub_height``. ``tests/test_floorplan.py``: the channel, stub and climb
       tests. Run: signoff's lef, drc and lvs of every array, and drc and lvs of the block ``vref`` (section
       16).
   * - P3
     - vp had 29 fF of room before tau passes 3.8 ms, and a straightforward route took about 32 fF. The
       settling table did not count the route.
     - serious
     - The analysis estimates the route per settling node on the floorplan that ``layout/vref_map.toml`` now
       holds, from the plan's per-length figures, and sets it beside the room (vref hand analysis, section
       7.2). The column orders are the ones that give vp the least route, its track has two spaces on each
       side, and no two settling nodes are neighbours. The estimate put vp at 12.6 fF against 11 fF. The block's
       extraction gives the drawn route's own figure beside it: 11.0 fF on vp against 11.4 fF of room, so vp
       keeps 0.3 fF and the mirror is not trimmed. Signoff's startup row on the extracted block reads 0.347 %
       at ss, -20 °C, 100 fF.
     - ``tests/test_route.py``: ``test_met3_alone_is_the_tech_files_area_and_perimeter`` and
       ``test_met2_at_minimum_pitch_is_the_tech_files_area_and_sidewall`` (hand calculations from Magic's
       sky130A.tech, 0.0857 against 0.086 fF/um and 0.2297 against 0.232 fF/um, a doubled figure failing),
       ``test_the_committed_column_orders_give_vp_its_shortest_route``,
       ``test_the_extracted_route_on_vp_is_the_estimate_within_a_third`` (a factor of 2 either way fails) and
       the estimate's and the extracted route's own tests. ``analysis/report.md``, section 7.2. Run: the
       startup row of ``signoff run signoff/vref.toml`` after extraction (section 16).
   * - P4
     - Two p-tap arrays abutted failed KLayout's psdm.1, and at a 0.1 um gap hvi.2a.
     - minor
     - Arrays without wells stand 0.7 um apart in the top level, and so does a pfet array beside an nfet one.
     - ``tests/test_floorplan.py``: the gaps without wells and of one well against none. Run: drc of the block
       ``vref``, both decks, with vref_bias, vref_loop and vref_leak 0.7 um from their neighbours (section 16).
   * - F1
     - vref_cascode_bias was 620.9 x 11.4 um and vref_leak 374.2 x 13.5 um, and a block around them would have
       been about 620 um wide.
     - serious
     - ``fold = F`` draws each stack unit as F strips of stack / F gates joined at alternate ends by met1, with
       the source in a lane left of the strips. The analysis folds each stacked group to the least outline
       area within 3:1 that ``spotmatch place`` gives. vref_cascode_bias takes 10 strips (68.7 x 47.1 um) and
       vref_leak 6 (68.1 x 39.9 um), and the ten arrays fall from 29 262 to 22 693 um².
     - ``tests/spec.rs``: ``a_fold_that_does_not_divide_the_stack_is_refused_at_its_line``,
       ``a_fold_of_zero_or_of_no_integer_is_refused_at_its_line``. ``tests/netlist.rs``:
       ``a_folded_stack_writes_the_unfolded_netlist_line_for_line``,
       ``every_fold_of_a_six_gate_stack_writes_the_same_unit_lines``. ``tests/build.rs``:
       ``a_folded_unit_is_its_fold_of_diffusions_each_with_its_share_of_the_gates``. ``tests/cli.rs``:
       ``place_gives_the_folded_outline_that_the_lef_and_the_report_give``.
       ``tests/test_layout_checks.py``: ``test_a_folded_array_from_spotmatch_passes_every_check``.
       ``tests/test_analysis.py``: the fold tests. ``tests/test_array_signoff.py``:
       ``test_every_stacked_corner_case_is_clean_in_drc_lvs_and_lef``, six stacked and folded specs of
       ``tests/cases/specs/folds/`` (gates of 0.5 to 4 um, one to four strips, all three devices) through
       signoff's DRC, LVS and LEF checks. Run: ``make test-array`` on pair3, folded in three.
   * - F2
     - No fold of vref_bias keeps within 3:1. Unfolded it is 128.2 x 12.5 um (10.2:1), and in two strips
       68.1 x 18.2 um (3.74:1).
     - minor
     - Where no fold is within 3:1 the analysis takes the squarest, two strips here, and its table says so.
     - ``tests/test_analysis.py``: ``test_fold_ties_go_to_fewer_strips_and_none_within_takes_the_squarest``.
   * - F3
     - A fold may change the slot grid, since the placer sizes its block for the folded slot, and with it the
       number of dummy lines. Only the unit lines then stay the same line for line.
     - minor
     - None needed: the dummies are dropped by LVS, and a grid that suits the folded slot is the better
       layout. The README says so. The reference's three folded arrays keep their grids.
     - ``tests/netlist.rs``: ``a_folded_stack_writes_the_unfolded_netlist_line_for_line`` holds the whole text
       where the grid stays.
   * - F4
     - The settling study's capacitor writer took every table of an array in ``analysis/capacitance.toml`` for
       a net, and the new ``pins`` table would have stopped it.
     - serious
     - The writer skips ``pins``.
     - ``tests/test_settling.py``: ``test_each_coupling_is_written_once_and_the_supply_share_goes_to_its_side``,
       whose stand-in now holds a pin table.
   * - F5
     - The faults ``ibias_widened`` and ``startup_removed`` no longer applied once the sizing and the specs
       gained their fold lines, and the start-up's removal left its arrays in the new floorplan.
     - serious
     - Both patches were made again on the new files. ``startup_removed`` also drops the start-up's arrays and
       sense's track from the floorplan, and ``tiler_off_centroid`` was made again on the new tiler.
     - Run: ``signoff run signoff/vref.toml`` and ``signoff run signoff/arrays.toml``, every fault caught
       (section 16).
   * - B1
     - A met3 track of 0.3 um, the estimate's width, cannot hold a via2, which wants 0.065 um of met3 on every
       side (m3.4), 0.33 um in all.
     - minor
     - Tracks are 0.33 um wide with 0.3 um spaces, and the estimate takes the same width, which widens the
       channel from 12.3 to 12.9 um. The met2 under each via2 is a 0.37 x 0.28 um pad (via2.4, via2.5).
     - ``tests/test_route.py``: the hand-worked channel tests at 0.33 um. ``tests/test_floorplan.py``:
       ``test_the_via_pad_is_0_37_by_0_28_um``. Run: drc of the block (section 16).
   * - B2
     - Once the block had a layout, signoff ran the iq bench on the extracted netlist, whose devices are
       renumbered. The probes of MS1 and MS3 by name failed, the iq row lost its figure at every corner, and
       ``ibias_widened`` could no longer be judged.
     - serious
     - The deck holds a replica of MS1 and of MS3, biased by E sources from the block's own nets (``xdut.vp``,
       ``xdut.sense``, ``xdut.a``) and fed from supplies of their own. On the schematic they agree with the
       probes by name within 0.04 %.
     - ``tests/test_vref_benches.py``: ``test_iq_replicas_against_the_devices`` (a factor of 2, a swapped
       device and a swapped gate and drain each fail), and the share tests on the stand-in, both orders. Run:
       ``ibias_widened`` caught on the extracted iq row (section 16).
   * - B3
     - After extraction the psrr row misses at -20 °C: -26.08 dB at ss, 3.3 V and -32.85 dB at tt, 3.3 V,
       against -40 dB, where the schematic gave -44.7 dB at ss. The same netlist with its capacitors taken out
       gives -44.72 dB.
     - serious
     - None here. The miss is the wiring's capacitance working into the loop's high-impedance nodes at
       picoamp currents, spread over vp, a and the rest (vref layout datasheet, section 6). The loop's current
       and the capacitance on vp and a belong to the five-corner sizing.
     - ``signoff/pending``: ``vref:spec:psrr`` with its figures. Run: psrr after extraction (section 16).
   * - B4
     - With the start-up removed, the startup bench on the extracted block never ended at some corners:
       ngspice cut its step below 1e-16 s at the ramp's corner, where the dead block's supply current is
       femtoamps on picofarads of wiring, against the sign-off's 0.1 fA tolerance. Others stopped with no
       figure. signoff would wait 30 minutes a run.
     - serious
     - The startup deck holds currents to 100 fA, 50 times under the least branch current; at 10 fA some
       dead runs still stalled under signoff's ngspice settings. At all 18 points of the row the live block's
       figure moves by at most 0.00003 % from its value at 0.1 fA (0.34721 against 0.34720 % at ss, -20 °C,
       100 fF), and every dead run ends within 2 s.
     - Run: ``startup_removed`` caught on the extracted startup row, and the startup row itself (section 16).
   * - B5
     - The ``mirrored`` key that the map gained stopped ``startup_removed`` from applying, and the patch's text
       still said the iq bench read MS1 and MS3 by name.
     - minor
     - The patch was made again on the new map, and its text says what the replicas do without sense.
     - Run: both faults built, placed, routed and caught (section 16).
   * - B6
     - The floorplanner let the map reader's own error through untranslated, so ``make top`` ended in a
       traceback on a map that names an array twice, and a track lengthened to m3.6's least length could end
       off the 5 nm grid.
     - minor
     - The map's refusals come out as the floorplanner's, by name, and a lengthened track is placed on the
       grid.
     - ``tests/test_floorplan.py``: ``test_an_array_the_map_names_twice_fails_by_name``,
       ``test_a_stretched_track_stays_on_the_grid``.
   * - B7
     - The documents gave the extracted psrr miss at -20 °C alone. It spans ss to 10 °C and tt to -10 °C.
     - minor
     - README, datasheets and pending row give the band.
     - Run: ``signoff sim`` psrr, -10 to 20 °C.

15. Listed misses
=================

A listed miss is a case written as a test that fails. It stays in, does not fail CI, and has its row on
``signoff/pending``. M1 and M2 were mended by E4, and their tests now pass. No listed miss stands open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - M1
     - The mirror bench holds each output at v(g). A 1 MOhm leak from g to o2 carries no current there and
       gives a ratio error of about 1e-12 %, so the ratio_err row passes.
     - minor
     - Mended by E4. The operating point with the outputs at 0.5 V and 4.5 V sees the leak.
     - ``tests/test_mirror_bench.py``: ``test_g_to_output_leak_is_flagged``.
   * - M2
     - The pfet mirror bench holds each output at v(g) too, and a 1 MOhm leak from g to o2 passes its ratio
       row in the same way.
     - minor
     - Mended by E4. The leak reads -66.6 % and 599 % in the pfet bench.
     - ``tests/test_pmirror_bench.py``: ``test_g_to_output_leak_is_flagged``.

16. Runs
========

``.ci/run`` ran on a clean clone of the commit "The reference laid out whole: layout/vref_top.py places the map's
arrays in two columns about one met3 channel with gaps from their reports and routes every stub; DRC and LVS with
sizes of the block; the drawn route's extracted capacitance beside the estimate; the iq share by replicas, the
startup deck's current tolerance for a dead block; layout datasheet and floorplan picture; review rows B1 to B6",
on 2026-12-25, with an empty HOME, the machine's rustup folder as ``RUSTUP_HOME``, ``taskset -c 0,1`` and a copy
of the shared folder beside the clone. It was green in 17 min 2 s. Its results were as follows:

- ``make check-layout`` passed all 60 checks of the fifteen arrays;
- 139 Rust tests passed and 1 was ignored;
- 659 Python tests passed;
- ``make test-array`` ended ``SIGNOFF PASS array-pair3``;
- ``signoff run signoff/arrays.toml`` ended ``SIGNOFF PASS arrays``, and its faults check caught all three faults;
- ``signoff run signoff/vref.toml`` ended ``SIGNOFF OPEN vref``. The block ``vref`` passed drc in both decks and
  lvs with sizes (48 devices and 3 ports), every row ran on its extraction and all but psrr were met, psrr
  missing at -20 °C on ``signoff/pending``. Its faults check caught both faults on the built block,
  ``ibias_widened`` by iq (63.6 nA at ff, 80 °C, 5 V) and ``startup_removed`` by startup (83.3 % at ss, 27 °C,
  100 fF). The spec check took 274 s on two cores.

Beside it, ``make`` and then ``make test`` ran on another fresh clone of the same commit, on cores 2 and 3 with an
empty HOME, as the README gives them. Both passed, in 26 min 43 s together, with 659 Python tests. After the
commits that followed it (one track check shared by the estimate and the floorplanner, the arrays' side of the
drawn route read through the capacitance reader, the picture's tests), ``make analysis`` wrote the same
``report.md`` and ``sizing.toml`` byte for byte.

Before it, ``.ci/run`` ran on a clean clone of the commit "Top-level compiler: fold = F draws stack units in F strips,
stacked dummies strapped to the bulk, every pin carried to the outline on met2; the analysis folds each stack and
estimates the route per settling node on the map's floorplan; report writer in analysis/report.py; review rows P1
to P4 and F1 to F5", on 2026-12-25, with an empty HOME, the machine's rustup folder as ``RUSTUP_HOME``,
``taskset -c 0,1`` and a copy of the shared folder beside the clone. It was green in 13 min 2 s. Its results were
as follows:

- ``make check-layout`` passed all 60 checks of the fifteen arrays, three of them folded;
- 138 Rust tests passed and 1 was ignored;
- 567 Python tests passed;
- ``make test-array`` ended ``SIGNOFF PASS array-pair3``, pair3 now folded in three;
- ``signoff run signoff/arrays.toml`` ended ``SIGNOFF PASS arrays``, and its faults check caught all three faults,
  ``dummy_inner_floating`` by lvs on nstack12;
- ``signoff run signoff/vref.toml`` ended ``SIGNOFF OPEN vref``, and its faults check caught both faults on the
  patches made again (F5).

Beside it, ``make`` and then ``make test`` ran on another fresh clone of the commit "Shared readers: report text in
capacitance.py, the committed specs in the Rust tests' common module, one partial sign-off helper for the
dummy-free LVS and the folded corner cases; pin table read strictly", on cores 2 and 3 with an empty HOME, as
the README gives them. Both passed, in 17 min 53 s together, with 569 Python tests.

The report writer's move was checked on its own before the fold and the route were added. ``make analysis`` ran
twice with one copy of the spotmatch binary, on the committed tree and on the tree with the writer moved, and both
``report.md`` and ``sizing.toml`` were the same byte for byte, and the same as the committed files.

Before the folds were chosen, four stacked and folded stand-ins of the reference's three stacked arrays (vref_bias
in two strips, vref_cascode_bias in ten, vref_leak in six and nstack12 in two) passed signoff's DRC, LVS and LEF
checks on the first build. The LVS of vref_cascode_bias in ten strips matched 10 devices and 2 ports after the 80
dummy gates were dropped.

Before it, ``.ci/run`` ran on a clean clone of the commit "Own arrays: make array SPEC=FILE signs off a designer's spec in
build/own with a unit_match bench; the README's spec table and complete spec; outer ring refusals; review rows R1
to R10", on 2026-12-25, with an empty HOME, the machine's rustup folder as ``RUSTUP_HOME``, ``taskset -c 0,1``
and a copy of the shared folder beside the clone. It was green in 12 min 58 s. Its results were as follows:

- ``make check-layout`` passed all 60 checks of the fifteen arrays;
- 127 Rust tests passed and 1 was ignored;
- 507 Python tests passed;
- ``make test-array`` ended ``SIGNOFF PASS array-pair3``;
- ``signoff run signoff/arrays.toml`` ended ``SIGNOFF PASS arrays``, and its faults check caught both faults;
- ``signoff run signoff/vref.toml`` ended ``SIGNOFF OPEN vref``, and its faults check caught both faults.

Beside it, on cores 2 and 3, a 1:4 pfet mirror was typed from the README's key table alone (``pfet_g5v0d10v5``,
units of 2 by 10 um, a dummy ring and an n-tap guard on vdd) and ``make array SPEC=pmirror14.toml`` ran on
another fresh clone of the same commit with an empty HOME. It built the tool and the venv, passed the four layout
checks and ended ``SIGNOFF PASS array-pmirror14`` on the first try, in 1 min 27 s.

For R8, every spec of ``arrays/`` and ``tests/cases/specs/``, 27 in all, was built alone and placed with the
binary of the commit "Review table and README: the CI run and the fresh clone's make and make test named" and
with the binary of the commit above. Views, build output and ``spotmatch place`` output were the same byte for
byte, except in two ways. The refusals of ``six_singles`` and ``t5`` gained the line of ``counts``, and
``m1234_headers``, which the older binary refused as not TOML, now builds. The layout checks of both commits
printed the same 125 lines on the views built.

For R11, the same 27 specs were built and placed again with the binary of the commit "Own-array tests read figures
with the mirror test's readers; README section reader shared; review runs: the CI run, the designer's pfet mirror
and the byte-identical views" and with the binary read through toml_edit. Everything was the same byte for byte,
refusals included. Thirteen specs made from pair3 gave the same ``spotmatch place`` output with both, but for
the date-time, which the newer binary names as one. Eleven of them were bad (an array of tables, a duplicate key,
a garbled line, an empty file and the like) and two were good (pair3 itself and pair3 with its unit in dotted
keys).

The CI run took 1 min 37 s more than the run below. Its Python tests grew by 65, among them the own-array bench
tests, which run ngspice, and the difference was not traced further.

Before it, ``.ci/run`` ran on a clean clone of the commit "README: make and make test first, targets in a table;
review rows E1 to E9; listed misses closed", on 2026-12-25, with an empty HOME, the machine's rustup folder as
``RUSTUP_HOME``, ``taskset -c 0,1`` and a copy of the shared folder beside the clone. It was green in
11 min 21 s. Its results were as follows:

- ``make check-layout`` passed all 60 checks of the fifteen arrays, each ring tied by its metal to its net's
  LEF pin;
- 115 Rust tests passed and 1 was ignored;
- 442 Python tests passed, and no xfail was left;
- ``signoff run signoff/arrays.toml`` ended ``SIGNOFF PASS arrays``, with ``ratio_vds`` at 6.188 % and
  ``pmirror_ratio_vsd`` at 37.73 %, both worst at ff, -20 °C;
- ``signoff run signoff/vref.toml`` ended ``SIGNOFF OPEN vref``, and its faults check caught both faults.

Beside it, on cores 2 and 3, ``make`` and then ``make test`` ran on another fresh clone of the same commit with
an empty HOME and the machine's rustup folder as ``RUSTUP_HOME``, as the README gives them. Both passed, in
13 min 25 s together.

Before it, ``.ci/run`` ran on a clean clone of the commit "The reference's dynamic benches psrr and startup, the
settling study, both circuit faults and the crossings", on 2026-12-25, with an empty HOME, the machine's rustup folder as
``RUSTUP_HOME``, ``taskset -c 0,1`` and a copy of the shared folder beside the clone. It was green in
12 min 32 s. Its results were as follows:

- ``make check-layout`` passed all 60 checks of the fifteen arrays;
- 114 Rust tests passed and 1 was ignored;
- 369 Python tests passed and 2 failed as strict xfails (M1 and M2), among them the psrr ripple and the
  settling tables of the vref schematic datasheet run again;
- ``signoff run signoff/arrays.toml`` ended ``SIGNOFF PASS arrays`` on all fifteen arrays;
- ``signoff run signoff/vref.toml`` ended ``SIGNOFF OPEN vref``, its iq, tc, line, psrr, startup and mismatch
  rows met on the schematic, in 96 s for the spec check, and its faults check caught ibias_widened and
  startup_removed in 15 s.

It took 1 min 42 s more than the run below, 18 s of it in the reference's spec check, which gained the psrr and
startup benches. The rest was not traced to a step.

Before it, ``.ci/run`` ran on a clean clone of the commit "The reference's schematic with cascodes and a
loop-sensing start-up, its DC benches iq, tc, line and mc, and the analysis set beside it", on 2026-12-24, with an
empty HOME, the machine's rustup folder as ``RUSTUP_HOME``, ``taskset -c 0,1`` and a copy of the shared folder
beside the clone. It was green in 10 min 50 s. Its results were as follows:

- ``make netlist`` wrote ``build/netlist/vref.spice`` with xschem, which exited with 0;
- ``make check-layout`` passed all 60 checks of the fifteen arrays;
- 114 Rust tests passed and 1 was ignored;
- 315 Python tests passed and 2 failed as strict xfails (M1 and M2);
- ``signoff run signoff/arrays.toml`` ended ``SIGNOFF PASS arrays`` on all fifteen arrays;
- ``signoff run signoff/vref.toml`` ended ``SIGNOFF OPEN vref``, its iq, tc, line and mismatch rows met on the
  schematic with the figures of the vref schematic datasheet (section 4), in 78 s for the spec check.

It took 4 min 14 s more than the run below, 78 s of it in the reference's spec check. The rest was not traced to
a step, since ``.ci/run`` prints no times.

Before it, ``.ci/run`` ran on a clean clone of the commit "The reference's arrays: eight specs typed from the
sizing, signed off and extracted into the settling table; tracks only where units reach them", on 2026-12-24, with an empty
HOME, the machine's rustup folder as ``RUSTUP_HOME``, ``taskset -c 0,1`` and a copy of the shared folder beside
the clone. It was green in 6 min 36 s. Its results were as follows:

- ``make check-layout`` passed all 52 checks of the thirteen arrays;
- 114 Rust tests passed and 1 was ignored;
- ``make capacitance-check`` extracted the reference's eight arrays, and ``make analysis-check`` ran the whole
  hand analysis, whose groups equal the committed ``sizing.toml``;
- 197 Python tests passed and 2 failed as strict xfails (M1 and M2);
- ``signoff run signoff/arrays.toml`` ended ``SIGNOFF PASS arrays`` with its drc, lvs, lef, pex, spec and faults
  checks on all thirteen arrays.

It took 4 min less than the run below, with eight more arrays signed off, and the saving was not traced to a
step. A bare ``make`` and ``make test`` ran at the same time on two other cores of the machine.

Before it, ``.ci/run`` ran on a clean clone of the commit "Budgets: the loop-current helper that nothing calls
any more removed", on 2026-12-24, with an empty HOME, the machine's rustup folder as ``RUSTUP_HOME``,
``taskset -c 2,3`` and a copy of the shared folder beside the clone. It was green in 10 min 47 s. Its results
were as follows:

- ``make check-layout`` passed all twenty checks of the five arrays;
- 109 Rust tests passed and 1 was ignored (the grid printer, which checks nothing);
- ``make analysis-check`` ran the whole hand analysis, and its groups equal the committed ``sizing.toml``;
- 143 Python tests passed and 2 failed as strict xfails (M1 and M2);
- ``signoff run signoff/arrays.toml`` ended ``SIGNOFF PASS arrays`` with its drc, lvs, lef, pex, spec and faults
  checks on all five arrays.

The run on the commit "Analysis: every group placed by spotmatch, the mirror doubled, cascodes and their bias
sized for 4 VT", with ``taskset -c 0,1``, was green in 10 min 7 s. The 3 min over the run before were not traced
to a step, since ``.ci/run`` prints no times. The change added device probes for the cascodes, the stacks' diode
sweeps and nine runs of the cascoded core to the analysis.

The run before, on the commit "Tests: one ring drawer for inner and outer rings, the pfet bench test runs the
nfet bench test's helpers", was green in 6 min 58 s, with 100 Rust tests passed and 134 Python tests.

Two earlier runs with the same five arrays, on the commits "Build test: no array draws deep n-well; draw comments
reworded" and "Review table: the CI run with five arrays, and the faults caught again", were green in 12 min 24 s
and 11 min 50 s. The difference was not traced to a step, since ``.ci/run`` prints no times.

The run before, on the commit "Analysis: the count of leaders run in ngspice named for what it is", was green in
5 min 20 s, 1 min 38 s less than the latest. The sign-off of the four new arrays and the pfet bench adds about a
minute of that. The rest was not traced to a step.

The run before the analysis, on the commit "One letter function for the grid and the report; layout check drops
its unused regions and reads each cell's gates once; test-python builds the views it reads", was green in
2 min 50 s. The analysis added about 2 min 30 s.

``signoff run signoff/arrays.toml --only faults`` ran on the commit "tiler_off_centroid builds: the mirrored slot
is cloned before the swap; ruled sections in arrays.toml", after ``make views``. Both faults were caught:
tiler_off_centroid when ``make check-layout`` printed "off centroid" with MD 1.5 pitches off in y, and
netlister_three_units when ``lvs`` found MB's width 7.5 um in the schematic against 5 um in the layout.

In ``signoff run signoff/arrays.toml -v`` on the commit "Pfet mirror bench: ratio and mismatch rows against the
pfet's own Pelgrom prediction; the arrays' pending rows closed", with five arrays built, both faults were caught
again. tiler_off_centroid printed "off centroid", and ``lvs`` caught netlister_three_units first on
native_pair_double, where MA and MB read W = 7.5 um in the schematic against 5 um in the layout.

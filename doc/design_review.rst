Design review findings
======================

The plan of the library was given, with the statement of work alone, to
reviewers who had no part in it, and changed for each fault that they showed.
This table keeps each finding in the library's terms: the case that fails, its
severity, the change made or the reason for none, and the test or run that
covers it. A finding whose covering test belongs to a part that is not built
yet says so, and has its ``library:review`` row in ``signoff/pending``.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Six sizing candidates of ``c2nor2_1`` run sign-off at once; five stop
       on the lock of ``build/signoff/gecas``, and with other names they
       would still share one extracted netlist.
     - high
     - Each loop worker has its own folder, its own ``--out`` and its own
       extracted netlist, which is the one simulated.
     - The pipeline test ``tests/size_pipeline.rs`` (``cargo test``): two
       workers draw and extract two ``c2lat_1`` vectors at once, each in its
       own folder with its own sign-off output, and the device widths of each
       extracted netlist are its own vector's. The search on a stand-in cell
       gives identical logs with one and with three workers, uninterrupted
       and resumed (``an_interrupted_search_resumes_to_the_same_log`` in
       ``tests/size_search.rs``). A run of the loop on a real cell, twice,
       needs the loop's benches and is not built yet (``library:review:1``).
   * - 2
     - A ``c2xor2`` sum is ready one or two stages before the paper's
       half-adder and full-adder sums, so bits 2 and 3 of ``row4`` are valid
       in the wrong phase.
     - high
     - XOR paths are padded with ``c2lat`` stages fed from X_N, and the row's
       document lists each output's stage and valid phase.
     - The ``row4`` testbench (``tests/row4/run.sh``, run by ``make check``),
       which checks each output at its own latency against a reference adder
       over 2,000 random vectors and three stated vectors whose expected
       outputs are written out in ``tests/cases/row4_hand.txt``, with a zero
       vector on each side so that an output one cycle early or late fails.
       A copy of the testbench of commit afdb5b8 that took the stage-8
       latency one cycle short failed 1,986 of 2,010 vectors. The stage check ``tests/row4/stages.py`` holds every
       cell's inputs to one stage and its C and CB pins to its phase.
   * - 3
     - The contention corners named sf as the weak-nfet corner. In the
       combined models fs has the weak nfets, and the uniform XOR reads 0.31
       to 0.38 VDD at fs and 125 C.
     - high
     - Contention is judged at ``ss_n40C_1v60``, ``fs_n40C_1v60``,
       ``fs_125C_1v60`` and ``ss_125C_1v60`` (locked limits), and the loop
       holds the XOR at ``fs_125C_1v60``.
     - The loop's corner-set test (``corner_set_is_exactly_the_loop_s_five``
       in ``src/size/mod.rs``) holds ``fs_125C_1v60`` as the XOR's
       contention corner, and the deletion of ``ss_125C_1v60`` from the list
       is a fault of sign-off's faults check. The ``dcvs`` bench rows are not
       built yet (``library:review:3``). The XOR cells that they
       measure, ``c2xor2_1`` and ``c2xor2_2``, are drawn and signed off for
       drc, lvs, pex, lef, original, abutment and logic.
   * - 4
     - Two inverting C2MOS stages wired directly cannot race, so a skew bench
       on that pair prints its sweep end for every cell.
     - high
     - The cell under test is driven through ``gecas16__inv_1`` from a cell
       in the opposite phase, with the direct pair as a second case.
     - The ``skew`` bench rows at ``tt_027C_1v80``, ``ss_125C_1v60`` and
       ``ff_n40C_1v95``, and its hand check. Not built yet
       (``library:review:4``).
   * - 5
     - The full C2MOS comparison delay, measured from the input latches'
       edge, holds half a clock period and inverts the paper's ranking.
     - medium
     - Each version's stage delay is measured from the edge that opens the
       stage computing the NOR, and every version also reports its least
       passing half-period.
     - The ``figure3`` bench with one stage delay compared with a hand
       calculation. Not built
       yet (``library:review:5``).
   * - 6
     - The DCVS XOR rises in 790 to 985 ps at ``ss_125C_1v60`` from the
       uniform start and cannot meet 300 ps on one finger.
     - high
     - The XOR's limit is 450 ps, and drive 2 is drawn on a two-finger
       footprint from its uniform start, so its fingers widen without
       widening the cell.
     - The two-finger footprint is built for ``c2lat_2``, ``c2nand2_2``,
       ``c2nor2_2`` and ``c2xor2_2``: ``make widest`` signs off drc, lvs,
       abutment and lef for every C2MOS cell at the widest fingers that its
       footprint holds (1.325 um nfets, 1.96 um pfets), and with the data
       and the clock devices of every series pair at opposite ends of that
       range in both directions (``tests/cases/sizes_step_data_wide`` and
       ``sizes_step_clock_wide``), with the footprint unchanged. The loop's
       infeasible endings are tested on stand-in cells
       (``tests/size_search.rs``): at the step cap and with no neighbour
       left, each search reports a failed search with its best vector and
       writes no winner. The XOR's ``sizing`` rows are not built yet
       (``library:review:6``).
   * - 7
     - Characterisation and margins at the first plan's table sizes need
       about 15,000 ngspice runs, over 65 minutes on 2 cores.
     - high
     - The budget is kept in CPU-minutes for 2 cores, and characterisation
       is scheduled per arc family and per constraint table, each in one
       ngspice session. Each constraint point takes 16 short transients
       rather than 6 runs, which the measured time allows.
     - The stage times that ``.ci/run`` prints at every landing, recorded in
       the README's budget table. With characterisation built, the clean-clone
       run of commit 8b92c8b used 43.6 CPU-minutes, 25.6 of them
       characterising both corners, which is about 22 minutes on 2 cores. The
       margin benches are not built yet.
   * - 8
     - The cheapest feasible ``c2xor2_1`` vector lies 21 to 27 rungs from the
       uniform start, past a 24-step cap, at about 48 minutes a cell on 8
       cores with no way to resume.
     - high
     - The cap is 64 steps, no vector is evaluated twice, and the loop resumes
       from its own log.
     - ``an_interrupted_search_resumes_to_the_same_log`` in
       ``tests/size_search.rs`` stops a stand-in search after 3 and after 17
       evaluations, with one and with three workers, resumes it and compares
       the log with an uninterrupted run's, and a finished log replays with
       no evaluation. ``every_vector_is_evaluated_once`` and
       ``the_step_cap_ends_an_infeasible_search_without_a_winner`` hold the
       memo and the 64-step cap. The committed logs of ``make size`` are not
       built yet (``library:review:8``).
   * - 9
     - A two-stage BUF_8 on C against a one-stage CLKINV_16 on CB leaves 130
       to 300 ps of skew in the row, against about 70 ps that the cells
       tolerate.
     - high
     - The row takes CK and CK_N, and two equally loaded CLKINV_16 cells
       drive C and CB.
     - The ``rowclock`` bench on the extracted clock nets. Not built yet
       (``library:review:9``). The row as built takes CK and CK_N, and each
       ``clkinv_16`` drives 114 clock pins, 118.0 fF on ``clk_c`` and 125.0 fF on ``clk_cb``
       by the typical Liberty before wiring (``tests/row4/stages.py``).
   * - 10
     - A uniform ``c2lat`` holding a 1 stays at 1.947 V after 1.9 ms at
       ``ff_125C_1v95``, so a crossing measure fails and voids the run.
     - high
     - Each held value is measured within a 20 us window, and a value that
       never crosses takes the window as its bound (see also case 3 below).
     - Unit tests of the retention figure and the ``retention`` bench rows.
       Not built yet (``library:review:10``).
   * - 11
     - A 0.42 um standard pfet leaks 21.7 nA at fs against 15.1 nA at ff
       (125 C, 1.95 V); the uniform ``c2lat`` passes retention at ff and fails
       at fs.
     - medium
     - Retention is judged at ``fs_125C_1v95``, ``ff_125C_1v95`` and
       ``ss_125C_1v60``, and the loop evaluates it at ``fs_125C_1v95``.
     - The loop's corner-set test holds both ``fs_125C_1v95`` and
       ``ff_125C_1v95`` as retention corners, since the worst of the two
       depends on the vector. The ``retention`` bench rows are not built yet
       (``library:review:11``).

Second review
-------------

A second reading of the plan gave three more cases. Each is kept below with
what was run for it.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 28 38

   * - No.
     - Failing case
     - Rule
     - State
   * - 1
     - Every C2MOS output floats while it holds, and a routed neighbour that
       switches steps it by its coupling share: 1 fF of 6.5 fF moves a held
       0 by 15 % of VDD, past the 10 % margin before any leakage.
     - The extracted ``row4`` is checked with coupling capacitance for the
       worst coupled step on any held net, and that step plus the leakage
       droop stays within 10 % of VDD.
     - Not built yet: the row does not exist (``library:block:row4_coupling``).
       Nothing was simulated.
   * - 2
     - The loop flips one flavour bit at a time, so an all-hvt pull-up lies
       two steps away through a mixed state that the footprint refuses.
     - A loop neighbour flips every pfet group of the cell at once, and the
       footprint test is applied to the resulting layout.
     - The footprint part holds: an all-hvt latch needs no diffusion break,
       and ``make widest`` signs off ``c2lat_1`` with an hvt pull-up at its
       widest fingers. A mixed vector is refused by ``gecas`` (test
       ``mixed_pfet_flavours``). The leakage probe
       ``tests/cases/review/pfet_leakage.sp`` gives 21.7 nA for a 0.42 um
       standard pfet at fs, 125 C and 1.95 V, 116.5 nA at 1.2 um (so holding
       25 ns within 0.195 V needs 14.9 fF, more than the 8 fF that the case
       estimated) and 0.33 and 0.39 nA for the hvt pfets. The loop offers
       one neighbour that flips the flavour of the whole cell
       (``neighbours_move_one_group_one_rung_or_flip_the_cell``), and a
       stand-in latch whose standard pull-up misses retention five times
       over ends all-hvt
       (``the_whole_cell_flip_reaches_hvt_where_retention_needs_it``). A
       stand-in whose standard pull-up misses retention by a third ends
       standard and infeasible, because the flip costs more delay violation
       than it saves: a listed miss of the step rule
       (``a_mild_retention_miss_keeps_the_walk_standard``).
   * - 3
     - A held 1 that never crosses 0.9 VDD because it never reached the rail
       would take the 20 us window as its bound and pass.
     - The window bound is used only where the output was within 10 % of VDD
       of its correct rail at the start of hold and throughout the window;
       otherwise the bench fails.
     - Not built yet: the retention bench does not exist
       (``library:bench:retention_window``).

Later reviews
-------------

Two later reviews read the changed plan: one after the first extracted
latches changed the loop's cost, and one after a reach study on the
extracted cells changed the XOR, the loop's corners and the retention
definition. Their findings continue the numbering of the first review.

.. list-table:: Findings of the later reviews
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - An energy-times-delay cost was justified by a ``c2lat_2`` start that
       met every limit, at 5 fF and 10 to 90 % edges. At its rated 10 fF and
       150 ps from 20 to 80 % it rises in 307.5 ps, so no start is feasible.
     - medium
     - The cost is energy alone among feasible vectors, with moves down the
       ladder offered. A start that were feasible ends the search at the
       start, with ``improves`` 0 as a listed miss.
     - Stand-in tests in ``tests/size_search.rs``: an infeasible start ends
       feasible with a lower worst delay and ``improves 1``
       (``an_infeasible_start_ends_feasible_and_faster``), and a feasible
       start ends at the start with ``improves 0``
       (``a_feasible_start_ends_at_the_start_without_improving``).
   * - 13
     - With one input of the same cell as its retention load, a wider data
       pfet enlarges the held node and lets a leaky clocked pfet pass.
     - high
     - Every candidate's retention is measured on one fixed load, the least
       input capacitance of the library at its uniform start (about 1.7 fF).
     - A retention unit test with two candidates of different input
       capacitance on the same load, and the ``retention`` bench rows. Not
       built yet (``library:bench:retention``).
   * - 14
     - The net charge through C, CB and D over a cycle is zero, so an energy
       that counts it shows wider inputs as free.
     - medium
     - Each input and clock pin counts only the charge that its driver
       delivers into it, times VDD, in the loop and in the ``sizing`` bench.
     - The energy's hand check against the switched capacitance times VDD
       squared. Not built yet (``library:bench:hand_checks``).
   * - 15
     - Delays quoted at 5 fF and 10 to 90 % edges differ by 4 % from the
       rated conditions, twice the 2 % band of the match rows.
     - medium
     - The rated load of each drive and 150 ps edges from 20 to 80 % hold in
       the loop, the ``sizing`` bench and characterisation alike.
     - The ``delay_match`` and ``energy_match`` rows of the ``sizing`` bench.
       Not built yet (``library:bench:sizing``).
   * - 16
     - Four constraint tables per data pin at 6 runs a point came to 67
       CPU-minutes of characterisation for two corners.
     - low
     - Each constraint point is found in one ngspice session of short
       transients, and the budget table is kept from the stage times of CI.
     - The stage times of CI in the README's budget table. The clean-clone
       run of commit f87f09f characterised both corners in 1,763 CPU-s
       (29.4 CPU-minutes) over 430 ngspice sessions.
   * - 17
     - The XOR meets 450 ps only at its nfet finger limit, 1.325 um, which a
       ladder cut at 1.20 um did not reach.
     - high
     - The nfet and pfet ladders are listed apart, each ending on its widest
       finger (1.325 and 1.96 um). The XOR's drawing must reach 400 ps or
       less extracted at its widest vector.
     - The ladder tests in ``src/size/mod.rs``
       (``ladders_end_on_the_widest_finger``, and
       ``top_rungs_are_accepted_and_one_grid_step_more_is_refused``, which
       gives ``gecas`` each top rung and one 5 nm grid step more). The XOR's
       extracted reach comes with its redraw and is not built yet.
   * - 18
     - A retention hand check with dV = 0.1 VDD comes out 1.44 times short on
       the latch and 2.13 times on the XOR, so it could not catch a factor
       of 2.
     - medium
     - dV runs from the level measured after the closing edge and the input
       moves, the leakage is read at mid-swing, and the check is made on the
       held 0 of ``c2lat_1``.
     - The retention hand check. Not built yet
       (``library:bench:hand_checks``).
   * - 19
     - The plan still gave the first XOR's figures in its Limits table, its
       Cells text and its Corners note.
     - low
     - The plan's text was changed.
     - The plan's sections Cells, Corners and Limits were read for this
       table. They give the new XOR's schematic figure (340 ps), say that
       the first XOR missed delay or retention at every vector, and name fs
       and ff at 125 C as the retention corners.
   * - 20
     - The cost of a candidate left out its DRC and LVS, about 8 CPU-s of
       the 10.2 that sign-off takes on ``c2lat_1`` and the tap.
     - low
     - The cost figures include DRC and LVS, and ``gecas size`` prints each
       candidate's wall and CPU time as it runs, outside the log.
     - ``progress_gives_each_candidate_s_wall_and_cpu_time_outside_the_log``
       in ``tests/size_search.rs``, and the CPU time of each candidate's
       sign-off run in the pipeline (``tests/size_pipeline.rs``). The
       ``make size`` rows of the budget table are not built yet
       (``library:loop:size``).
   * - 21
     - With an input pulsing while the cell holds, the held 0 of
       ``c2nor2_1`` at ``ff_125C_1v95`` rises by 0.18 to 0.42 V at every
       vector that meets 300 ps, so no vector is feasible.
     - high
     - Each input moves at most once while a cell holds, in the worst order,
       which is the library's rule of use. The latch also runs a D pulse.
     - The ``retention`` bench rows. Not built yet
       (``library:bench:retention``, ``library:bench:hold_disturb``).

Faults found in use
-------------------

.. list-table:: Faults found after landing
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Data at a setup taken at 0.5 fF is stored 0.63 to 0.82 VDD short at
       the rated load.
     - high
     - Setup taken at ``max_capacitance``, now 10 fF per drive.
     - ``tests/setup_load.py``.
   * - F2
     - OpenSTA timed the XOR's A_N and B_N through the cell into the next
       stage, as ``data_in`` named A and B only.
     - high
     - ``data_in`` names all four data pins.
     - ``tests/xor_latch_pins.py``.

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
     - A loop run with two workers on one cell, twice, with identical logs.
       Not built yet (``library:review:1``).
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
     - The ``dcvs`` bench rows at those corners and the loop's corner-set
       test. Not built yet (``library:review:3``). The XOR cells that they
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
       ``sizes_step_clock_wide``), with the footprint unchanged. The XOR's
       ``sizing`` rows and the loop's infeasible-ending test are not built
       yet (``library:review:6``).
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
     - An interrupt-and-resume test on a stand-in evaluator and the
       committed logs of ``make size``. Not built yet (``library:review:8``).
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
     - The ``retention`` bench rows and the loop's corner-set test. Not built
       yet (``library:review:11``).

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
       estimated) and 0.33 and 0.39 nA for the hvt pfets. The neighbour
       itself is not built yet (``library:loop:hvt_group_flip``).
   * - 3
     - A held 1 that never crosses 0.9 VDD because it never reached the rail
       would take the 20 us window as its bound and pass.
     - The window bound is used only where the output was within 10 % of VDD
       of its correct rail at the start of hold and throughout the window;
       otherwise the bench fails.
     - Not built yet: the retention bench does not exist
       (``library:bench:retention_window``).

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row gives the
failing case they showed, its severity, the fix taken into the plan, and the test or run that
covers it. A row whose part is not built yet names the pending row that holds it. The figures
in the first two tables are the reviewers' own, worked by hand from the plan, and none of them
comes from a run of this project.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - 20 um of M2 in 100 segments at a 15 ps slew is judged small by one segment's tau, and
       two_term reads 8.2 % high, lumped 8.3 %.
     - high
     - The gate is judged per model, a missed model is left out of every boundary library and
       listed with its worst error, and two_term_moment and a chain column are reported.
     - The gate of ``iris check study`` on the slices in ``make test``: lumped and two_term on
       long routes miss at every claimed point at tt, ff and ss (at tt +26.0 % and +25.7 % at
       n = 100, tau = 1e-15 s, 15 ps), and stand on the pending list, while two_term_moment
       passes there (+0.39 % at tt). The study section of ``doc/report.md`` gives the chain
       column beside it and the rule at every alpha of the sweep. The boundary libraries are not
       built yet: ``boundary:library``.
   * - O2
     - No held-out tau reaches the large regime, so two_node has no claimed point and its gate
       passes empty.
     - high
     - tau = 1e-10 and 3e-9 s join the grids, and a method with no claimed point fails the gate.
     - The design grid of ``iris/grids.py`` holds both values, with C = 2 fF from 1e-10 s up, and
       ``tests/test_regime.py`` puts a point just past each regime boundary on both sides.
       ``tests/test_study_gate.py`` fails a corner at which a method has no claimed point, and
       two_node has 108 claimed points in the slice at tt, all within 0.03 %.
   * - O3
     - A reduced SPEF puts the clock at the route's head, so the timed path loses about 170 ps of
       wire delay.
     - high
     - The boundary library is a macro cell whose clock arc is characterised on the full route and
       flop.
     - The ``long`` macro's CLK to QN arc in every option, and the timed path of
       ``iris check path`` through BUFx2_ASAP7_75t_R, the macro pin and that arc against ngspice of
       the driver, the whole route and the flop: -4.75 % at tt, -6.73 % at ff and -2.19 % at ss
       on QN rising for the admittance option (``iris check path --lib-dir lib --drivers lib`` at commit 40a2b5d).
   * - O4
     - The nC fault can land closer to the direct run than (n + 1)C, and no gate looks at lumped.
     - medium
     - The small regime claims lumped, and the boundary check recomputes (n + 1)C + C_L from the
       detector's counts.
     - The claims of ``iris/regime.py`` (small claims lumped, two_term and two_term_moment,
       admittance and regime are claimed in every regime), checked in ``tests/test_regime.py``.
       The boundary check's hand calculation is not built yet: ``faults:nC``.
   * - O5
     - The ICG length fault agrees with itself, and the largest rise and fall gap lies under the
       factor of 1.35 that ``signoff`` applies to capacitance.
     - high
     - The adapter compares every copied device with the kit, and the pin check holds rise and
       fall to their records within 0.5 % and measures DFFHQNx2_ASAP7_75t_R D again.
     - ``tests/test_kit.py`` (doubled L, changed nfin and model, dropped device), the pin check in
       ``make test``, and the faults ``rise_fall_swapped``, ``icg_length`` and
       ``icg_length_adapter`` in ``signoff/iris_cells.toml``. The doubled ENA length moves
       ICGx3_ASAP7_75t_L ENA from 0.4370 to 0.5297 fF rising (+21.2 %), which ``signoff``
       rebuilt catches on the tt library, and the adapter check names device NM0 (``signoff
       run`` in ``.ci/run`` at commit f9030d3).
       ``tests/test_faults.py`` runs the fault's netlist step on a copy.
   * - L1
     - A failed ``tran`` inside a deck leaves ngspice running its loop, and stale values are cached.
     - high
     - Each point prints its index, plot, last time and measures, then destroys its plot. The
       runner rejects a point with any ngspice warning or error in its part of the log, and caches
       by rename only after every point passed.
     - ``tests/test_run.py::test_non_increasing_pwl_raises_on_point_two_and_caches_nothing``
       (ngspice only warns on that PWL and finishes the point, so the warning is what fails it).
   * - L2
     - As O2, found on its own.
     - high
     - As O2.
     - As O2.
   * - L3
     - The nC and sign faults move their values by less than the 3 % or 0.05 fF bound.
     - medium
     - The boundary check recomputes lumped and the two_term term from the detector's counts
       within 1e-6, with the window closed before the ramp's end corner.
     - ``tests/test_loads.py`` compares each model with a closed form worked by hand within 1e-6,
       two_term with the window closed before the end corner. The fault ``two_term_sign`` of
       ``signoff/iris_cells.toml`` flips the term's sign in a copy and must fail
       ``test_two_term_matches_hand_calculation`` by name. The boundary check's hand calculations
       are not built yet: ``faults:nC`` and ``faults:two_term_sign``.
   * - L4
     - The operating point picks each latch's stored value, so the Miller part of CLK can be missed.
     - high
     - The stored value of each opaque latch is a state of its own, set with ``.ic``, and a storage
       net between 10 % and 90 % of VDD at the ramp's start fails the run, as does an opaque
       latch that ends on the other rail.
     - ``tests/test_pincap.py`` (both stored values of DFFHQNx2_ASAP7_75t_R CLK in ngspice, and
       the band just inside and just outside each edge).
   * - L5
     - Interior-node errors divide by nearly zero at n = 4, miss the crossing at n = 100, and
       probe nodes that do not exist at n = 6.
     - medium
     - Probe nodes (kn + 2)//4, give the error in ps, and run a second transient long enough to
       cross.
     - ``iris/ladder.py`` gives the probe nodes and each node's crossing from the modal solution,
       and ``iris check ladder`` runs the second transient to twice the end node's crossing plus
       the ramp. The study gives each probe node's crossing error in ps, as a share where the
       direct delay spans more than ten steps, and counts model nodes that never cross apart
       from direct nodes not crossed (the report's study section). ``tests/test_study.py``
       compares the deck form with a capacitor in place of the cell against the exact ladder at
       one point of each regime.
   * - B1
     - The CI study slice takes about 34 minutes at a fixed step.
     - high
     - Two transients a point, the second stepped from the modal solution.
     - ``iris/templates/direct.sp``, whose tt slice of 648 points took 275 s on two workers in
       the CI run of commit af8412b, and whose slices at three corners (840 points) took 132 s
       on eight workers in ``make full`` at commit 5116ff8. ``benchmarks/direct_run.py``
       compares the forms, and ``.ci/run`` prints the time of each stage.
   * - B2
     - ngspice keeps every vector of every plot, 6.5 GB for one slice deck.
     - high
     - A deck saves only the vectors that it reads and destroys each point's plot.
     - ``iris/templates/pincap.sp``, and ``benchmarks/pincap.py``, which prints the peak memory of
       the largest pin deck and of the old one-deck-a-pin form. ``benchmarks/scan_flop.py`` runs
       every SDFLx1_ASAP7_75t_SL deck at ss, whose largest takes 14 MB (at commit 5a4c1ad, the
       scan flop section of the pin capacitance benchmark). The direct-run deck saves the head
       current and the probe nodes only, and destroys each point's plot.
   * - B3
     - ``make release`` takes about 19 hours.
     - medium
     - With B1 and B2 about 8 CPU hours, and the release prints its deck and point counts first.
     - ``make full``, whose grid printed 8568 decks, 34,272 points and 7.81 CPU hours before it
       started, and took 10.82 CPU hours (6297 s on eight workers) at commit e02bd34, with 1.12
       for the pin stage. The scan flop behind 1.5 Mohm segments took 7.09 of them (the full
       build section of ``doc/benchmark.md``). ``make release`` refuses first while the pending
       list holds a row (``tests/test_grid.py``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On the single demonstration macro's CLK route (n = 128, n squared tau about 8 t_w) only
       admittance can be claimed and pass, so the planted nC fault changes no written value.
     - high
     - Three small macros, ``short``, ``long`` and ``resistive``, each holding routes of one
       class, so each method is written where it is claimed. The boundary check's hand
       calculation runs on every method of every pin, and the nC and sign faults sit on
       ``short``.
     - ``short`` has its lumped, two_term, two_term_moment, regime and admittance options at
       tt, ff and ss (``iris boundary`` at commit 621fdac). The faults ``lumped_nc`` and
       ``two_term_sign_boundary`` of ``signoff/iris_boundary.toml`` fail the boundary check's
       hand calculation on ``short`` D and ENA, and ``tests/test_boundary.py`` plants both in
       a model of its own.
   * - R2
     - The boundary capacitance holds at one design slew, while a weaker driver sees about twice
       the effective capacitance.
     - high
     - Each pin's design slew is iterated with the named driver in OpenSTA until it agrees within
       0.5 %, written as ``max_transition``, and the slew check holds each value to a direct run
       at OpenSTA's slew.
     - ``sta/slew.tcl`` and ``iris check boundary``, which holds every written value within 3 %
       or 0.05 fF of a direct run at its design slew and no more than that below the run at
       OpenSTA's slew on either edge; the max_transition test of ``iris check dcalc`` at 1.2 and
       0.99 times each corner's limit on ``long`` CLK (58.3, 31.0 and 116.3 ps).
   * - R3
     - A change that moves every capacitance by 15 % leaves stale ff and ss libraries that CI
       never measures.
     - high
     - CI measures every state of every pin at 20 ps at tt, ff and ss, and the pin check at each
       corner fails on any library value, range end included, without a record from the same
       build and code.
     - ``make test`` (the ``ci`` sample of ``iris/samples.toml`` and the pin check at each
       corner), ``tests/test_records.py``, and ``signoff`` rebuilt on each committed library.

Cases of the review of the revision
-----------------------------------

The figures are the reviewer's own, from a modal solution of each ladder and the kit's BUFx2
tables, and none of them comes from a run of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4
     - At n = 100, tau = 1e-15 s and 15 ps the rule claims lumped, which reads 24 % high, and a
       listed study row made CI green while an accuracy gate stood on the list.
     - high
     - The listed unit is a model (method, route class by kappa, corner), a listed model is left
       out of every boundary option of its class and corner, and the gate fails on any miss of
       an unlisted model, a stale row, a corner with a method that has no claimed point, and an
       empty judgement.
     - ``tests/test_study_gate.py`` (a stale row, a row of a model never judged, an unlisted
       miss, no rows) and the four listed models of the slice at tt.
   * - R5
     - Options other than admittance overshot a ``max_transition`` found on admittance, and the
       passes climbing from 20 ps stopped short of the fixed point.
     - medium
     - Each option finds its own design slew, starting from the slew into (n + 1)C + C_L and
       falling towards the answer, and writes the last slew rounded up to 0.1 ps.
     - ``test_passes_fall_to_the_fixed_point`` and ``test_passes_stop_at_their_count`` of
       ``tests/test_boundary.py``. On ``short`` D at tt admittance settles at 11.81 ps and
       lumped at 11.92 ps, each written with its own ``max_transition`` (``iris boundary`` at commit 621fdac),
       and the boundary check holds OpenSTA's slew into every written value within it.
   * - R6
     - One ``max_transition`` cannot guard two edges (56.2 ps rising against 38.4 ps falling on
       ``long`` CLK at tt).
     - medium
     - Each pin takes the slower edge's design slew for both edges, the slew check fails a value
       low against either edge, and the faster edge's excess is reported.
     - ``test_a_value_below_the_run_at_openstas_slew_is_refused`` and
       ``test_the_faster_edge_excess_is_kept``. On ``long`` CLK at tt the admittance option is
       written at 58.25 ps and stands 1.04 fF above the falling edge's run at OpenSTA's 46.66 ps
       (``iris boundary`` at commit 621fdac). The timed path fails when a corner has no written
       ``long`` option (``tests/test_path.py``).
   * - R7
     - The CI slice covered tt only, so the gate had no claimed point at ff and ss.
     - high
     - A reduced slice at ff and ss (one pin a cell, n = 6 and 100, tau = 1e-15 and 3e-9 s, 15
       and 60 ps, both edges).
     - The slices of ``make study`` (96 points at ff and at ss beside the 648 at tt), and the
       gate of ``iris check study``, which names the corners that it judged: tt, ff and ss. At
       ff and ss, lumped and two_term on long routes miss at every claimed point (+26.5 % and
       +25.6 % for lumped at n = 100, tau = 1e-15 s, 15 ps) and stand on the pending list
       (``iris check study`` on the slices of ``make full`` at commit 5116ff8).
   * - R8
     - The resistive macro cannot fail, because its 0.2 fF segments put the whole value under
       the 0.05 fF floor.
     - medium
     - 2 fF segments of 100 kohm, the report shows two_node beside the head capacitor, BUFx2 is
       characterised down to the smallest written load, and short ENA is cut to 5 um.
     - BUFx2_ASAP7_75t_R is characterised down to 0.36 fF at tt, ff and ss
       (``lib/iris_drivers_CORNER.lib``, judged by ``signoff run signoff/iris_drivers.toml``).
       The boundary section of ``doc/report.md`` gives the head capacitor beside two_node on
       ``resistive`` at each corner (at tt 2.0000 and 2.0417 fF against 2.0413 fF direct,
       ``iris boundary`` at commit 621fdac).

Cases of the third review
-------------------------

An independent second simulation of four pins at ff and ss, and one reviewer who had no part
in the plan, read the revised plan after the cells and corners were built. The figures are the
reviewer's own, from a modal solution of each ladder, RC-only ngspice decks and the kit's BUFx2
tables, and not runs of this project, except where the last column names one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - CI measured the study and macro pins at 5 to 80 ps only, while the exact end slew at
       n = 24, tau = 1e-13 s and 60 ps is 91.5 ps, and doubling C_L there moves C_eff by 3 %.
     - high
     - The CI sample carries 160, 320 and 640 ps on the study and macro pins at every corner
       where they run.
     - The ``run`` sample at every corner on the seven sink pins, and the ``ci`` sample on
       those pins at tt and on the six slice pins at ff and ss. ``tests/test_loads.py`` holds
       the rule beyond the slowest record just inside and past 0.1 %.
   * - R10
     - The end-current check passed SDFLx1_ASAP7_75t_SL SI rising at ss (CLK=0 D=0 SE=0
       stored=1, 20 ps) at 0.30 % of its peak while its charge later grew by 16.9 %, and a bound
       on end current times tail is wrong at both short and long tails. Gate tunnelling adds a
       static current that never decays.
     - high
     - Each deck ends with an operating point of the final state, whose static current is taken
       out of the charge with the initial one. The charge still to come, the end excess over
       the static current times its decay time constant, must be under 1 % of the charge, and
       an unsettled point runs again with its tail doubled, at most four times.
     - ``tests/test_pincap.py``: the share just inside and past 1 % in both signs, 4.5 fF behind
       10 kohm (0.91 %, settled at 200 ps) and 4.7 fF (settled at 400 ps), 5 fF behind 1 Mohm
       (unsettled at 3200 ps, named with its charge at each tail), a 1 Mohm leak beside 1 fF
       (1.000 fF), and the SDFLx1_ASAP7_75t_SL SI state, which reads 0.3958 fF at 200 ps and
       settles at 3200 ps at 0.4626 fF against 0.4626 fF from one run to 3200 ps and to 6400 ps
       (``pytest -s tests/test_pincap.py -k scan_input`` and ``benchmarks/tail.py`` at commit 5116ff8).
   * - R11
     - With 100 kohm segments the resistive macro is of the same order at ss, where no two_node
       option can be written.
     - medium
     - 200 kohm segments (tau = 400 ps), and the boundary report fails when a macro's claim does
       not hold at a corner's design slew.
     - The claim item of ``iris check boundary`` at every design slew, and
       ``test_resistive_claim_fails_just_past_the_large_regime`` (31.9 and 32.1 ps). The design
       slews of ``resistive`` are 13.53, 9.48 and 21.78 ps at tt, ff and ss, all large
       (``iris boundary`` at commit 621fdac).
   * - R12
     - At tau = 3e-9 s with C = 0.1845 fF the 0.05 fF floor is 27 % of C_eff, so the head
       capacitor alone and a two_node with its resistor at R/10 both pass the gate.
     - high
     - Points at tau = 1e-10 s and above use C = 2 fF.
     - ``iris/grids.py`` (``segment_capacitance``), and
       ``tests/test_study_gate.py::test_two_node_at_a_tenth_of_its_resistor_misses`` (+10.15 %
       against the exact ladder, where the true two_node reads within 0.01 %).
   * - R13
     - The release can never be cut: the kit lacks ASYNC_DFFHx1_ASAP7_75t_R, and the paper's rule
       claims lumped on long routes where it reads +58 %.
     - low
     - None. No release is cut while a row stands, and the rule is not eased.
     - A standing reason: ``cells:ASYNC_DFFHx1_ASAP7_75t_R`` and the study's listed models.

Changes made while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``.ic`` on every piece of a storage net made the operating point of a deck with several
       instances many times slower than ``.ic`` on one node of each net.
     - medium
     - ``.ic`` is set on one node of each storage net (a gate node where there is one).
     - The storage band check, which reads each storage net at the ramp's start.
   * - C2
     - The first Newton pass of some states reports a singular matrix at a floating stack node,
       and at ff some states reach their operating point only by source stepping or the
       transient operating point, which the runner would reject although the point is sound.
     - low
     - ngspice's stepping notes and failures, and singular-matrix warnings among them, are
       accepted only when a later method reports its completion. A log that ends the sequence
       any other way fails.
     - ``tests/test_run.py``: ``test_singular_matrix_passes_only_when_gmin_stepping_recovers``
       and ``test_operating_point_reached_by_a_later_method_passes``.
   * - C3
     - The held copy needs each adjacent net's operating-point value, which a separate ``op`` run
       per state would have to supply.
     - low
     - Each adjacent net is pinned by 1 uF to ground, charged at the operating point of the same
       transient. The pin's charge moves it by nanovolts.
     - ``tests/test_pincap.py::test_held_copy_pins_the_coupled_net``: a pin coupled by 1 fF to a
       net with 1 fF to ground reads 0.5 fF free and 1 fF held.
   * - C4
     - With its states as parallel instances, the operating point of DFFASRHQNx1_ASAP7_75t_R
       failed in every method (20 of the 210 four-state subsets of CLK rising at tt), and a
       single state at ff failed too (CLK rising, D = 0, RESETN = 0, SETN = 1). Both figures
       come from probe scripts run on the code that became commit 7c199b1, before the shunt and the
       wider acceptance of operating-point methods (case C2) were added. The scripts were
       not kept in the project.
     - high
     - One deck a pin, edge and state, with every slew a point, and 1 pS from every node to
       ground (``rshunt=1e12``) for near-floating stack nodes. The shunt moves DFFHQNx2_ASAP7_75t_R D
       at tt by -0.029 % rising and +0.001 % falling (``pytest -s tests/test_pincap.py -k
       shunt`` at commit 5259f3a). Parallel states in one deck also cost
       more CPU. The four falling states of DFFHQNx2_ASAP7_75t_R CLK took 32.9 s together
       against 7.8 s as four decks (the pin capacitance benchmark, at commit 7c199b1), because
       together they need far more Newton iterations a time point than any of them alone.
     - The ``ci`` sample at every corner in ``make test``,
       ``tests/test_pincap.py::test_shunt_to_ground_moves_a_flop_pin_by_under_a_tenth_of_a_percent``,
       and the Figures and Profile sections of the pin capacitance benchmark for the CPU.
   * - C5
     - A node still switching at the end of the window would cut the charge short without any
       sign.
     - medium
     - Each point reads the source current's peak and its value at the window's end, and fails
       at 1 % or more, naming the cell, pin, edge, state, corner, slew and copy.
     - ``tests/test_pincap.py``: a 10 kohm load of 4.5 fF (1.17 %) fails and one of 4.25 fF
       (0.90 %) passes, and the share just past and inside 1 % in both signs.
   * - C6
     - At ss the unselected input of SDFLx1_ASAP7_75t_SL (D with SE=1, SI with SE=0) gates a
       stack whose nodes float, and they leak for over a nanosecond after the ramp. At 80 ps
       the source still draws 28 to 31 nA at the end of the window, 1.03 % to 1.28 % of its
       peak, in five states, and the charge grows with the tail (D rising, CLK=0 SE=1 SI=0
       stored=1: 0.3702 fF at 200 ps, 0.4285 fF at 1600 ps, from ``benchmarks/tail.py`` at
       commit 5a4c1ad). The currents come from ``iris pincap --sample run`` and a probe script
       that read every deck's result, run on the code that became commit 8808ca9 before the
       80 ps points were left out. The script was not kept in the project.
     - medium
     - The end-current check fails these points as designed. The ``run`` sample leaves out the
       80 ps point of SDFLx1_ASAP7_75t_SL D and SI at ss, and the miss stands on the pending
       list. None of these states is the largest of its pin, so no Liberty value comes from
       them. Two of them (SI falling, CLK=1 D=1 SE=0) set the lower end of SI's fall range at
       ss, where their 20 ps points pass the check at 0.30 % of the peak.
     - Replaced by the settle check of case R10, under which every point of the cell settles by
       3200 ps, so the ``less`` entry and the pending row are gone. The tail figures stay in the
       pin capacitance benchmark.
   * - C7
     - Yosys ``dfflibmap`` takes only a flop whose ``next_state`` is one pin or its complement,
       so the scan flop SDFLx1_ASAP7_75t_SL, the library's only falling-edge flop, cannot take a
       falling-edge register.
     - low
     - The falling-edge register of ``synth/regs.v`` maps to DFFHQNx2_ASAP7_75t_R behind a clock
       inverter, and the synthesis check requires exactly that. The inverter stays a Yosys gate,
       because the library holds no combinational cell.
     - ``tests/test_synth.py`` (a library with the scan flop, and one whose flop is falling-edge).
   * - C8
     - Under the settle check of case R10 as first written, an excess that did not decay failed
       its point at every tail. A probe of four pins (DFFHQNx2_ASAP7_75t_R D and CLK at tt,
       SDFLx1_ASAP7_75t_SL SI at ss, DLLx1_ASAP7_75t_R D at ff, slews 5, 20 and 80 ps, 216
       points, a probe script run on the settle check as first written and not kept in the
       project) found 56 such points, most of them held copies,
       whose excess of 1e-14 to 5e-13 A is a mismatch between the final operating point and the
       transient's final state and carries about 1e-21 C.
     - medium
     - An excess that grows, holds or changes sign is charged over the longest tail, 3200 ps,
       in place of its decay time constant. The same probe then left 24 points unsettled at
       200 ps, all of them SDFLx1_ASAP7_75t_SL SI at ss, and every one settled by 3200 ps.
     - ``tests/test_pincap.py::test_settle_share_just_inside_and_past_one_percent`` (growing,
       constant and turning excesses), and the settling table of ``doc/report.md``.
   * - C9
     - A 16 ps largest step on a 640 ps clock edge stopped the deck of DFFHQNx2_ASAP7_75t_R CLK
       (fall, D=1, stored=0) at tt with "timestep too small" (``iris pincap --sample run`` on the
       deck before its largest step was cut to 4 ps).
     - medium
     - No pin capacitance point steps more than 4 ps, which moves no slew up to 160 ps.
     - The 160 to 640 ps points of the ``run`` and ``ci`` samples at tt.
   * - C10
     - Behind 1.5 Mohm segments (n = 24, tau = 3e-9 s) the direct run of DFFHQNx2_ASAP7_75t_R
       CLK rising stopped with "timestep too small" when the flop switched on the slow edge,
       whatever the solver options (trap, reltol 1e-4, itl4 1000, gmin and chgtol, each tried
       in ngspice on that one deck of the study).
     - medium
     - The crossing transient stops once the end node crosses, and it may end early with that
       message and nothing else. Its C_eff comes from the first transient, which must complete,
       and the nodes that it did not cross are counted apart in the report (20 of the 840 slice
       points of ``make full`` at commit 5116ff8: DFFHQNx2_ASAP7_75t_R CLK rising, 9 at tt and
       4 at ff, CLK falling, 4 at ss, and ICGx3_ASAP7_75t_L ENA rising, 3 at ff).
     - ``tests/test_run.py::test_transient_that_stops_early_passes_only_where_the_point_allows_it``
       and the slice in ``make test``.

Cases found by a trial run
--------------------------

A trial of commit 7926f91 as a new user would run it, with faults and bad inputs planted in a
copy, found the cases below. The figures in the failing cases are the trial's own, from its
report, and not runs of this project. Each test plants its fault in a temporary folder or a
patched copy.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - One charge of a cache entry was changed, and the next ``make run`` wrote a library 25 %
       high on DLLx1_ASAP7_75t_R D. NaN and Infinity in an entry reached the records.
     - high
     - Each entry stores a digest of its deck key, name and values. On every read the digest is
       checked and the values pass the checks of a fresh log. A bad entry is moved to
       ``build/cache/rejected/`` with a one-line note naming it and its deck, and the deck runs
       again.
     - ``tests/test_run.py``: ``test_changed_number_in_a_cache_entry_is_set_aside_and_run_again``,
       ``test_non_finite_values_in_a_cache_entry_are_never_served`` and
       ``test_entry_with_a_matching_digest_still_passes_the_log_checks``.
   * - T2
     - A truncated or garbled cache entry stopped every later run with a traceback that named no
       file.
     - medium
     - As T1, with the one-line ``iris:`` note naming the file.
     - ``tests/test_run.py::test_truncated_or_garbled_entry_gives_one_line_naming_the_file``.
   * - T3
     - With one state of DLLx1_ASAP7_75t_R D taken out of its records, the library was written
       about 20 % low and every check passed. A cell named twice doubled its records.
     - high
     - Records are checked against the cell table (every pin, edge, state and slew of the cell's
       decks, once each, with finite values) before anything reads them. A cell named twice is
       refused, and so is a cell whose kit Liberty stores a value while the cell table names no
       storage nets.
     - ``tests/test_records.py``.
   * - T4
     - Records carried no mark of the code that measured them, so old records passed the pin
       check after the measuring code changed.
     - medium
     - Each records file carries the digest of the measuring code, template and cell table, and
       every reader refuses records with another digest, naming the file.
     - ``tests/test_records.py::test_pin_check_fails_on_records_of_other_code`` and
       ``test_changed_measuring_code_makes_old_records_stale``.
   * - T5
     - SIGTERM to a run left the pool's workers and their ngspice running, and they wrote the
       cache.
     - medium
     - SIGTERM raises in the pool's owner, which makes joblib kill each worker's process tree.
       Each ngspice also runs under ``setpriv --pdeathsig KILL``, so it dies with its worker.
       The run exits 143 with one line.
     - ``tests/test_stop.py`` on a slow passive ladder.
   * - T6
     - Runs started together in one clone failed at random, because the netlist, records and
       library were written through fixed temporary names.
     - medium
     - Every file is written through a temporary name of its own (process number and a random
       part) and renamed into place.
     - ``tests/test_files.py``: a second writer forced between a write and its rename, and two
       processes writing the same netlist and records.
   * - T7
     - A read-only folder, a ``--build`` that names a file and a full disk ended in tracebacks or
       blamed a point ("no transient plot of its own").
     - low
     - The command line turns an ``OSError`` into one ``iris:`` line naming the path, and every
       deck ends with an ``@end`` marker, so a log cut short is named as such first.
     - ``tests/test_cli.py`` and ``tests/test_run.py::test_log_cut_short_is_named_before_a_point``.
   * - T8
     - The cache key held the clone's path, so a moved clone ran every deck again.
     - low
     - The key names each input by its place in the deck's input list and digests its bytes.
     - ``tests/test_run.py::test_key_does_not_depend_on_where_the_clone_lies``.

Cases found by the full build
-----------------------------

The first runs of ``make full`` and of the ``run`` sample with slow slews at every corner found
the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A grid deck failed whole where one head transient ended a rounding step short of the
       ramp's end, on its node-swing measure ("find(AT) : out of interval"), in 323 of the first
       635 decks.
     - high
     - Each node's swing is read at the head transient's last time point.
     - ``tests/test_grid.py::test_garbled_cache_entry_in_a_resumed_grid_is_run_again``, which
       runs 20 and 80 ps and fails on the old deck, where all 28 of its points failed.
   * - F2
     - A 100 ps ramp has a head slew of 80.00000000000001 ps, so lumped, two_term and
       two_term_moment read the 80 ps record as past the slowest one and had no value on the
       pins whose records end there.
     - medium
     - A slew within a relative 1e-9 of either end of a pin's records reads that record.
     - ``tests/test_loads.py::test_end_load_a_rounding_step_past_either_end_reads_that_record``.
   * - F3
     - With 160 to 640 ps on every pin at every corner, SDFLx1_ASAP7_75t_SL CLK rising at ff at
       640 ps (D=0 SE=1 SI=1 stored=0) stopped with "timestep too small" at 440 ps.
     - low
     - The ``run`` sample carries the slow slews on the seven sink pins only, as the fit set of
       the plan does, so on long routes the grid has no admittance value for the other pins
       where the end load matters. The failing point was not mended.
     - The grid section of ``doc/report.md`` counts the values left out.
   * - F4
     - Four grid decks fail in ngspice (gmin stepping at DFFASRHQNx1_ASAP7_75t_R SETN falling at
       ff, a timestep too small at DLLx1_ASAP7_75t_R D rising at ss, a singular matrix at
       SDFLx1_ASAP7_75t_SL CLK rising at ss).
     - low
     - A failed direct-run deck runs once more with KLU's pivot threshold at 0.01 and 1000
       Newton iterations for each step of the operating point (the ``pivot`` setting), and each
       row names the setting that served it. All four decks ran on it (``iris study`` on each
       deck at commit 0f1a909). The SDFLx1_ASAP7_75t_SL deck gives its head charges, but its
       crossing run still stops at about 4.57 us before the end node crosses, which the row
       marks.
     - ``tests/test_study.py``: the real DLLx1_ASAP7_75t_R deck that fails its first setting,
       within 0.1 % of the values at n = 32 and 128 on the second, and a deck that fails both,
       whose rows name both reasons.

Findings of the fourth review
-----------------------------

After the study was built at three corners, one reviewer who had no part in the plan read its
next steps (the charge curve, the macro boundary, the timed path and the CI budget), and an
independent deck and solver traced the one model that the study listed on its own method. The
figures of R15 and R16 are the reviewer's, not runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - A linear end load misses where the end node is still switching when the window closes.
       At SDFLx1_ASAP7_75t_SL SE rising (CLK=1 D=0 SI=1 stored=1, tt, n = 6, tau = 1e-13 s,
       15 ps) admittance read +5.59 % against the direct run, because the pin's dQ/dV runs from
       about 1.0 to 1.84 fF and its full-swing value puts too much charge on an end node at 66 %
       of the swing.
     - high
     - Each pin record keeps its charge curve at every twentieth of the swing, and the
       admittance model integrates the exact ladder with the curve as its end. The same point
       now reads +0.245 %.
     - ``tests/test_curve.py`` (the integration against the modal solution within 0.01 % in
       three regimes, and against ngspice with a switched capacitor within 0.1 %), the curve
       points of ``iris check ladder``, and the study gate on the slices, where every admittance
       model passes at tt, ff and ss (worst -0.49 %).
   * - R15
     - two_term_moment has no design slew on the ``long`` macro: its C(S) lies above the
       driver's own slew from 30 to 320 ps and turns negative below about 22 ps.
     - high
     - Every model refuses C_eff of zero or below, and the fixed point is bracketed over the
       driver's slew index before the passes.
     - ``test_no_fixed_point_where_c_eff_falls_below_zero`` and
       ``test_every_model_refuses_c_eff_of_zero_or_below``. On ``long`` two_term_moment has no
       fixed point at tt and ff and stands on the pending list with its error at the admittance
       option's design slew (-8.49 % on CLK at tt), and at ss it settles at 116.01 ps on CLK and
       is written (-0.21 %), ``iris boundary`` at commit 621fdac.
   * - R16
     - One capacitance cannot stand for a resistive route at the driver. The path through BUFx2
       and the ``long`` CLK route read 2.0 % to 6.8 % fast, but the driver stage 18 % to 24 %
       slow and the head slew 58.4 against 103.8 ps.
     - medium
     - The written value stays each method's C_eff. The driver stage is reported on its own
       and listed while it misses, and the pi-model export is its remedy.
     - The path check of ``iris check path``: the driver stage misses at every corner and stands
       as ``paths:driver_stage/CORNER``. At tt OpenSTA gives 43.8 ps of driver delay against
       34.3 ps in ngspice (+27.7 %, falling input) and a head slew of 58.2 ps against 103.8 ps,
       while the whole path reads -4.75 %, inside the 10 % gate (``iris check path --lib-dir lib --drivers lib`` at commit 40a2b5d). A second
       simulation of the driver alone into the written 12.25 fF gives 45.249 ps against 45.244 ps
       in OpenSTA.
   * - R17
     - Receiver capacitance written at every slew of the index for the largest state would
       have had 512 values without a CI record.
     - medium
     - The receiver capacitance comes from the Liberty state of each pin and edge, and the
       ``ci`` sample measures that state's four other slews in a second round (64 decks,
       2.1 CPU minutes).
     - The records check (the Liberty state alone carries the added slews), and the pin check,
       which holds every receiver value to its records within 0.5 % and compares C1 and C2 of
       DFFHQNx2_ASAP7_75t_R D rising with a separate ngspice deck within 0.5 %.
   * - R18
     - An implicit integration inside the end-slew passes would add 6 to 10 minutes to CI.
     - medium
     - The passes run on the modal solution with the curve's full-swing value, and one curve
       integration is made a point. Inside it the end node is solved on the curve's pieces
       through a precomputed inverse, so each step is one solve.
     - The ladder benchmark (section "Load models against one ngspice ladder run" of the
       benchmark page).

Findings of the fifth review
----------------------------

After the macro boundary and the timed path were built, one reviewer who had no part in the plan
read its next steps (the constraint arcs, the route export, the same-order recurrence and the CI
budget). The figures are the reviewer's, from OpenSTA runs on the committed driver and boundary
libraries with a pi written as SPEF, a least-squares fit of one RC section, the kit's tables and
the project's benchmark, and none comes from an ngspice run of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - DLLx1_ASAP7_75t_R at tt with D rising 20 ps before the closing edge: Q rises about 8.6 ps
       after that edge because it follows D through the open latch, while the reference with D
       1 ns earlier puts Q about 991 ps before it. A push-out rule on the delay from the closing
       edge asks for a delay below -1090 ps, so no latch setup table could be written.
     - high
     - A latch's setup is the offset at which the delay from D's edge to Q's grows 10 % over its
       transparent value, and its hold the offset at which Q moves by less than 10 % of VDD.
     - The latch setup and hold tables of DLLx1_ASAP7_75t_R and DHLx2_ASAP7_75t_L (the latch
       setup deck times Q from the D edge, ``test_latch_deck_times_the_move_from_the_data_edge``),
       and the second simulation of ``iris check constraints``, which runs one latch setup and one
       latch hold point at the written value plus and minus 1 ps.
   * - R23
     - A pi export with the sink inside it counts the sink twice in OpenSTA 3.1 unless
       ``read_spef -pin_cap_included`` is given: on ``long`` CLK at tt the net read 19.54 fF
       against y1 = 19.07 fF, and on ``short`` D the extra load is about a third of the pi.
     - high
     - The pi option's routed pins carry zero capacitance, and the export check holds OpenSTA's
       net total to y1 within 0.5 % with and without ``-pin_cap_included``.
     - Not built yet: the route export.
   * - R24
     - With the pi, OpenSTA's slew at ``long`` CLK is 104.6 ps at tt, past the macro arc's last
       index of 80 ps and its ``max_transition`` of 58.3 ps, so the arc is extrapolated.
     - high
     - The pi option takes its own ``max_transition``, the arc grid reaches the first driver slew
       past it, and the path check fails on an arc read past its last index.
     - Not built yet: the route export; ``paths:driver_stage/CORNER`` stands on the pending list.
   * - R25
     - With the head capacitor inside the recurrence, the exact n = 1 current needs V(k - 2), and
       an order 1 fit at s/tau = 10 passed the 1 % selection with gamma(1) = 0.0499 against
       exp(-10).
     - high
     - The head capacitor's current is taken out exactly, so one RC section is exactly order 1
       with gamma(1) = exp(-s/tau).
     - Not built yet: the same-order recurrence.
   * - R26
     - The CI budget's constraint row was about 2.5 times low (about 1970 CPU s for 204 tables
       at 14 transients a point), and the levers then named left about 66 minutes.
     - high
     - CI bisects each table's one point from the committed value plus and minus 1 ps, and two
       more levers are named: the ff and ss sample at the committed states, and settle reruns only
       where CI compares a value.
     - The CI stage times of the benchmark page, with the levers taken before the constraints.
   * - R27
     - At 320 by 320 ps a bisection bracket is 1040 ps wide, and twelve halvings leave 0.254 ps,
       past the 0.2 ps that the tables need.
     - medium
     - The halving count is ceil(log2(width / 0.2 ps)).
     - ``test_halving_count_at_the_widest_bracket_ends_under_the_resolution`` (1040 ps takes 13
       halvings), and every point's record, whose final bracket must lie between 0.1 and 0.2 ps
       wide (``test_bisection_must_end_at_the_resolution``).
   * - R28
     - For n = 1 with no sink the pi has C1 = C2 = C, so a writer that swaps the near and far
       capacitors passes its hand case.
     - medium
     - A second hand case with a sink C_L, whose pi is exactly C1 = C, R and C2 = C + C_L.
     - Not built yet: the route export.

Findings of the boundary runs
-----------------------------

These cases were found by the runs that built the macro boundary, not by a review. Each changed
the plan as its fix says, and the change has had no independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The regime option of ``resistive`` was left out at every corner because the study lists
       ``regime/long``, although all 36 of that model's misses at tt lie where the rule picks
       two_term, and on ``resistive`` it picks two_node, which passes (+0.02 %).
     - medium
     - The regime option stands on the listing of the method that the rule picks for the
       macro's claimed regime, so it stays out of ``long`` (two_term, listed) and is written on
       ``resistive`` (two_node, not listed).
     - ``resistive`` has its regime option at tt, ff and ss, and ``long`` has none
       (``iris boundary`` at commit 621fdac).
   * - R20
     - An operating point of a macro can settle a latch at its metastable point, where both
       inverters conduct. On ``long`` at ss one of 32 input vectors drew 3.88 uW against 4.6 to
       8.0 nW for the others, which would have put the mean leakage at 127 nW.
     - medium
     - The leakage deck reads both storage nets of every latch of every sink, and a vector that
       leaves one between 10 % and 90 % of VDD is left out and counted in the results.
     - The leakage of ``long`` at ss is 6.18 nW over 31 vectors (``iris boundary`` at commit
       621fdac), and ``signoff run signoff/iris_boundary.toml`` compares each macro's leakage
       with its own runs.
   * - R21
     - With the project's solver options, ``signoff``'s logic bench of ``iris_resistive`` at ss
       stops with a time step too small at node d_1 (111.85 ns) with either integration method
       and with pivot or gmin changes, and its leakage and charge benches of ``iris_long`` at ff
       find a singular matrix at their operating points. Reltol 1e-4 passes the first and fails
       the second.
     - ``signoff/iris_boundary.toml`` adds ``trtol=1`` and ``pivrel=0.01`` to the project's
       options, which passes every one of those decks when run by hand. The project's own
       boundary decks keep the project's options, with the pivot setting as their retry.
     - ``signoff run signoff/iris_boundary.toml``.

Findings of the delay arc runs
------------------------------

These cases were found by the runs that built the delay arcs of the five newer cells, not by a
review. Each changed the plan as its fix says, and the change has had no independent review
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - DLLx1_ASAP7_75t_R CLK to Q at ss, 10 ps and 46.08 fF: Q stood at 0.607 V, outside 2 % of
       its 0.63 V rail, at the end of a window of 300 ps and 15 ps a fF after the ramp. An x1
       cell's output edge lasts about 14 ps a fF at ss (the kit's slew at the largest load),
       twice the x2 and x3 cells'.
     - high
     - The x1 arcs (DLLx1, SDFLx1 and DFFASRHQNx1) take 30 ps a fF (``settle_ps_per_ff`` in
       ``iris/arcs.toml``). The window only sets where the output is read at its rail, and the
       step does not depend on it, so no measured delay or slew moves with it.
     - Every point of ``iris arcs`` at three corners reaches its rail (the runner refuses a
       point that does not).
   * - R30
     - The clock gate's ``combinational_fall`` groups and the fall of its ``combinational`` group
       share their side states, so their decks have the same text. The cache found each entry
       named for the other deck, moved it to ``rejected/`` and ran it again.
     - low
     - ``iris arcs`` runs each deck text once and hands its result to every arc that needs it.
     - The deck counts of ``iris arcs`` (945 decks for 13 arcs at three corners).
   * - R31
     - ``signoff``'s ``[[rebuilt]]`` requires the committed and built libraries to hold the same
       tables, so a library rebuilt on a reduced CI grid fails against the full one (12 entries
       of DFFHQNx2_ASAP7_75t_R differed when one table was cut to 3 by 3), and the full grids of
       the five newer cells cost about 70 CPU minutes, more than CI holds.
     - high
     - ``make lib`` also writes ``lib/ci/iris_seq_CORNER.lib``, the same library on the CI grid
       from the same records, and ``[[rebuilt]]`` compares that with CI's library. ``iris check
       arcs`` holds it to the full library value by value, and ``signoff`` still simulates every
       full table on and between its points.
     - ``signoff run signoff/iris_cells.toml`` (rebuilt) and ``iris check arcs``.
   * - R32
     - On SDFLx1_ASAP7_75t_SL with CLK high and D low, ``.ic`` of 1 on the slave's high net left
       QN high, while with D high it set QN low. The stored value holds only where the master,
       which is open while CLK is high, already carries it.
     - medium
     - D and SI both move to their new levels before the falling clock, so the master carries
       the old value when the deck starts, as the stored value needs.
     - Every side state of the scan flop's CLK to QN arc starts QN at its old rail (the runner
       refuses a point that does not).

Findings of the constraint runs
-------------------------------

This case was found after the constraint tables were written, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - DFFHQNx2_ASAP7_75t_R setup, D falling, stored=1, ss: 0.78 ps written, 3.78 ps run, since
       ``.ic`` left floating nodes at leakage level.
     - high
     - Every constraint deck writes its state through the pins.
     - The direct run of ``iris check constraints``.

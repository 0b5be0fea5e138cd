Design review table
===================

A design review of the plan, held before any design work, found the faults of the first section, and four later reviews of the plan and of what was built found those of the sections after it. Their fixes are part of the architecture. The last section holds faults that issues raised after those reviews. Each finding below names the test or run that covers it and says plainly where that belongs to a part that is not built yet. Figures name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - DR-1
     - Vts is not linear in dL at L = 0.15 um. Its extremum lies inside one sigma, so a linear solve books the curvature to Vtl and the Monte Carlo on the solved spreads misses the 10 % bound on a correct build.
     - high
     - The wide/short device sits at L = 0.25 um, and the quadratic term stays in the variance model with each row's curvature share reported.
     - ``tests/cases/bpv_quadratic.toml`` in the ``bpv::case`` tests, where the solve returns a purely quadratic spread exactly. The device proof ``upkeep-sigma check device --kind global --corner tt_025C_1v80``, worst error -4.74 % (pfet_01v8 ln Idr). The proofs at -40 and 125 C belong to the issue on every temperature and are not built yet.
   * - DR-2
     - Every ``alter`` of an instance's ``l`` prints ``Error: no model available``, even inside the bin, so a rule that fails every error line voids every dL run.
     - high
     - The session accepts exactly this message for a length altered since the last analysis, then reads back ``l`` and the model name to confirm that the length moved and the bin did not.
     - ``altered_length_in_bin_matches_fresh_load`` and ``other_error_lines_fail_the_run`` in ``tests/session.rs``.
   * - DR-3
     - Case decks written with a shifted instance ``l`` fail to load on every fast case, because no bin lies below 0.15 um.
     - high
     - Case decks shift the length through a parameter subtracted from each model card's ``lint``.
     - Step 4 is not built yet. Its playback run and the ``lint`` against ``alter l`` test come with it.
   * - DR-4
     - ``reset``, which the Tox step needs after ``alterparam``, drops every earlier ``alter``.
     - high
     - The session keeps the list of applied alters and applies it again after every ``reset``.
     - ``alters_survive_an_oxide_step`` in ``tests/session.rs`` reads back ``l``, ``delvto`` and ``mulu0`` after a Tox step.
   * - DR-5
     - The cell-sigma bound of 20 % plus 0.5 ps can't fail at small points, where a zero or a doubled table both pass.
     - medium
     - Each arc gets a proof point in the last interval of both axes, and the ratio is reported at every point.
     - The cell-sigma proof is not built yet. It comes with the issue on the six cells at tt_025C_1v80.
   * - DR-6
     - The planted fault "a step given in mV read as V" ended in a failed measurement, not in a failed figure.
     - medium
     - The fault hits the 0.5 mV gate step, and its figure is Vtr against a second measurement on a fixed 0.1 mV sweep. A sample whose measure can't be taken fails its figure with a count.
     - The second measurement is built: ``thresholds_agree_with_ngspice_meas`` in ``tests/session.rs`` holds Vtr and Vts of the three devices within 0.05 mV of ngspice's ``meas``. The fault entry is not built yet.
   * - DR-7
     - The cache key left out the measuring code, so a planted fault built in a copy could read the clean build's figures.
     - medium
     - The key includes the hash of the running executable.
     - The result cache is not built yet.
   * - DR-8
     - With a baseline per corner, a tt to ss swap compared ss with its own baseline and reported held.
     - medium
     - One baseline for the sign-off slot with its descriptor.
     - The bench is not built yet.
   * - DR-9
     - The CI table did not fit in 60 minutes on two cores.
     - high
     - A new table of 50 minutes, with the bench proofs on the CI figure set at 25 C.
     - ``.ci/run`` prints each step's time. Only this slice's steps run so far.
   * - DR-10
     - A fixed 10 ps step moved transitions past the bench's bounds between trap and gear.
     - high
     - The maximum step is 1/25 of the faster expected output transition, a run whose step comes out more than 10 % over 1/25 of the faster measured transition runs again with it, and the window is scaled to the point (R4-2).
     - Built in the cell characterisation. ``upkeep-sigma check plan`` holds every delay, transition and sigma entry at fixed points under the default options, gear and reltol over ten (R4-3). The bench proof runs are not built yet.
   * - DR-11
     - Comparing late sigma with the spread above the median doubles the sampling error.
     - high
     - Early and late are each compared with the two-sided Monte Carlo sigma, and their difference is proved by a second simulation within 0.5 %.
     - ``upkeep-sigma check sigma`` recomputes the early and late entries where they split the most through one fresh deck of cell copies that carry each shifted ``delvto``, and the planted swap of early and late fails it. The two-sided cell-sigma proof is not built yet.
   * - DR-12
     - Two independent 200-sample estimates against a 10 % bound over 36 rows make a false miss likely.
     - medium
     - 1000 Latin hypercube samples on a loaded deck, and the solve's own residual reported where a spread is held at zero.
     - ``upkeep-sigma check device --kind global --corner tt_025C_1v80`` and ``--kind local`` print the solve miss beside each Monte Carlo figure.
   * - DR-13
     - Reloading a deck for every kit sample keeps about 6 MB each time.
     - medium
     - ``destroy all`` and ``remcirc`` after every load.
     - ``reloads_keep_memory_flat`` in ``tests/session.rs``.

Second review
-------------

A second reading of the plan raised six cases. We ran the shortest ngspice simulation that shows each one, with the decks in ``tests/cases/review2`` (``python3 models.py && python3 run.py`` there, after ``upkeep-sigma subsets``), and list the cases that hold on ``signoff/pending``. The figures below come from that run, 100 or 200 kit samples at tt, 25 C and 1.8 V.

The runs also showed how ngspice evaluates the kit's ``mc`` section. A ``.param`` whose expression calls AGAUSS is drawn anew at every use, so each model card of each instance gets its own ``sw_polycd`` and ``sw_activecd``. Two equal nfets in one netlist correlate at 0.08, and an nfet with a pfet at -0.08. The kit's targets are still right as marginal spreads, which is all the solve uses, but the kit's ``mc`` section under ngspice does not give the die-wide correlation that the plan gives dL.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case
     - holds
     - measured
     - state
   * - R2-1
     - LVF sigma is built from die-wide process spreads, while STA adds ocv_sigma along a path as if each cell varied alone.
     - yes
     - Eight inv_1 in a chain with one draw per die. The path sigma is 0.99 of the sum of stage sigmas and 2.79 times sqrt(8) times the stage sigma, so root-sum-square addition reports about a third of it.
     - LVF now holds local spreads solved from ``tt_mm`` at every cell size (``reports/solve_local_tt_025C_1v80.md``). Still listed, because path sigma through OpenSTA against a mismatch Monte Carlo of a chain is not built yet.
   * - R2-2
     - The bench watches one corner, so a changed ss model file is reported as held.
     - yes
     - A +10 mV nfet vth0 change in a copy of the ss parameter file moves clkinv_1 cell_fall at ss by +5.8 % and leaves tt unchanged.
     - Not built yet. The bench row on the pending list carries the rule, a baseline per sign-off corner and a proof run that changes only an ss model file.
   * - R2-3
     - The cell-sigma gate draws from the same solved spreads that made the tables, and those miss the width spread of narrow devices.
     - yes
     - Freezing the kit's width draw ``sw_activecd`` removes 83 % of the a2bb2o_1 fall delay variance and 68 % of the clkinv_8 fall delay variance. The four solved parameters can't carry it.
     - Still open and listed. No width parameter or narrow device is in the solve yet.
   * - R2-4
     - One timing group per sense keeps only the slowest side state, so the early delay is too slow for hold.
     - yes
     - o311ai_2 C1 to Y fall with B1 high spans 69.2 ps (A1 A2 A3 all high) to 97.5 ps (A1 alone), a ratio of 1.41.
     - Built. Every side state gets a timing group with its own ``when`` and tables, and each arc one group without ``when`` for its slowest state. In the sample every arc of nand2_1 and xnor2_1 has one state, so the case itself waits for o311ai_2, which is not characterised yet.
   * - R2-5
     - CI never checks the sigma tables of the delivered library.
     - not run
     - No simulation is possible before the library exists.
     - Not built yet. The nine-corner row on the pending list carries the rule, one fixed sigma point per cell and corner re-simulated in CI.
   * - R2-6
     - An unrelated random draw added to the kit shifts the AGAUSS stream, so the bench would report moved sigma.
     - yes, for a draw that is used
     - An unreferenced AGAUSS parameter changes nothing, because ngspice never draws it. One that a parameter refers to changes all 200 samples and moves sigma(ln Id) by +13 % and sigma(Vt) by +15 %.
     - Still open and listed. Targets still come from the kit's own AGAUSS stream.

Review of the revised plan
--------------------------

The plan was revised after the second review. "Design review of the architecture", section "Review of the revised plan (R3)", lists what a further pass over the revised plan and its prototype found. The rows below give the state of each finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding
     - severity
     - fix
     - state
   * - R3-1
     - The kit's nfet_01v8 mismatch is not Pelgrom, so one matching constant over all sizes misses the small nfet by a third.
     - high
     - Local spreads solved at every size the cells use, read from their netlists.
     - Built at tt_025C_1v80. ``upkeep-sigma solve --kind local`` gives sigma(Vfb) x sqrt(W L) over the kit's constant of 4.42, 3.73 and 3.19 for nfet_01v8 at 0.42, 0.52 and 0.65 um and 1.04 for pfet_01v8_hvt at all three sizes. ``check device --kind local`` holds every size within -0.71 % (nfet_01v8 0.42 um ln Id). The cell-sigma proof against the kit's Monte Carlo is not built yet.
   * - R3-2
     - Differencing cells at 3 local sigma bends early and late apart.
     - high
     - Cells are differenced at 1 sigma, device sensitivities stay at 3 sigma.
     - Built. ``check sigma`` recomputes the entries where early and late split the most through one fresh deck of cell copies with shifted ``delvto``. The Monte Carlo proof is not built yet.
   * - R3-3
     - ABC can't map with the six cells alone.
     - high
     - Every library carries nand2_1 and buf_1.
     - Both are characterised in the sample library at tt_025C_1v80. The mapping check is not built yet.
   * - R3-4
     - ``alterparam`` can't reach a parameter whose expression holds ``AGAUSS``.
     - high
     - The global subset turns those lines into plain parameters.
     - Not built yet. Global targets still come from the kit's own draws.
   * - R3-5
     - OpenSTA 3.1.0 loses sigma after an SDF read-back and crashes when switched to normal mode after one.
     - high
     - Two sessions, scalar with SDF and normal without.
     - Not built yet. It belongs to the path checks.
   * - R3-6
     - The CI table underestimated loads and reloaded a deck for every sample.
     - medium
     - A threshold window, samples spread over workers, and each issue restating the table from measured times.
     - The local targets load one deck of 200 instances per size, each side state of a cell loads its deck once, and the arcs run in worker processes. One ``.ci/run`` on a fresh clone of commit 1535109 pinned to two cores took 1604 s, with the sample library at 527 s (README, section CI).
   * - R3-7
     - The global cell sigma had no second route in CI.
     - medium
     - A fresh netlist with shifted lengths and widths at one clkinv_8 point.
     - Not built yet. Global cell sigma is not built.

Third review
------------

"Design review of the architecture", section "Third review: held-out checks of the local tables, and the revised sigma grid (R4)", lists what the held-out comparison of the landed sample and a study of the transient's cost found. The rows below give the state of R4-1 to R4-7 in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding
     - severity
     - fix
     - state
   * - R4-1
     - Sigma simulated at the kit's 7 x 7 points and interpolated between them read 1.04 to 1.15 times a direct run on clkinv_8's delays and up to 1.68 times on its transitions.
     - high
     - Sigma at every index point. Once the nominal tables hold, the centre of every cell runs as a sigma point, and where the bilinear interpolation of any of the eight sigma tables of a side state misses it by more than 5 % and by more than 0.1 ps, both midpoints of the cell join the index. The rounds, three per axis, are shared with the nominal refinement. A centre probe runs only the parameters that carry all but 1 % of the variance at its cell's corners.
     - Built. Every sigma entry of ``lib/sample`` comes from a sigma deck at its own point, in the run of ``upkeep-sigma cells`` that wrote it, and ``check sigma`` now takes its point among those that refinement added. In that run the sigma probes added 106 entries to the indices of the sample's eight arcs, and five arcs were refused a fourth round with a sigma miss left: clkinv_8 A->Y 23.5 % or 0.716 ps on the late fall transition, nand2_1 A->Y 20.5 % or 0.447 ps and B->Y 17.5 % or 0.387 ps on the rise transition, xnor2_1 A->Y (!B) 5.1 % or 0.177 ps on the late cell_fall and B->Y (!A) 7.0 % or 0.225 ps on the late rise transition. They stand on ``signoff/pending`` as ``miss:step5:sigma-grid-rounds``. In one run of ``cells --compare-probes`` on the four sample cells the reduced centre probes decided all 3053 centres as the full probes did, with scores at most 0.026 of the bound apart, and wrote the same tables (``reports/probes_tt_025C_1v80.md``). The run of ``upkeep-sigma cells`` that wrote ``lib/sample`` before its rebuild for pin capacitance (L-1) took 54,809 cell runs and 4979 s of CPU for the four cells, so CI rebuilds three of them, see R4-6. The rebuild made the same cell runs and changed only the pin capacitances, and with six workers on six of the machine's eight cores, other work on the rest, its report gives 7771 s of CPU. The compare-probes run, which also ran every reduced probe on all parameters, took 80,669 cell runs and 8054 s of CPU.
   * - R4-2
     - A step tied to the input slew over the whole window spends the transient's time on timepoints that no edge needs.
     - high
     - The step follows the faster expected output edge, ``chgtol`` is 1e-18 C and each edge's window is two delays and four transitions. The input ramp is cut into eight segments and the output's crossings lie on a cubic through four timepoints, because without them a 49 ps step crossed clkinv_8's 0.2 ns ramp and moved cell_rise by 1.7 ps, and linear interpolation moved a transition by 0.3 ps.
     - Built. ``upkeep-sigma check plan --benchmark`` over the four sample cells (``reports/plan_tt_025C_1v80.md``) holds every delay and transition within 0.1 % or 0.05 ps of a settled reference at 48 points. Over those points a nominal run took 0.173 and a shifted copy 0.280 of the CPU of a run on the first plan, a benchmark figure of that run.
   * - R4-3
     - Shifted runs that place their own timepoints move sigma changes by more than the sigma entries may move.
     - medium
     - The shifted runs of a point are copies of the cell in one deck, so they share every timepoint, and the deck runs at a tenth of the plan's reltol. Each sigma entry must lie within 0.025 ps or 0.5 % of the reference's under the default options, gear and reltol over ten.
     - Built. In a first ``check plan`` run, separate runs with linearly interpolated crossings moved clkinv_8's sigma entries by up to 0.6 ps at its largest load, and copies at the plan's own reltol missed under gear by up to 0.52 ps on xnor2_1. ``check plan`` now holds every sigma entry at all 48 points (``reports/plan_tt_025C_1v80.md``), and CI runs its clkinv_8 and nand2_1 points.
   * - R4-4
     - One step serves both output edges, which differ by up to 4.5 times at the extreme corners.
     - medium
     - The step follows the faster edge, and a run more than 10 % over 1/25 of a measured transition runs again with it.
     - The rule is built and checked at tt_025C_1v80 only. The extreme corners ss_n40C_1v60 and ff_n40C_1v95 come with the nine-corner library.
   * - R4-5
     - The local solve kept sigma(mu0) at 0.0074 ln for two nfet sizes, where the kit draws the threshold only.
     - low
     - The local parameters are those that the mismatch section draws, read from its text.
     - Built. Every size is solved for Vfb alone on the kit as installed, and the local device proof holds within -0.67 % (``reports/solve_local_tt_025C_1v80.md``). The parameter-set tests in ``bpv::local_set`` cover a live ``mulu0`` term, a commented one and a section with no live term. The bench slot's descriptor comes with the bench.
   * - R4-6
     - The CI table was over 60 minutes on two cores once the later rows were costed.
     - high
     - Solves at other corners stay offline, and the table shows no margin.
     - Restated in README, section CI, from one ``.ci/run`` on a fresh clone of commit 4bbafa0 pinned to two cores, 1841 s in all. With sigma at every index point (R4-1) the four sample cells took 2754 s in one run on two cores (``taskset -c 0,1``, ``--jobs 2``, commit a9ed167, tables identical to ``lib/sample``), so the sample step rebuilds clkinv_8, nand2_1 and buf_1 in 743 s and copies xnor2_1 from ``lib/sample``, and ``signoff/pending`` lists this as ``miss:ci:two-core-budget``. The solves at other corners are not built yet and are not in CI.
   * - R4-7
     - OpenSTA keeps the max slew of groups that a constant disables, and STA drops stage covariance through slew.
     - medium
     - A path chain ties no side input to a constant that disables a slower group, or its report names the effect.
     - Not built yet. It comes with the path check of the cell-sigma proof.

Fourth review
-------------

"Design review of the architecture", section "Fourth review: cost of the sigma tables, the ramp's ridges and listed steps (R5)", lists what a cost estimate for the rest of the library, a code read with mutants and two studies with fresh ngspice runs found. The rows below give the state of R5-1 to R5-12 in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding
     - severity
     - fix
     - state
   * - R5-1
     - The library can't be built. A review estimate from the CPU per copy and transistor of the run that wrote ``lib/sample`` before L-1, 4979 s at one corner, puts a2bb2o_1, mux2i_2, fa_1 and o311ai_2 at 746 CPU hours for nine corners, fa_1 at 69 % of it.
     - high
     - Sigma tables on their own index, a smooth driver edge, sigma on the groups that carry all but 0.1 % of the variance, jobs per side state, and the estimate restated from a measured fa_1 timing group.
     - Not built yet. The sigma index and the smooth edge come with the issue on the smooth driver edge and the sigma index. The kept groups, jobs per side state and the fa_1 cost probe come with the issue on the cost of a library corner.
   * - R5-2
     - The ideal ramp's corner at 100 % makes ridges in the transition sigma. In a review sweep clkinv_8's late fall-transition sigma at 0.4954 pF was 2.89, 1.08 and 1.21 ps at 0.8, 1.25 and 1.5 ns with the ramp, and 4.50, 4.42 and 4.44 ps with a smooth edge. All five refused sigma rounds lie on such ridges.
     - high
     - Smooth driver edges taken from a kit inv_2's output, used by every deck and named in the library (R5-10).
     - Not built yet. It comes with the issue on the smooth driver edge and the sigma index, whose cells report gives the largest local extremum of each sigma table along each axis. signoff's ``arcs`` with the same edge comes with it.
   * - R5-3
     - Any usage error passed two listed CI steps, because clap exits 2 and ``listed_miss`` took 2 as the listed state. A refused round of any size passed too, and no test pinned the refusal's exit code.
     - high
     - Figures past a bound exit 3, ``listed_miss`` accepts only 3, and a listed step compares its misses by name and size with its row.
     - Built. Every command that finds figures past a bound exits 3, and clap keeps 2 for a usage error. ``listed_miss`` in ``.ci/listed`` accepts only 3, and then ``upkeep-sigma listed`` compares the misses that the step wrote (cell, arc, side state, figure, point and size, in a result file beside its report) with the committed expected-miss file that the row names under ``signoff/listed/``. The step fails where a miss is not on the row, where a listed miss no longer occurs, or where a size differs from the row's figure by more than the row's rounding. ``tests/ci.rs`` runs ``listed_miss`` with a command that exits 2 through a mistyped option, with ones that exit 3, 0 and 1, and with a result file holding one arc more than the row and one miss larger than the row's figure. Only the agreeing exit 3 passes. The refusal's exit code is pinned by a test of the function that maps a refused round to exit 3.
   * - R5-4
     - Nominal and sigma shared one index and three rounds per axis, so every nominal midpoint was simulated for sigma, and an arc whose nominal refinement used three rounds on an axis got no sigma split there.
     - medium
     - The sigma tables get an index and three rounds per axis of their own. OpenSTA 3.1.0 interpolates a sigma table on its own index.
     - Not built yet. It comes with the issue on the smooth driver edge and the sigma index, with a test of a timing group whose sigma and nominal indices differ, read back through liberty-db and interpolated off the grid.
   * - R5-5
     - ``cells --copied`` checks a source library's form but not its origin. A copied xnor2_1 group with one sigma entry set to 9.999 ns was written with exit 0, under a header that said every table came from our own runs, and CI copied xnor2_1.
     - medium
     - CI rebuilds all four cells. Copying stays an offline tool, and the written header names every copied cell.
     - Partly built. The written Liberty's header comment names each copied cell and its source, the command line in it keeps ``--copied`` and ``--copied-from``, the conditions message names both temperatures and voltages, and each refusal path of ``--copied`` (another header, other conditions, a missing cell, a garbled file) has a test that checks its message. CI still copies xnor2_1, because all four cells do not fit the two-core budget before the cost issues land. They took 2754 s on two cores in one run of commit a9ed167, and CI's other steps took 1007 s in a two-core run of commit 790eb15, about 63 minutes in all. ``signoff/pending`` keeps this as ``miss:ci:two-core-budget``, and CI rebuilding all four cells comes with the issue on the cost of a library corner.
   * - R5-6
     - Jobs were whole arcs, so six workers gave 3.3 times one worker on the sample, with most of the work in xnor2_1's four arcs.
     - medium
     - Jobs are side states, and the cells report gives the speed-up of 8 workers over 1.
     - Not built yet. It comes with the issue on the cost of a library corner.
   * - R5-7
     - The reduced centre probe is judged on its kept groups at the corners only, so near the 5 % line it can split where the full probe would not. Its one comparison ran offline.
     - low
     - A fixed list of probes of every sample cell runs on all groups in CI and must pick the same midpoints.
     - Not built yet. It comes with the issue on the smooth driver edge and the sigma index. The one comparison so far is the ``cells --compare-probes`` run of R4-1.
   * - R5-8
     - Kit points would still run all groups. fa_1 alone needs 18 timing groups x 49 kit points x 57 copies x 9 corners, 452,466 copies and about 11 CPU hours, against 16 CPU hours for the whole library's aim. The smooth edge adds 5 to 15 % timepoints.
     - high
     - The kept groups are chosen from all groups at the four corners and the centre of each timing group's kit grid, and run everywhere else, kit points included. One transient serves two outputs switched by the same edge where their points coincide. The estimate is restated from fa_1 measured with the smooth edge.
     - Not built yet. The kept groups, the CI list of points run on all groups and the fa_1 cost probe come with the issue on the cost of a library corner. No open issue takes the shared transient for two outputs yet.
   * - R5-9
     - The second route for global cell sigma wrote shifted ``l`` and ``w`` into instance lines. ngspice refuses the minus 1 sigma netlist (l = 0.147 um, w = 0.41 um) with ``could not find a valid modelname``, because the bin is picked at load.
     - high
     - Shift length and width through case parameters on the model cards' ``lint`` and ``wint``, as the case decks do, with a test that loads both shifted netlists.
     - Not built yet. The second route comes with global cell sigma in the issue on the six cells at tt_025C_1v80, and the width offset with the issue on the global solve.
   * - R5-10
     - One edge for all corners and both directions does not serve. inv_2's rise and fall shapes differ, the tt edge moved clkinv_8's transitions at ss_n40C_1v60 by up to 4.0 %, and inv_2's output steps 0.5 to 2.8 % the wrong way before it switches, which signoff refuses.
     - medium
     - A rise and a fall shape per corner, each cut to rise strictly from 0 to 1 and named by every input pin with ``driver_waveform_rise`` and ``driver_waveform_fall``. Our configurations set no ``[models] waveform``, so signoff reads each library's own.
     - Not built yet. The shapes at tt_025C_1v80, with a test of their monotonicity and the library's names, come with the issue on the smooth driver edge and the sigma index. signoff's ``arcs`` at each corner comes with the nine-corner library.
   * - R5-11
     - The bench's proofs must show moved for two runs, so with exit 3 for figures past a bound a correct proof would fail CI. A driver-edge change moves every slot with no cause in the descriptor.
     - medium
     - ``check bench`` exits 0 where each proof's result and cause match the table. The hashes of the driver edge and the measuring code join the descriptor, and a landing that changes them renews the baseline.
     - Not built yet. It comes with the bench, in the issue on the regression bench over the nine sign-off corners.
   * - R5-12
     - The one-point sigma check of the committed library compared a last-interval point off the grid with a fresh run within 0.5 %, where the committed value is a bilinear read that may be 5 % off, so a correct library would fail.
     - medium
     - Compare at the last kit point of both axes, which every sigma index holds, and at the refined sigma point next to it where there is one.
     - Not built yet. It comes with the sigma check of the committed library in the issue on the nine-corner library (R2-5).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding
     - severity
     - fix
     - state
   * - L-1
     - Pin capacitance took the ramp's charge at 0.01 ns, before the output moves, up to 21 % low in ``check nominal`` at 63156e1.
     - high
     - Charge over the whole edge window, checked per side state.
     - Built, in ``check nominal``.

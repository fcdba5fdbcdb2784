Design review
=============

The plan was reviewed before any code was written. Each finding below was shown by a failing
case, and each row gives its severity, the fix taken, and the test or run that covers it. Rows
DR-1 to DR-11 come from that review. DR-12 to DR-20 were found while the first cells were built,
DR-21 to DR-26 while the CI sample was completed, DR-27 when the SS and FF model files came
in, and DR-28 and DR-29 while the inversion map was built. DR-30 to DR-33 are the repairs that
the review of the complete CI sample, the SS and FF part and the inversion map asked for, and
DR-34 was found while they were run in CI. DR-35 to DR-38 were found while the cost of an arc
was cut, the Dask path was built and the buffer family was run, DR-39 to DR-41 while the
timed chain was built, DR-42 while the baseline was built, DR-43 to DR-45 while the AOI22, XOR2
and majority families were characterised, DR-46 to DR-52 are the repairs that the review of
the baseline store and those families asked for, DR-53 was found while the XOR2 family was
completed, DR-54 while the majority family was, DR-55 to DR-58 while FAx1 was characterised on
TT and timed in the adder chain, DR-59 to DR-61 while the start ladder of the cold operating
points was built, and DR-62 to DR-64 while the cost of a characterisation was split by stage. They changed the plan, so they are held to the
same standard. R2-1 to R2-5 are the cases of the second reading of the plan,
R3-1 to R3-4 those of the review of the plan for the complete CI sample, its SS and FF part and
the inversion map, R4-1 to R4-5 those of the review of the plan for the cost of an arc,
distributed runs, the whole set and timed paths, and R5-1 to R5-5 those of the review of the plan
for the baseline, the whole set across sessions and the watch, and R6-1 to R6-5 those of the review
of the plan for the repairs of the cold corner and for the watch, and R7-2 and R7-5 those of the
review of the plan for the start ladder and the delay cells that the start ladder covers (R7-1, R7-3
and R7-4 belong to the delay cells, which are not built yet); each ends with what became of it.

A finding whose part is not built yet says so, and its part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - FAx1 in the CI sample: 18 runs a point at 0.87 s over 176 points is 92 core-minutes, past
       the 60 minutes of a 2-core CI before sign-off.
     - high
     - One transient serves every output and both edges, CI runs its own budget (64, 32, 320,
       24), FAx1 stays out of the CI sample, and a fault build remakes one cell.
     - ``make check`` prints the wall time of each stage. FAx1 in CI is pending
       (``release1:ci:sample``).
   * - DR-2
     - The whole default set at 37.5 core-seconds a point needs 64.6 core-hours against 64.
     - high
     - Restated from the first full run. DR-15 now simulates every side state, which raises the
       count for multi-input cells. R4-4 restated it again as at most 35 core-hours for the
       whole set.
     - Partly run: the buffer family and the mapping cells of the full job (27 cells) took 3.23
       core-hours at 0c50f12, and the rest is estimated at about 61
       (``release1:dr2:full-run``, ``release1:perf:whole-set``).
   * - DR-3
     - FAx1 A to SN at 0.9 V, -40 C, 5 ps, 0.72 fF: a 17.4 ns window at a 14.6 ps step reads the
       slew 2.44 ps high.
     - high
     - Each point has its own window and a step tied to its edges, and one point an arc is rerun
       at a 0.1 ps maximum step and must agree within 0.5 % or 0.2 ps.
     - The fine-step check of every arc in the playback report; ``tests/test_spice.py``
       and ``tests/test_characterise.py``.
   * - DR-4
     - AOI22xp5 SL A1 to Y rise at 0.459 V, 125 C, 253 ps, 1.00 fF: a fit of the log of ramp
       start to crossing is 3.27 ps off against a 2.13 ps bound.
     - high
     - The asinh of the 50 to 50 delay is fitted, errors are counted in bound units, the bound
       is split 0.6 fit, 0.2 interpolation, 0.1 measurement, and playback includes the 16 domain
       corners.
     - The DR-4 point is a fixed playback case of every AOI22xp5 (``config/playback.toml``);
       interpolation tests in ``tests/test_liberty.py``.
   * - DR-5
     - BUFx2 R fall at 20 ps, 11.52 fF: surface errors of 3.4 % of opposite sign at -40 C and
       125 C move the inversion root by 33 mV.
     - high
     - A line surface in (V, T) for the inversion, refined until |g| at its root over the slope
       is under 5 mV, and bisection in ngspice to 2 mV; the 4-D root is only reported.
     - ``cornerwatch inversion`` in every ``make check``. In the clean-clone ``.ci/run`` of
       2f8703e, BUFx2 R fall at 20 ps and 11.52 fF: line root 0.5327 V, bisection root
       0.5320 V (0.6 mV apart), slope 0.0967 ps/mV, step check 0.04 mV; the 4-D surface root
       0.533 V. ``tests/test_inversion.py``.
   * - DR-6
     - An L cell on SL cards: the guard stops the patched build, which the sign-off counts as a
       crash, and a guard sharing the binding table sees nothing.
     - high
     - One binding table in ``kit.py`` and a guard in ``guard.py`` with its own spelling of the
       rule. The fault is caught by ``make check-netlists``.
     - ``[[fault]] l_cell_on_sl_cards``; ``tests/test_guard.py``.
   * - DR-7
     - Temperature in kelvin: 348 C and above return NaN, and at tt 0.70 V 25 C the delays move
       only 2 to 3 %.
     - high
     - The fault is judged at the locked corner tt 0.45 V -40 C, where 233 C is simulated, and a
       failed point is recorded while the build goes on.
     - ``[[fault]] temperature_in_kelvin``.
   * - DR-8
     - OSI with M_D on the source side: the sign-off simulates the same patched netlist, so no
       arc can fail.
     - medium
     - Bench rows on the SD idle level and on the OSI falling delay.
     - Not built yet: ``release3:fault:osi_limiter_on_source``.
   * - DR-9
     - A drift tolerance of three times the worst playback error can reach 41 %, so TT to FF
       (-17 %) is not flagged.
     - high
     - Drift in bound units against the class median and spread.
     - Not built yet: ``release2:watch:drift``.
   * - DR-10
     - The delay cells have no slew and load axes for Liberty tables.
     - low
     - No Liberty for the delay cells in this release; benches over corners instead.
     - Not built yet: ``release3:delaycells:csi`` and ``release3:delaycells:osi``.
   * - DR-11
     - A baseline of 147 arcs with exponent tables is 4.6 MB a model file.
     - low
     - Target under 2 MB a model file, restated as under 3 MB a model file for the whole set at
       the caps by the review of the baseline plan. No exponent tables are stored: a file holds
       each pin's fitted points and each surface's targets in float32, its kernel in float64,
       and the reader solves the weights again.
     - The sizes in ``doc/results/full/baseline.md``, written by ``cornerwatch baseline``.

Findings while building the first cells
---------------------------------------

The figures of these rows come from ngspice runs on this machine (ngspice 45, the kit's 7nm_TT
cards) made while the first cells were built, each before its fix went in. DR-12 to DR-18 were
measured on the tree before the first commit, bf78f5d. DR-19 comes from the sign-off fault run of
bf78f5d, and DR-20 from ``make run`` on commit ee7bdcc (the 7679 points of the main job). The
polynomial figures of DR-12 come from a prototype fit on 512 Sobol points of BUFx2 R that the
project does not keep.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-12
     - BUFx2 R at the CI budget with a ridge polynomial of degree 3 to 6: after 320 points the
       cross-validated worst is 0.64 bound units and playback is 1.82 at the domain corner
       (0.40 V, 125 C, 320 ps, 1.44 fF). On 512 extra points the best polynomial reached 0.61
       inside the box and 1.2 to 3.4 at the corners.
     - high
     - Each surface is a Gaussian process (Matern 5/2, one length scale an input) on the same
       asinh target and scaled inputs. Its exact leave-one-out worst error was the stop test
       until the batch errors of DR-38 replaced it, and its posterior spread is the sampling
       score. Half of the 4096 candidates are pressed toward
       the faces of the box, and the first design holds 16 points at 3 % and 97 % of V, slew
       and load on the end rungs, so that no corner is reached by extrapolation alone.
     - Playback of every arc against ngspice (``make check``, report stage);
       ``tests/test_surface.py``.
   * - DR-13
     - A step of a fortieth of the input ramp: AOI22xp5 L at 0.40 V, 6 ps, 23 fF runs an 8.2 ns
       window at 0.19 ps, 43,000 steps, and the CI sample would need about 37 minutes on 2 cores.
     - high
     - The maximum step is a fortieth of the expected output slew, at most 2 ps. On ten hard
       points of BUFx2 R and AOI22xp5 L every delay and slew stayed within 0.5 % or 0.2 ps of a
       0.1 ps run, and the set ran 7 times faster.
     - The fine-step check of every arc (DR-3); ``tests/test_spice.py``.
   * - DR-14
     - BUFx2 R at 0.618 V, 125 C: dynamic gmin stepping converges to an output of
       -1.3e18 V, and the transient then crawls (0.29 ps in 100 s).
     - high
     - Each output gets a ``.nodeset`` at its logic level, and an ``op`` before each transient
       records a point whose outputs are off the rails as failed.
     - ``tests/test_spice.py`` (deck contents); the failure count of every run.
   * - DR-15
     - Only the side state that was slowest at the nearest first-design points is simulated
       later. AOI22xp5 L B2 to Y fall at 0.9 V, -40 C, 320 ps, 0.36 fF: the three states give
       12.96, 10.90 and 8.50 ps, the fit read 10.75 ps (1.1 bound units), and the slowest state
       of the slew is another one.
     - high
     - Every side state is simulated at every point.
     - Playback simulates every side state; ``tests/test_characterise.py``.
   * - DR-16
     - Both edges in one transient: AOI22xp5 L at 0.9 V, -40 C, 5 ps, 23 fF, whose output sits
       3 % off its rail when the input falls, reads the next delay 5.2 % short. 1 % of the
       supply gave 1.7 %, and 0.04 % gave 0.1 %.
     - high
     - Before the second input edge the output must lie within 0.1 % of the supply of its rail,
       or the point is rerun with twice the window.
     - ``tests/test_measure.py``.
   * - DR-17
     - Snapping the first design's temperature to the nearest rung gives -40 C and 125 C half as
       many points as the inner rungs, and those two rungs hold the worst corners.
     - medium
     - The temperature coordinate picks a rung by equal shares.
     - ``tests/test_sampling.py``.
   * - DR-18
     - New rungs midway between rungs that were themselves midpoints: temperatures multiplied and
       sessions shrank to one point each (AOI22xp5 L, a session at -32.97 C), so the model load
       was paid for every point.
     - medium
     - New rungs lie only midway between rungs of the ladder, 15 temperatures in all.
     - The session count of every run.
   * - DR-19
     - Under the kelvin fault the hot rungs return NaN, the spread is largest where no point
       succeeded, and every round spent its points there.
     - low
     - Candidates beyond the last good supply or temperature are dropped where failed points
       lie further out.
     - ``tests/test_characterise.py``.
   * - DR-20
     - AOI22xp5 L at 0.885 V, -40 C, 5.66 ps, 20.3 fF: ngspice stops at 8 ps with "timestep too
       small" at a 2 ps maximum step, and a rerun at the same step stops the same way. 11 of
       7679 points of the main job failed so.
     - medium
     - A failed point is rerun with twice the window and half the maximum step. The point runs
       at 1.77, 1.0, 0.71 and 0.5 ps.
     - ``tests/test_spice.py``; the failure list that every characterisation prints.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - what became of it
     - covered by
   * - R2-1
     - The guard passed an L cell on ``nmos_slvt`` and ``pmos_slvt``, because both names end in
       ``lvt``.
     - high
     - Fixed. The guard compares the whole word after the last underscore with the flavour's
       word.
     - ``tests/test_guard.py`` (L cell on slvt cards); ``[[fault]] l_cell_on_sl_cards``.
   * - R2-2
     - A median drift test misses a model change that makes cold probes slower and hot ones
       faster by the same amount.
     - high
     - Not built yet. The drift report must also flag an arc whose worst single probe passes a
       per-class limit kept with the class statistics.
     - ``release2:watch:drift``.
   * - R2-3
     - A changed corner supply or temperature shows no drift, because the probes and the baseline
       surface move together.
     - high
     - Not built yet. The baseline must store each corner's process, V and T, and a corner change
       is compared against the baseline surface at the old corner.
     - ``release2:watch:corner-change``.
   * - R2-4
     - The cache key left out ``bsimcmg.osdi``, so a rebuilt model library at the same path
       returned old results, as did a corrected measurement.
     - high
     - Fixed. The key holds the SHA-256 of the OSDI library and of ``measure.py``.
     - ``tests/test_cache.py``.
   * - R2-5
     - The CI sample cannot run the path and mapping checks, and FAx1 does not fit the time
       limit.
     - high
     - The mapping check came with INVx1, NAND2xp5 and BUFx2 of every flavour written in CI
       (R3-1), and the timed chain with ``cornerwatch paths`` in every ``make check``. FAx1 is
       not in the CI sample yet and is characterised in CI only at the locked corners once it
       is.
     - ``make map`` and ``cornerwatch paths`` in every ``make check``; ``release1:ci:sample``
       and ``release1:paths:full-adder``.

Findings while completing the CI sample
---------------------------------------

The figures of DR-21 to DR-26 come from characterisations of the twelve CI cells at the CI budget
on this machine (ngspice 45, 7nm_TT) on 2026-12-20, each made on the working tree before its fix
went in. DR-22 also rests on one core timing 16 unseen points of each of six cells
(``taskset -c 6``), and DR-24 on the surfaces refitted to the points of one such run.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-21
     - Leakage holds an SL output off its rail: NAND2xp5 SL with B high at 0.40 V, 125 C settles at
       0.794 mV with A held high, 0.20 % of the supply. The restart rule measured the residue from
       the rail, so 609 of 8052 points failed twice, every one on NAND2xp5 SL or XOR2xp5 SL at
       109 to 125 C, 0.10 to 0.29 % off the rail.
     - high
     - Before each transient an operating point with the related pin held high gives each
       output's settled level, and the residue before the falling input is measured from it. The
       held level must still lie within 10 % of the supply of its rail.
     - ``tests/test_spice.py`` (the NAND2xp5 SL point, now measured); ``tests/test_measure.py``
       (0.099 % and 0.101 % from a level 0.3 % off the rail, both edges). The same run without
       the rule's change is the failing case.
   * - DR-22
     - The twelve CI cells do not fit their 35 minutes. On 2 cores (``taskset -c 0,1``) the first
       design alone ran 0.57 core-seconds a point, which puts the whole characterisation near
       60 minutes, and the surface fits took 605 s on 6 workers. A fit that only solves for its
       weights ran 2.5 to 4.6 s in a worker against 0.025 s alone, because BLAS ran threaded in
       every worker.
     - high
     - Fits keep BLAS on one thread throughout. A kernel is searched on the first fit, when the
       points have grown by half since the last search, and before the surface is written;
       between searches only the weights are solved. The falling edge's window is its ramp,
       2 delays and 2 output slews, because the output need only reach 10 % of its rail by then.
       On 16 unseen points each of BUFx2 R, INVx1 L, NAND2xp5 SL, MAJIxp5 R, AOI22xp5 L and
       XOR2xp5 SL that window ran 8 to 32 % faster on five of the six cells, with the same worst
       departure from a 0.1 ps run (0.33 of the fine-step limit of 0.5 % or 0.2 ps). A step cap
       of 4 ps instead of 2 ps fitted the 35 minutes but was withdrawn, because ``make run`` at
       the full budget then failed the fine-step check twice. AOI22xp5 L A1 to Y at 0.446 V,
       0 C, 5.2 ps, 3.74 fF read cell_fall 46.83 ps against 47.21 ps (limit 0.24 ps), and
       XOR2xp5 SL A to Y under B read cell_rise 0.31 ps short (limit 0.28 ps). At a 2 ps step
       the two delays are 0.135 and 0.104 ps off, and neither ngspice's trtol nor extra
       breakpoints after the input ramp changed them. The cap is now 2 ps after a fast input
       ramp and a fortieth of the ramp after a slow one, at most 4 ps. On 28 points each of the
       six cells, four of them at the corners, that rule's worst departure from a 0.1 ps run
       was the 2 ps cap's (0.57 of the limit, at the fast input) with 16 % fewer steps.
     - The fine-step check of every arc; ``tests/test_spice.py`` (windows and step cap);
       ``tests/test_surface.py`` and ``tests/test_characterise.py`` (kernel kept between
       searches). The clean-clone ``.ci/run`` of 2bc07b2 on 2 cores took 25 min 14 s, of
       which characterisation was 1287 s; the README gives each stage.
   * - DR-23
     - Two arcs missed their 0.6 at 320 points, both at a slow-input, light-load domain corner at
       0.40 V: INVx1 L fall_transition at -40 C, 320 ps, 0.72 fF (fit 62.97 ps against 61.09 ps,
       0.61 bound units) and MAJIxp5 R B to Y cell_rise at 125 C, 320 ps, 0.36 fF (120.35 ps
       against 115.90 ps, 0.77). The nearest fitted points lay 3 % inside, at 0.415 V, 281 ps
       and 0.41 fF.
     - high
     - The 16 near-corner points of the first design lie 1 % inside the corners (0.405 V, 307 ps,
       0.38 fF for this case). The corners themselves stay unseen by the fit. The two arcs then
       played back at 0.29 and 0.29.
     - Playback of every arc at the 16 domain corners; ``tests/test_sampling.py``.
   * - DR-24
     - MAJIxp5 R C to Y rise_transition at 0.865 V, -9.4 C, 268 ps, 0.37 fF played back at 0.602
       bound units after 320 points. The output slew there falls with supply and turns up again
       near 0.86 V, where 1 / (V - 0.15 V) squeezes the top 0.1 V into 8 % of the supply axis.
       Searching the kernel again, or from cold with 1, 3 or 6 restarts, left it at 0.602.
     - high
     - Supply enters the fit as ln(V - 0.15 V), in which the log of an alpha-power delay is nearly
       straight. Refitted to the same points of all 23 CI arcs and played back against ngspice at
       their 24 Sobol points and 16 corners, the worst arc fell from 0.602 to 0.521. 19 arcs
       improved and 4 got worse, by at most 0.078 (INVx1 L, 0.295 to 0.373). V itself gave a
       worst of 0.633. The surface file version went from 2 to 3, so that a file fitted in the old
       input is refused.
     - Playback of every arc; ``tests/test_surface.py`` (scaling at 0.55 V, the old version
       refused).
   * - DR-25
     - Under the kelvin fault the sign-off's fault stage took 510 s of its 9 minutes on 2 cores.
       At 348 C and above BSIM-CMG gives no operating point, so the op guard's test had no vector
       to compare, the transient ran anyway and failed after seconds, and the rerun with twice the
       window failed again: 58 points of BUFx2 R.
     - medium
     - The deck sets its guard before each op, so an op that fails counts as outside the rails
       and the transient is not run, and a point whose operating point fails is not rerun.
     - ``tests/test_spice.py`` (BUFx2 R at 398 C fails once, with no transient);
       ``[[fault]] temperature_in_kelvin``.
   * - DR-26
     - MAJIxp5 R at tt 0.45 V -40 C: the sign-off's logic and arcs decks found no operating point,
       because gmin and source stepping failed and the internal nodes went to NaN, so both checks
       failed on the cell at that corner. With every input low at -40 C the op fails at 9 of 10
       supplies from 0.40 to 0.90 V, and 2 of 12308 characterisation points failed the same way.
     - high
     - ``itl1=1000`` (a thousand Newton iterations for the operating point, against ngspice's
       100) in the characterisation deck and in the sign-off's ``[spice]`` options. It changes
       no converged solution. The inputs-low op then fails only at 0.70 V, and the sign-off
       passed MAJIxp5 R at every CI corner. A point whose op still fails is recorded as failed.
     - ``tests/test_spice.py`` (the op with inputs low converges with the deck's options and
       fails without them); the sign-off's logic and arcs checks at tt_0p45v_m40c.

Findings while adding the SS and FF model files
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-27
     - With three model files in one job, a playback row in ``signoff/pending`` was keyed by set,
       cell and arc only. ``make run`` on TT, SS and FF left XOR2xp5 SL A to Y under ``!B`` out at
       ff_0p77v_0c (0.64 bound units) while the same arc passed on TT (0.36) and SS (0.37), so one
       row would have stood for a miss on FF and a pass on two other model files.
     - medium
     - A playback row names the process: ``playback:<set>/<process>/<cell>/<arc>``.
     - ``tests/test_report.py`` (an SS miss is not the TT arc's row; the sets ci and ci_ffss keep
       apart); the rows of ``make run`` and of CI on FF in ``signoff/pending``.
   * - DR-28
     - MAJIxp5 R at -40 C with side state C0A1 (pin B) or B0A1 (pin C): the operating point fails
       at 0.50 and 0.60 V, two supplies of the line's grid, with ``itl1=1000``. The bisection of
       B to Y rise started from the grid bracket [0.55, 0.60] V, had no g at 0.60 V and stopped
       with no root, and a bracket widened to [0.55, 0.65] V put its first trial on 0.60 V again.
     - high
     - Bisection starts from the sign change of the first line between supplies that both have
       a g. A trial whose run fails gives no g, and the next trial lies a tenth of the bracket off
       its middle, then a tenth on the other side, then a fifth on either side; five failed trials
       in one bracket fail the arc. Each failed point is logged with its reason.
     - ``tests/test_inversion.py`` (the trial after a failed one; five failures fail); the
       bisection roots of MAJIxp5 R B and C in the clean-clone ``.ci/run`` of 2f8703e, 0.3 to 0.6 mV from the line roots.
   * - DR-29
     - AOI22xp5 L A1 to Y fall: at reltol 1e-5, the step check's setting, the -40 C operating
       point of side state A21B20B10 fails at the bisection root 0.4883 V, so the check had no
       g and the arc left the map.
     - medium
     - The step check runs both settings at the root, or where a run there failed at 0.5 mV to
       either side, always at one supply for both; the report names a supply off the root.
       MAJIxp5 R B and C failed at all three supplies and stood in ``signoff/pending`` with their
       roots until DR-31 held their finer runs at the standard run's operating point.
     - The AOI22xp5 L A1 fall row of the report of the clean-clone ``.ci/run`` of 2f8703e (step check 0.02 mV at 0.4888 V); the
       ``inversion:`` rows of ``signoff/pending``.

Review of the plan for the complete CI sample
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - what became of it
     - covered by
   * - R3-1
     - A library of AOI22xp5, INVx1 and NAND2xp5 (L) maps the 4-bit adder with parity only to
       "ABC failed with status B"; the same library with BUFx2 maps. A library whose INVx1 or
       NAND2xp5 was left out for a playback miss would turn a listed miss into a crash.
     - high
     - Fixed. Every CI library holds INVx1, NAND2xp5 and BUFx2 of its flavour. The mapping check
       confirms them before ABC is called, and a library that lacks one that was left out is not
       mapped and stands in ``signoff/pending`` beside the cell's own row. A cell with any arc left
       out is left out whole.
     - ``tests/test_mapping.py`` (a library without BUFx2 gives the not-run row);
       ``tests/test_liberty.py`` (a cell with one missed arc is absent); ``make map`` on the nine
       CI libraries in every ``make check``, all mapped and proved in the
       clean-clone ``.ci/run`` of 2bc07b2. In the clean-clone ``.ci/run`` of 214fdc9,
       INVx1_ASAP7_75t_R missed its playback on FF (0.93 bound units), was left out of
       cornerwatch_R_ff_0p77v_0c, and that library was not mapped and stood in
       ``signoff/pending`` beside the cell's row, with no crash, until DR-30 brought the cell
       back.
   * - R3-2
     - The CI sample with INVx1, NAND2xp5 and BUFx2 in three flavours needs about 27 minutes on
       2 cores at TT; the whole sample on three model files would take 80, and an SS point at
       0.40 V, -40 C, 320 ps, 92.16 fF has a 33 ns window (1.83 ns delay, 2.87 ns slew), about
       3 s.
     - medium
     - Fixed. CI runs SS and FF only for INVx1, NAND2xp5 and BUFx2 of each flavour
       (``config/ci_ffss.toml``), signed off by their own configuration. In the clean-clone
       ``.ci/run`` of 214fdc9 on 2 cores the TT sample took 22 min 43 s (characterise 1177 s) and
       the SS and FF part 10 min 0 s (characterise-ffss 574 s), 32 min 44 s in all. The SS
       point's window, planned from the SS kit table, is 14.5 ns at a 4 ps step; BUFx2 R rose
       there in 1827.6 ps with a 2867 ps slew, settled in that first window, and the run took
       0.85 s.
     - The README's stage table; ``tests/test_spice.py`` (the slowest SS point in its first
       window, and the fastest FF point against a fifth of its step). With the inversion map,
       the clean-clone ``.ci/run`` of 2f8703e took 38 min 34 s: the map 327 s of its 10
       minutes, SS and FF 601 s.
   * - R3-3
     - INVx1 SL fall g moves 0.005 ps per mV near its root, so the 0.5 % or 0.2 ps measurement
       bound moves the root by up to 80 mV, and a step error shared by line runs and bisection
       passes their 20 mV comparison with both roots wrong.
     - medium
     - Fixed. Line runs and bisection use one stated maximum step, 1 ps, and reltol 1e-4. Each
       bisection root is run again at 0.5 ps and reltol 1e-5, and the change of g over the
       slope must stay under 5 mV. On the 42 roots checked in the clean-clone ``.ci/run`` of 2f8703e, the largest
       was 0.09 mV (NAND2xp5 SL B to Y fall). On BUFx2 R, INVx1 R and INVx1 SL a 0.25 ps step
       gave the same line roots within 0.1 mV and bisection roots within 2 mV, the bisection's
       final bracket, in 53 s against 17 s on 6 cores.
     - The step check printed per root in ``build/reports/ci/inversion.md``;
       ``tests/test_inversion.py`` (INVx1 R fall 5 mV above its root: g from the line
       0.2147 ps against 0.2152 ps from a plain ``.meas`` deck at both temperatures, with a
       swapped temperature and a factor of 2 shown to miss).
   * - R3-4
     - Completing the CI sample while keeping every other pending row would leave eight cell rows
       and two family rows saying that written cells are not characterised.
     - low
     - Fixed. The rows of the ten cells now written are removed, the sample row keeps only FAx1
       with its measured cost, and the AOI22, XOR2, majority and buffer rows name the cells still
       missing.
     - ``signoff/pending``, read whole at this stage's close.


Repairs from the review of the complete CI sample, the SS and FF part and the inversion map
-------------------------------------------------------------------------------------------

The experiments behind these rows reran the CI budget on the code of d20816c, which gives the
figures of the review to the last digit, and refitted or reran the same pins with one change at
a time. Fresh points were drawn from a Sobol set of another seed over the whole domain and a
quarter as many again in the cold low-supply corner (0.40 to 0.45 V, -40 to -20 C); they are a
probe, not a gate.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-30
     - INVx1 R on FF played back at 0.93 bound units after 320 points (rise_transition at
       0.453 V, 108.9 C, 112.5 ps, 0.90 fF), and XOR2xp5 SL A and B under the other input low
       on FF at 0.64 and 0.62 after 640 (fall_transition at 0.40 V, -40 C, 320 ps, 0.36 fF).
       Two causes. For XOR2xp5 SL, the search warm-started from the last kernel stopped at a log
       likelihood of 2174.5 and 2124.3, where a search from the default kernel on the same 640
       points reached 2208.2 and 2208.6 and played back at 0.55 and 0.36. For INVx1 R the search
       was not at fault: 20 restarts found the same kernel (log likelihood 724.9, length scales
       4.8 to 12.9, playback 0.928). Its error lies at the bend where the output slew turns from
       load-bound to input-bound (at 0.421 V, -26 C, 1.55 fF the slew stays at 48.7 ps up to a
       45 ps input and rises to 81 ps at 320 ps, and the fit ran up to 1.24 bound units high
       between), and 320 fresh points put 6 past 0.6, the worst at 1.15. The long length scales
       make the posterior spread nearly even, so 95 % of the rounds' points lay within a tenth
       of the box of a face and 16 of 320 in the bend (V under 0.45, slew over 60 ps, load under
       5 fF). The spread there was 0.18 where the error was 1.15, and the nearest fitted point
       (0.401 V, -40 C, 116 ps, 1.84 fF) had a leave-one-out residual 4.2 times its own spread,
       against a median of 0.35.
     - high
     - Each kernel search runs from the default kernel and from the last one, and keeps the
       likelier. Each round scores a candidate by each surface's spread times the root mean
       square, over the 8 nearest fitted points, of the leave-one-out residual over its spread,
       where that exceeds 1. On FF at the CI budget INVx1 R then played back at 0.41 with 28
       points in the bend and none of the 320 fresh points past 0.6 (worst 0.57). In the
       ``make run`` of 10e6c2e XOR2xp5 SL on FF played back at 0.41 and 0.42 (480 and 336
       points) and every arc at most 0.44; in the clean-clone ``.ci/run`` of 75698a0 every arc of
       the CI sample stayed within 0.6 on the three model files (TT at most 0.56, SS and FF at
       most 0.41).
     - The playback reports of the CI sample on TT, SS and FF and of ``make run``;
       ``tests/test_surface.py`` (a ripple whose length scale is 1.6 half-widths: the search
       from a kernel of 20 half-widths alone ends at 0.01 with a worst of 15.7 bound units on
       fresh points, and the fit now finds 1.56 and 0.06; the leave-one-out ratio against a
       refit without the point).
   * - DR-31
     - MAJIxp5 R B and C to Y, four edges, had no step check in the inversion map: at reltol
       1e-5 the -40 C operating point of side state C0A1 (B) or B0A1 (C) fails at the bisection
       root and 0.5 mV to either side. The node that joins N_M0_d, N_M1_s and N_M4_d of the
       pull-down stack sits at 0.4826 V, held only by leakage (it moved 5 uV in 20 ns of a
       transient from that operating point). ``.nodeset`` of every node at the standard run's
       voltages still failed, and a pseudo-transient operating point of 1 ns from 0 V left that
       node at 0.355 V and moved the falling delay by 0.7 ps, 11 mV of root at its slope.
     - medium
     - Where the finer run finds no operating point, the standard run prints its node voltages
       after its operating point, and the finer run holds every node there (``.ic``) while its
       transient's operating point is solved; the transient keeps its 0.5 ps step and reltol
       1e-5. The report says so on each such root. Held or not, MAJIxp5 R A to Y rise at
       0.55 V gives the same g within 0.001 ps, and at 125 C, where both converge, the held run
       gave B to Y's delays within 2 fs of the direct one.
     - ``tests/test_inversion.py`` (held at 0.5635 V, the same g held and direct where both
       converge, and 0.50 V, where the standard run fails too and the root stays a listed
       miss); ``tests/test_spice.py`` (deck lines, unreadable op lines fail the point); the
       inversion report of the clean-clone ``.ci/run`` of 75698a0, where the four edges entered
       the map with step checks of 0.02, 0.03, 0.01 and 0.05 mV (B rise, B fall, C rise at
       0.5622 V, C fall), and AOI22xp5 L A1 fall held too (0.02 mV).
   * - DR-32
     - ``cornerwatch_SL_tt_0p45v_m40c`` was written with an interpolation worst of 0.28 bound
       units (INVx1 SL, 12 by 12 tables), past the 0.2 share, and nothing named it. On the same
       surfaces INVx1 SL at tt_0p45v_125c (0.214) and NAND2xp5 SL A at tt_0p45v_m40c (0.236)
       missed too, because each pass split every interval over the share at its middle until
       the axis held 12 points.
     - medium
     - One point a pass goes to the interval that misses most, placed where the bilinear miss
       along it is largest, up to 16 points an axis. On the surfaces of the review's rerun all
       69 tables of the CI sample met 0.2 with 91.4 entries on average against 98.5, the largest
       11 by 11. With 12 points an axis the load axis of NAND2xp5 L B at tt_0p70v_25c still
       missed by 0.216 on the surfaces that the clean-clone ``.ci/run`` of 75698a0 fits again; at
       16 it meets the share with 13. A table that still
       misses is printed by the liberty stage, reported in ``interpolation.md`` and must stand
       in ``signoff/pending``.
     - ``tests/test_liberty.py`` (a 40 ps step in slew gives four printed tables and their
       rows, a table just inside the share gives neither, a bend at 13 ps takes its point at
       the bend); the liberty log and ``interpolation.md`` of every CI run.
   * - DR-33
     - 60 fresh points a pin on the CI surfaces of d20816c left three arcs past 0.6 in the cold
       low-supply corner: INVx1 R fall_transition at 0.41596 V, -34.128 C, 108.791 ps,
       2.98524 fF (0.707), NAND2xp5 L B rise_transition at 0.41131 V, -26.372 C, 201.639 ps,
       1.33252 fF (0.651) and MAJIxp5 R B rise_transition at 0.40966 V, -23.487 C, 132.772 ps,
       0.57949 fF (0.619), all at the output slew's bend of DR-30.
     - medium
     - The three points are fixed playback cases of their cells (DR-33a, b and c in
       ``config/playback.toml``), and DR-30's sampling brought them to 0.21, 0.35 and 0.12 on
       TT in the clean-clone ``.ci/run`` of 75698a0. On 160 fresh points a pin of TT, 128 over the domain and 32 in the
       cold corner, the surfaces of d20816c had 9 points past 0.6 on 5 arcs and the new ones 1:
       NAND2xp5 R A rise_transition at 0.404 V, -37.8 C, 273 ps, 5.15 fF, 0.68 (364.3 ps against
       351.8 ps). That point is a probe's find and is not a playback case.
     - The fixed cases in every CI playback report.
   * - DR-34
     - A clean-clone ``.ci/run`` of 4b537d8 in an environment emptied with ``env -i`` failed the
       rebuilt check on ``cornerwatch_SL_ss_0p63v_100c``: its NAND2xp5 SL grids differed from
       the committed library (slew 57.5 against 60 ps, and one more load point), which a run of
       the same commit with ``OPENBLAS_CORETYPE=Haswell`` in the environment had written. The
       two OpenBLAS kernels round the spread differently, the rounds ranked their candidates
       differently, and NAND2xp5 SL B on SS played back at 0.148 against 0.156 on other points.
       With ``OPENBLAS_CORETYPE=Haswell`` added to the emptied environment the run chose the
       committed points again.
     - medium
     - The Makefile exports ``OPENBLAS_CORETYPE=Haswell`` to every stage, the sign-off's fault
       builds included.
     - The rebuilt check of both CI sign-offs in every ``make check``.


Review of the plan for the cost of an arc, distributed runs, the whole set and timed paths
-----------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - what became of it
     - covered by
   * - R4-1
     - The CI chain at tt 0.70 V 25 C with XOR2xp5 SL B held high: OpenSTA with the SPEF gave
       91.480 and 95.064 ps, the session that reads back its SDF 98.186 and 101.019 ps, with no
       warning, because the libraries write ``when`` but no ``sdf_cond``.
     - high
     - Fixed. Every ``when`` of a written library has the kit's ``sdf_cond`` beside it (``~B``
       beside ``!B``), and the chain is timed with XOR2 B low and with B high. With
       ``sdf_cond`` the SDF session of the CI libraries agrees with the SPEF session within
       0.0002 ps in both senses at all three CI corners.
     - ``tests/test_sta.py`` (round trip of both senses; the same libraries with ``sdf_cond``
       taken out miss with B high); ``tests/test_liberty.py`` (``sdf_cond`` beside every
       ``when``); the paths stage of every ``make check``.
   * - R4-2
     - ``make run JOB=config/full.toml CELLS=<AOI22 cells>``, then the same with the XOR2
       cells, wrote the libraries from the second family only, and mapping stopped for want of
       the mapping cells.
     - high
     - Fixed. ``CELLS=`` narrows only the characterisation of ``make run`` and ``cornerwatch
       run``. The Liberty, report, mapping and inversion stages take every cell of the job with
       surfaces on each of its processes at the job's budget (DR-35), and the report fails
       unless each job cell without them stands in ``signoff/pending`` as
       ``cell:<set>/<cell>``.
     - ``tests/test_full_job.py`` (a second family adds to the libraries of the first; a cell
       with surfaces on one process of two, or of another budget, is not written; cell rows
       follow the surfaces); the buffer family and the mapping cells of the full job written
       at five corners, and ``cornerwatch run config/full.toml --cells`` of the mapping cells
       alone, which rewrote all 27 cells.
   * - R4-3
     - AOI22xp5 L A1 falling to Y rising with B1 and B2 low is 16.15 ps at 0.70 V 25 C against
       18.81 ps with B2 high, the slowest, which the table holds, so a chain simulated at one
       side state is 5.6 to 7.3 percent faster than OpenSTA.
     - medium
     - Fixed. ngspice runs the chain at all six combinations of the AOI22 A1 and MAJI A side
       pins in each XOR2 sense, and OpenSTA is compared with the slowest of each input edge.
       At tt_0p70v_25c the combinations spread over 1.28 to 4.05 ps, and the falling path is
       slowest with AOI22 B2 high.
     - ``tests/test_pathsim.py`` (the slowest picked in both orders); every combination in
       ``paths.md`` of every ``make check``.
   * - R4-4
     - First design and playback on every side state cost about 19 of the 70 core-hours
       estimated for the whole set, and a pin stops after two rounds at the earliest, so 24
       core-hours cannot be met.
     - medium
     - Targets restated (whole set at most 35 core-hours, ``make run`` at most 2.6). Each
       characterisation adds a row to ``build/reports/<set>/cost.md`` with its points simulated,
       points from the cache, wall time and core-hours.
     - ``doc/results/full/cost.md``; the rows ``release1:dr2:full-run`` and
       ``release1:perf:*`` of ``signoff/pending``.
   * - R4-5
     - A lost worker replaced on a node with another ``7nm_TT.pm`` after a start-up check would
       have its numbers cached under the client's key, and a failure caused by a lost worker
       would be cached.
     - medium
     - Fixed. Each session's result comes back with the seven digests of its cache key computed
       by the worker from its own files, and is used and cached only where all seven equal the
       client's. A refused session goes to a worker not refused yet, and no cluster failure is
       cached.
     - ``tests/test_cluster.py`` (a ``nokit`` worker with a changed model file joining after a
       first batch is refused by address with ``model`` named, and the cache holds only the
       local run's numbers; a session lost on every try fails and is not cached; a worker
       stopped during a batch leaves only measured numbers; a dead address fails after three
       attempts).


Findings while cutting the cost of an arc and running the buffer family
-------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-35
     - Every job writes its surfaces to ``build/surfaces/<process>/<flavour>/<cell>.json``.
       After ``make check``, BUFx2, INVx1 and NAND2xp5 of each flavour hold CI-budget surfaces
       (320 points) on TT, SS and FF, so a full job that took any cell with a surface file on
       each process would have written those nine cells from the CI budget into its libraries.
     - medium
     - Each surface file records the budget that fitted it, and a job takes only surfaces of
       its own budget.
     - ``tests/test_full_job.py`` (a cell fitted at a 320-point cap is not written by a job at
       640).
   * - DR-36
     - A session refused for a differing digest gave failed points, and ``Simulator.run`` then
       reran them as it reruns any failed point, with twice the window and half the step, on
       whatever worker took them. With a refusing worker on the cluster the job's numbers
       were not the local run's.
     - medium
     - A refused session goes again, unchanged, to the workers not yet refused, at most twice,
       and a point that the cluster could not run is recorded as failed and not rerun with a
       longer window, because its window was not the cause.
     - ``tests/test_cluster.py`` (a refused session is sent on to another worker and its answer
       used; with no other worker its points fail uncached; a cluster with a refusing worker
       gives the local run's numbers).
   * - DR-37
     - A scheduler started with Dask's defaults reruns a lost worker's task up to three times
       (``allowed-failures`` 3), not the two retries of the plan.
     - low
     - The client reads the scheduler's setting when it connects and refuses one other than 2;
       the README starts the scheduler with
       ``DASK_DISTRIBUTED__SCHEDULER__ALLOWED_FAILURES=2``.
     - ``tests/test_cluster.py`` (a scheduler with another setting is refused).
   * - DR-38
     - The stop test of the plan stops later than the leave-one-out test at 0.6 that it replaced.
       On the CI sample on TT, 18 of 21 pins reach the cap of 320 (BUFx2 L stops at 304, BUFx2
       SL at 272, XOR2xp5 SL A at 304), where the clean-clone ``.ci/run`` of 75698a0 stopped
       BUFx2 SL at 208 and NAND2xp5 SL B at 272. ``make run`` simulated 59,607 points from an
       empty cache at 0c50f12 against 53,697 at 10e6c2e. Each round's batch lies where the
       spread, raised by the leave-one-out understatement, is largest, on the faces of the
       domain and mostly at 0.40 V or at slews above 300 ps, so its error is near the fit's
       worst: at 208 points the batch errors of the CI pins lay between 0.31 and 2.67 bound
       units, while the playback of the same pins at 320 lay between 0.07 and 0.56.
     - medium
     - None in this change: the stop rule stays as planned, because a rule that stops earlier
       would have to be judged on points of its own first. The targets it was meant to meet
       (a median of 160 points a pin in CI, ``make run`` in 2.6 core-hours, the whole set in
       35) stand in ``signoff/pending`` with their measured figures.
     - The stop table of every playback report (points at the stop and the last two batch
       errors of each pin); ``doc/results/default/cost.md`` and ``doc/results/full/cost.md``.


Findings while building the timed chain
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-39
     - OpenSTA refused the chain's first SPEF, whose header held no ``*DATE``, ``*VENDOR``,
       ``*PROGRAM``, ``*VERSION`` and ``*DESIGN_FLOW``.
     - low
     - The SPEF writer gives every header field; ``*DATE`` is empty, so that the file depends
       only on the chain and the library units.
     - ``tests/test_sta.py`` (OpenSTA reads the chain's SPEF with no warning).
   * - DR-40
     - The chain's windows by the characterisation's rule (4 delays and 3 output slews after
       the rising input) doubled the ngspice run of a corner, although at 0.45 V and -40 C the
       chain settles to 0.1 % about 310 ps after its input rises and the input falls at 662 ps.
     - low
     - The chain's rising input gets its ramp, 2 path delays and 2 of its slowest edges, and the
       falling input its ramp, 1.5 path delays and 2 slowest edges; the settling checks of the
       measurement fail a window that is too short. The shorter window moved no delay by more
       than 0.07 ps.
     - ``tests/test_pathsim.py``; the paths stage of every ``make check``.
   * - DR-41
     - ``make run JOB=config/full.toml`` ends with the paths stage, but the full job writes no
       AOI22xp5 L, XOR2xp5 SL or MAJIxp5 R yet, so OpenSTA could not link the chain and the last
       stage of every family's run would fail.
     - medium
     - A job that does not write every cell of the chain gets a paths report that says it was
       not run and why, and must hold the row ``paths:<set>/chain`` in ``signoff/pending``; the
       row must go once the chain's cells are written.
     - ``tests/test_paths.py`` (no row fails, the row gives the not-run report, a row for a
       chain that can be timed fails); the paths stage of the full job.


Review of the plan for the baseline, the whole set across sessions and the watch
--------------------------------------------------------------------------------

The figures of R5-2, R5-4 and R5-5 come from the tests named beside them and from the buffer
family and mapping cells of the full job, characterised again on TT, SS and FF for their
baseline files (``doc/results/full/baseline.md``).

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - what became of it
     - covered by
   * - R5-1
     - A corner change from tt 0.45 V -40 C to tt 0.40 V -40 C keeps the process, so a drift run
       that re-simulates the same 16 probes an arc on 7nm_TT reports every arc unchanged, and a
       corner at 0.35 V, outside the domain, is reported unchanged too while the Liberty stage
       refuses it.
     - high
     - Not built yet. The drift run must place the probes at the new corner's (V, T), compare
       them with the baseline surface at the old (V, T) and the same slew and load, and refuse a
       corner outside the domain. The baseline files hold the surfaces and the domain box
       (float64) that it needs.
     - ``release2:watch:corner-change``.
   * - R5-2
     - A 2-core session characterises AOI22 on SS only. Had the surfaces' path no process, the TT
       library would take the SS tables, or the cell would drop out of TT and FF although their
       baselines are committed.
     - high
     - Fixed. Surfaces stay under ``build/surfaces/<process>/``, and the liberty, report, map,
       paths and inversion stages take each cell on each model file from ``build/`` when it
       holds it at the job's budget and from ``baselines/<set>/<process>/`` otherwise. Each
       report ends with the source, run and commit of every cell.
     - ``tests/test_baseline.py`` (a cell in ``build/`` on SS only and in the baseline on TT and
       FF gives each corner its own process's tables; a cell in both is taken from ``build/``
       and the report says so; with only the baseline the report names its run).
   * - R5-3
     - AOI22xp5 L baselined again alone gives its class statistics from 4 arcs while the other
       files hold them from 12, so whether an arc moving 0.4 units is flagged depends on the
       file; a reltol drift run on a machine with another kit or ngspice flags every arc for the
       machine's difference.
     - medium
     - Partly built. Each file holds the seven cache-key digests of its run, and every report
       that reads a baseline names the cell and each input whose digest differs from this
       machine's. The per-arc probe values and residuals, the class statistics pooled at drift
       time and the drift at the baseline's own settings belong to the drift run.
     - ``tests/test_baseline.py`` (a differing model digest is named and a matching one is not);
       ``release2:watch:drift``.
   * - R5-4
     - Float32 box edges refuse a corner at 0.90 V that the run's surfaces accept; with the noise
       at 1e-10 the kernel matrix has a condition number near 6e12, so float32 inputs bound
       nothing; an inserted grid point can move.
     - medium
     - Fixed. Box and kernel are stored in float64, the index grids of each arc at each corner
       of the job are stored from the run's own library, and the writer reads each file back,
       rebuilds every table of the job's corners on those grids and keeps in float64 each
       surface with an entry past both 0.001 ps and 0.01 percent.
     - ``tests/test_baseline.py`` (round trip off the fitted points in every axis; tt 0.90 V
       25 C written from the baseline as from the surfaces; 0.0011 ps on 1 ps and 0.011 ps on
       100 ps miss, 0.0009 ps and 0.0011 ps on 100 ps do not; a surface past the agreement is
       kept in float64); the baseline stage of every ``make check``.
   * - R5-5
     - The first family run on a model file has no INVx1, NAND2xp5 or BUFx2 in ``build/`` or
       the baseline, so its mapping stops.
     - medium
     - Fixed. A characterisation on a model file adds the INVx1, NAND2xp5 and BUFx2 of each
       flavour of its cells that neither ``build/`` nor the baseline holds there, and says so.
     - ``tests/test_baseline.py`` (a family run with none of them adds all three; one held in
       ``build/`` is not added; a job without one is refused).


Findings while building the baseline
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-42
     - The plan's baseline holds surfaces, arcs and grids, but the liberty stage measures each
       written cell's input pin capacitance in ngspice at every corner, so a fresh clone could
       not write the whole set's libraries without ngspice runs, and a baseline would not fix
       the written capacitance.
     - medium
     - The liberty stage records each written cell's grids and pin capacitance by library
       (``build/lib/<set>/cells.json``), the baseline stores them per corner of the job, and the
       liberty stage takes them from a baseline at a corner of the same name, supply and
       temperature, measuring only the other cells.
     - ``tests/test_baseline.py`` (libraries written from the baseline with the capacitance runs
       and the grid refinement replaced by a failure; a corner of a stored name at another
       supply takes no stored figure).

Findings while characterising the AOI22 family
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-43
     - ``cornerwatch inversion config/full.toml`` after the AOI22 family's runs at 7209d7b
       (2026-12-21) stopped with ``ValueError: f(a) and f(b) must have different signs`` in
       the line refinement. A refinement run of AOI22xp33 R A1 fall near 0.53 V gave no delay
       (the -40 C run of its side state with both B low found no operating point at the map's
       reltol of 1e-4), and the refinement took the failed trial as the new low end of the
       bracket, on which the line's spline has no sign change. Once that was handled, the map stopped with
       a ``KeyError``: a trial that became a bracket end was kept unrounded while its samples
       are stored at the supply rounded to the microvolt.
     - high
     - A failed refinement run gives no g and moves no bracket end; the next trial of that root
       lies off the predicted root by the shares that bisection uses (0.1 and 0.2 of the
       bracket on either side), and a root whose five trials in a row fail leaves the map with
       its reason. Each trial is rounded to the microvolt before it is run. The rerun left ten arc
       edges out of the map, each in ``signoff/pending``: the eight of AOI22x1 R, whose -40 C
       line runs with the other pair's inputs both low found no operating point at 12 or 13 of
       the 13 supplies, and AOI22xp33 R A1 and B1 fall, whose refinement runs all failed.
     - ``tests/test_inversion.py`` (a failed first trial tried again off the root; two failed
       trials, then one under the root that becomes the bracket's low end, which fails without
       the rounding; every trial failing is a miss with its reason).

Findings while characterising the XOR2 and majority families
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-44
     - The CI chain at tt_0p70v_25c with XOR2 B low, in OpenSTA 3.1.0 from the committed
       ``lib/ci`` libraries (2026-12-21): ``report_disabled_edges`` lists u3's ``when B`` arc as
       disabled by the constant, yet the path report gives u3/Y a falling slew of 15.76 ps, the
       ``when B`` arc's fall_transition read at A's rising slew (26.05 ps); the enabled ``!B``
       arc gives 8.26 ps at A's falling slew and ngspice's slowest combination 7.28 ps. With
       8.26 ps assigned at u3/Y, u4/Y rises at 19.81 ps, the slew of the arc from the held pin
       B at zero input slew, where A's own arc gives 19.52 ps. ``sta_cond_default_arcs_enabled``
       (0 or 1) and ``set_logic_zero`` in place of ``set_case_analysis`` leave both as they are.
       For u1, which drives the SPEF ladder, report_dcalc's ``Slew`` is the table's at Ceff
       (26.01 ps rising) while the pin carries the driver waveform slew (31.04 ps).
     - medium
     - The path report gains a slew study (``sta.slew_study``): per stage OpenSTA's own slew, the
       enabled arc's (the report_dcalc arc whose edges are the path's, its driver waveform slew)
       at the same input slew and load, and ngspice's 10 to 90 % time; then, stage by stage,
       each output whose enabled slew differs is given it by ``set_assigned_transition`` and the
       next stage read again, and the path delay of that session is reported beside OpenSTA's
       own. The 10 % bound stays on OpenSTA's own path delay. A slew assigned at u1 would also
       replace the ladder's far-end slew; u1 has one arc, whose driver waveform slew is the
       pin's, so nothing is assigned there.
     - ``tests/test_sta.py`` (u3's enabled and propagated slews against a hand bilinear
       interpolation of the ``!B`` and ``B`` tables, the other arc's table and the other edge's
       missing; the arc picked in both orders; no arc, two arcs, no driver slew; garbled
       delay-calculation sections; the two variable values and ``set_logic_zero``).
   * - DR-45
     - ``cornerwatch baseline config/full.toml`` after the runs of XOR2xp5 SL and MAJIxp5 R on
       the three model files and of XOR2x1 L on 7nm_FF at 668baaa (2026-12-21) stopped with
       ``XOR2x1_ASAP7_75t_L on ff: no library of the job holds it; run the liberty stage
       first``. The liberty stage writes only cells with surfaces on every process of the job, so
       a model file that ends before the others could not commit its files, as the whole set's
       family-by-family plan asks, and its runs died with ``build/``.
     - medium
     - The baseline stage writes the file of a cell that some model file of its job has not
       characterised yet, with no stored grids or pin capacitance; its tables are read back on the
       kit cell's grids. The refusal stands for a cell on every process of the job that no
       library holds. Only cells with surfaces in ``build/`` are looked at, so the committed
       files are not read again.
     - ``tests/test_baseline.py`` (BUFx2 R on tt of a tt and ss job gets its file; the same cell
       on a tt job with no library record is refused).

Repairs from the review of the baseline store, the AOI22 family and the first XOR2 and majority cells
----------------------------------------------------------------------------------------------------

The review of main at f6d6e4a ran the clean-clone CI on an AMD EPYC host, wrote the whole set from
the committed baselines on a fresh clone, and played fresh random points of four whole-set cells
back against their baselines. DR-46 to DR-52 are its seven repairs. The runs named here were made
on an 8-core Intel host on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-46
     - A clean clone of f6d6e4a on an AMD EPYC host (Zen 3, AVX2 only, ``taskset -c 0,1``) failed
       ``.ci/run`` at ``signoff-ffss``: ``rebuilt`` found ``lib/ci_ffss/cornerwatch_SL_ss_0p63v_100c.lib``
       unequal to the library built there, because NAND2xp5 SL B on SS took other points from its
       272nd (batch errors 0.49, 0.49 at 320 points against the committed 0.52, 0.20). There the
       whole ``config/ci_ffss.toml`` job gave 0.49, 0.49 and its three SL cells alone the committed
       figures.
     - high
     - numpy is kept on its AVX2 kernels (``NPY_DISABLE_CPU_FEATURES`` beside
       ``OPENBLAS_CORETYPE`` in the Makefile), and numpy, scipy, scikit-learn, threadpoolctl and
       spicelib are pinned to exact versions. On the SS part of the CI sample here, numpy's AVX-512
       kernels took other points than its AVX2 ones on 2 of 12 pins (NAND2xp5 L A from its 197th
       point, INVx1 SL A from its 288th); the other ten differed only in the last bit of the scaled
       inputs. The dependence on the other cells of the job was not reproduced here: the whole SS
       job and its three SL cells alone gave equal surfaces with either kernel set, on 4 cores, and
       a fit of NAND2xp5 SL B->Y cell_rise with its inputs shifted by 0 to 5 words and the heap
       shifted gave bitwise equal kernels and weights. A clean clone of b18d522 on an AMD EPYC
       host (Zen 3, AVX2 only, 2 cores, empty HOME) was green in 44 min 51 s with ``rebuilt`` 9 of
       9 and 6 of 6, so the row that stood for it is gone. The characterising process's BLAS
       threads, which made the last bits of the spread depend on the core count, run on one
       thread since DR-62.
     - ``tests/test_characterise.py`` (INVx1 R A at a tiny budget alone and beside BUFx2 R takes
       the same points and batch errors); the ``rebuilt`` check of every ``make check``.
   * - DR-47
     - The sign-off's logic and arcs decks of AOI22x1 R at 0.45 V and -40 C found no operating
       point with every input low, and two ``tool:`` rows stood for them, although ``signoff help
       models`` lists ``start`` for a ``[[cell]]``.
     - medium
     - ``signoff/cornerwatch_full.toml`` gives AOI22x1 R ``start = {Y = "vdd"}``; the two rows are
       gone. The plain-deck comparison of ``tests/test_full_job.py`` stays as the second
       simulation of that entry.
     - ``signoff run signoff/cornerwatch_full.toml`` (SIGNOFF PASS at 7e92a3b, logic 190 of 190 with the start).
   * - DR-48
     - The committed baselines recorded AOI22x1 R with 73, 285 and 32 failed points on TT, SS and
       FF, all cold failed operating points; the inversion map had no root for its eight arc edges
       nor for AOI22xp33 R A1 and B1 fall. AOI22xp5 R A1 with B1 and B2 low at -40 C and reltol
       1e-4 finds no operating point at 0.51 and 0.53 V.
     - high
     - A point whose operating point fails is run at the first of 25, 75 and 125 C above its own
       temperature whose operating point converges, and started again from a ``.nodeset`` of every
       node of it but those inside the kit's ``PM_`` subcircuits (with them the 0.51 V point failed
       again). A point that fails both ways stays failed. AOI22x1 R was characterised again on the
       three model files (failed runs 73 to 15 on TT, 285 to 104 on SS, 32 to 10 on FF; those left were
       started from 25 C only, and the start now tries 75 and 125 C in turn where that fails), and the cells that had lost one to seven points had those
       points run again and played back against their committed surfaces (each ran, worst 0.26 bound units). The inversion map gained
       AOI22xp33 R A1 and B1 fall; AOI22x1 R's eight edges stay out and in ``signoff/pending``.
     - ``tests/test_spice.py`` (the 0.51 V point fails directly and runs seeded from 25 C; at
       0.54 V the two starts agree within 0.01 ps; a point whose warmer start fails too stays
       failed); ``tests/test_replay.py``; ``doc/results/full/replay_*.md``.
   * - DR-49
     - XOR2 B->Y:pos with A low was recorded failed at 185 points on TT and FF as "Y crosses
       0.3645 V 3 times": at 0.405 V and -40 C, B falling in 6.5 ps into 0.75 fF pulls Y of
       XOR2x1 R to 0.348 V before it falls, across the 90 % level, while 50 % is crossed once.
     - high
     - Each output threshold is taken at its last crossing in the edge's direction; a point that
       never settles or whose last crossing goes the wrong way stays failed. The depth of a dip
       is recorded per point and reported per arc. XOR2x1 R, XOR2xp5 R, XOR2x1 L and XOR2xp5 L
       were characterised again on TT and FF at 066a1c5 with no failed run left (61, 17, 15 and 7 on TT
       and 51, 28, 6 and 1 on FF before), B->Y:pos dipping at 1 to 10 points an arc by up to 14.9 %.
     - ``tests/test_measure.py`` (a dip across 90 % and across 50 %, one short of every level,
       one that never settles, a wrong last crossing, a garbled wave);
       ``tests/test_characterise.py`` (dip count and deepest in both orders);
       ``tests/test_spice.py`` (the XOR2x1 R point against a plain deck with ``FALL=LAST``:
       151.61 against 151.62 ps, slew 51.13 against 51.12 ps).
   * - DR-50
     - AOI22xp33 R A1->Y on SS missed the fine-step check by 0.0003 ps (54.870 against 55.146 ps
       at 0.445 V, 0 C, 5.05 ps, 0.481 fF), because a step of up to 2 ps lays two or three time
       points on a 6.3 ps ramp, so the cell was out of the ss_0p63v_100c libraries.
     - medium
     - An input ramp that the step would cross in fewer than 16 time points is written as 16
       segments, and a session is split where its ramps differ. At that point the 2 ps run and the
       0.1 ps run now agree within 0.020 ps, against 0.224 ps with the straight ramp. AOI22xp33 R
       was characterised again on SS: its fine-step check reads 55.087 against 55.146 ps at the point
       that missed, and the cell is in the ss_0p63v_100c libraries.
     - ``tests/test_spice.py`` (ramps just inside and just past the limit, a mixed session, the
       AOI22xp33 R point at 2 ps against 0.1 ps); the CI TT stage time, in the README's CI section.
   * - DR-51
     - A run record's deck digest hashed the deck templates only, so the repairs above would have
       left every committed baseline's digests equal to this machine's.
     - medium
     - The deck digest covers the templates and three decks that the writer renders for the cell
       at fixed points (a straight ramp, a segmented ramp and a seeded start). Every report taken
       from an older baseline names ``deck`` among its differing inputs.
     - ``tests/test_spice.py`` (a changed maximum step or segment count changes the deck digest
       and only it; an unchanged rule does not).
   * - DR-52
     - ``baseline.py``, ``characterise.py``, ``liberty.py`` and ``report.py`` imported each other in
       a circle, and ``cluster.py`` and ``spice.py`` in another.
     - low
     - ``store.py`` reads, writes, checks and chooses the surface and baseline files and imports no
       stage; ``sdf_condition`` moved to ``arcs.py``, ``markdown`` to ``tables.py``, and the deck
       writing and session running to ``ngspice.py``, which ``spice.py`` and ``cluster.py`` import.
       It landed alone as fd277f5, and ``make assemble JOB=config/full.toml`` wrote the fifteen
       libraries and every report byte for byte equal before and after it.
     - ``tests/test_imports.py`` (no circle in the package, the store imports no stage, and made-up
       circles found in both orders of discovery).


Completing the XOR2 family
--------------------------

Found on 2026-12-22, when the XOR2 family's last runs (XOR2x2 on TT and FF, eight cells on SS, at
5581db3) let the whole set's libraries write its nine cells.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-53
     - ``tests/test_baseline.py::test_committed_whole_set_files_load`` failed on TT. DR-45 had
       written 19 XOR2 files before their cell was in any library, with no grids or pin
       capacitance: the TT and FF files of XOR2xp5 R and L, XOR2x1 R, L and SL and XOR2x2 in each
       flavour, and the SS files of XOR2x2. Nothing ever gave them those once the cell was written,
       so every later whole-set liberty stage measured their pin capacitance in ngspice (363 s
       against 78 s). The committed files also broke the rule that a written cell's file holds
       its libraries' grids and capacitance.
     - medium
     - The baseline stage gives such a file the grids and pin capacitance of the libraries written
       from that very file (their record names the file and its run). It keeps the surfaces'
       arrays as stored and checks that the tables are unchanged. A record from another run or
       another file, or a garbled grid, stops the stage and leaves the file as it was. After the
       19 files were completed, the fifteen libraries written from the baselines were byte for
       byte those written before, with no ngspice run.
     - ``tests/test_baseline.py`` (a tt file of a tt and ss job completed after ss, its arrays
       kept bit for bit and its tt libraries equal with no capacitance run or grid refinement; a
       record of another run, another file or a garbled grid stops the stage in each case);
       ``doc/results/full/baseline_xor2_completed.md``.
   * - DR-54
     - The inversion map of the whole set with the majority family (7979a52, 2026-12-22) wrote
       MAJx2 R C->Y rise and fall as "no inversion from 0.30 to 0.90 V (hotter is slower)", while
       its 4-D root lies at 0.539 V. Its -40 C line runs had failed in ngspice at 0.30 to 0.55 V
       and 0.70 V, so g was read only from 0.60 V up, where hotter is slower.
     - high
     - ``inversion.line_brackets``: a line with no sign change claims no inversion only when
       every supply of the line grid has both delays; otherwise the edge is a miss that names
       the supplies without them, and stands in ``signoff/pending``. A sign change across a
       failed supply is still bracketed by its neighbours. Both MAJx2 R C->Y edges are now
       misses; no edge of the other families changed.
     - ``tests/test_inversion.py`` (the MAJx2 R C->Y line as read; a whole line of one sign; one
       failed supply of a whole line; a sign change across a failed supply; three and four
       supplies).
   * - DR-55
     - FAx1 R was characterised by the full job on 7nm_TT at 7979a52 and its baseline file
       committed, and no library held it: the liberty stage wrote a cell only with surfaces on
       every model file of the job, while FAx1 on 7nm_SS and 7nm_FF is a later issue's. Its TT
       tables, mapping, timed chain and inversion map could not be built, and its baseline file
       was written with no grids or pin capacitance.
     - high
     - A cell is written into the libraries of the corners of every model file where it has
       surfaces, and left out of the others, where the sign-off configuration's cell list holds
       it and ``signoff/pending`` names it at each such corner
       (``cornerwatch_full:liberty:CELL/CORNER/present``). A flavour with no cell on a corner's
       model file writes no library there and stops the stage. The playback report of a model
       file holds the cells with surfaces on it, the inversion map the cells on TT, and the
       baseline stage refuses a cell that no library holds on any model file where it has
       surfaces. The ``cell:`` rows still name every cell not yet on every model file.
     - ``tests/test_full_job.py`` (a cell on tt of a tt and ss job in the tt library and not the
       ss one, the inversion stage's tt cells, a flavour with no cell on ff refused);
       ``tests/test_baseline.py`` (a cell on tt of a tt and ss job that no library holds refused,
       then written with the tt grids).
   * - DR-56
     - With FAx1 in the TT libraries (whole set from the baselines at 75c627c, 2026-12-22), the
       mapping report gave the same 26 cells in every flavour and said nothing of FAx1. ABC's log
       held "Detected 1 multi-output cells (for example, "FAx1_ASAP7_75t_R")": its standard-cell
       mapper takes single-output cells only, so the report could not tell a cell that ABC never
       considered from one that it considered and did not choose.
     - medium
     - The mapping stage reads ABC's count of multi-output cells and its example from the map
       log, checks both against the library's own cells with more than one output, and names
       those cells in the report as set aside by ABC. A library with such cells and no warning,
       another count, another example or two different counts stops the stage.
     - ``tests/test_mapping.py`` (the warning read; no cell and no warning; each disagreement
       fails); ``doc/results/full/mapping.md``.
   * - DR-57
     - The adder chain's SDF round trip failed in every sense at the three TT corners (f444a34,
       2026-12-22). OpenSTA 3.1.0 writes each FAx1 SN arc under its ``sdf_cond`` as it stands,
       ``COND (B & ~CI) | (~B & CI)``, and its ``read_sdf`` gave "Warning 191 ... IOPATH A -> SN
       not found" for both senses of every input, which stayed unannotated. Edited copies of the
       SDF showed the trigger: a blank between ``&`` and ``~``. ``(B &~CI)`` and ``(B&~CI)`` were
       read, ``(B & ~CI)`` and ``(B& ~CI)`` were not.
     - high
     - ``sdf_cond`` is written with no blank beside ``&``, such as ``(B&~CI) | (~B&CI)``, so one
       arc a sense stays, as the Liberty ``when`` joins the two side states. No cell written
       before FAx1 has an ``&`` in its ``sdf_cond``. The three FAx1 baseline files keep the older
       spelling in their arc records, which no stage reads; the liberty stage writes the
       condition from ``when``.
     - ``tests/test_sta.py`` (an SDF written by OpenSTA holds both FAx1 A->SN entries under their
       COND, 31.24 and 18.42 ps apart, and ``read_sdf`` gives each sense its own entry);
       ``tests/test_arcs.py`` and ``tests/test_liberty.py`` (the conditions);
       ``doc/results/full/paths.md``.
   * - DR-58
     - The adder chain's deck at tt_0p45v_m40c found no operating point wherever FAx1 has A, B and
       CI high (gmin stepping, source stepping and the transient operating point all failed): five
       held operating points in one sense and five transient starts in another (f444a34).
     - high
     - A part of a chain case whose operating point fails is run again alone from the node
       voltages of the same part at 25, 75 or 125 C in turn, as characterisation starts a point
       (DR-48), and the report names each case started so. A part that no warmer point starts stays
       failed and stops the stage. All ten parts started from 25 C. An SDF session that OpenSTA
       cannot read back is recorded on its row, the report is written, and the stage then fails.
     - ``tests/test_pathsim.py`` (warmer temperatures tried in turn; a part that never converges
       stays failed; the adder's held part at the cold corner started from 25 C; warm starts in
       the cache, and a garbled one fails).

Review of the plan for the repairs of the cold corner and for the watch
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - what became of it
     - covered by
   * - R6-1
     - Tying the step to the input ramp for AOI22xp33 R's 5.05 ps point also covers DR-13's 6 ps
       case (43,000 steps a point), which put the TT sample near 37 minutes on 2 cores against its
       35.
     - high
     - Fixed by DR-50: the output-slew step stays, and a short ramp is written in 16 segments, at
       about 13 % a point. The TT sample's stage of the clean-clone CI took 1916 s at c8c3494 and
       2316 s at 5581db3 on this host, a day apart, for the same 12,208 points, so it met its 35
       minutes on the first day and missed it on the second. The clean-clone CI of 7fc2b2c took
       942 s for that stage and 39 min 40 s in all, and ``release1:perf:ci-time`` is gone.
     - DR-50; the CI stage times in the README's CI section.
   * - R6-2
     - The decks set no ``reltol``, so a drift run "from 1e-4 to 1e-3" re-simulates the baseline's
       own setting and every probe drifts by 0.000.
     - high
     - Not built yet: it belongs to the drift run.
     - ``release2:watch:drift``.
   * - R6-3
     - A changed step rule left every committed baseline's digests equal, so no report could name
       the change.
     - medium
     - Fixed by DR-51.
     - DR-51.
   * - R6-4
     - Probes added to a file fitted by older code carry the fit's digests.
     - medium
     - Not built yet: probes carry their own digests once the drift run is built.
     - ``release2:watch:drift``.
   * - R6-5
     - The one-store refactor must write every report again equal, but the measurement change in
       the same issue changes the differing-inputs column of every report taken from an older
       baseline.
     - low
     - Fixed by DR-52: the refactor landed first, alone, with its reports equal.
     - DR-52.

Findings while building the start ladder
----------------------------------------

The figures of these rows come from ``cornerwatch start-aids`` at 9b1f787
(``doc/results/start_aids.md``), from its first run on the working tree before 5b93810 (DR-60),
from ``cornerwatch replay`` through the ladder at 9b1f787 (``doc/results/full/replay_*.md``) and
from the inversion map of three cells through the ladder at 5b93810
(``doc/results/full/inversion_start_ladder.md``).

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-59
     - The committed baselines held runs whose operating point failed both ways, all at -40 C to
       0 C: FAx1 R on TT 408, AOI22x1 R 129 (TT 15, SS 104, FF 10), MAJx2 R and MAJx3 R on SS 59,
       and one or two each of AOI22xp33 R, AOI22xp5 R, NAND2xp5 R, XOR2x1 R, BUFx2 L and
       XOR2xp5 SL. At the AOI22x1 R point of issue 25's note (B1 at 0.7058 V, -40 C, A1 and A2 low,
       B2 high on TT) the project's plain start fails in every one of the 24 orders of the related
       and side sources, and converges with ``.option klu``, ``rshunt=1e12`` or both. A start
       could also succeed at a false operating point, which the deck did not test for a source
       current.
     - high
     - A start fails on no operating point, an output more than 10 % of the supply off its
       rail, or a supply or input source past 1 mA, tested in the deck after each ``op``. A run
       whose plain start fails goes through its cell's start ladder: the warm start, KLU with the
       shunt, the shunt, KLU, then the DC continuation; each run records the aid that started it,
       or the last reason, in the surfaces and the baseline file (format version 2; a file of
       version 1 is read with its warm starts as aid ``warm T``, and a missing or garbled record
       in a later file stops the reader with the file). Each aid's runs converged and its change
       of delay and slew at cold points are measured per cell, and an aid past 0.05 bound units is
       left out of that cell's ladder (``config/start_aids.toml``): the shunt and KLU with the
       shunt for FAx1 R (0.051) and MAJx3 R (0.056 and 0.055). The DC continuation converged none
       of the failed runs of AOI22x1 R, FAx1 R, MAJx2 R and MAJx3 R, because the plain solver's
       sweep stops where the output turns (AOI22x1 R at 0.4376 V), so it comes last.
     - ``tests/test_start_aids.py`` (the AOI22x1 R point in both source orders through the
       ladder; the plain start's order dependence as a listed miss; a run that every aid fails;
       the first aid taken and recorded; 11 % and 9 % off the rail; 1.1 and 0.9 mA; the DC
       continuation's end; a garbled or missing record; a point started by each kept aid against a
       plain ``.meas`` deck from its node voltages within 0.01 ps); ``tests/test_baseline.py``;
       ``doc/results/start_aids.md``; ``doc/results/full/replay_*.md``.
   * - DR-60
     - In the first measurement of the aids, the shunt and KLU with the shunt agreed within
       0.01 ps at 47 of FAx1 R's cold quantities and outvoted the plain start there, which warm
       and KLU agreed with: the reference moved by up to 0.46 ps (SN rise delay, A with B low and
       CI high at 0.41 V), the shunt counted 0.002 bound units, and warm and KLU 0.052 and 0.053,
       so the rule would have kept the aid that moves the result and dropped the two that do not.
     - medium
     - Two aids that share a change (KLU with the shunt against KLU or against the shunt) are no
       pair for the reference. With that rule the plain start stays the reference at all but one
       of FAx1 R's quantities, warm and KLU move it by 0.001 and 0.002 bound units, and the shunt
       by 0.051, past the limit.
     - ``tests/test_start_aids.py`` (aids that share a change are no pair, in both orders; two
       agreeing aids outvote the plain start; the closest pair is taken).
   * - DR-61
     - The inversion map of AOI22x1 R, MAJx2 R and MAJx3 R through the ladder at 5b93810 left
       AOI22x1 R A2's edges without a root where the transient's own operating point failed after
       the ``op`` before it had converged (ngspice wrote no vector), because such a run was a plain
       failure and never reached the ladder. Run again at 9b1f787, where it does, the map stopped
       with no report when one run started by KLU (A2 with B2 and B1 low and A1 high, -40 C,
       reltol 1e-4) ran past the 3600 s hang limit.
     - medium
     - A transient that wrote no vector is a failed start and goes through the ladder
       (``measure.transient_never_started``, so the measurement module's digest and every cache
       key change with it). A run of an aid that hangs still stops the stage; taking it as that
       aid's failed start is not built, and ``release1:start:hung-aid`` holds the map of the
       three cells at its run of 5b93810 (``doc/results/full/inversion_start_ladder.md``).
     - ``tests/test_start_aids.py`` (a transient that wrote no vector, and another error, with no
       raw file; AOI22x1 R A2 at 0.5696 V and reltol 1e-4 through the ladder);
       ``release1:start:hung-aid``.

Findings while splitting the cost of a characterisation
-------------------------------------------------------

The figures of these rows come from characterisations from an empty cache on this session's
8-core AMD EPYC host, each with its split by stage (``doc/results/full/cost.md``).

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-62
     - The CI sample on TT at ff3462a took 3895 core-seconds, 2.21 times its 1761 of ngspice, of
       which 1711 went to placing the batches: numpy's BLAS ran on one thread a core in the
       characterising process, and the spread over 4096 candidates of eight XOR2xp5 SL surfaces
       took 32.2 core-seconds against 1.0 on one thread. The two spreads differed by up to
       5.8e-9, so a pin's points could depend on the host's core count (DR-46).
     - high
     - The characterising process runs BLAS on one thread, as the fit workers already did. At
       b091b7d the same sample spent 37 core-seconds placing its batches, and its libraries
       equalled the committed ones.
     - ``tests/test_cost.py`` (BLAS threads while a batch is placed); the rebuilt libraries of
       the sign-off.
   * - DR-63
     - With the batch choice cut, the kernel searches were the largest share outside ngspice:
       402 core-seconds against 1721 of ngspice on TT at b091b7d, and 198 and 190 against 453 and
       337 on SS and FF, 1.54 and 1.68 times ngspice in all. scikit-learn's regressor takes the
       gradient from an n x n x 6 stack of kernel derivatives; one search took 11.3 core-seconds
       at 500 points.
     - medium
     - The search climbs the same likelihood from the same starts and seeded restart with its
       own likelihood and gradient, as sums over n x n matrices with the inverse from the
       Cholesky factor: 3.4 core-seconds at 500 points. It agrees with scikit-learn's likelihood
       within 1e-9 and its gradient within 1e-6, and the kernels that the two find differ by
       about 1e-4 in their length scales, so the CI sample libraries were written again at
       13d5556; their numbers moved by at most 0.16 % and no pin took more points. The searches
       of the same samples took 113, 59 and 64 core-seconds (1.12, 1.25 and 1.28 times ngspice).
     - ``tests/test_surface.py`` (likelihood and gradient against scikit-learn's at three
       kernels; the kernel found against scikit-learn's; a search that cannot factor stops);
       ``tests/test_cost.py``.
   * - DR-64
     - FAx1 R pin A on TT spent 6303 of its 11,450 core-seconds on 965 runs that failed, 6.53 s
       each against 1.53 s for a run that converged, because an ``op`` that fails iterates
       ``itl1=1000`` times through gmin and source stepping, and the ladder tries each failed
       point with the warm start at up to three temperatures, KLU and the DC continuation.
     - medium
     - Not cut: it is ngspice time, and the start ladder and the iteration limit decide which
       points converge. It is the largest share of ``release1:perf:whole-set``.
     - ``doc/results/full/cost.md``; ``release1:perf:whole-set``.

Review of the plan for the start ladder and the delay cells
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - id
     - failing case
     - severity
     - what became of it
     - covered by
   * - R7-2
     - With the default Sparse solver an operating point can report success with an output off
       its rail while the input is low, and whether AOI22x1 R's cold point converges depended on
       the order of its side sources.
     - high
     - Fixed by DR-59 for the kit cells: the deck tests each ``op`` for an output more than 10 %
       of the supply off the rail of its input state and for a supply or input source past 1 mA,
       and such a start goes to the start aids. The source-order dependence is not reproduced
       with this deck writer, where the plain start fails in every order; that case stays a
       listed miss. The delay-cell decks with KLU are not built yet.
     - ``tests/test_start_aids.py``; ``release1:start:source-order``;
       ``release3:delaycells:csi`` and ``release3:delaycells:osi`` for the delay cells.
   * - R7-5
     - The plan held each start aid to 0.05 bound units pooled over the R cells, while KLU and
       KLU with the shunt moved FAx1 R by 0.084 and 0.086 bound units, so no aid would pass for
       the cell whose runs fail most.
     - medium
     - Each aid is measured and held per cell, against the plain start or, where two aids that
       share no change agree within 0.01 ps and the plain start lies further, their mean (DR-60).
       The shunt alone and the DC continuation were measured on FAx1 R before the order was
       fixed. On FAx1 R's cold points KLU moved results by 0.002 bound units and is kept; the
       shunt, alone or with KLU, by 0.051, and is left out.
     - ``doc/results/start_aids.md``; ``tests/test_start_aids.py``.


Design review
=============

Every finding of the reviews of the plan, one row each, named as in the review. A finding is of
high severity when, unfixed, a block or a CI run would pass while wrong or could not pass at all,
of medium severity when a check or budget would fail loudly, and of low severity when only a
planted fault is at stake. A part named by its key in ``signoff/pending`` is not built yet, and the
finding's test or run comes with it.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The rejection rows under mismatch need an offset referred to the input near 150 uV, which
       may be out of reach within the current and area limits.
     - high
     - The load-window study starts from this bound with the limits fixed, and reads each kit's
       Pelgrom coefficients from fixed-seed mismatch runs of the tables step.
     - The coefficients are checked by ``tests/test_tables.py`` against a separate mismatch set
       and the kits' own mismatch parameters. ``goorc window`` gives the bound, short of the rows
       by a factor of 7 on both kits (``doc/load-window.md``, ``tests/test_window.py``). The
       attempts are goorc:attempts, and the missed rows stand in ``signoff/pending``.
   * - B2
     - CI overruns 60 minutes on 2 cores at 60 s a run.
     - high
     - signoff runs its simulations side by side and shares runs between rows. The benches stride
       through the idle window.
     - Run times in ``doc/correlator-sky130.md``. The summed budget is R5.
   * - B3, O2
     - CI runs the tests before the tables and sizes they read exist.
     - high
     - ``.ci/run`` builds the tables, sizes, schematic and layout first, then runs the tests, and
       fails on a failing test that is not a listed miss. ``make test`` builds the tables it
       needs.
     - ``.ci/run``.
   * - B4
     - One ngspice process per sweep spends the table budget on loading the models.
     - medium
     - One ngspice process per kit, corner and device sweeps every length and width side by side.
     - ``goorc tables``, with its build time in ``doc/tables.md``.
   * - O1
     - Widths rounded as totals are drawn per finger, off grid on SKY130 and without contacts on
       SG13G2.
     - high
     - The finger width is the sized and rounded quantity, and the total is fingers times finger
       width everywhere.
     - ``tests/test_intent.py`` and ``tests/test_schematic.py``. The SG13G2 10 nm rule is held by
       ``goorc size`` (``tests/test_sizing.py``).
   * - O3
     - One predicted point at nominal supply, a relative test of a switch carrying no current, and
       a quad that is not switching make the prediction test fail on a correct design.
     - medium
     - A prediction at each corner's process, temperature and supply, 10% on non-zero currents
       and gm only, and the reset switch tested by its on-conductance.
     - ``tests/test_prediction.py``, with the ``wrong_length`` fault of ``signoff/sky130.toml``.
   * - O4, L3
     - The xschem view is not tied to what is signed off, and an empty HOME breaks the kits
       silently.
     - high
     - LVS reads xschem's netlist of the generated schematic, written with the kit's xschemrc and
       refused on IS MISSING or another device count. Every ngspice run of the project reads a
       ``.spiceinit`` written into its run folder.
     - ``tests/test_schematic.py``, and ``.ci/run`` with an empty HOME.
   * - L1
     - Corner rejection runs without mismatch cannot see a latch.
     - high
     - Mismatch rows at ss and ff, and the sizing tool keeps k below k* at every corner.
     - The locked rows ``reject_*_mc_extremes``, ``goorc size`` and ``goorc load-check``
       (``tests/test_sizing.py``).
   * - L2
     - A wildcard pending row hides a regression.
     - medium
     - ``signoff/pending`` names each row and fault.
     - ``signoff lock`` and each sign-off run.
   * - L4
     - Tables without a width axis misread narrow SKY130 fingers by a third.
     - high
     - Finger width is a table axis at the kit's bin edges, and the lookup refuses a width outside
       the table.
     - ``tests/test_lookup.py`` and the lookup at W = 4.75 um against a fresh operating point in
       ``tests/test_tables.py``.
   * - L5
     - A row out of reach cannot stand at a release.
     - medium
     - Three attempt records under ``doc/attempts/``, and the lock's owner marks the row.
     - goorc:attempts.
   * - O5
     - The narrowed reset switch may still meet the reset row.
     - low
     - The patch narrows the switch to one finger at the kit's minimum width, and a miss stays
       listed with its figure.
     - The ``narrow_reset`` fault of ``signoff/sky130.toml``.
   * - R1
     - A kit without a layout fails sign-off on its own pending rows for checks that signoff
       marks N/A.
     - high
     - No row for an N/A check, goorc:layout_sg13g2 for the layout, and schematic misses listed
       as KIT:spec:ROW/schematic.
     - ``signoff run signoff/sg13g2.toml`` in ``.ci/run`` and ``signoff/pending`` while SG13G2 had
       no layout. Both kits are drawn now, and no N/A check of either has a row.
   * - R2
     - A saturated tail pushes the supply current over 900 uA.
     - high
     - The sizing tool predicts the current at every corner and holds it under the limit by a
       margin wider than the prediction test's tolerance.
     - ``goorc size`` (``tests/test_sizing.py``) and ``tests/test_prediction.py``.
   * - R3
     - The fault patches stop applying when the intent changes form.
     - high
     - The sizing change rewrites all four patches, planting refused values in the sizes that the
       equations write.
     - The four faults of ``signoff/sky130.toml`` that patch the design.
   * - R4
     - The wide-load fault's fallback row fails on the clean design and can catch nothing.
     - medium
     - ``spec:reject_template`` is its only spec target, and a second entry runs the check of k
       against k*.
     - The ``wide_load`` and ``wide_load_check`` faults of ``signoff/sky130.toml``.
   * - R5
     - The CI budget does not close at its own limits, and a tables rule on every goorc file
       rebuilds the tables in each fault copy.
     - medium
     - One summed CI budget of 45 minutes on 2 cores, and tables that depend on the sweep code
       and the limits file alone.
     - The ``tables`` rule of the ``Makefile``, and the summed budget in
       ``doc/correlator-sg13g2.md``.
   * - Reset row without a working switch
     - With no level checked at the reset edge, a block that leaks its charge meets the reset row
       with a switch that never turns on.
     - high
     - The reset bench pushes the output to about 450 mV before the edge, prints ``edge_mv``, and
       prints no ``after_mv`` when the edge is under 400 mV.
     - The ``dead_reset`` fault of ``signoff/sky130.toml``.
   * - Offset bound taken from the aligned charge
     - The offset row's echo is 2 ns early or late and keeps a quarter to a half of the aligned
       charge, so the bound from the aligned charge is up to four times loose.
     - medium
     - The bound takes the smaller of the early and late charges from the quad's simulated
       switching curve.
     - ``goorc window`` takes the smaller held output of the early and late echoes
       (``tests/test_window.py``). The extracted detect bench at tt gives 7.2 and 7.1 mV early
       and late against 25.0 mV aligned (``doc/correlator-sky130.md``).
   * - T1
     - The bound is the leaky integrator's, not the topology's: it leaves out the gain that the
       cross pair adds while the template stands near its peak.
     - high
     - ``goorc window`` integrates the held output through the pulse with a load that follows the
       template, measured as its conductance averaged over the carrier, prints the regenerative
       gain G per corner, and ``goorc load-map`` and ``goorc bound`` bound the ratio with G and the
       corner spread of k* over the load lengths.
     - ``test_gain_against_the_schematic`` and
       ``test_detection_with_the_following_load_against_the_schematic`` in
       ``tests/test_window.py`` at tt and ss on both kits, and the by-hand gains in
       ``tests/test_regeneration.py`` and ``tests/test_study.py``. The SKY130 offset at tt and ss
       and the SG13G2 detection and offset at tt and ss miss and are listed in ``signoff/pending``.
   * - T2
     - The window's lower edge is taken from a template held at its peak.
     - high
     - Both edges come from the load that follows the template: k* at rest, and k* with the
       template swinging, from the conductance averaged over the carrier at the top of the
       envelope.
     - ``test_lower_edge_at_ss_against_a_transient`` in ``tests/test_window.py``, a transient at
       0.01 above and below the swinging k* at ss on each kit. The quasi-static load of the
       review put this edge about 0.03 too low.
   * - T3
     - A pole costs its cosine twice, and a template delay costs switching.
     - high
     - The signal current carries the source node's gain and lag, |H| cos(phi), and the lag is
       held to the schematic's, measured from the detection at two echo delays.
     - ``test_lag_against_the_schematic_at_tt`` in ``tests/test_window.py``. No template delay
       is drawn.
   * - T3 (layout)
     - The extracted block delays the echo behind the template through the input pair's gate
       resistance and the wiring at xp and xn, and a pole there costs its cosine twice.
     - high
     - The input pair's and the quad's gates are contacted at both ends, the xp and xn tracks
       are short and away from the tail, and no delay is added to the template path.
     - The layout's attribution study on copies of the extracted netlist and the fitted lag of
       39.8 ps against 43.7 ps before (``doc/correlator-sky130.md``, Extraction loss). The
       extracted detection is still not within 15% of the schematic's, and the five SKY130 cases
       of ``tests/test_after_signoff.py`` are listed in ``signoff/pending``. The SG13G2 layout
       drew the same rules from the start and keeps 0.88 to 0.93 of its schematic's detection
       (``doc/correlator-sg13g2.md``, Layout).
   * - T4
     - Extraction takes 65% of the SKY130 detection.
     - high
     - Gates contacted at both ends, xp and xn short and away from the tail, a supply track
       between the outputs in every load row, one wide vdd channel in the middle with the cross
       pair's rows around the diode pair's, and the drawn wiring in the extracted prediction.
     - ``signoff sim`` of the detect bench on the extracted block and the schematic at five
       corners, 0.43 to 0.58 of the schematic's detection against 0.30 to 0.44 before, and
       ``goorc window sky130 --extracted``. Both targets, 15% and 20%, are missed and listed as
       the SKY130 cases of ``tests/test_after_signoff.py`` and goorc:extracted_prediction in
       ``signoff/pending``.
   * - T5
     - The schematic leaves out the junction capacitance.
     - high
     - The sizing and the schematic carry each finger's drain and source area and perimeter as
       the layout draws them, and the tables hold the junction capacitance per area and per
       perimeter against reverse bias.
     - ``tests/test_diffusion.py``, which holds the rule to the layout's wiring report and to a
       flat Magic extraction, ``tests/test_junction.py``, which holds the junction table to a
       direct ngspice run with and without the drawn geometry, and the schematic check in
       ``tests/test_schematic.py``.
   * - T6
     - The lookup lands on a non-physical branch of a gm/ID curve that is not monotonic.
     - medium
     - The lookup takes only the strong-inversion branch above the last stall of the curve and
       refuses a gm/ID that has no point on it.
     - The SKY130 pfet cases at 0.15 um and 0.5 um and the dipped synthetic curves in
       ``tests/test_lookup.py``, with cases just inside each edge of a curve.
   * - T7
     - Clones share one install, and the faults need it.
     - medium
     - goorc is installed nowhere. The Makefile installs its dependencies alone into the
       interpreter that ``PYTHON`` names, each clone runs its own code from its root, and the
       fault commands go through ``make load-check`` and ``make pytest``.
     - A run with two clones side by side and three fresh interpreters, each reading its own
       code, and the ``wide_load_check`` and ``wrong_length`` faults of ``signoff run``.
   * - T8
     - CI passes 60 minutes once SG13G2 is extracted.
     - medium
     - Each change states the run-seconds it adds on 2 pinned cores. The SG13G2 layout lands with a
       measured CI of at most 45 minutes on 2 pinned cores, and the SG13G2 comparisons that read
       its schematic sign-off now simulate the schematic in ``make test``, at 1 s a run, instead.
       No row, corner or sample was cut.
     - The clean-clone ``.ci/run`` of commit 5184a03, pinned to 2 cores: 1941 s, with 449 s for
       the extracted SG13G2 sign-off, and those of commits e5ae115 and a4fc05b: 2005 s and 2245 s. The
       time of each step and the run-seconds of both sign-offs stand beside the CI before the
       layout (``doc/correlator-sg13g2.md``, Run times).
   * - T11
     - The sizing accepts a load that latches at rest.
     - high
     - ``goorc size`` sweeps the drawn load at every corner before it accepts and refuses a k that
       is not 0.01 under the swept k*.
     - ``tests/test_latching.py``, which refuses the SKY130 design with 0.2 um loads at
       k = 1.125 and the SG13G2 design at k = 1.137.
   * - U2
     - The layout fold is held twice, and the predictions use another.
     - high
     - ``goorc size`` makes one layout plan before its predictions, ``build/KIT/plan.json``, which
       the sizing's junctions, the schematic and both kits' layout generators read. Neither generator
       has a fold of its own, and ``goorc/diffusion.py`` keeps only the column widths.
     - ``tests/test_plan.py``, which holds the plan's search to the folds and boxes of the five
       drawn SKY130 designs and the four SG13G2 ones, and each kit's built layout's rows, spans,
       heights and box to the plan, and
       ``tests/test_diffusion.py``, which holds the plan's junctions to a flat Magic extraction.
       The layouts drawn from the plan equal those drawn before, shape for shape, and the
       sign-offs of the three attempts gave every row as recorded before (``doc/sizing.md``,
       Layout plan).
   * - U3
     - The package imports its command line from below.
     - medium
     - The steps on one built design are in ``goorc/steps.py`` and the candidate study in
       ``goorc/study.py``. The command line opens each kit's setting once, with its limits file,
       corners, tables and build folder, and passes it down.
     - ``tests/test_floors.py``, which reads every module's imports, imports each module alone,
       and fails on an import of the command line from below or on a circle, with its checker
       tested on small packages that break each rule.
   * - U4
     - The README's test command fails on a fresh clone.
     - medium
     - ``make test`` builds the tables, sizes, plans, schematics and layouts of both kits that its
       tests read.
     - ``make test`` alone on a fresh clone with a fresh virtual environment and an empty HOME,
       ``make`` alone on another, and ``.ci/run`` on a third clean clone
       (``doc/correlator-sg13g2.md``, Run times).
   * - U8
     - Acceptance numbers that cannot decide.
     - medium
     - The CI's cost is the run-seconds summed from the sign-offs' run folders, as the Budgets
       section counts them, beside the wall time of each step, and a redrawn layout is held to
       its rows and the prediction tests.
     - ``goorc run-seconds`` and ``tests/test_budget.py``, the step times that ``.ci/run``
       prints, and the before and after figures in ``doc/correlator-sg13g2.md``, Run times.

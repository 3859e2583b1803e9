Design review
=============

We keep here every case that was found against the plan, with its fix and the test or run that covers it. The first fourteen rows come from the review of the plan before any code was written. Rows R1 to R3 come from a second review of the plan, rows N1 to N11 were found while the characterisation engine was built and run, rows N12 to N18 while it was run on the four remaining cells, rows N19 to N22 while its CI time was cut, rows N23 and N24 while the pin capacitance fit was built, rows S1 to S9 while the sweep engine was, and rows V1 to V7 while the inversion voltage, the spline errors and the plots were. Row C1 was found while the chain timing check was built. Rows W1 to W8 come from the review of the plan for driver waveforms and the in-place checks, each with its figure after the change, and rows W9 to W14 were found while that change was built and run. Rows P1, P2, P4, P7 and P8 come from the review of the pin capacitance window, the mixed path and the k fit after three landings, and rows K1 and K2 were found while the window was built. Rows Q1, Q2 and Q6 come from the review of the plan for the pin capacitance fit, the mixed paths and the CI budget, in this project's words, with the figures of this project's runs after the change, and row Q7 from a measurement of whole timed paths on the written libraries. Rows J1 to J7 come from a probe of the engine with bad inputs, missing tools, interruptions and concurrent runs, tried as a new user would. Unless a row says otherwise, its figures after the change come from the own checks run on the CI libraries written at f86e33b. A row whose part is not built yet names the row of ``signoff/pending`` that holds it.

Runs named below are ``.ci/run`` on this repository unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - With five CI libraries no process and supply pair had both a 25 C and a 125 C library, so the path gate and the k check could not run.
     - high
     - A sixth locked corner, ``ss_1p08V_25C``. It is characterised with the other five.
     - ``study/ci.toml``, ``signoff/rovit.limits.toml``; the method comparison itself waits on ``rovit-spec:methods:per_temperature``
   * - 2
     - The Liberty budget assumed 0.6 s per arc deck, where about 0.15 s per load point was measured, so CI would overrun.
     - high
     - Budget taken from measured rates, refinement at one corner with its indexes reused, and the CI time measured on two cores.
     - the two-core time in the README
   * - 3
     - Holding the scaled 25 C table at 125 C to the 125 C table within 0.1% fails correct code by up to 1.3%, and turns a finding into a gate.
     - high
     - The k check gates only the fit on hand tables and OpenSTA's scaled value of one entry. The scaled-against-125 C error is a finding.
     - not built: ``rovit-spec:methods:k_factor``
   * - 4
     - Under the kelvin patch the ss -40 C fixed point runs at 233 C and moves only 0.10%, inside the 0.5% bound.
     - high
     - Fixed points at tt 1.20 V and ff 1.32 V, both edges; corner order compared at equal supply. Row R3 moves the points onto swept rows.
     - the ``kelvin`` fault of ``signoff run`` (row S8 gives its margin)
   * - 5
     - One argmax per guide row drops an end that is 4% slower for another cell (xor2 and o21ai at ss 1.08 V).
     - high
     - Setup-worst and hold-worst are sets of temperatures with the cells that set them, and the recommendation is their union.
     - not built: ``rovit-spec:guide:signoff_table``
   * - 6
     - Verilog carries no wire capacitance, so OpenSTA saw 2.25 fF less per net than the SPICE path and read 8% fast.
     - medium
     - The path description generates ``set_load`` on every internal net, with a test of equal net capacitance.
     - not built: ``rovit-spec:methods:mixed_path``
   * - 7
     - Path delays had no second simulation, and pairing the STA output edge with the wrong launch edge gives an error of about 9%, inside 10%.
     - medium
     - A hand-written path bench per launch edge within 1%, and delays always paired by launch edge.
     - not built: ``rovit-spec:methods:mixed_path``
   * - 8
     - A failed ``.measure`` in a ``.control`` loop printed "failed" while ngspice exited 0, and later values shifted onto the wrong loads.
     - medium
     - Every measure name carries its load index (``delay_inrise_l3``), each expected name must appear exactly once, and any error line or failed measure fails the job whatever the exit status.
     - ``test_measure_parser.cpp`` on captured ngspice logs, ``test_pool.cpp``
   * - 9
     - The cache digest left out the OSDI files and the ``.spiceinit``, so a rebuilt device model kept every cache key.
     - medium
     - The digest covers ``cornerMOSlv.lib``, every model file it includes, the OSDI files, the ``.spiceinit`` and the cell netlist, and is written into every deck.
     - ``test_kit.cpp`` (a changed byte in any digested file changes the digest); the multi-host half waits on ``rovit jobs`` and ``rovit collect``, which are not built
   * - 10
     - On the kit grid the nand3 A to Y fall misses bilinear interpolation by 12.3% between 1263 and 2507 ps, and two halvings can stop above the bound.
     - medium
     - Each cell starts from its own kit index plus 4 and 8 fF, and refinement repeats until no midpoint misses 2.5% or 1 ps, at most four passes.
     - ``test_refine.cpp``; ``build/lib/refinement.txt`` of each run
   * - 11
     - At ss 1.08 V the rise-launch and fall-launch curves of nand3 have their minima at different temperatures, and their mean has a minimum that neither edge has.
     - medium
     - Each launch edge is its own curve, with the span of temperatures within the resolution of the minimum.
     - ``test_curve.cpp``; ``inversion.csv`` of every sweep (the CI sample shows the split at ss 1.08 V: rise interior at 50 C, fall over the whole range)
   * - 12
     - With ngspice's default maximum step the nand3 rise delay read 4.7% high.
     - medium
     - Every transient sets its maximum step, because at ngspice's default tolerances the truncation error of cells this small does not bound the step. It was first read as the OSDI devices giving no truncation error at all, which row N19 corrects. The step is the smaller of a thirtieth of the output's time scale and a quarter of the input ramp, between 0.25 and 20 ps. On nand3 at three corners, five slews and five loads this kept every delay and slew within 0.35% of a run at a quarter of the step, where four times the step missed by up to 2.8%. It did not hold for buffered cells at slow slews, and the arc decks now run paced (row N19).
     - ``test_arc_deck.cpp`` (step clamp); the arcs check of ``signoff run``
   * - 13
     - At ff the sign change of d(-40 C) - d(125 C) lies between 0.90 and 1.08 V, and a bisection bracket finer than the delays can resolve means nothing.
     - medium
     - The inversion voltage is reported with the larger of the bracket and the resolution divided by the slope.
     - not built: ``rovit-spec:sweep:inversion_voltage``
   * - 14
     - The wrong-worst list compared methods only at the five STA temperatures and had no tie rule.
     - medium
     - Errors at temperatures that no table saw and at characterised temperatures are reported apart, a worst outside the five temperatures is listed, and delays within the resolution tie.
     - not built: ``rovit-spec:methods:reports``
   * - R1
     - The k fit averages (d125/d25 - 1)/100 over the table. An entry with d25 near 2 ps, as a slow ramp and a small load can give, moves the mean by about 8% alone and blames the method for a fitting artefact.
     - high
     - k is fitted from the ratio of summed delays over the slews and loads that the path uses, and the hand tables include a near-zero and a negative entry.
     - not built: ``rovit-spec:methods:k_factor``
   * - R2
     - The full study writes 30 libraries, but refinement runs at one corner and the unseen-point check and signoff see only the six CI libraries, so an arc that bends between grid points at ``ff_1p65V_m40C`` would be neither measured nor listed.
     - high
     - ``scripts/study.sh``, the main job, runs ``rovit check-unseen`` on every library of the study it characterises, and misses there are excluded and listed like CI misses. The path bound for every pair waits on ``rovit study``.
     - ``scripts/study.sh`` and its run on the default study in the report on unseen points (570 timing groups in 30 libraries, none missed); the path half is ``rovit-spec:study:all_libraries``
   * - R3
     - The hand-written sweep benches sit at 25 C and at ff 1.32 V, which are not points of the CI sweep, so a sweep loop that passes kelvin would ship a wrong ``sweep.csv`` while separate fixed-point decks pass.
     - high
     - The fixed-point benches move onto swept points (nand3 at tt 1.20 V 20 C and ff 1.20 V -40 C) and are compared with rows of ``sweep.csv``.
     - ``rovit check-sweep`` in every ``.ci/run``; the ``kelvin`` fault
   * - N1
     - ``OMP_NUM_THREADS=1`` does not hold ngspice to one thread here. The OSDI devices run a second busy thread, and an arc deck pinned to one core took 4.2 s against 1.7 s.
     - high
     - Every deck sets ``set num_threads=1`` at the top of its ``.control`` block.
     - ``test_arc_deck.cpp`` (every template in ``decks/`` holds the line)
   * - N2
     - ngspice writes notes such as "Starting dynamic gmin stepping" unbuffered to stderr, and with both streams in one file a note landed inside a buffered ``print`` line of the small-signal capacitance deck.
     - medium
     - The pool writes stdout and stderr to separate files and parses both.
     - ``test_pool.cpp`` (a note written in the middle of a measurement line)
   * - N3
     - A ``find ... at=`` measure at exactly the stop time fails as out of interval, and the retry that followed doubled every window three times.
     - medium
     - The settle measure sits one lead time before the stop.
     - ``test_arc_deck.cpp``; every ``.ci/run``
   * - N4
     - A stop time on an exact multiple of the maximum step ended in a step of 6e-24 s and a "timestep too small" abort at ff, -40 C, on three decks.
     - medium
     - The stop time lies half a step off the multiples. The failure stays a hard failure of the job.
     - every ``.ci/run`` characterises ``ff_1p32V_m40C``
   * - N5
     - The refinement bound of 1 ps was passed in library time units, so it allowed 1 ns and no cell was refined.
     - high
     - Bounds in picoseconds go through ``LibertyHeader::picoseconds``.
     - ``test_liberty_header.cpp``; ``build/lib/refinement.txt`` shows refinement passes
   * - N6
     - A missed cell centre inserted midpoints on both axes, so a surface curved in slew only also split the load axis.
     - low
     - A centre miss is charged to the axis along which it misses its midline neighbours, and to both only when it misses neither.
     - ``test_refine.cpp``
   * - N7
     - ABC refuses a library of only an inverter and a two-input NAND, so a library cut to two cells by exclusions cannot be mapped.
     - low
     - No change. The mapping check then fails and names the library, which is the wanted outcome.
     - ``test_mapping.cpp``
   * - N9
     - ABC's default ``&nf`` mapper, which ``abc -liberty`` runs, crashes with a segmentation fault on a library without a buffer, and the four CI cells hold none.
     - high
     - The mapping check names ABC's classic ``map`` command in the ``abc -script`` argument.
     - ``test_mapping.cpp`` (a hand-made library of an inverter, a NAND2 and a NAND3); ``rovit check-map`` in every ``.ci/run``
   * - N8
     - OpenSTA's ``with_output_to_variable`` returned an empty text when its body used the loop's variables, so every report_dcalc slew read empty.
     - medium
     - ``sta/unseen.tcl`` uses ``sta::redirect_string_begin`` and ``sta::redirect_string_end``, and the reader fails on an empty value.
     - ``test_unseen.cpp``; every ``rovit check-unseen`` run
   * - N10
     - The group without ``when`` took, at each point, the slew of the side state with the greatest delay. Where two side states' delays cross, that slew jumps by up to 30% (a21oi B1), so the default study missed the unseen-point bound at three corners that CI does not write, by 6.2 to 7.2% in ``fall_transition``.
     - high
     - Each table of that group takes its own greatest value over the side states, and refinement judges those tables too.
     - ``test_model.cpp``, ``test_unseen.cpp``; the default-study run in the report on unseen points
   * - N11
     - A slow ramp into a light load at ff, 1.65 V makes the 50% delay negative, and the unseen-point check took a negative delay for a missing side state and stopped.
     - medium
     - The direct value of an arc is found by flag, not by sign, and relative misses are taken against the magnitude of the reference.
     - ``test_unseen.cpp`` (negative delays in both orders), ``test_table.cpp``
   * - S1
     - A chain deck per temperature spends most of its time setting up: the 33-cell nand3 chain takes 1.9 s before its first step against 4.5 s for the whole deck, and an xor2 chain 3.1 s, so by those rates the CI sample would cost about 22 CPU minutes.
     - medium
     - One deck per curve, whose ``.control`` loop sets ``option temp`` before each transient, with measure names indexed by temperature. On nand3 at ff, 1.20 V, the loop gave the delays of separate ``.temp`` decks to the last printed digit at -40, 20 and 125 C.
     - ``test_chain_deck.cpp``; the two ``.temp`` benches against ``sweep.csv`` in every ``rovit check-sweep``
   * - S2
     - Far above 125 C leakage holds a low net 0.168 V above ground (nand3 chain at 398 C, as the ``kelvin`` fault runs it), and a falling stage 8 at 125 C still moves 5% of the supply two stage delays before the stop. A settle test on the rails, or on stillness, failed correct decks, doubled their windows, and would have stopped the ``kelvin`` fault on a run failure instead of a delay.
     - high
     - The deck requires only that the first edge has passed the whole chain: stage 8 past 90% of the swing when the second edge is launched. A second edge that misses the stop shows as a failed measure.
     - ``test_chain_deck.cpp`` (``ChainDelays``); the ``kelvin`` fault runs to its delay message
   * - S3
     - One stage delay per cell cannot serve xor2, whose chain stages take 292 ps after a rising launch and 176 ps after a falling one at tt, 1.20 V. Taken as the mean, it left stage 8 unsettled at the second launch and every xor2 curve ran twice. Taken as the slower, it gave the falling launch eight steps a stage, and in the first full default sweep the xor2 fall curve at ss, 0.90 V lay 0.33% and 0.40% off the quadratic through its neighbours at 40 and 50 C.
     - medium
     - ``chain_stage_ps`` holds both launches' stage delays at tt, 1.20 V, 25 C, from chain runs at a 5 ps step. The faster sets the step (a twelfth of a stage), the slower the windows. The xor2 curves at 0.90 V then stayed within 0.09% of the rule. The estimate's supply law per process stays within 15% of nand3 runs from 0.90 to 1.65 V.
     - ``test_chain_deck.cpp`` (``FasterLaunchSetsTheStepAndSlowerTheWindows``, ``EstimateAgainstChainRuns``); the full default sweep named in the README
   * - S4
     - A stop time half a step past a multiple of the maximum step still ended 11 of 288 transients with "timestep too small" at the stop, on buf_8, mux2, nand3, o21ai and xor2 chains at 0.90 to 1.65 V.
     - high
     - The stop lies a quarter step past a multiple. The seven failed decks then ran clean, and so did 72 decks over the six cells, three processes and 0.90, 1.20 and 1.65 V. The abort stays a hard failure of the job.
     - ``test_chain_deck.cpp``; the full default sweep named in the README
   * - S5
     - A resolution measured on one deck per process takes nand3's change at half the step (under 0.05%) for every cell, while the xor2 falling launch moves 0.24% and mux2 at ff 0.15%.
     - medium
     - The half-step run is made for every cell and process, and each curve uses its own cell's and process's resolution.
     - ``resolution.csv`` of every sweep
   * - S6
     - A curve of four or five points leaves its middle points without three neighbours on either side, so the neighbour rule would pass them unjudged.
     - medium
     - The check throws for such a curve, and a study must sweep at least six temperatures from -40 to 125 C.
     - ``test_sweep_consistency.cpp``, ``test_study.cpp``
   * - S7
     - A fault command that rebuilds in the copied ``build/cmake`` compiles the original sources, because CMake's cache names the folder it was configured from, so no patch could ever be caught.
     - high
     - ``tests/faults/sweep_check.sh`` configures a build folder of its own in the copy, without optimisation to keep the build short.
     - the ``faults`` check of ``signoff run``
   * - S8
     - The three sweep faults had margins only from feasibility runs.
     - low
     - Recorded at their first ``signoff run`` (nand3, 1.20 V, tt, ss and ff): ``minus40_as_plus40`` moved the -40 C point 1.14 to 2.25% off the quadratic (bound 0.3%); ``kelvin`` put the tt 20 C rows 16.6% (rise) and 7.2% (fall) and the ff -40 C rows 17.1% and 9.0% off the benches (bound 0.5%), while its curves passed the neighbour rule at 0.26%; ``ss_ff_swapped`` put every pair about 16% the wrong way round.
     - the ``faults`` check of every ``signoff run``
   * - S9
     - Refinement at ``ss_1p08V_m40C`` took 13.6 CPU minutes, the largest share of characterisation, and a sweep sample of 216 points had no room beside it in the CI budget.
     - medium
     - The refined grids are committed in ``study/grids/<study>.toml`` by ``rovit refine``, with the SHA-256 of the arc decks of the final grids. ``rovit characterize`` refuses a file whose digest differs from the decks that the build renders.
     - ``test_grids.cpp``, ``test_refinement_digest.cpp``; every ``.ci/run``
   * - V1
     - The CI sample sweeps only 1.08 and 1.20 V, and the rising launch of nand3 at ff is already worse at 125 C at 1.08 V. Read at the sweep's supplies alone, g shows no sign change there, and the row would claim none in range while the change lies between 0.90 and 1.08 V.
     - medium
     - The study key ``inversion_supplies`` lists the supplies where g is read. The CI sample reads the full study's seven supplies for nand3 with two-temperature decks (15 decks), and found the change at 1.0545 V.
     - ``test_study.cpp``; ``inversion_voltage.csv`` of every ``.ci/run``
   * - V2
     - The architecture puts the inversion voltage into ``inversion.csv``, one row per supply, while a curve can change sign more than once and has no supply of its own.
     - low
     - ``inversion_voltage.csv`` holds one row per cell, process, edge and sign change, and ``inversion_g.csv`` every g value behind it for the plots. ``inversion.csv`` keeps its columns.
     - ``test_inversion_voltage.cpp``; ``PlotStudy`` and ``InversionReport`` tests
   * - V3
     - The chain deck writes the supply with six significant digits. A bisection midpoint such as 1.080117 V would have run as 1.08012 V while the bracket moved to 1.080117 V.
     - low
     - Bisection midpoints are rounded to 10 µV, which the deck writes exactly, and an update at any other supply throws.
     - ``test_bisection.cpp`` (``MidpointsAreRoundedToTheQuantum``, ``UpdateAwayFromTheMidpointFails``)
   * - V4
     - After ten steps the bracket is about 0.12 mV wide and g changes by about 0.05 ps across it, far below the 0.8 to 1.2 ps that the delays resolve, so a slope taken from the last bracket would be noise.
     - medium
     - The slope is taken across the scan's pair of supplies, and the uncertainty is the larger of the last bracket and the resolution over that slope (0.9 to 2.4 mV for nand3 in CI).
     - ``test_inversion_voltage.cpp`` (``HandCalculatedUncertaintyAndSlope``), ``test_bisection.cpp``
   * - V5
     - CTest counts a ``WILL_FAIL`` test as passed when the script cannot start at all, for example under a Python without matplotlib, so the bad-input tests of the two scripts could pass with no script run.
     - medium
     - Each bad case also has a test that matches the script's own one-line message on stderr.
     - ``PlotStudy.Reason_*``, ``InversionReport.Message_*``
   * - V6
     - A ``none`` row whose g differs in sign at its two ends contradicts itself, because an odd number of sign changes lies between them.
     - low
     - The reader of ``inversion_voltage.csv`` rejects it.
     - ``test_inversion_voltage.cpp`` (``GarbledInputFails``)
   * - V7
     - The first full run of the spline's direct decks stopped on ``sg13g2_mux2_1`` at ss, 1.65 V: the operating point at -35 C, the deck's first temperature, failed dynamic gmin, true gmin and source stepping ("Transient op failed, timestep too small", trouble at n1). The sweep's own deck of that curve, which starts at -40 C, had converged.
     - high
     - Every chain deck sets ``.nodeset`` on n1 to n8 at the rails that the low input implies (alternating for an inverting chain). The failed deck then converged without stepping, and its four other temperatures gave the same delays to the last printed digit as before. Over the full default sweep, every one of the 252 curves kept its kind and worse end, and 3 of the 504 percentages of the curve table moved by 0.01 in the last digit. No deck is run again with a different hint, and a failed operating point still fails the job.
     - ``test_chain_deck.cpp``; the full default run named in ``reports/inversion.md``
   * - C1
     - The architecture reads OpenSTA's paths from ``report_checks -unconstrained -format json``. OpenSTA 3.1.0 writes each point's arrival and slew there with four significant digits (1.110e-09 s at stage 7 of the nand3 chain, so up to 0.5 ps) and gives no edge per point, so a path cannot be held to the edges that the deck times, nor a second path through a live non-unate arc be told apart.
     - low
     - ``sta/chain.tcl`` walks the points of ``find_timing_paths`` and prints pin, edge, arrival and slew at full precision. The chain check asks for two paths per launch and requires exactly one, with the deck's edge on every net. The mixed path should read its paths the same way.
     - ``test_chain_timing.cpp`` (``StaChain.*``, including xor2 with its side input left as a port); the mixed path waits on ``rovit-spec:methods:mixed_path``
   * - W1
     - A straight-ramp input drives a cell faster than a gate output of equal 20-80% time. nand3 A behind an ``sg13g2_inv_1`` with 40 fF extra and 23.4 fF on Y at ``tt_1p20V_25C``: ``cell_rise`` 136.7 ps in the library against 149.7 ps in place (-8.7%), ``rise_transition`` -10%. On the nand3 fanout-of-four chain the internal net slews read 20% fast in OpenSTA, and stage 2 to stage 7 after a falling launch 761.4 ps against 785.9 ps (-3.1%).
     - high
     - Driver waveforms per slew and corner in every library and arc deck, and the chain timing check (10%). After the change the record case reads ``cell_rise`` 149.2 ps against 150.7 ps (-1.0%) and ``rise_transition`` 124.0 ps against 124.6 ps (-0.5%) (``rovit arc-in-place``). On the sweep's chain the stage 2 to stage 7 delay after a falling launch reads 692.8 ps against 786.2 ps (-11.9%) and the n3 slew 93.1 ps against 126.4 ps (-26.3%), for the reason of row W10; with loaded dummies the delay reads 692.8 ps against 715.8 ps (-3.2%) and the n3 slew 93.1 ps against 108.8 ps (-14.4%).
     - ``rovit check-arcs-in-place``, ``rovit check-chain``; W10
   * - W2
     - Pin capacitance integrated to the settled output holds the whole Miller charge: nand3 A reads 3.75 fF, and an ``sg13g2_inv_1`` into it is 12.4% slower than into the real pin. The small-signal check integrates the same charge and cannot fail on this.
     - high
     - Charge within the input edge at 18.6 ps, and the in-place driver check (3%) in place of the small-signal check, which is removed. nand3 A now reads 2.66 fF rising and 2.93 fF falling at ``tt_1p20V_25C``, and the in-place errors are +0.04% and +3.98%. 22 of the 48 pin edges of the CI libraries still miss, for the reason of row W11.
     - ``rovit check-pin-in-place``; W11
   * - W3
     - The unseen-point check builds its reference decks with the characterisation's own code, so a fault in the deck cannot fail it.
     - medium
     - Kept for the grid and the interpolation. The chain timing and the in-place checks use decks written apart, with real drivers.
     - ``decks/arc_in_place.sp``, ``decks/pin_in_place.sp``, ``decks/chain.sp``
   * - W4
     - ``max_capacitance`` was the top load index, but at ``ss_1p08V_m40C`` nand3 reaches a 3.73 ns fall transition within it, beyond ``max_transition`` (2.51 ns).
     - low
     - The least load at which a transition table reaches ``max_transition``. nand3 at ``ss_1p08V_m40C`` now writes 0.180361 pF, where a direct run reaches 2.50731 ns against 2.5074 ns (-0.00%).
     - ``rovit check-maxcap``; ``test_model.cpp`` (``MaxCapacitanceOf.*``)
   * - W5
     - Deck times with six significant digits round each corner of an 18.6 ps edge after a doubled window by up to 0.5 ps.
     - low
     - Every time in the arc, pin capacitance and waveform decks is written with 12 significant digits.
     - ``test_arc_deck.cpp`` (``InputPwl.TwelveDigitsAndBothEdges``)
   * - W6
     - One fanout-of-four shape scaled to every slew reads the output slew 13.6 to 14.0% off at ``ss_1p08V_m40C`` and 2.4 ns.
     - high
     - A waveform per kit index slew, rising and falling apart, from the reference driver at each library's own corner. The in-place arcs (96 at the CI corner points, slowest and middle slew) are within -2.13% (a21oi A1 at ``ss_1p08V_m40C``, middle slew, delay).
     - ``rovit check-arcs-in-place``
   * - W7
     - A swapped edge or a fastest-for-slowest pick in ``max_capacitance`` would write 0.3 pF and pass everything.
     - medium
     - The one-point ``max_capacitance`` simulation against ``max_transition`` (2%), with a case just past it and a swapped-edge case.
     - ``test_max_capacitance.cpp`` (``MaxCapacitance.SwappedEdgeFails``, ``TwoPercentInBothSigns``)
   * - W8
     - Measured driver edges first kick the wrong way and only approach the rail, and signoff refuses waveform points whose share does not rise strictly.
     - low
     - One rule: running maximum, clipped to the rails, cut at 0.1% and 99.9%, rescaled. signoff's arc decks carry the libraries' own points (1.2 V, 1.194 V, 1.188 V for the falling edge at ``tt_1p20V_25C``).
     - ``test_waveform.cpp``; ``build/signoff/rovit/models/*/*/arcs*.sp``
   * - W9
     - The fast shaping stages kick the driver's input 10% above the rail, which couples a bump of 0.94% of the swing into the driver's output 50 ps before its edge (``tt_1p20V_25C``, 2.3 fF). The running maximum took the bump as the start of the edge, so the 18.6 ps rows began with a 48 ps step to 0.5% of the swing.
     - medium
     - An edge starts where the output last leaves its rail (0.05% of the swing) before its 50% point, in the deck and in the normalisation.
     - ``test_waveform.cpp`` (``Waveform.BumpBeforeTheEdgeIsNotItsStart``), ``test_waveform_deck.cpp``
   * - W10
     - The sweep's dummies drive nothing, so each switches within the input edge of its net and pulls its whole Miller charge during it. On that chain OpenSTA read nand3 at ``ss_1p08V_m40C`` after a falling launch 1112.9 ps against 1282.4 ps (-13.2%) with pin capacitance within the edge, and with whole-charge capacitance (3.75 fF) nand3 at ``tt_1p20V_25C`` read +9.2% and +6.0%, so no single pin capacitance serves it.
     - high
     - The chain timing check loads every dummy with its own fanout of four cells and the wire, as a chain net is loaded, and runs its own decks instead of the sweep's rows. The sweep keeps its decks. Worst error over the CI libraries -5.73% (nand3, ``ss_1p08V_m40C``, falling launch).
     - ``rovit check-chain``, ``test_chain_deck.cpp`` (``ChainDeck.LoadedDummiesDriveTheirOwnFanoutAndWire``), ``tests/cases/chain_slews_nand3_tt_1p20V_25C.sp``
   * - W11
     - Charge within the whole input edge still counts the Miller charge that flows during the edge's tail (80% to 99.9% of the swing lasts about four slews), while the receiving cell's output moves. The driver's 50% delay does not see it. With the edge at 18.6 ps, 22 of 48 pin edges miss 3%, all falling pin edges at tt and ff and every ff pin edge of ``sg13g2_inv_1`` (worst +8.14%, ``sg13g2_inv_1`` A rising at ``ff_1p32V_m40C``). A slower edge keeps more of it: at 57.6 ps 42 of 48 miss (worst +13.3%). No slew in the index meets the bound at ``ff_1p32V_m40C``.
     - high
     - The window ends where the pin's own edge has travelled ``pin_cap_share`` of the swing, 0.6, and the charge is divided by that share of the swing (row P1). No pin edge of either study misses: the worst driver delay is +2.15% and the worst pin slew -9.16% (-1.19 ps) over the 288 pin edges.
     - ``rovit check-pin-in-place`` on both studies, ``test_arc_deck.cpp`` (``PinCapDeck.WindowEndsWhereEachEdgeReachesTheShare``, ``TimeAtShare.*``), ``test_pin_cap_window.cpp``
   * - W12
     - 31 written shares per edge moved an ``sg13g2_inv_1`` delay by 0.43% against the measured shares (``tt_1p20V_25C``, 2.507 ns, 1 fF). 86 shares still moved it by 0.179% at ``ff_1p65V_m40C`` of the default study, and with more shares the comparison deck of both edges at every measured share passed the 1000 numbers that an ngspice ``alter`` vector reads correctly, so its input was wrong without a message. The remaining changes of -0.16% to +0.08% at ``ff_1p65V`` changed sign from corner to corner, the scatter of the simulator at the arc decks' step on a 18 to 22 ps delay.
     - medium
     - 118 shares, 1/160 of the swing between 30% and 70%. The comparison runs one edge at a time at every measured share, at an eighth of the arc decks' step, and a PWL source holds at most 450 points. The largest change is 0.034% at the CI corner points and 0.064% over the 30 of the default study, and ``rovit characterize`` fails above 0.1%.
     - ``rovit characterize`` (waveform point density), ``test_arc_deck.cpp`` (``InputPwl.StaysBelowWhatNgspiceReadsInAnAlterVector``)
   * - W13
     - The chain timing test libraries lay under ``tests/cases/chain/build``, which the ignore rule for build folders hid, so they were never committed and the tests failed on a clean tree.
     - low
     - Moved to ``tests/cases/chain/written``.
     - ``test_chain_timing.cpp`` (``ChainLibraries.*``)
   * - W14
     - Arc decks of the default study stopped on "timestep too small" at the start of their second input edge: three at ``ff_1p32V_25C`` (nand3 B and C, a21oi B1 at 2.507 ns, 10.468 ns) and many at ``tt_1p50V_m40C``. Across the flat stretch after the first edge ngspice takes whole and half maximum steps, and the second edge started 224.50000000025 steps after the end of the first (nand3 A at ``tt_1p50V_m40C``, 0.174 ns, 0.18 pF), so the last step before it was 5e-21 s. The same deck with the edge exactly 224.5 or 224.25 steps after the first ran through.
     - high
     - The second edge of every arc, pin capacitance and waveform deck starts a quarter step past a whole step from the end of the first. Every arc deck changed with it, so the CI grids were refined again and the figures of the README come from the run after this change.
     - ``test_arc_deck.cpp`` (``PlanEdges.SecondEdgeStartsAQuarterStepPastAWholeStepFromTheFirstEnd``), ``test_waveform_deck.cpp``; the default study run of ``reports/default_study.md``
   * - J1
     - Two ``rovit characterize`` runs on one build folder at the same time shared ``build/runs/worker-N``, read each other's decks and outputs, and failed. With a 0.3 s delay before each ngspice start, one cache entry of an ff deck held the entry of a tt deck byte for byte.
     - high
     - Every subcommand takes an exclusive lock on ``build/.lock`` before it runs anything and holds it to the end. A second run on the same folder stops at once, naming the holder's process and command. The lock is closed on exec, so no tool that ``rovit`` starts holds it.
     - ``StopAndLock.INT`` and ``StopAndLock.TERM`` (two ``rovit`` processes on one folder), ``test_process.cpp`` (``BuildLock.*``)
   * - J2
     - A cache entry of another deck, copied over an entry with the same measure names, was used without a word, and four table rows of the written library changed.
     - medium
     - Each entry records its key and the deck's title line. An entry whose record does not match its file name or deck, or that is cut short or garbled, is rejected with a line that names it, and the deck is run again and replaces it. An entry that lacks an expected measure is rerun the same way.
     - ``test_cache.cpp`` (``Cache.EntryOfAnotherDeckCopiedOverIsRejected``, ``Cache.EntryOfAnotherTitleIsRejected``, ``Cache.EntryWithoutKeyOrTitleLineIsRejected``), ``test_pool.cpp`` (``Pool.EntryOfAnotherDeckIsRerunAndReplaced``, ``Pool.DamagedEntryIsRerunRatherThanStopping``, ``Pool.EntryLackingAMeasureIsRerun``)
   * - J3
     - With ``ngspice`` or ``sta`` not on PATH the messages read "ngspice -v exited with status 32512" and "OpenSTA failed (status 32512)", with the cause only in a log.
     - low
     - ngspice, OpenSTA and Yosys start through one runner that looks the program up on PATH first ("ngspice was not found on PATH") and decodes the wait status (exit status, 127 and 126, or the signal by name).
     - ``test_process.cpp`` (``Process.MissingNgspiceStaAndYosysAreNamed``, ``Process.WaitStatusIsDecoded``, ``Process.ToolThatFailsIsDecoded``, ``Process.SignalIsNamed``)
   * - J4
     - A cell function with a syntax error (``"!(A"``) failed with "missing ')' at column 4", naming neither the study file nor the cell.
     - low
     - Every ``[[cell]]`` function is parsed when the study is read, and the message names the file, the table and the cell.
     - ``test_study.cpp`` (``Study.FunctionThatDoesNotParseNamesFileTableAndCell``)
   * - J5
     - A function of the wrong sense (``"A"`` for ``sg13g2_inv_1``) ran 52 ngspice decks and printed 968 lines of failed measures before exit 1, and the function was never named.
     - low
     - A DC check, ``decks/logic.sp``, runs before any transient in every command that simulates cells: each cell in every input state at each process, supply and temperature to be used, with a 1 at or above 90% of the supply and a 0 at or below 10%. A mismatch stops the command with the study file, the cell, the point, the state and the voltage. On the CI study it is 22 decks through the pool and its cache.
     - ``test_logic.cpp`` (``LogicRun.InverterAtTypical``, ``LogicRun.Nand2AtTypical``, ``LogicRun.WholeStudyWithAWrongSense``, ``LogicJudge.*``)
   * - J6
     - SIGINT sent to the ``rovit`` process alone made it exit 130 while its ngspice children ran on for 1 to 2 s, writing into the run folders.
     - low
     - The stop signals are blocked in every thread and taken by one watcher thread. Every tool runs in a process group of its own, which the watcher kills. It then waits until the threads that started them have reaped them, and exits with 128 plus the signal number. A killed run caches nothing, and every result file is written to a temporary name and renamed.
     - ``StopAndLock.INT`` and ``StopAndLock.TERM`` (exit 130 and 143, both stand-in ngspice runs gone, no cache entry)
   * - J7
     - ``vdd = 12`` failed late inside ngspice, and ``temp = 200`` ran to exit 0 with no word that 200 C lies outside the models' range.
     - low
     - Supplies must lie from 0.90 to 1.65 V and temperatures from -40 to 125 C, when the study is read. A study that sets ``allow_extrapolation = true`` may go to 150 C, and such points are labelled an extrapolation of the models in the sweep's CSV and in the written library's ``comment``.
     - ``test_study.cpp`` (``StudyRange.*``), ``test_writer.cpp`` (``Writer.CornerAbove125CIsLabelled``, ``Writer.OpenStaReadsALabelledLibrary``)
   * - P1
     - Charge over the whole input edge (to 99.9%) holds the Miller charge of the edge's tail. An ``sg13g2_inv_1`` into the lumped value reads +8.1% slow at ``ff_1p32V_m40C`` and +11.8% at ``ff_1p65V_m40C``, and 164 pin edges of the two studies stood on ``signoff/pending`` as listed misses of an accuracy check.
     - high
     - The window ends at a share of the pin's own edge, one study setting for every cell and corner. The check fails on every miss, reads no list, and ``pin_in_place`` is one of the accuracy patterns of ``.ci/run``. A hand-written deck holds the written value of nand3 A falling at ``tt_1p20V_25C`` within 1% (2.5700 fF against 2.5698 fF), and the capacitor that gives the driver the real pin's delay there is 2.5289 fF.
     - ``rovit check-pin-in-place`` (``[checks.pin_cap_bench]`` and the delay-matched search), ``test_pin_cap_window.cpp`` (``PinCapBenchDeck.WholeEdgeFailsTheBench``)
   * - P2
     - A share chosen on delay alone reads the pin's edge fast: with the window at 0.5 a review probe read the slew 5.8% fast on one pin and 15.5% fast on four a21oi A1 pins at tt, and no gate looked at it.
     - medium
     - The in-place check also holds the 20-80% time at the pin within 5% or 2 ps, and the share is chosen by the least margin to both. At 0.6 the worst pin slew is -9.16% (-1.19 ps, inside the 2 ps floor) at ``ff_1p65V_125C``.
     - ``rovit check-pin-in-place``, ``test_pin_in_place.cpp`` (``PinInPlace.EachQuantityFailsThePinEdge``)
   * - P7
     - The pool started as many ngspice runs as the machine has cores, not as the process may use, so under ``taskset -c 0,1`` eight runs shared two cores.
     - low
     - The default worker count is the size of the process's affinity mask.
     - ``test_process.cpp`` (``Process.UsableCoresFollowTheAffinityMask``)
   * - P8
     - Any share from 0.5 to 0.7 passes both checks on the CI libraries, but every chain then reads fast (mean -7.1% at 0.6), against a mean of -2.0% with the whole edge, whose slow drivers cancelled part of the receivers' error from net slews that OpenSTA reads 10 to 14% fast. A share picked on the CI libraries alone could miss the default study: 0.7 misses the pin check at the five ``ff_1p65V`` points.
     - medium
     - The share was scanned at 0.5, 0.6 and 0.7 with the project's own code on all 36 corner points of both studies, and the largest least margin to the pin and chain bounds wins: 0.64 points at 0.5, 0.69 at 0.6 and -0.73 at 0.7 (5 pin edges of a21oi A1 falling at ``ff_1p65V`` miss, up to +3.73%). The chain check reports the mean and range of its signed errors per library, and the library report the least margin. At 0.6 the chain errors run from -9.31% to -5.71% (mean -7.0%), so the net slew error of one capacitance per pin edge is the next design step (row P9 of the review).
     - the scan table in the README (runs of the program of commit de955b0), ``rovit check-chain``, ``scripts/library_report.py``
   * - P4
     - Recomputed on the plan's measured rates, eight cells with the sweep sample and the faults come to 52 to 60 minutes on two cores, past the 45-minute rule of the issue that adds them.
     - medium
     - The arc decks, 86% of the characterisation's ngspice CPU, take the input from a B source (row N17), and they and the in-place decks run with ngspice's truncation error pacing the step (row N19). The program is built at -O0, the test program precompiles its common headers, and the fault rebuilds keep ccache. The two-core run of ``.ci/run`` at 5a8b7f5 on an idle machine of this kind took 74 min 46 s and 140 CPU minutes, against 95 min 54 s and 183 at fcbcda2: characterisation 1741 s, the sweep 922 s, signoff 551 s, the chain check 442 s, the tests 304 s, the unseen points 263 s, the arcs in place 156 s and the pin check 67 s. That still misses 45 minutes and the specification's 60 on this host; it stands on ``signoff/pending`` as ``rovit-spec:ci:two_core_time``, and the README names what is left and the cuts that were measured and not made (one ngspice start per pin state, the paced step on the chain decks). No corner, cell or bound was cut. With the cuts of rows N20 to N22 the same run at d2c92d0 took 68 min 33 s and 128.9 CPU minutes, still past the 60 minutes and the 50 that the CI budget issue asks for. In that run the sweep's chain decks, which the cuts leave at their figures and, on a paired bench, at 0.95 of their CPU, took 17% more CPU than at 5a8b7f5, so the machine's speed moved by as much as the cuts saved on some steps. The README lists the further cuts that were measured and not taken (a shared ngspice through libngspice, looser paced tolerances, paced or shorter chain decks, faults on part of the sample). With the pin fit of row Q1 and the pin check of every pin in every side state, the run at c6fe960 took 65 min 38 s and 122.6 CPU minutes: the two added about 240 s of wall time, and the sweep's unchanged decks ran 307 s faster than at d2c92d0. With the path fit and the chain check's two dummy loads on eight cells, the run at 5e3e736 took 33 min 38 s and 64.0 CPU minutes on a machine about twice as fast (the sweep's unchanged decks at 0.42 of their CPU at c6fe960); it was not repeated on the slower machine, so the row stays open.
     - the ``ci step`` lines of both runs, recorded in the README ("The CI run and its own checks")
   * - K1
     - ``meas integ`` on the pin's source current takes a trapezoid across every breakpoint of the PWL edge, where the current steps, and read a 2.5 fF linear capacitor 0.6 to 2.2% low with windows ending at 0.3 to 0.8 of an 18.6 ps edge.
     - medium
     - A current-controlled source copies the current into a 1 fF node, which the solver integrates with the circuit, and the deck reads that node at both ends of the window. The linear capacitor then reads its value within 0.05% at every share.
     - ``test_pin_cap_window.cpp`` (``PinCapWindow.LinearCapacitorReadsItsValueAtEveryShare``)
   * - K2
     - With a 1e15 ohm shunt on that node, the DC gate leakage through the source (21 pA at nand3 A) set an offset of about 2e4 V, and the difference of two readings kept only three digits of the charge: with the window at 0.5 every written capacitance was a multiple of 1/60000 pF, 0.2% off at nand3 A. A linear capacitor cannot show this, since the node is then solved exactly.
     - medium
     - The shunt is 1 Gohm, which puts the offset near 20 mV and the node's time constant at 1 us, far longer than any window.
     - ``test_pin_cap_window.cpp`` (``PinCapWindow.ChargeNodeAgreesWithAFineStepIntegralOnAGate``, which fails with the 1e15 ohm shunt)
   * - N12
     - The unseen-point check held the ``non_unate`` group without ``when`` (xor2 A and B, mux2 S) against the direct runs of the side states of one sense only, while that group's tables hold, point by point, the greatest over every side state for each output edge. On the first xor2 and mux2 libraries it reported six false misses, up to +260% in xor2 ``fall_transition``.
     - medium
     - A direct value of a group without ``when`` is the greatest over every side state of the output edge it tables, each state driven by its own input edge. The library reader now reads ``timing_sense`` and ``sdf_cond`` and refuses an unknown sense or a ``when`` without its ``sdf_cond``.
     - ``test_unseen.cpp`` (``DirectValue.NonUnateGroupTakesEveryStateForEachOutputEdgeInBothOrders``, ``DirectValue.EachXor2StatePairsItsOwnEdges``), ``test_library_reader.cpp`` (``LibraryReader.MissingOrUnknownSenseFails``), ``test_model.cpp`` (``SlowestOf.NonUnatePinTakesEachOutputEdgeOverBothSensesPointByPoint``)
   * - N13
     - ``max_capacitance`` is the top of the load index where no transition table reaches ``max_transition`` there, which is so for mux2 (0.3 pF) and buf_8 (2.4 pF). The check held the slowest transition at that load equal to ``max_transition`` within 2%, so it failed correct libraries (buf_8: 1.76 ns against 2.5074 ns).
     - low
     - At the top of the load index the check requires the slowest transition at most ``max_transition``; elsewhere it keeps the 2% equality.
     - ``test_max_capacitance.cpp`` (``MaxCapacitance.AtTheTopOfTheLoadIndexOnlyAnUpperBound``)
   * - N14
     - OpenSTA 3.1 disables the arcs that tied side inputs make false, but its delay calculator still merges their slews into the output pin. On the xor2 chain with B tied low the falling nets took the 231 ps slew of the B=1 arc, which no input edge of the chain drives, against 119 ps from the live arc, and the falling launch read +13.75% at ``ss_1p08V_m40C``, past the 10% bound.
     - high
     - ``sta/chain.tcl`` keeps, on every instance of the chained cell, only the conditional edge from the chain pin to the output that the tied inputs leave live, and disables the others outright (the group without ``when`` and the false conditional groups). A cell without side inputs keeps its one edge. The check requires the selection on every instance. The xor2 falling launch then reads -4.15% at ``ss_1p08V_m40C``.
     - ``test_chain_timing.cpp`` (``StaChain.ArcSelectionMustCoverEveryInstance``, ``StaChain.LiveSideInputFails``), samples captured by ``tests/cases/sta/capture_chain.sh``; ``rovit check-chain`` on the CI libraries
   * - N15
     - ABC's ``map`` picks cells by delay first, so on ``tests/cases/map_mux_xor.v`` it places 5 inverters, 5 nand2 and 2 nand3 at ``tt_1p20V_25C`` and the mux and XORs only at ``ss_1p08V_m40C``. A mapping check that required the mux and XOR would fail correct libraries.
     - low
     - CI maps ``map_mux_xor.v`` onto every written library with no unmapped cell and prints the cells used; ``--require-cell`` exists but gates nothing.
     - ``test_mapping.cpp`` (``Mapping.MuxOfXorsPlacesTheMuxAndTheXor``, ``Mapping.RequiredCellThatIsNotPlacedFails``), the ``check-map-mux-xor`` step of ``.ci/run``
   * - N16
     - One capacitance per pin edge cannot give the driver both its delay and the pin's 20-80% time on pins whose Miller charge keeps flowing after the 0.6 share of the edge. With the delay within 1%, the pin slew into the written value reads fast: buf_8 A by up to -17.20% (-5.95 ps, ``ff_1p32V_125C``) at five of the six CI corner points, and xor2 A by up to -9.87% (-2.46 ps) at three, against 5% or 2 ps.
     - high
     - Fixed by the fit of row Q1, which replaces the charge window: the written value minimises the larger of the delay and slew ratios in place, so a pin edge is left out only where no one capacitance meets both bounds. A cell that still misses is left out of the written library at that corner point through an ``[[exclude]]`` entry with its error, and stands on ``signoff/pending`` as ``rovit:liberty:CELL/CORNER/present``; the own checks judge it in ``build/lib-full``, the pin check lists its miss and fails once it passes. On the CI libraries xor2 A and buf_8 at the three ss 1.08 V points are written again. NLDM gives OpenSTA one number per pin edge, and OpenSTA 3.1 reads but does not use CCS receiver capacitances outside its CCS delay calculator, so the fix for the pin edges that no capacitance serves is a CCS model with output currents, which is not built.
     - ``rovit check-pin-in-place``; ``signoff/pending``
   * - N17
     - Each arc deck drove its input pin through a PWL source of about 240 points, the two edges of the driver waveform. ngspice sets a breakpoint at every PWL point and cuts its step there, so the run of nand3 A at the 18.6 ps slew and 1 fF took 1471 timepoints where its maximum step alone asks for 490, and an arc deck took about 4.5 s of CPU at any slew. Arc decks were most of the characterisation's CPU time, and eight cells put CI at an estimated 85 to 90 minutes on two cores of this machine, past the 45 minutes of the issue that adds them.
     - medium
     - The input is a B source whose value is ``pwl()`` of time for each edge, shifted by two DC sources that hold the edges' starts in ns and are altered per load. A B source sets no breakpoints, so the maximum step alone paces the run. The hand-written pair of decks (nand3 A, 18.6 ps, 1 and 39 fF, PWL against B source) agrees within 0.075% on every delay and slew, and the B source deck of nand3 A took 2.1 s against 4.6 s. On the CI study's ``tt_1p20V_25C`` point the 287 arc decks of the eight cells took 594 s of CPU, 2.1 s each. Because every arc deck changed, ``rovit refine`` ran again: where a midpoint lay near the 2.5% bound the grids moved by one point (a21oi gained the load 6 fF, mux2 lost the slew 0.9519 ns), and every cell met the bound in the passes it took before.
     - ``ArcSource.BSourceMatchesPwl``, ``ArcSource.SwappedEdgesFail`` (``tests/integration/arc_source.py``), ``test_arc_deck.cpp`` (``ArcDeck.InputIsABSourceShiftedPerLoad``, ``EdgeSourcePoints.*``); ``rovit refine`` on both studies
   * - N18
     - On the default study's 30 libraries the pin check found the same kind of miss as N16 on 52 cell and corner pairs: buf_8 A at 29 libraries (up to -19.55%, -5.17 ps, ``ff_1p65V_25C``; it passes only at ``ss_1p08V_m40C``), xor2 A at 20 (up to -9.89%) and, new, o21ai A1 rising at three 125 C points (``tt_1p20V_125C``, ``tt_1p50V_125C``, ``ss_1p35V_125C``: -8.45 to -10.34%, 2.01 to 2.15 ps, just past the 2 ps floor). The driver delay into the written value stayed within 2% at every one of them.
     - high
     - Each pair is left out of its library through an ``[[exclude]]`` entry of ``study/default.toml`` with its error, and stands on ``signoff/pending`` as ``rovit-spec:liberty:default:CELL/CORNER/present``. The cause and the fix not built are those of N16.
     - ``rovit check-pin-in-place study/default.toml``; ``reports/default_study.md``
   * - N19
     - The arc decks ran at a fixed maximum step, a thirtieth of the output's time scale or a quarter of the straight ramp of the slew, on the belief that the OSDI devices give ngspice no truncation error. They do, but at the default ``reltol`` of 1e-3 the charge tolerance of a cell this small is loose enough that the maximum step alone bounds the step. A buffered cell switches its output in about 25 ps however slow its input, and the output time scale of the rule grows with the slew: the fixed step of mux2 S at 2.5074 ns was 16 ps, and against a sixteenth of it the slews at 1 fF came out up to 19.2% slow (5.3% at 8 fF). The unseen-point check compares runs made with the same rule, and the refinement's worst midpoint of mux2 sat there (+2.37%, 0.95 of its bound).
     - high
     - Each arc deck sets ``reltol=1e-6`` and ``trtol=1`` (row N21 keeps that truncation tolerance with looser Newton options) and runs with a maximum step sixteen times the fixed one, so that the truncation error of the devices and the load places the steps. On four probe decks (mux2 S at 2.5074 ns, xor2 A at 1.263 ns, buf_8 A at 18.6 ps, all at ``tt_1p20V_25C``, and nand3 A at 18.6 ps at ``ss_1p08V_m40C``, eleven or twelve loads each; ngspice runs of copies of the decks that ``rovit characterize`` rendered, with only the step and the options edited, of which the mux2 deck is committed in ``tests/cases/step_bench/`` with two of its loads) the paced decks agree with a sixteenth of the fixed step within 0.32% on every delay and slew, where the fixed step missed by up to 19.2%, 1.23%, 0.12% and 0.21%, and they take 1.1 to 1.9 times less CPU. The waveform point-density check keeps the fixed step at an eighth, with the default tolerances, because it compares two decks that differ only in their input points. Against the libraries of the fixed step, the median table entry moved by 0.018% at ``tt_1p20V_25C`` and the largest by -16.0% (mux2 S, ``A0&!A1``, ``rise_transition`` at 2.5074 ns and 1 fF). ``rovit refine`` ran again on both studies; the worst midpoint of mux2 fell to 0.62 of its bound, and the grids of a21oi and buf_8 lost a load and a slew. The in-place decks of the pin and arc checks, which ran at a fixed 0.2 ps and at a hundredth of the slew or a fiftieth of the output's time constant, run paced the same way: the committed pin deck agrees with half its fixed step within 0.131%, the arc deck with a quarter within 0.044%, and in a profile of both checks on ``tt_1p20V_25C`` and ``ss_1p08V_m40C`` their ngspice time fell from 563 to 57 s and from 733 to 114 s (runs of the program of this change, with other runs on the machine). On the default study two pairs that N18 left out, xor2 at ``ss_1p35V_m40C`` and o21ai at ``tt_1p50V_125C``, now pass the pin check by 0.01 ps against the 2 ps floor, within the in-place deck's own step error of about 0.03 ps, and are written; 50 pairs stay left out (``reports/default_study.md``).
     - ``StepBench.*`` (``tests/integration/step_bench.py``), ``test_arc_deck.cpp`` (``ArcDeck.PacedStepByDefaultFixedOnRequest``)
   * - N20
     - Every deck named its models with ``.lib cornerMOSlv.lib mos_tt``, and for a ``.lib`` line ngspice reads the files of every section of the library, the mismatch and statistical ones among them. That took about 0.2 s of every start, where the rest of an arc deck's start (the cell's devices and their model cards) took under 0.1 s, and CI starts ngspice about 4300 times. A shared ngspice would not save it: ten circuits sourced into one interactive ngspice each took as long as a start of their own (``scripts/start_bench.py``), because each ``source`` reads its ``.lib`` again.
     - low
     - The pool writes ``mos_tt.lib``, ``mos_ss.lib`` and ``mos_ff.lib`` into every run folder, the lines of those sections with the files they include named by path, and every deck template includes one of them. The model digest on each deck's second line still covers ``cornerMOSlv.lib`` and the files it names, and the text of the section files is part of every cache key, so an entry made with other section text is not taken. On one o21ai arc deck of 11 loads the section file took the CPU time to 0.74 of the ``.lib`` line's (median of five pairs, run one after the other); the measures agree to every printed digit, and a mux2 deck of two loads gave the same digits both ways.
     - ``test_pool.cpp`` (``Pool.ModelSectionFileMatchesLibLine``, ``Pool.ChildSeesKitVariablesAndSpiceinit``, ``Pool.OtherRunFilesMissTheCache``), ``test_kit.cpp`` (``Kit.SectionTextHoldsItsLinesWithFilesByPath``, ``Kit.SectionTextFailsOnMissingOrOpenOrDoubleSections``, ``Kit.SectionFilesOfTheRealKit``)
   * - N21
     - The paced decks of row N19 set ``reltol=1e-6`` to tighten ngspice's truncation tolerance, and the same ``reltol`` also holds every Newton solve to a millionth. ngspice's truncation tolerance is ``trtol`` times the larger of ``abstol`` plus ``reltol`` times the current and ``reltol`` times the charge (at least ``chgtol``) over the step, so ``trtol`` can carry the tightening instead.
     - low
     - The paced decks set ``reltol=1e-4``, ``trtol=0.01`` and ``abstol=1e-10``, which give the truncation tolerance of ``reltol=1e-6 trtol=1`` (``abstol`` also floors a divided difference) with Newton at ``reltol=1e-4``. On 24 arc decks of the CI study, copies of those that ``rovit characterize`` rendered with only the options edited, the iterations fell by 9.9% and no measure moved by more than 0.207%. The three step benches against their fine runs read 0.216%, 0.119% and 0.048% (0.216%, 0.107% and 0.044% before). Measured and not taken: ``reltol=1e-3 trtol=1e-3 abstol=1e-9`` (16.2% fewer iterations, but the mux2 bench at 0.313% against the 0.32% that the paced decks held) and ``reltol=3e-4 trtol=3.3e-3 abstol=3e-10`` (12.6% fewer, a measure moved by 0.445%).
     - ``StepBench.*`` (``tests/integration/step_bench.py``, which refuses a deck without these options), ``test_arc_deck.cpp`` (``ArcDeck.PacedStepByDefaultFixedOnRequest``)
   * - N22
     - The driver waveform decks ran at a fixed step of 2 ps, which the shaping stages need while they switch, over windows of twelve slews per edge: at 2.5074 ns that is 30 000 steps for two edges of about 5 ns, and the 87 waveform decks of a CI run took 352 s of CPU.
     - low
     - The waveform decks run paced with the options of row N21, at a maximum step of a fortieth of the slew, at least the fixed step and at most sixteen times it. Sixteen times the step alone moved the measured share times at 18.6 ps by up to 0.62% of the edge and lost the measures of five decks, while the cap at a fortieth of the slew keeps the maximum step of the fast edges as it was. On the 87 waveform decks of the CI study the CPU fell from 271 to 87 s, and the worst share time moved by 0.22% of its edge's 0.1% to 99.9% span (0.0966 ns at ``ff_1p32V_m40C``, at the last shares). At 2.5074 ns a deck takes 0.126 of its former CPU. The point-density check keeps its fixed-step arc decks. In the regenerated Liberty samples the waveform entry at the 0.5% share, 0.3 to 1 ps into the edge, moved by up to -3.30% (``driver_fall`` at 0.0966 ns, ``tt_1p20V_25C``; 0.035% of the edge), past the 0.5% that the CI budget issue allows a cut, while no timing table entry moved by more than 0.38%. The cut is taken because the move corrects the fixed step: against that deck at an eighth of the fixed step, the fixed step put the first shares up to 4.9% off and the share at 10% of the swing 0.7% off, and the paced deck puts them within 1.4% and 0.2%.
     - ``test_waveform_deck.cpp`` (``WaveformDeck.PacedWithTheMaximumStepBySlew``), ``test_waveform_bench.cpp`` (``WaveformBench.EdgesAgainstHandWrittenDeck``, 1%)
   * - Q1
     - One capacitance per pin edge from the charge over a window of the input edge gives the driver its delay and reads the pin slew 6 to 19% fast where the receiver's late Miller charge is large: at ``tt_1p20V_25C`` an ``sg13g2_inv_1`` into buf_8 A needs 7.05 fF for its 39.47 ps delay and 8.31 fF for the pin's 41.72 ps slew. The window left buf_8, xor2 and o21ai out of 50 default-study libraries and 8 CI cell and corner pairs.
     - high
     - ``decks/pin_fit.sp`` runs the pin check's own condition into the real pin in one side state and, in the same deck, into a ladder of eight capacitors; the written value minimises the larger of delay error over 3% and slew error over 5% or 2 ps, interpolated linearly between ladder points and never outside them (the ladder is extended, at most three times), and over a pin's side states the largest ratio of any state. On the CI libraries the direct runs at the fitted values bring xor2 A inside both bounds at five of six corner points, o21ai at all six and buf_8 A at the three ss 1.08 V points; buf_8 A rising stays outside at ``tt_1p20V_25C``, ``ff_1p32V_m40C`` and ``ff_1p32V_125C`` (up to +5.64% delay and -10.81% slew) and is left out there. On the default study's 30 libraries (``reports/default_study.md``) xor2 A passes at 29, o21ai at all 30 and buf_8 A at the five ss 1.08 V points and ``tt_1p20V_m40C``, as the review's probe expected; buf_8 rising stays outside elsewhere, up to +6.61% delay and -11.83% slew at ``tt_1p50V_125C``.
     - ``test_pin_fit.cpp`` (``PinFitMinimax.*``, ``PinFitLadder.*``, ``PinFit.*``), ``test_pin_fit_deck.cpp`` (``PinFitDeck.LinearCapacitorFitsToItsValue``, ``PinFitDeck.MissingOrGarbledMeasureNamesTheDeck``), ``rovit check-pin-in-place`` on both studies; the minimax's own hand-written bench went with row Q7
   * - Q2
     - The pin check repeats the fit's own condition, so the fitted value is never judged where the fit did not look. In the review's probe an ``sg13g2_inv_1`` into two copies of the pin read the rising slew of buf_8 A 18.3% fast at ``ss_1p08V_125C``, xor2 A falling 10.3% fast at ``tt_1p20V_25C`` and o21ai A1 falling 13.6% fast at ``ff_1p32V_125C``, with the driver delay within 2.7% on xor2 and o21ai.
     - high
     - No gate on net slews at other drivers: no capacitance can meet the arc bound at two receivers, so such a gate would leave every study cell out and tell nothing about the choice of capacitance. The specification's bounds on capacitive-load arcs and whole timed paths stay gated. The chain timing check reports every net's 20-80% time, OpenSTA against the direct run, beside its signed delay errors (``build/checks/chain_timing.csv``, ``sta_slew_n3_ps`` to ``slew_error_n7_pct``). On the CI libraries of the fit OpenSTA reads the 230 net slews of the written chains 1.1 to 24.2% fast (mean -13.1%; -14.3% over the 280 of the window's run at fc8f879) and the chains' delays -2.84 to -9.00% (mean -6.22%, against -6.66% at fc8f879); the figures stand in the README as the NLDM receiver limit.
     - ``rovit check-chain`` (``chain_timing.csv``), README ("Chain timing")
   * - Q6
     - The one marginal xor2 edge, A falling with B=1 at ``ff_1p32V_125C``, lies at the bound (the review's probe: delay +3.00%, slew -2.01 ps), and the fit's interpolated ratio and the check's direct run can fall on opposite sides of it.
     - high
     - The decision rests on the direct run of the written value, which is the pin check's own run, never on the fit's interpolation. In the CI run the direct run reads the delay +3.00% and the slew -8.78% (-2.00 ps), outside the delay bound, so xor2 is left out at ``ff_1p32V_125C`` (it is also left out there by pin B, row N23).
     - ``rovit check-pin-in-place`` (its listed miss), ``study/ci.toml`` ``[[exclude]]``; ``PinInPlace.DelayThreePercentInBothSigns``, ``PinInPlace.ListedMissFailsNothing``
   * - N23
     - The pin check drove only the chain pin of each cell; with every pin in every side state judged, as the fit requires, two pins that were never judged miss. xor2 B rising matches its slew at 5.93 fF with A=0 and its delay at 4.30 fF with A=1 at ``tt_1p20V_25C``, so the best one value, 4.92 fF, reads A=1's delay +5.86% and A=0's slew -12.07% (ratio 1.95), and it misses at all six CI corner points. mux2 S rising misses the same way at four (A0=1 A1=0 reads the delay slow and A0=0 A1=1 the slew fast; +4.12% and -11.92% at ``ff_1p32V_125C``), and passes at ``ss_1p08V_m40C`` and ``ss_1p08V_25C``. On the default study xor2 B misses at all 30 corner points (worst ``tt_1p50V_125C``, A=1 delay +7.13%) and mux2 S at 27, all but ``ss_1p08V_m40C``, ``ss_1p08V_0C`` and ``ss_1p08V_25C`` (worst ``tt_1p50V_125C``, A0=0 A1=1 delay +4.46% and slew -12.27%).
     - high
     - Left out where they miss, through ``[[exclude]]`` entries with the errors of the worst direct run, and on ``signoff/pending``; no bound moved. NLDM has one ``rise_capacitance`` per pin for every side state, so a value per state is not in the format; the fix not built is that of N16. With xor2 out of every CI library and mux2 out of four, the mixed path's method 1 cannot be timed at those pairs, which the mixed-path issue must report.
     - ``rovit check-pin-in-place`` (its listed misses), ``signoff/pending``
   * - Q7
     - Whole chains read up to 15.0% fast: a receiver's Miller charge slows its input, unseen by tables.
     - high
     - The fit matches the path delay through an ideal copy, the wire beside the pin.
     - ``rovit check-chain`` (two dummy loads), ``PinFitPath.*``, ``tests/cases/pin_fit/inv1_A_fall_tt_1p20V_25C.sp``
   * - N24
     - The fit's first version, with ten ladder ratios, a 3.2 ps bound on the step and windows of twelve output time constants, took 1213 s of ngspice CPU in the CI characterisation (348 decks, with six other ngspice runs on the machine), against 196 s for the 324 charge-window decks of the profile at d2c92d0.
     - medium
     - Eight ladder ratios, a 10 ps bound on the paced step and windows of six time constants: the written values of the CI run moved by at most 0.13% (mux2 S rising) and by a median of 0.009%, and the fit's 346 decks took 578 s under the same load. The settle measures still fail an output that has not reached its rail, and the deck then runs again with doubled windows.
     - ``PinFitDeck.LongerWindowsOnEachAttempt``, ``PinFitDeck.UnsettledPinOutputOrLadderFails``; README ("Pin capacitance and max_capacitance")

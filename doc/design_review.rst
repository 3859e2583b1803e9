Design review
=============

We keep here every case that was found against the plan, with its fix and the test or run that covers it. The first fourteen rows come from the review of the plan before any code was written. Rows R1 to R3 come from a second review of the plan, and rows N1 to N11 were found while the engine was built and run. A row whose part is not built yet names the row of ``signoff/pending`` that holds it.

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
     - not built: ``rovit-spec:sweep:consistency``, ``rovit-spec:fault:kelvin``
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
     - not built: ``rovit-spec:sweep:inversion_point``
   * - 12
     - With ngspice's default maximum step the nand3 rise delay read 4.7% high.
     - medium
     - Every transient sets its maximum step, because the OSDI devices give ngspice no truncation-error estimate and the step never shrinks by itself. The step is the smaller of a thirtieth of the output's time scale and a quarter of the input ramp, between 0.25 and 20 ps. On nand3 at three corners, five slews and five loads this kept every delay and slew within 0.35% of a run at a quarter of the step, where four times the step missed by up to 2.8%.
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
     - not built: ``rovit-spec:sweep:consistency``, ``rovit-spec:fault:kelvin``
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

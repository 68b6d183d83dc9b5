Design review table
===================

This table holds one row for each finding against the design: the design review of the architecture (DR1 to DR15), its second review (SR1 to SR3), the review of the built stage 1 (R1 to R9), the findings of stages 2 and 3 (C1 to C6), the review of the first built parts (RV1 to RV9), the findings of stage 4 (C7 to C12), and the findings of stage 5 (C13 to C21). Each row gives the failing case, the severity, the fix or the reason for none, the test or run that covers the finding, and its state. A finding stays open until the named test or run exists and passes, and an open finding is named on the pending list ``signoff/pending``.

Severity
--------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Severity
     - Meaning
   * - high
     - A signed-off figure would be wrong, or a faulty block or run would pass.
   * - medium
     - A check of the project's own is weaker than it claims, a good run fails, or a budget is set at the wrong place.
   * - low
     - A document, a name or the plan is off, and no figure is wrong.

Design review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 16 22 7 22 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - DR1
     - The swapped-inputs fault cannot fail the start-up row.
     - With the inputs swapped, vref latches near vdd_f within 1.3 us and stays there, so "within 1% of its final value" passes in about 1.5 us.
     - high
     - The startup bench takes its target from an operating point solved with a nodeset near 1.2 V, and prints the run length when vref never stays within 1% of it.
     - The startup bench (stage 6) and the swapped_inputs fault (stage 7).
     - open, ``bandgap:spec:startup*`` and ``antler:fault-swapped-inputs``
   * - DR2
     - Two segments of R2 are too small a skew.
     - With R1 of 12 segments and R2 of 116, two segments fewer gives 28.9 ppm/C at tt, which passes 40.
     - medium
     - ratio_skew shortens each R2 by at least 5%, rounded up to whole segments.
     - The ratio_skew fault, ``tests/faults/ratio_skew.patch``, takes one whole segment of 19 from each R2 and must fail the tc row.
     - fixed
   * - DR3
     - The tc figure was a fraction per degree.
     - (max − min) / (mean · 165) gives about 1.7e-5 against a limit of 40.
     - high
     - tc_ppm = 1e6 · (max − min) / (mean · 165).
     - ``::antler::bandgap::box_tc``, tested by ``box-tc-hand`` and ``box-tc-orders`` in ``tests/bandgap.test`` against a hand value and with the largest and least value in both orders, and by ``verdict-over`` at 40.001 ppm/C. ``make predictions`` compares its figure with ngspice at five corners. The tc bench ``benches/tc.sp`` prints the same figure, tested by ``tc-linear`` in ``tests/benches.test`` against a hand value.
     - fixed
   * - DR4
     - The size and netlist steps overwrote their committed copies.
     - On a fresh clone ``make`` rewrote the committed files, so a ``[[rebuilt]]`` entry compared a file with itself.
     - high
     - Generated files go under ``build/``, later steps read the committed copies, and ``[[rebuilt]]`` holds the two equal.
     - ``cells/pnp_array.tcl`` writes ``build/cells/pnp_array.spice`` and ``antler size`` writes ``build/design/bandgap.sizes.tcl``. Two ``[[rebuilt]]`` entries of ``signoff/bandgap.toml`` compare them with ``cells/pnp_array.spice`` and ``design/bandgap.sizes.tcl`` in every ``signoff run``, and ``make predictions`` reads the committed sizes.
     - met
   * - DR5
     - The compare step had no schematic figures and no branch current.
     - ``report.json`` holds only extracted figures, and no bench prints a branch current.
     - medium
     - The compare step runs its own schematic simulations with 0 V sources in the branches.
     - The compare step (stage 7).
     - open, ``antler:predictions``
   * - DR6
     - A met row could come back to the pending list.
     - A met row is dropped, a later change loses it, the row is put back, and ``signoff lock`` accepts it because the locked list still holds it.
     - medium
     - A row is removed from the locked list once main first meets it, and the closing note names it.
     - ``signoff lock`` in every ``signoff run`` keeps ``signoff/pending`` a narrowing of the locked list.
     - in place
   * - DR7
     - A pfet_01v8 pass device needs a gate below the amplifier's output floor.
     - At ss_cold the pass VSG is 1.16 V, so its gate sits at 0.38 V, below the 0.43 V that an nfet_01v8_lvt input pair allows.
     - high
     - The pass device, its copies and the amplifier load are pfet_01v8_lvt.
     - The amplifier bench's least saturation margin at ss_cold and ss_hot, 0.041 V in ``make amp``, with the pass gate driven to its working point at every corner of ``make block``.
     - fixed
   * - DR8
     - vdd_f was not 1.52 V at every corner, and the mirror tree lowered it.
     - The Rf drop is PTAT, and a tree copy on vdd carries 12.7 uA instead of 4.9 uA.
     - high
     - Rf is sized for at most 0.1 V at 125 C with every load, only the tree's first copy sits on vdd_f, and the outputs are fed from vdd.
     - ``make block``: vdd_f lies at most 57.7 mV under vdd, at ff_hot, against 0.1 V, with the amplifier, the start-up and both branches on it. The mirror tree's copy follows in stage 7.
     - met for the core, open for the tree under ``antler:mirror-tree``
   * - DR9
     - Two stages were far over three hours.
     - Stage 5 held three or four full sign-off runs of about 30 minutes.
     - low
     - Eleven stages, with the assembled core, the remaining benches and the faults apart.
     - The plan's stage table.
     - in the plan
   * - DR10
     - The resistor width was not set by the sigma budget.
     - A 40-sample Monte Carlo gives 31.5 mV of vref sigma at W = 0.35 um.
     - high
     - The sizing sets the width from the resistor share of the sigma budget, which gives 2.85 um.
     - ``antler size`` tries each width from the narrowest and took 2.85 um, with 3.04 mV against 6.22 mV at 1.41 um. ``make predictions`` compares the share with 40 copies of the core at tt_mm, which gave 2.69 mV. ``res_array`` is drawn at 2.85 um, and ``make ratio`` measures its resistances on the extracted cell.
     - met
   * - DR11
     - The gain from amplifier offset to vref is about 12, not R2/R1.
     - A 1 mV offset moved vref by 12.07 mV at R2/R1 = 10.
     - high
     - The offset budget uses the gain from offset to vref. The form 1 + R2/R1 + (R2/R1)·VT/(I·R2) is itself about 5% low, and C2 replaces it.
     - ``::antler::bandgap::offset_gain``, tested by ``offset-gain-hand`` and ``vref-offset-gain`` in ``tests/bandgap.test``, and the ±1 mV runs of ``make predictions``, which gave 11.496 against 11.460. The input pair is solved from it in ``antler size``.
     - fixed
   * - DR12
     - The box-TC budget lines did not match the kit.
     - Curvature alone gives 17 to 18 ppm/C at tt, not 12, and the amplifier's drift had no line.
     - medium
     - The budget carries the measured lines, with the ratio within 0.1% of its target after SR1.
     - ``antler size`` solves the ratio with the fitted curvature and draws it within 0.1%, 9.4363 against 9.4362. ``size-r2-tolerance-inside`` and ``size-r2-tolerance-past`` in ``tests/bandgap.test`` hold the trim segment to the tolerance. ``make ratio`` holds R2a / R1 and R2b / R1 of the extracted ``res_array`` within 0.1% of the target, -0.004% and +0.007% with wire resistance, and ``judge-ratio-just-past`` in ``tests/resarray.test`` and ``ratio-short-trim`` in ``tests/cli.test`` show that 0.1% past fails. C3 records the worst corner against the budget's line.
     - met for the ratio, see C3
   * - DR13
     - ngspice 45 drops the res_xhigh_po body temperature coefficient.
     - A segment drew 4.647 uA at -40 C and 4.650 uA at 125 C.
     - high
     - The characterisation uses what ngspice evaluates. The fix of the plan is replaced by SR1's.
     - ``char/res.sp`` at every corner. Its fitted body shows no temperature coefficient, under 2e-10 per K. ``make predictions`` compares the sheet and heads with a hand calculation from the card's equations, and the ``res-fit`` tests of ``tests/char.test`` cover the fit. SR1 covers the silicon side.
     - met
   * - DR14
     - The PNP's saturation current follows the resistor corner.
     - The kit's plain process corners use nominal resistance, so they miss the VEB shift of the locked ss and ff corners.
     - medium
     - The PNP is characterised at the seven locked corners with their res and cap settings.
     - ``char/pnp.sp`` runs at all seven corners with their passive files swapped in, which ``models-ss-high`` and ``models-ff-low`` in ``tests/limits.test`` check. The planted fault ``corner_passives_nominal`` keeps the nominal files, and signoff's fault run finds the rebuilt sizes changed. IS at 27 C is 5.05e-18 A at ss and 6.99e-18 A at ff against 5.87e-18 A at tt.
     - met
   * - DR15
     - The supply budget was set at tt.
     - The branch current is about twice its tt value at ff_hot, which gives about 49 uA for the planned block.
     - high
     - The supply budget is allocated at ff_hot.
     - ``antler size`` sets R1 so that both branches carry at most 10 uA at ff_hot in either resistor model, and gave 9.992 uA. ``size-r1-body`` in ``tests/bandgap.test`` checks that the body coefficient's lower resistance sets the length. The supply bench at every corner follows in stage 6.
     - met in the sizing, open for the bench under ``bandgap:spec:supply_current*``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 16 22 7 22 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - SR1
     - The resistor's body coefficient tilts vref through the branch current ΔVEB / R1, although the ratio cancels it.
     - At R2/R1 = 9.632, tuned as ngspice evaluates the kit, box TC is 18.4 ppm/C without the card's body coefficient and 63.5 ppm/C with it.
     - high
     - The ratio is the one whose larger box TC of the two resistor models is least over the seven corners, and the project's tc-body run holds the extracted core to 40 ppm/C with the coefficient.
     - The planning deck ``char/body_tc.sp`` gave the figures in the table below it and was then removed, since it put the coefficient on the heads as well and ran at tt only (RV5). ``make predictions`` and ``antler size`` run ``char/core_ideal.sp`` with the coefficient on each segment's body at all seven corners. ``antler size`` takes the ratio of least worst box TC over both models and seven corners, 9.4362, with 37.63 ppm/C at the worst corner in the equations and 37.68 ppm/C in ngspice. ``make ratio`` holds the drawn ratio of the extracted ``res_array`` within 0.1%. ``make tc-body`` runs the extracted block with the coefficient on every res_xhigh_po body at every corner and holds it to 40 ppm/C.
     - fixed
   * - SR2
     - The adjustable buffer cannot reach 0.8 V as planned.
     - A non-inverting stage fed by vref has a gain of at least 1, and a tap below its feedback point has a source resistance of 0.227 times the string.
     - high
     - A fixed divider takes vref to at most 0.8 V, and a second non-inverting amplifier with a code-selected feedback tap drives the output.
     - None run. The case holds by reasoning.
     - open, ``antler:buffer``
   * - SR3
     - No bench checks that the bias outputs deliver 2.5 uA.
     - All four sources at 1.25 uA lower idd, all four sinks at 5 uA draw from the 0.9 V source, and a common error cancels in the spread.
     - medium
     - The supply bench reads all eight output currents and prints a failing idd_ua unless each flows the right way within a stated tolerance of 2.5 uA at tt.
     - None run. The case holds by reasoning.
     - open, ``antler:mirror-tree``

The run of SR1 gave the figures below. The VEB1 shift is the change that the coefficient makes at each end of the range, with VEB1 taken relative to its value at 25 C, the card's tnom.

.. list-table::
   :header-rows: 1

   * - R2 / R1
     - Box TC without the coefficient
     - Box TC with it
   * - 9.632, the least box TC without it
     - 18.4 ppm/C
     - 63.5 ppm/C
   * - 9.445, where the larger of the two is least
     - 35.9 ppm/C
     - 35.8 ppm/C

At R2 / R1 = 9.632 the coefficient moves VEB1 by -3.23 mV at -40 C and by +8.76 mV at 125 C. A hand calculation, VT times the logarithm of the change in branch current that the card's coefficient makes, gives -3.19 mV and +8.53 mV. A ratio near 9.445 meets 40 ppm/C both ways with about 4 ppm/C to spare at tt, which is less than the budget gives to the corner spread, the ratio quantisation and the amplifier's drift. Stage 2 found 2.47 ppm/C of margin at the worst corner, which C3 records.

Stage 1 review
--------------

The skeleton and the PNP array were run on a clean clone with an empty HOME and read back from the built GDS, and each failing case below is given as that review reported it. Of these, R1 and R2 were shown again here by the net check on the old layout, R4 and R5 by the new runner tests, 15 of which fail against the old runner, and R6 by the old and new CLI tests on a copy of ``bin/antler`` that cannot load its package.

.. list-table::
   :header-rows: 1
   :widths: 6 16 22 7 22 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - R1
     - The bases, collectors and dummy emitters of the PNP array reached vss only through the substrate.
     - Merged metal1 of ``build/gds/pnp_array.gds`` had two vss pieces, the frame over the units and the guard ring, 1.13 um apart, with the vss label on the ring. The net check on that layout reports 26 of the 27 taps as not joined to vss in metal.
     - high
     - Metal1 fills the gap between the frame and the ring along the whole of all four sides. ``doc/layout.md`` says so.
     - ``tests/net_check.test`` (built-array, unjoined, joined), ``make net-check`` in ``make test``, and the planted fault pnp_frame_unjoined.
     - fixed
   * - R2
     - The vss pin lay under the e1 column.
     - The vss pin, 15.23 to 17.23 um by -1.6 to -1.0 um, sat under the bottom end of the e1 metal3 column, so a via stack dropped on it would short vss to e1.
     - medium
     - The vss pin is on the middle of the left side of the guard ring, which no emitter column crosses.
     - ``tests/net_check.test`` (built-array, pin-covered, pin-one-step-over, pin-beside, pin-own-cover), ``make net-check``, and the planted fault pnp_vss_pin_under_e1.
     - fixed
   * - R3
     - The build's DRC count was looser than signoff's.
     - The layout script counted in Magic's default fast style, which has no met1.3a rule, and printed 0 errors for a layout in which signoff found two met1.3a errors.
     - medium
     - ``antler::magic::drc_errors`` counts in the full style, and the build prints its count as in the full rules.
     - ``tests/magic.test`` (drc-full-style, on two fingers 0.2 um apart on a 4 um plate, 0 errors in the fast style and 2 in the full, and drc-build-log).
     - fixed
   * - R4
     - nan and inf passed as figures.
     - ``string is double -strict`` accepts nan, -nan, inf and -inf, so a deck printing ``vout = -nan`` returned a figure and ``bin/antler sim`` exited 0.
     - high
     - A non-finite figure fails with the figure's name.
     - ``tests/spice.test`` (figures-nan, figures-minus-nan, figures-inf, figures-minus-inf, figures-other-spellings, and run-not-finite on a real ngspice -inf) and ``tests/cli.test`` (sim-not-finite).
     - fixed
   * - R5
     - The runner's error patterns gave false alarms.
     - Word patterns were applied to every log line, so a deck titled "amplifier offset error bench" failed, and ``Warning: Dynamic gmin stepping failed`` would fail a run that then converged.
     - medium
     - The patterns match ngspice's own error messages where ngspice prints them, and a figure line without a value is named.
     - ``tests/spice.test`` (run-alarm-words, run-gmin-stepping, run-no-value, run-no-convergence, run-failed-measure, run-ignored-line, errors-ngspice on 20 lines copied from ngspice 45 logs, and errors-warnings). The source stepping warning is tested on copied log text only, since no deck was found that prints it and then converges to a real solution.
     - fixed
   * - R6
     - ``cli-usage`` asserted almost nothing.
     - The test checked only that the call failed, and still passed with ``bin/antler`` unable to load its package.
     - low
     - The test helper returns the real exit code, and the usage tests check exit code 2 and the usage text.
     - ``tests/cli.test`` (cli-usage, cli-unknown, cli-dveb-arguments and cli-sim-arguments). All of them fail on a copy whose ``bin/antler`` cannot load its package, where the old cli-usage passed.
     - fixed
   * - R7
     - ``.ci/run`` could not install two of the tools it named.
     - Debian 13 has no magic package, and its netgen-lvs package installs ``netgen-lvs``, not ``netgen``.
     - medium
     - Magic must be on the PATH, like signoff, with a message that says so. Either netgen binary is accepted, and ``.ci/run`` puts the folder of Debian's own ``netgen`` on the PATH when only ``netgen-lvs`` is there. The README says how each tool is got and that the decks were run with ngspice 45.
     - ``.ci/run`` on a clean clone with an empty HOME passes. A run of it with magic off the PATH stopped at once with "magic must be on the PATH". A run with Debian's netgen-lvs package as the only netgen passed its install step, but signoff's lvs and pex report "netgen gave no verdict" with that netgen 1.5.133, as the README says. A run with a python3 that lacks KLayout's module made the venv and passed. No test runs these three cases in CI.
     - fixed where netgen 1.5.321 is on the PATH. Sign-off with Debian's netgen alone still fails in signoff's lvs
   * - R8
     - The review table was not where the specification names it.
     - The table was ``docs/review.md``, with no severity and no fix column.
     - low
     - ``docs/`` moved to ``doc/``, and this table is ``doc/design_review.rst`` with the columns the specification asks for.
     - This file. No test reads it.
     - fixed
   * - R9
     - Two open items were not on the pending list.
     - The locked list holds ``antler:bandgap-layout`` and ``antler:tc-body``, and ``signoff/pending`` held neither, although neither is built.
     - medium
     - Both rows are on ``signoff/pending``.
     - ``signoff lock`` in every ``signoff run`` accepts the list as a narrowing of the locked one. It does not check that an unbuilt item is listed.
     - fixed

Stage 2 and 3 findings
----------------------

These were found while the characterisation, the sizing and the resistor array were built, by the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 16 22 7 22 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - C1
     - The runner's fixed seed did not fix the netlist's mismatch draws.
     - Three runs of the same 40-copy mismatch deck gave 1.21493, 1.21967 and 1.21645 V for the first copy. ``set rndseed`` in ``.spiceinit`` seeds only the control language, and the netlist's gauss and agauss take their seed from the clock.
     - medium
     - The runner writes ``.option seed=1`` after each deck's title line.
     - ``run-seed`` in ``tests/spice.test`` runs a deck with an agauss draw twice and compares the values.
     - fixed
   * - C2
     - The plan's gain from amplifier offset to vref is about 5% low.
     - At the sized core, 1 + R2/R1 + (R2/R1)·VT/(I·R2) gives 10.906, and ngspice with an ideal amplifier and ±1 mV of offset gives 11.490. An input pair sized with the plan's form would take 5% more of the sigma budget than planned.
     - medium
     - The linearised solution of the core, (1 + R2/R1 + VT/ΔVEB)·(1 + VT/(I·R2)), which gives 11.455.
     - ``make predictions`` and the offset gain tests of ``tests/bandgap.test``.
     - fixed
   * - C3
     - The worst corner is over the box-TC budget's line for the two resistor models.
     - The first budget gave the minimax of the two models 36 ppm/C at the worst corner. The first sizing predicted 37.53 ppm/C at sf with the body coefficient, where ngspice with an ideal amplifier gave 38.40 ppm/C at ss_cold. After RV5's repair the equations give 37.63 ppm/C and ngspice 37.68 ppm/C, both at sf with the body coefficient, against the revised budget line of 37.65 ppm/C.
     - medium
     - None in the sizing, since no ratio lowers the worst corner further. The 2.32 ppm/C left is about 0.47 mV at vref over the range, or 41 uV at the amplifier's input with a gain of 11.46, for the amplifier's drift, the ratio's quantisation and extraction. The amplifier stage keeps the specification's 35 uV for its drift's spread.
     - ``antler size`` prints both worst corners at every run, and ``make predictions`` holds the equations to ngspice. The extracted block's figures, with the ratio re-solved by row C19, are in row C20.
     - fixed
   * - C4
     - Magic wrote the resistor segments without their urpm layer, and the kit's extraction read them as res_generic_po.
     - In the first build of ``res_array`` the layout script counted DRC errors in the full rules before ``gds write``. The GDS then held urpm only in 80 nm slivers between segments, and ``signoff extract`` found 9 res_generic_po in the layout against 5 res_xhigh_po in the schematic. A short Magic script showed the same on three segments, with urpm present when the GDS was written before the check and absent after it.
     - high
     - ``::antler::magic::finish``, which both layout scripts call, writes the GDS and saves the cell before it counts DRC errors. The layout check finds a segment only where urpm covers its poly, so a GDS without urpm stops it with no resistor segment.
     - signoff's lvs on ``res_array`` in every ``signoff run``, and ``make layout-check``, which counts 42 segments.
     - fixed
   * - C5
     - The resistor array is over its line of the area budget.
     - ``res_array`` with its guard ring is 5,421.3 um2, against the 4,000 um2 that the architecture gives it. The row of 42 segments at 3.33 um is 143 um long with its ring, and the two routing channels of 7 and 4 metal2 tracks make up 15.4 um of its 37.9 um height.
     - low
     - None yet. The block's area is a stretch row of 20,000 um2, and the other lines of the budget sum to 13,400 um2, so the block can still meet it. Narrower tracks or fewer crossing links would shorten the channels.
     - ``signoff run`` reports ``res_array.area_um2``, and ``bandgap.area_um2`` of 19,970 um2 meets the stretch row with Cf drawn over the resistor array.
     - fixed
   * - C6
     - An ngspice b source took a brace's sum without brackets.
     - The first model 1 deck of the core wrote the card's coefficient as ``{-1.47e-3 + -5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs} * (temper - 25)`` in a b source. ngspice put the brace's text in without brackets, so only the second term was scaled by the temperature, and the core gave 21.45 ppm/C at tt where the card gives about 34.
     - high
     - Every brace in a b source of the project stands in its own brackets.
     - ``core-resistors-model-1-source`` in ``tests/checks.test`` reads the b source's brackets, and ``make predictions`` holds model 1 of the deck to the equations within 0.3 ppm/C.
     - fixed

Review of the first built parts
-------------------------------

The review probed the layout check with small changes to the layout scripts, the tool with small changes to its own code, and the sizing's TC with a second simulation. Each case below was written into the tests first and then repaired. The review did not hand over its list of code changes, so the cases of RV4 follow its description. A set of 36 small changes to a copy of ``lib/`` and 38 to the two layout checks, made for this repair, each failed at least one unit test.

.. list-table::
   :header-rows: 1
   :widths: 6 16 22 7 22 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - RV1
     - A guard ring was judged by its tap alone.
     - A side of the resistor row's ring with metal1 cut by 1 um over whole tap, a side of the PNP ring drawn as bare tap, and a side without its contact rows passed the layout check, DRC and LVS.
     - medium
     - ``layout/layout_check.py`` reads each side's band on its own. Tap, li1 and metal1 may have no break across the band, and the licon and mcon rows may leave no stretch over 1 um.
     - The planted faults ``res_guard_ring_metal_cut``, ``pnp_guard_ring_bare_tap`` and ``res_guard_ring_no_contacts`` pass signoff's drc and lvs and fail the layout check in signoff's fault run. ``res-ring-metal-cut``, ``res-ring-metal-step``, ``res-ring-notch``, ``res-ring-bare``, ``pnp-ring-bare``, ``pnp-ring-no-mcon``, ``res-ring-no-contacts`` and ``res-ring-contacts-in`` and ``-out`` in ``tests/layout_check.test`` draw rings whose four sides differ.
     - fixed
   * - RV2
     - Dummies were found, not compared.
     - An end dummy of the resistor row at half the active length, or 1.41 um wide beside 2.85 um segments, passed every check.
     - medium
     - Each dummy is compared with the most common active device of its array, in markers and implants, and in width and length within 0.01 um.
     - The planted faults ``res_dummy_half_length`` and ``res_dummy_narrow``, and ``res-dummy-short``, ``res-dummy-narrow``, ``res-dummy-device``, ``res-dummy-long-in`` and ``-out``, ``res-dummy-wide-in`` and ``-out``, ``pnp-dummy-small`` and ``pnp-dummy-size-in`` and ``-out`` in ``tests/layout_check.test``.
     - fixed
   * - RV3
     - Matching was read from the layout script, not from the GDS.
     - R2a and R2b segments swapped in the script, and Q1 swapped with a Q2, were caught only by a test that reads the script's names. One Q2 with a via2 left out passed LVS. A dummy tied to a metal island with its own vss label passed every check but LVS.
     - high
     - The check finds Q1 and Q2 by the pin that each emitter reaches, and R1, R2a and R2b as the chains of segments between their pins. Q1 and the centroid of Q2 must lie within 0.05 um of the array's centre, and the length-weighted centroids of the three resistors within 0.05 um of each other. The licon, mcon, via and via2 on every core unit's emitter path must be equal. A tie to vss counts only where it reaches the top cell's vss pin through drawn shapes, and a second vss label on an island is a fault. ``make net-check`` runs on both arrays. The new rules found two Q2 units under the e1 column with no via2 of their own, 0 against 16, and every core unit now has 16. They also found R2a and R2b 0.066 um apart with the re-solved trim of RV5, and two pairs of the order were exchanged, which gives 0.022 um.
     - The planted faults ``res_r2_segments_swapped`` (0.375 um apart), ``pnp_q1_swapped``, ``pnp_via2_left_out`` and ``res_dummy_vss_island``, the last also failing signoff's lvs. ``res-swapped``, ``res-centroid-in`` and ``-out``, ``res-taps-swapped``, ``pnp-q1-swapped``, ``pnp-q1-offset-in`` and ``-out``, ``pnp-q2-offset-in`` and ``-out``, ``pnp-via2-missing`` and ``res-dummy-island`` in ``tests/layout_check.test``, and ``labelled-island`` and ``built-row`` in ``tests/net_check.test``.
     - fixed
   * - RV4
     - The sizing procedures had no unit test, and other small changes to the tool went unseen.
     - 10 of 32 small changes to the tool survived ``make unit``, among them a swapped minimum and a changed rounding in the sizing and a crash exit of the layout check read as a pass. ``verdict NaN 40`` passed and ``worst {{a NaN} {b 50}}`` returned a. The PNP fit's residual limit had no case above zero, a zero layout grid and an empty SPICE title were accepted, the Magic DRC test read the log of an earlier build, and the resistor netlist test compared the writer with its own output. A failed Magic build left the last good GDS in ``build/gds/``.
     - medium
     - ``::antler::finite`` rejects NaN and Inf wherever a figure is judged or picked, and the runner fails on an empty title line. The residual limit is ``::antler::char::check_residual``. ``layout_check.py`` and ``net_check.py`` exit 2 on any exception, their imports included. The Makefile removes a cell's GDS before Magic runs and on its failure.
     - ``size-narrowest``, ``size-budget-inside`` and ``-past``, ``size-width-flat``, ``size-width-tolerance``, ``size-width-feet``, ``size-width-passes-inside`` and ``-past``, ``size-r1-body-rising``, ``sigma-hand``, ``parts-hand``, ``core-hand``, ``report-verdict-past`` and ``-inside``, ``verdict-nan``, ``worst-nan``, ``worst-inf`` and ``grid-zero`` in ``tests/bandgap.test``. ``residual-inside``, ``residual-past`` and ``residual-fit`` in ``tests/char.test``. ``run-empty-title`` in ``tests/spice.test``. ``drc-build-log`` in ``tests/magic.test`` now builds the array itself. ``netlist-committed`` and ``netlist-committed-ratio`` in ``tests/resarray.test`` read the committed netlist's chains and ratio on their own. ``crash-import``, ``crash-extraction`` and ``crash-verdict`` in both layout check tests assert exit code 2. ``stale-before-write`` and ``stale-after-write`` in ``tests/layout.test``.
     - fixed
   * - RV5
     - The equations' TC was off ngspice by about 1 ppm/C.
     - At the drawn 9.4311 ngspice gave 38.40 ppm/C at ss without the body coefficient, where the report named 37.53 at sf. With the coefficient on the bodies only, ngspice was 0.6 to 1.15 ppm/C under the equations, and ``char/body_tc.sp`` put it on the heads too, at tt only.
     - high
     - Two causes, each measured at tt by putting ngspice's own resistances and then the refitted PNP into the equations. The PNP fit of three currents was up to 10 uV off ngspice between them, 0.45 ppm/C, and the characterisation now sweeps nine currents with five more terms in the fit. The card sets the body's substrate factor from each segment's foot, which moves with temperature in the core, 0.37 ppm/C, and the characterisation now measures the body's change per volt of the foot, which the equations apply at each segment's own foot. Model 1 acts on the body's effective length. The deck of the core adds the coefficient under each segment's body at every corner, and ``char/body_tc.sp`` is removed. The ratio is re-solved to 9.4362.
     - ``make predictions`` runs the core at all seven corners in both models and holds box TC to the equations within 0.3 ppm/C. The largest difference is 0.16 ppm/C, at ff in model 1. ``measure-ngspice-tt`` in ``tests/bandgap.test`` holds it at tt in both models. ``build/report/sizing.md`` prints the worst corner of the equations, 37.63 ppm/C, and of ngspice, 37.68 ppm/C, both at sf in model 1.
     - fixed
   * - RV6
     - Sensing middle taps breaks the vref sigma budget.
     - With taps part-way up R2, a 1 mV input offset moved vref by 24.2 mV instead of 11.5 mV, and a 20-sample Monte Carlo of the resistors alone gave 15.9 mV of vref sigma against 3.2 mV sensing va and vb.
     - high
     - The amplifier senses va and vb with a low-density nfet_01v8_lvt pair, whose tail keeps 0.16 V at ss_hot. The taps ta and tb are gone from the resistor array's netlist, layout, layout check and docs, and its ports are vref, va, vb, ve2 and vss.
     - ``make amp`` holds every device of the extracted amplifier in saturation at ss_cold and ss_hot, the least margin 0.041 V, and gives an input offset sigma of 445 uV in 40 samples against the budget's 524 uV (``doc/error_amp.md``). signoff's lvs matches res_array's five ports. ``netlist-ports`` in ``tests/resarray.test``.
     - fixed
   * - RV7
     - The emitter paths' wiring takes the TC margin.
     - An unmatched 25 ohm of metal in series with Q2 took ss from 38.4 to 40.8 ppm/C in the review's run.
     - high
     - The block is extracted with wire resistance. ``antler wiring`` reads both paths from the extraction, from where the amplifier senses va and vb to the PNP emitters, and the sizing takes them into the ratio from ``design/bandgap.wiring.tcl``. A 10.49 ohm metal2 run on the ve2 route matches the Q1 unit's own emitter resistance (row C17).
     - ``make wiring``: the va-Q1 path 24.72 ohm and the vb-R1-Q2 path 24.73 ohm, 0.01 ohm apart against 5 ohm. The ``wiring-`` cases of ``tests/extracted.test`` and ``tests/corebench.test``.
     - fixed
   * - RV8
     - The kit's two libraries disagree on the resistor.
     - The library under ``libs.tech/ngspice`` applies the body tc1 of -1.47e-3 and gives 17.9 ppm/C at tt, where the combined library gives 36.6.
     - low
     - None needed for the design, since that card lies between the two models. Every deck of the project takes its models from the one runner, which reads the combined library that signoff loads.
     - ``models-combined``, ``decks-models-field`` and ``corner-models-combined`` in ``tests/decks.test`` hold every deck in ``char/`` and ``benches/`` to the runner's field and every included model file to the combined library's folder. ``loads-caught`` shows the scan finding a deck that loads the other library.
     - fixed
   * - RV9
     - A jump in the temperature sweep is judged by a wide window.
     - A sweep that lost convergence jumped from 1.2175 V to 1.000 V at 50 C, which a window of 1.0 to 1.4 V does not flag.
     - medium
     - The tc bench compares every point with its neighbour and prints a failing figure on a step of more than 1%, on vref outside 1.0 to 1.4 V, and on branch drops more than 5% apart.
     - ``tc-jump-past``, ``tc-window-low``, ``tc-branches-past`` and their neighbours within the limits in ``tests/benches.test``. In this stage's runs the check caught the roots at 855 V of row C13 and the state of row C15.
     - fixed

Stage 4 findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 16 22 7 22 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - C7
     - The load mirror takes most of the amplifier's share of the vref sigma budget.
     - pfet_01v8_lvt has A_VT of 14.6 mV um against 7.8 for nfet_01v8_lvt, and the load's gm/ID is 8.5 against the pair's 24. A load of 230 um² a side gives 0.29 mV at the input, and the plan's 5 mV share allows 0.436 mV with the gain of 11.46, leaving the pair about 0.3 mV before any allowance for the 40-sample check. A load large enough to leave room put the mirror pole low enough to take the gain margin under 10 dB.
     - medium
     - The amplifier's share is 6 mV, and the pair is solved for 85% of it. The budget's total is 6.05 mV against the row's 10 mV.
     - ``make size`` prints the budget in ``build/report/sizing.md``, and ``make amp`` holds the 40-sample sigma to the share. ``solve-load-just-over`` and ``-under`` and ``total-each-share-just-over`` in ``tests/offset.test``.
     - fixed
   * - C8
     - The card's threshold mismatch moves the current factor too.
     - The card draws only delvto, but BSIM4's mobility depends on the threshold, so a pfet_01v8_lvt pair's Δβ/β follows ΔVT with a correlation of +1.00 and an A_β of 1.95% um. Adding the two terms as independent overstates a pfet's offset in strong inversion.
     - low
     - The characterisation fits the correlation rho with the coefficients, and the budget takes it.
     - ``referred-hand`` and ``referred-whole-correlation`` in ``tests/offset.test``. The 40-sample sigma of ``make amp``, 445 uV, against the budget's 444 uV.
     - fixed
   * - C9
     - The amplifier's bias from the core's current gives the core a second operating point.
     - In a schematic run with the tail and bias units at W/L = 4 instead of 1, a wider pass device and a larger copy, the operating points at ss_cold and ff_cold held the pass gate at 0.11 and 0.16 V and vref at 1.51 and 1.87 V, with the pair and cascodes in triode. The tail then outruns what the long load can supply, and the loop latches.
     - high
     - The tail units match the bias diode and sit in strong inversion. The start-up pulls the pass gate through a long nfet only while an inverter on vref sees it low, and lets go before vref reaches its working point. No latched state was found in the drawn block, and the one seen in this stage, row C15, was the simulator's.
     - The start runs of ``make block`` settle within 1% of the working point at every corner, at most 27 us after the pass gate is let go, and the tc and vref benches find the working point at every corner and in every sample.
     - fixed
   * - C10
     - A tight reltol sent ngspice's operating point to its transient fallback, which ended off the working point.
     - On the rc-extracted amplifier at reltol 1e-7, one Monte Carlo sample failed Newton, gmin and source stepping and reported 202 uV of offset from ngspice's transient operating point, where reltol 1e-6 and 1e-5 gave 11.2 uV.
     - high
     - The runner fails a run whose operating point needed the transient fallback. The amplifier bench runs at reltol 1e-6.
     - ``errors-ngspice`` in ``tests/spice.test`` includes the fallback's note, and ``run-no-convergence`` fails on it.
     - fixed
   * - C11
     - The amplifier's rc extraction does not converge in the bench.
     - The rc extraction is a mesh of 2,867 resistors up to 26 Gohm. Every operating point needed gmin stepping, each 5 C step of the ss sweep took seconds, and the ss sweep fell back to the transient operating point.
     - medium
     - The amplifier is extracted with capacitance only. At ff_hot the two extractions gave input offsets 1.1 uV apart and gain margins 0.001 dB apart. Stage 5 extracts the whole block with rc for the emitter paths, so its benches will meet the same mesh.
     - ``make amp`` on the c extraction. The comparison at ff_hot was a run made once while the bench was written.
     - fixed, for the block by row C16
   * - C12
     - The gain at 1 kHz and the gain margin meet their limits by about 0.3 dB.
     - With the tail a copy of the PTAT core current, the amplifier's gain-bandwidth is 2.3 times higher at ff_hot than at ss_cold. The gain at 1 kHz is least at ss_cold and the gain margin at ff_hot, and the compensation capacitor sets both. In runs of the bench's ac step on the extracted amplifier, made while the capacitor was chosen, a side of 34 um gave a gain margin of 9.84 dB at ff_hot, and 36 um a gain of 44.98 dB at 1 kHz at ss_cold.
     - medium
     - The capacitor's side is 35.3 um, in the window between the two. The stage 5 block adds the wiring and Cf, and its own stability bench repeats the figures.
     - ``make amp``: 45.31 dB at 1 kHz at ss_cold and a gain margin of 10.30 dB at ff_hot.
     - fixed

Stage 5 findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 16 22 7 22 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - C13
     - In ngspice's hspice mode, which signoff and the project's runner select, every point of a dc sweep is solved afresh.
     - Each point of the schematic's temperature sweep needed gmin stepping, and at tt one point landed at 855 V. The amplifier bench's fs sweep on the extracted amplifier landed at -38,882 V at 5 C. The res_xhigh_po body's voltage coefficient, 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with bp2 = -0.1228, turns the body negative past about 100 V across it, so a solve from far away finds false roots.
     - high
     - ``signoff/bandgap.toml`` sets ``unset ngbehavior`` in signoff's start-up file. The block bench and the amplifier bench's temperature sweeps run without a compatibility mode, so that each point starts from the last.
     - The working-point checks of the tc bench, ``tc-jump-past`` in ``tests/benches.test``, the tc row at every corner, and the working-point rows of ``make amp`` and ``make block``.
     - fixed
   * - C14
     - A direct operating point from a nodeset fails its first newton steps at every cold corner.
     - gmin or source stepping then reached the working point, but in 1 to 3 of 280 schematic mismatch samples it drove a res_xhigh_po body past ngspice's range on the way, and the error line voided the run.
     - medium
     - The tc and vref benches and the block bench reach the working point at the end of a sweep of the supply from zero, in steps of 20 mV, each solved from the last. The start-up leaves the block no zero state on the way.
     - The vref_sigma row's 280 samples on the extracted block, none voided. In 5 of the 40 samples at ss_cold the sweep's first point, every node at 0 V, needed ngspice's transient operating point, which signoff notes. Each later step is solved from the last, so the figure read at the supply is a converged operating point.
     - fixed
   * - C15
     - Temperatures set by ``option temp`` between sweeps left the extracted block's PNPs out of step.
     - A loop of supply sweeps at -40, -35, -30 and -25 C ended at vref 1.45 V at ss_cold from -25 C on, with the Q2 emitters 44 mV under their VEB at that current. Started from that state at -25 C, a transient reached the working point in 10 us.
     - medium
     - The tc bench and the block bench sweep the temperature as the outer sweep of one dc analysis.
     - Runs made while the bench was written. The tc row passes at every corner with every point on the working point.
     - fixed
   * - C16
     - The block's ground mesh makes the rc extraction slow and hard to solve.
     - The ground is 17,075 of the extraction's 17,980 resistors, many of 1e12 to 1e15 ohm after signoff's reduction, and one operating point took 4 to 18 s.
     - medium
     - ``antler collapse`` joins the pieces of vss into one node, and signoff simulates that netlist through the cell's ``extracted`` key. Every other net keeps its wiring. The joined ground leaves out the drop of the block's current in the ground mesh.
     - The full_tt run of ``make block`` holds vref on the joined ground within 100 uV of the whole extraction at tt.
     - fixed
   * - C17
     - The Q1 unit's own emitter resistance is not matched by the eight Q2 units.
     - Each PNP unit carries about 24 ohm of emitter contacts and local interconnect inside the array. Q1 takes the branch current through one unit and Q2 through eight in parallel, so the drawn paths were 24.72 and 14.24 ohm, 10.48 ohm apart.
     - medium
     - A 10.49 ohm metal2 run on the ve2 route. The match holds at the nominal values only, since the Q1 unit's share is contacts and local interconnect while the run is metal2, so in silicon the two move apart over temperature. Simulation gives the extraction's resistors no temperature coefficient.
     - ``make wiring``, 0.01 ohm apart.
     - fixed
   * - C18
     - An nfet_01v8 at l = 20 um stopped ngspice's operating point at ss.
     - With the start-up's inverter nfet at l = 20 um, the operating point at zero supply failed with an overflow at ss_cold and ss_hot. At l = 8 and 12 um it solved.
     - low
     - The inverter's nfet is 12 um long.
     - The block bench's start and rest runs at ss_cold and ss_hot.
     - fixed
   * - C19
     - The equations read the block's box tc with the card's body coefficient up to 2.27 ppm/C low.
     - On the extracted block, with the emitter paths' wiring and the amplifier's offset in the equations, model 1 lies 1.3 to 2.27 ppm/C over the tool at every corner and model 0 0.73 to 0.94 ppm/C under it. The block's VEB1 shift from the coefficient is within 3% of VT ln of R1's change, the wiring is matched and taken in, and the amplifier's offset moves the figures by less than 0.3 ppm/C, so none of them explains it. The cause is not known.
     - medium
     - The sizing takes the block's measured differences, ``design/bandgap.block.tcl``, into the ratio, which moved the ratio from 9.4363 to 9.4253 and R2's trim segment from 13.08 to 12.75 um. ``make block`` writes the differences again at each run, and a second solve with them gave the same sizes.
     - The tool-against-block rows of ``make block``. The model 1 row misses its 1 ppm/C, at 2.27 ppm/C at ff_cold, and is listed as ``miss:tc-body-prediction``.
     - open, ``miss:tc-body-prediction``
   * - C20
     - The box TC margin of the drawn block.
     - With an ideal amplifier the review's second simulation left 2.35 ppm/C under the limit. The block as first drawn reached 36.46 ppm/C in model 0 and 41.15 ppm/C in model 1 at sf, with the emitter paths 10.48 ohm apart.
     - high
     - The emitter paths are matched (row C17) and the ratio is re-solved with the block's measured differences (row C19).
     - ``make block`` and ``make tc-body``: 38.14 ppm/C in model 0 at ss_cold and 38.14 ppm/C in model 1 at sf, a margin of 1.86 ppm/C. signoff's tc row on the extracted block gives the model 0 figures.
     - fixed
   * - C21
     - The documents gave the supply rejection row as unmeasured.
     - The extracted block fails it at every corner, since Cc and Rc hold the pass gate to vref.
     - low
     - The documents say so.
     - Its bench is not built.
     - open, ``bandgap:spec:psrr*``

Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the
locked rows and the plan. Each finding below was worked through with a concrete failing case
and the plan was changed. A later review of the benches added D1, and a review of the first
cut added V1 and V2. The last column names the test or run that covers each finding, or says
that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A half unit that is always on is cancelled by the search like any other offset. At tt
       with +5.5 mV of offset the search stops on code 36 and leaves +0.93 mV, and at ff_hot
       with the DNL budget 2.03 mV.
     - high
     - The trim DAC has a half unit that CAL steers to OUTN during the search and to OUTP
       afterwards, which moves the threshold up by half a step. The logic keeps a bit on a
       high majority, so the search ends below zero and the move centres the residual.
     - cal bench (residual of the six seeds at every corner). The logic bench's case
       offset_0p9_step, written by the model from its typical block terms, puts the threshold
       of code 36 0.9 step below zero and expects the search to end on 36 (logic_bench). The
       model's own unit test works a search to code 28 by hand and checks the half step's
       move in use.
   * - R2
     - A residual budget at 1 sigma of DNL. At 3 sigma with a 4% unit the residual reaches
       2.06 mV at ff_hot.
     - medium
     - DAC unit sigma 2% or less, residual budgeted at 3 sigma (1.6 mV at 105 C).
     - The DAC alone with 30 seeds at each corner, outside CI (``doc/crossings.rst``): unit
       sigma 1.05% at tt, 1.16% at ss_cold and 0.95% at ff_hot, with every unit two 0.5/20 um
       devices in series. The project's row dac_midscale_dnl holds the tt figure in CI. The
       model's histogram (``make histogram``, 1000 draws from the block terms of 30 seeds at
       each corner, outside CI, drawn with the earlier single-device units): worst residual
       0.65 mV at tt, 0.57 mV at ss_cold, 0.88 mV at ff_hot.
   * - R3
     - A preamp gain of 15 drops 0.75 V in each load. At 105 C, 1.62 V and VREF 1.4 V the
       pair's drain falls below its source and the decisions go wrong.
     - high
     - Gain 8 (7 to 9), load drop under 0.6 V at 105 C and 1.62 V with VREF at 1.4 V.
     - decide and trim at 105 C, 1.62 V and VREF 1.4 V at ss, tt and ff, outside CI
       (``doc/crossings.rst``): no wrong decision, nominal and on six seeds, and a span of 36.0
       mV or more.
   * - R4
     - The hot side of the span has half the margin. 32 mV at tt becomes 42.8 mV at 105 C
       against 45 mV.
     - medium
     - Span of 30.5 mV at tt, budget of -28% to +34%, DAC sources 40 um long (two 20 um
       devices in series).
     - trim_span_typical, trim_span_min and trim_span_max at every corner in CI.
   * - R5
     - The CI estimate of 60 runs grows to 76 whole-circuit runs and 88 transients, about
       1300 us simulated, over 100 minutes on two cores at 10 s per us.
     - medium
     - Budget of 1 us per 5 s of CPU for a whole-circuit run, the first run timed, C2 started
       at VREF by an initial condition in func.
     - The timed cal run in the README. CI's wall time is given with each change.
   * - R6
     - Calibration on an unsettled bias. At 30% of its current the gain falls from 10 to 3 and
       a 10 mV latch offset moves by 2.3 mV, which picks the wrong MSB.
     - high
     - Bias settles within 1 us, and the datasheet asks for RST_N 10 us or more after VDD is
       good.
     - bias_startup in CI. cal from a 1 us supply ramp with RST_N released 10.1 us after the
       supply is good, at tt, ss_cold and ff_hot, outside CI (``doc/crossings.rst``): 54
       strobes and a residual of 0.5 mV or less.
   * - R7
     - The 63% crossing of a sampled step moves by -5.7% to +6.1% of the corner with the
       step's phase against FCLK.
     - medium
     - The filter bench fits the pole to the per-clock samples of the output and reports
       fclk ln(1/p) / 2 pi.
     - Unit tests of the fit: a p = 8/9 staircase at two step phases gives 18.75 kHz within
       0.5%.
   * - R8
     - The supply current left out the logic, so no rise in the logic's power could fail
       the row.
     - low
     - The supply bench runs the synthesised logic as kit-cell transistors.
     - supply_current in CI. The supply bench runs the logic as its Yosys netlist of kit
       cells at transistor level (``cells/elmcal_gates.spice``): 25.1 uA at tt against 22.3
       uA with the logic co-simulated, so the logic draws about 2.8 uA.
   * - R9
     - A 1 ms supply ramp feeds enough charge into the bias to start a beta multiplier whose
       start-up leg is missing, so that fault could pass.
     - medium
     - A third start-up case starts with VDD on and the bias held at zero current by
       initial conditions (tramp = 0).
     - bias_startup at tramp = 0. With the leg disconnected in a copy the bench reported
       20 us and a current near zero. The planted fault startup_leg_open (a patch that opens
       the leg) must fail bias_startup in CI.
   * - R10
     - A supply edge lifts the on-side DAC steering nodes and kicks the outputs in
       proportion to the code's distance from 32, 2 to 4 mV at the input for a 3 sigma
       seed. decide at code 32 cannot see it.
     - medium
     - The hazard is named in the DAC's description, and decide also runs with mismatch
       seeds.
     - decide with ripple on six seeds at each corner and both common modes, outside CI
       (``doc/crossings.rst``): no wrong decision in 36 runs.
   * - R11
     - The threshold was found with the ripple on, so the staircase stopped on the lowest
       instantaneous threshold and the ripple run tested an easier overdrive.
     - medium
     - The ripple is stopped during the threshold staircase and starts for the pattern.
     - decide bench.
   * - D1
     - The ripple test gave each ripple phase one input polarity. 100 strobes at 10 MHz span
       exactly 33 periods of 3.3 MHz, so each phase is met once, and a kick that upsets only
       one polarity after one edge could fall on the polarity it cannot upset in every run.
     - medium
     - The 100 pattern strobes are followed by the same 100 inverted, and errors are counted
       over all 200.
     - decide bench.
   * - V1
     - Pin interference aliases to DC. C1 tracks the pin within nanoseconds and S1 opens at one
       point of FCLK, so a square at a harmonic of FCLK is sampled at the same phase every
       clock. A 100 mVpp square at 5 MHz on a pin 10 mV above VREF moved the filtered level by
       50 mV at tt and 1 MHz (alias bench on the first-cut filter).
     - high
     - Two RC sections ahead of S1 (164 kohm and 3 pF each, slow mode near 1.3 us). The pole fit
       leaves out the first 8 us after the step, where those sections are still settling.
     - alias_shift (project row, 5 mV at most, every corner, 1 MHz and 250 kHz, 2, 5 and
       16 MHz): 1.72 mV worst on the schematic. filter_corner and filter_dc_error in CI.
   * - V2
     - The residual's margin is thin on seeds other than CI's (1.9 mV at ff_hot). The
       StrongARM's tail step kicks the preamp outputs by about 0.2 V common mode on every
       strobe, and the DAC's steering nodes turn it into a differential that depends on the
       code and on CAL. At ff_hot the dynamic threshold sat 0.53 mV off the static one at code
       32 with CAL high and 0.30 mV with CAL low, so the half unit moved the threshold by 0.30
       mV instead of 0.53 mV.
     - high
     - An input stage in the latch (a 2/0.5 pair, 100 kohm loads, 2 uA from IPRE) takes the kick,
       and the latch gains the port IPRE. The cal and decide benches drive INP through the
       filter's output with C2. The dynamic and static thresholds then agree within 0.05 mV at
       codes 31 and 32 with CAL high and low.
     - ``make mismatch`` (12 seeds other than CI's at each corner, in ``doc/crossings.rst``):
       0.5 mV worst. residual_offset in CI with the preamp, DAC and latch extracted.

Review of the changes for V1 and V2
-----------------------------------

The filter gained its anti-alias stage and the latch an input stage and the port IPRE, so the
change went to one more reviewer, who had only the specification and the changed netlists. The
reviewer simulated the schematics at tt, at ss with high passives and ff with low passives
(both at -40 and 105 C, 1.62 and 1.98 V), at ff with high passives and ss with low passives.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - When the StrongARM resets, its input pair's channel charge lifts the input stage's
       outputs, held only by their 100 kohm loads, above the supply on every strobe: 3.15 V at
       ff, -40 C, 1.98 V (1.17 V above VDD), 2.76 V at tt. The stage NMOS then sees up to 2.45 V
       from drain to source. No decision failed.
     - medium
     - 50 fF of MIM on each stage output. The reviewer's trial gave a peak of 2.15 V (0.17 V above
       VDD) at that corner, an unchanged delay at ss and a settling time constant near 7 ns.
     - latch_delay (the latch's own configuration) and strobe_delay, extracted, with the
       capacitors drawn. The peak is not a row. It is recorded in ``doc/crossings.rst``.
   * - W2
     - The preamp's load drop at 105 C, 1.62 V, VREF 1.4 V, code 32 is 0.63 to 0.64 V at every
       process corner, against the plan's 0.6 V. The pair keeps 0.20 to 0.24 V above saturation,
       so nothing fails. The loads have since grown by 4% for gain at ss with low passives, which
       adds about 25 mV.
     - low
     - None in the circuit. The budget of 0.6 V is the plan's, and the case is held by the
       crossing runs instead.
     - decide and trim at 105 C, 1.62 V, VREF 1.4 V at three process corners
       (``doc/crossings.rst``).
   * - W3
     - Comments gave the kit's values wrongly: the stage loads are 100 kohm and its gain 2.1, the
       anti-alias resistors 164 kohm and the sections' poles near 120 kHz and 850 kHz.
     - low
     - Comments corrected.
     - Read against the netlists.

Held in the reviewer's runs: the filter corner within 7.5% at both clocks and five corners (fit
after 8 us), the DC error within 0.22 mV, a worst alias shift of 2.0 mV (ff, -40 C, 1.98 V, 2 MHz),
the stage's headroom (0.21 V on its tail at 105 C, 1.62 V, VREF 1.4 V), the delay at ss (0.92 ns
against 0.93 before), dynamic against static thresholds within 0.01 mV with CAL low at three
corners and codes 31 and 32, the kick on the preamp outputs (17 mV against 257 mV before) and on
its gates (2 mV against 36 mV), the supply current at tt (22.1 uA, analog blocks), no wrong
decision under ripple at 1.0 and 1.4 V common mode, and the stage's offset (0.6 mV referred to
the preamp input). The reviewer's noise estimate is 372 uVrms at tt, over the 300 uVrms stretch
target; the noise bench is still to be built.


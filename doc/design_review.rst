Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the
locked rows and the plan. Each finding below was worked through with a concrete failing case
and the plan was changed. A later review of the benches added D1, a review of the first cut V1
and V2, a review of the landed design X1 to X3, and a review of the plan beyond the
specification Y1 to Y5. The filter's repair had a review of its own (Z1 to Z3), and so did the
hysteresis and power-down (H1 to H9). The last column names the test or run that covers each
finding, or says that none does yet.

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
       devices in series. The project's row dac_midscale_dnl holds the DNL at every corner in the
       trim DAC's own configuration. The model's histogram (``make histogram``, 1000 draws from
       the block terms of 30 seeds at each corner, outside CI): worst residual 0.68 mV at tt,
       0.63 mV at ss_cold, 0.76 mV at ff_hot.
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


Review of the landed design
---------------------------

A reading review of every block, bench, layout plan and planted fault of the design with the
preamp, DAC and latch drawn, with about thirty runs beyond CI's, found the three faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Interference at the first harmonics of FCLK still aliased. With FCLK at 250 kHz a 100 mVpp
       square at 250 kHz moved the filtered level by 28.2 mV at tt and 33.4 mV at ff_hot, and one
       at 500 kHz by 12.2 mV. With FCLK at 1 MHz a square at 1 MHz gave 5.25 mV at ff_hot. The
       anti-alias poles (about 120 and 850 kHz) sat above 250 kHz.
     - high
     - C1 is split into two halves sampled on opposite phases of FCLK, which cancels the odd
       multiples, and the anti-alias resistance is four times higher at 250 kHz (Y2 below).
     - alias_shift in CI with 250 kHz, 500 kHz and 1 MHz added to its list, at both clocks and
       every corner, with the filter extracted: 1.86 mV worst (ff_hot, 500 kHz on the 250 kHz
       clock). filter_corner and filter_dc_error in CI.
   * - X2
     - Two comments disagreed with the circuit. The DAC's steering switches were said to be in
       triode, but they sit in saturation at every corner (VDS 0.15 to 0.57 V against VDSAT 0.05
       to 0.12 V at code 32), so each steering node follows its switch's gate, the path of the
       supply kick in R10. The latch's two stage capacitors are the same 5 x 5 um MIM and were
       given as 54 and 50 fF.
     - low
     - Comments corrected. The kit's model gives 53 fF for each capacitor at tt.
     - Read against the netlists.
   * - X3
     - The model bench failed in a checkout whose path has a capital letter. It wrote the Icarus
       image's absolute path into the ``d_cosim`` card, ngspice lowered its case, and the run
       gave "Unable to open input file", no DONE and "measure tdone out of interval".
     - medium
     - The model bench copies the image into its run folder under a lower-case name and names it
       relative to the folder, as signoff does for the decks.
     - ``tests/test_model_bench.py``: the logic in ``d_cosim`` under a folder named Mixed_Case
       reaches DONE through the copied image, and the same deck with the absolute path fails
       to open it.

Review of the plan beyond the specification
-------------------------------------------

One reviewer worked cases through the plan for the filter's repair, hysteresis, power-down and
CI's cost. Y2 and Y5 concern the filter's repair and CI's cost, Y1, Y3 and Y4 hysteresis and
power-down.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With EN low nothing refreshes C2, so on wake-up the filter holds the old pin level. With
       the pin at VREF - 100 mV, EN low, the pin moved to VREF + 5 mV and EN high, C2 must close
       105 mV to within 4 mV, 3.3 filter time constants, 28 us at 1 MHz and 111 us at 250 kHz,
       against 2 us. Leakage of 7.5 pA into 0.83 pF at 105 C also drifts C2 by up to 9 mV a
       millisecond.
     - high
     - With EN low both phases of the filter stay high (static gates, no current), so S1 and S2
       stay closed and C2 follows the pin through the anti-alias sections.
     - wake_up at every corner, with the pin moved by 100 mV while EN is low: the filtered level
       at EN's rise is printed beside the figure (within 1.2 mV of the pin after 10 us at 1 MHz).
   * - Y3
     - The bias and the DAC wake slower than the start-up bench shows. From zero current the
       DAC's correction was 72% at 1.0 us and 98% at 1.77 us, and 98% at 3.66 us with 40 more
       unit gates on IDAC, so a part with a 15 mV offset is still 7.5 mV off at 2 us. A
       calibration started at EN's rise votes inside the bias's overshoot, and EN falling
       mid-search with OUT held low makes every later vote low.
     - high
     - The DAC's units keep their gate charge through a power-down behind a hold switch that
       the logic closes 10 strobes after EN's rise, once the bias has settled. EN is synchronised
       to STROBEB, EN low returns a search to Idle, and a new search waits a charge count of 200
       strobes. The hysteresis groups share the held gate line. EN also cuts the start-up leg's
       pull-up.
     - wake_up at every corner with the code at 2 and 58 (offsets of 28 codes injected at the
       preamp outputs). logic_bench: EN falling and rising mid-search, mid-strobe, after
       DONE and with RST_N, each restarted search ending on the code of an uninterrupted one.
       bias_settling from EN's rise in the bias's own configuration.
   * - Y4
     - Hysteresis by DAC units moves with the unit's input-referred weight (0.99, 0.84 and 1.21
       mV at tt, ss_cold and ff_hot), so 10, 20 and 40 units land at -16% to +21% of nominal. A
       staircase in steps of a tenth of the width reads it up to 20% wide. Hysteresis off only
       while CAL is high leaves it on in reset, so a part above 10 mV never crosses the pre-trim
       ramp at setting 3.
     - medium
     - The groups are enabled only while DONE is high. The width is read statically with the
       steering forced each way, and on a staircase of a fiftieth of the width with OUT steering
       it.
     - hysteresis_width and hysteresis_off (static, every corner), hysteresis_switching and
       hysteresis_centre (after calibration, six seeds a corner). logic_bench: the enables low
       before DONE at every setting. One cal run at tt outside CI with setting 3 from power-up
       gave the pre-trim offset, code and strobes of the run at setting 0.
   * - Y2
     - A fixed anti-alias stage cannot meet FCLK's first harmonics and the corner together. The
       sections passed 0.42, 0.21 and 0.08 of a 100 mVpp square's fundamental at 250 kHz, 500
       kHz and 1 MHz. Sections 2.3 times slower in poly gave a corner error of 21.3% at ss_cold
       and 1 MHz, and in MIM the same would need 13.6 pF. Sampling on both FCLK edges cancels
       only the odd multiples.
     - high
     - Transmission gates short three quarters of each section's resistor at 1 MHz, so the
       sections' poles sit near 134 and 920 kHz at 1 MHz and near 34 and 235 kHz at 250 kHz.
       The logic sets the range (SLOW) from its count of strobes between FCLK edges. C1 is two
       50 fF halves sampled on opposite phases, so the sections need only attenuate the even
       multiples. The sections hold 4 pF of MIM in place of 6 pF.
     - alias_shift and filter_corner at both clocks and every corner in CI. The logic bench's
       range cases (logic_bench). ``robust_fclk`` outside CI, the whole IP with FCLK switched
       while running: SLOW followed 2.9 us after the change to 250 kHz and 1.2 us after the
       change back, and the filtered level rose without a dip.
   * - Y5
     - The cost goal failed its own reason. 100 CPU-minutes on a machine three times slower with
       2 cores is 150 minutes against CI's 120-minute cut.
     - medium
     - A goal of 80 CPU-minutes, with every cut costed in numbers and every tolerance changed
       for speed shown at tt to move no row's figure by more than a tenth of its margin.
     - ``.ci/run`` prints its CPU and wall time: 82.4 and 89.8 CPU-minutes in two clean-clone
       runs of nearly the same benches on 8 cores (12.1 and 13.7 minutes of wall time), against
       172 before. The goal of 80 is not reached, and the row stands in ``signoff/pending``. The
       README's cost table and its list of cuts.

Review of the filter's range and split sampler
----------------------------------------------

The filter's new stages and the logic's range detection went to one more reviewer, who had no
part in them and had the specification, the architecture and the changed netlist and RTL. The
reviewer simulated the schematic at tt, ss_cold and ff_hot and at crossing corners, with
throw-away decks for an FCLK of other duty cycles and rates, a range held through reset, a range
that toggles, and the range switch's resistance over the input range.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The logic cleared SLOW on reset, so at 250 kHz the filter ran in its fast range through
       the whole reset and for 2.3 to 5.8 us after the release. There a 500 kHz square moved C2
       by 13.7 mV at tt and 18.1 mV at ff_hot, and the error decayed with the filter's time
       constant after DONE. With RST_N held 150 us, the filtered level at DONE sat 7.2 mV below
       VREF at ff_hot with the pin 10 mV above it, and stayed below VREF for 18.7 us.
     - medium
     - Reset gives the slow range and a saturated count, so the range stays slow until a short
       FCLK period has been measured. At 1 MHz the filter is slow during reset and for up to
       2 us after the release.
     - logic_bench: SLOW high 1 ns after every reset and throughout it, and the cases
       range_reset_slow and range_reset_fast, whose resets end early in an FCLK period. The
       filter's slow range is the one alias_shift runs at 250 kHz.
   * - Z2
     - SLOW chattered for FCLK periods between 19 and 20 strobes (500 to 526 kHz), where the
       count alternates. At 513 kHz SLOW changed every FCLK period, and the charge of each change
       gave a DC error of 0.54 mV at ff_hot against 0.09 mV with SLOW held.
     - low
     - The range has hysteresis: slow from 24 strobes a period, fast from 16, held in between.
     - logic_bench: range_19p5_strobes (counts of 19 and 20 in turn, no change), and the cases
       at 16, 17, 23 and 24 strobes.
   * - Z3
     - Two ranges cover the two clocks of the datasheet and no more. In the slow range at 500 kHz
       the corner error is 12.4% at tt and 18.1% at ss, 105 C, 1.62 V. Interference at twice
       FCLK gives 5.05 mV at 550 kHz in the fast range and 6.61 mV at 125 kHz in the slow range,
       both at ff_hot. No requirement fails.
     - low
     - None in the circuit. The datasheet supports FCLK at 1 MHz and 250 kHz only, and says so.
     - The datasheet's operating conditions.

Held in the reviewer's runs: the sections' poles recomputed (130 and 910 kHz, 34 and 234 kHz,
with the pin's 10 kohm), the attenuation at twice FCLK (1.8 mV predicted at 500 kHz on the slow
range, 1.5 mV simulated at tt), interference at 750 kHz and 1.5 MHz on 250 kHz and at 3 and 4
MHz on 1 MHz (0.40 mV or less at tt), an FCLK duty of 45% (1.04 mV or less at the odd multiples,
2.28 mV at the even ones, ff_hot), twice FCLK at the crossing corners (2.46 mV worst), the DC error
in the slow range at 105 C (0.021 mV or less), SLOW changing while the filter settles (a dip of
0.0006 mV), the range switch from 1.0 to 1.4 V at every corner (9.3 kohm or less, 34.7 Mohm or
more when off) and the logic's count with FCLK stopped and resumed.

Review of hysteresis and power-down
-----------------------------------

The hysteresis and power-down went to a reviewer who had no part in them, with the
specification, the architecture, the plan's review and the changed netlists, RTL and benches.
The reviewer simulated the schematic at tt, ss_cold and ff_hot, with the project's benches and
throw-away decks for EN ahead of RST_N, EN low at power-up, a 10 ms power-down, a group enabled
on its own and the clocks left running with EN low, and ran the RTL with EN leading RST_N by 0
to 104 strobes. H1 and H2 changed the logic, H8 the latch's enable, and the rest the benches, the
rows or the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - EN rising even one strobe before RST_N's release started the search at once, on a gate
       line still charging: with EN 100 ns ahead the code was 0 at tt and ss_cold and 1 at
       ff_hot, against 11 for the same part released with the line charged. A reset with EN
       high preset the wake count to charged, whether or not EN had been low during it.
     - high
     - The wake count runs from EN's synchronised rise through a reset and reads as charged at
       200. A reset presets it only when it holds 200 or more, which after EN's rise takes the
       whole count and after power-up is the count's arbitrary value, so only a reset from
       power-up with EN high skips the wait, under the datasheet's rule for RST_N.
     - logic_bench: power_up_en_lead_1, _5 and _50 (EN high 1, 5 and 50 strobes ahead of the
       release), each ending 254 strobes after EN's rise on the uninterrupted code.
   * - H2
     - With EN low at power-up, a charge count of 100 strobes was short at ss_cold: the code was
       9 against 12 with the line charged. The line reached 0.650, 0.726 and 0.739 V 5, 7 and
       9.9 us after EN's rise, against about 0.77 V, with a time constant near 2 us.
     - high
     - A charge count of 200 strobes, 20 us. The datasheet asks for RST_N's release 20 us after
       VDD and EN are high, in place of 10 us.
     - logic_bench: the restarted searches wait 200 strobes. The datasheet's operating
       conditions. No transistor run of the 200-strobe count at ss_cold was made.
   * - H3
     - With EN low and STROBE and FCLK still running the IP drew 6.2 uA at tt (6.3 uA with RST_N
       high), against 6.4 nA with both stopped: the logic's registers, the range counter and the
       clock buffers keep switching.
     - medium
     - None in the circuit. The datasheet gives the power-down current with both clocks stopped
       and this figure with them running.
     - The datasheet. supply_off runs with both clocks stopped.
   * - H4
     - The static rows can hardly fail: setting 0 reads 0.0001 to 0.0003 mV with every group on
       VDD, and the static centre 0.005 mV at most by construction. The cal bench raises HYST
       after DONE, so a logic that enabled the groups in reset or during the search would pass
       every transistor row.
     - medium
     - The switching and centre rows read the width and centre with OUT steering the groups
       after a real calibration. The logic bench holds the enables low before DONE.
     - hysteresis_switching and hysteresis_centre, six seeds a corner. logic_bench. One cal run at
       tt outside CI with setting 3 from power-up.
   * - H5
     - The width's margin at ss_cold is thin: static errors of 16.5 to 17.4% against 25%, and on
       the staircase 32.0 mV (20%) on seed 1.
     - medium
     - None yet. The unit's weight follows kT/q over the corners, and a width that holds 25%
       with more margin needs groups whose current follows temperature the other way.
     - hysteresis_switching at every corner on six seeds.
   * - H6
     - At 105 C, 1.62 V and VREF 1.4 V setting 3 adds about 100 mV to one load's drop (757 to
       770 mV against 659 to 670 mV at setting 0, ss, tt and ff). The widths still hold (45.1 to
       46.5 mV).
     - low
     - None. The drop at setting 0 already exceeds the architecture's 0.6 V budget there.
     - Not covered: decide was not run at that corner with the hysteresis on.
   * - H7
     - The DAC's comment said that the units' gates keep their level through a power-down. They
       fall by 76 mV at tt and 99 mV at ff_hot within 0.2 us as the drains collapse, and come
       back as the drains recover. Leakage then moved the line by 2.6 mV in 10 ms at ff_hot.
     - low
     - The comment now says so.
     - wake_up after 10 us of power-down. No wake-up transient after a longer power-down was run.
   * - H8
     - The wake-up figure was set by the wake count (1.09 us at every corner and both codes), and
       OUT followed decisions on the VREF-shorted input for about 10 strobes after EN rose.
     - low
     - The latch follows DACEN, so OUT stays low until the DAC is back. The datasheet gives OUT
       as valid from DACEN's rise.
     - wake_up.
   * - H9
     - supply_off holds the logic in reset, not in the state after DONE. It measured 6.4 nA at
       tt and 1218 nA at ff_hot. The preamp's supply switch leaks 90 pA at ff_hot.
     - low
     - None. The logic's leakage does not depend much on its state, and a calibration in kit
       cells costs minutes of CPU.
     - supply_off and supply_off_hot, in reset.

Held in the reviewer's runs: the sense (after a high decision the threshold lay 16 to 20 mV
below VREF), the static widths at every corner (tt 2.9 to 3.9%, ss_cold 16.5 to 17.4%, ff_hot
15.2 to 16.4%), the staircase on the six seeds at tt (36.8 to 40.8 mV, centres 0 to 0.4 mV,
residuals 0.1 to 0.5 mV), a group enabled on its own (the gate line moved 0.13 mV and the outputs'
mean 0.07 mV at the input), and EN dropped mid-search on the transistors (OUT 0.7 uV or less,
CAL high and TRIM 100000 while EN was low, the same code after the restart).

Review of the documents after hysteresis and power-down
-------------------------------------------------------

A reading of the README and the datasheet against the circuits and the benches, with runs of
the extracted core and of the supply bench outside the project's benches, found three statements
that hold under fewer conditions than they give. None moves a row of the specification, so only
the documents changed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The documents said that a calibrated part wakes without a new calibration, with no bound
       on the power-down. With the DAC's gate line discharged at EN's rise, as after a
       power-down long enough to drain it, and DACEN and CAL driven as the logic drives them,
       decisions after DACEN rose were wrong until the line had recharged, at tt, ss_cold and
       ff_hot (extracted core). The same case after 10 us of power-down had none wrong.
     - medium
     - The README and the datasheet bound the wake-up without a calibration at 10 us of
       power-down, the longest simulated, and ask for a new calibration by RST_N after a longer
       one. Its search waits for the 200-strobe charge count.
     - wake_up after 10 us of power-down. No bench of the project runs a longer one.
   * - P2
     - The supply current comes from the kit's cell netlists for the logic, which carry no
       junction areas or wire loads. With the kit cells' junction areas and wiring taken from
       their extraction, the same bench drew clearly more at tt, within the limit.
     - low
     - The README's results row and the datasheet say that the figure understates the logic's
       switching current, and so does the datasheet for the current with the clocks running.
     - supply, on the kit's netlists. Not covered with the cells extracted.
   * - P3
     - The README gave the offset drift without the datasheet's condition that the latch's
       offset is left out. With the latch included the drift is larger, and still within the
       stretch goal.
     - low
     - The README's row carries the condition.
     - drift, without the latch.

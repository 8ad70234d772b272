elmcal datasheet
================

elmcal is a clocked comparator for a microcontroller pin on the 1.8 V core rail of SKY130. It
compares the pin, low-pass filtered by a switched-capacitor filter, with a reference VREF on
every rising edge of STROBE, and gives the result on OUT. After reset release it trims its own
input offset in 54 strobes, with no firmware, to within 2 mV. Two static inputs select a
hysteresis of 0, 10, 20 or 40 mV about the trimmed threshold, and EN powers the comparator down.
After a power-down of up to 10 us, the longest simulated, OUT is valid 10 strobes after EN rises
without a new calibration. A longer power-down keeps the trim code, but a new calibration must
end before OUT is used (see Hysteresis and power-down).

Block diagram
-------------

::

              elmcal_scfilt                            elmcal_preamp                 elmcal_latch
    PIN ─► RC ─ RC ─┬► S1a ─ C1a ─ S2a ─┬─► CAL mux ─► NMOS pair, poly loads ─┬─► input stage ─► StrongARM ─► SR ─► OUT
       (SLOW range) └► S1b ─ C1b ─ S2b ─┴ C2    ▲ VREF         ▲ tail           │                    ▲ STROBE
    FCLK ─► non-overlapping phases               │              │  elmcal_trimdac ┘ ◄─ TRIM[5:0], CAL │
                                                 │   elmcal_bias ─ IPRE, IDAC                        │
    RST_N, FCLK, EN, HYST ─► elmcal_cal (clocked by the falling STROBE edge) ◄── OUT ────────────────┘
                   └─► TRIM[5:0], CAL, DONE, SLOW, hysteresis group enables, DACEN

* The filter clocks 100 fF (C1) into 800 fF (C2). C1 is two 50 fF halves, one sampling the pin
  on each phase of FCLK and sharing into C2 on the other, which gives a sampled pole of
  (16/17)^2 = 0.886 a clock, against 8/9 for one share of 100 fF. The two samples lie half a
  clock apart, so interference at an odd multiple of FCLK cancels. Two RC sections ahead of the
  sampler attenuate the even multiples. Their resistance is four times higher at 250 kHz than
  at 1 MHz, so that their corner follows the filter's (poles near 134 and 920 kHz at 1 MHz, 34
  and 235 kHz at 250 kHz).
* The preamp is an NMOS pair in moderate inversion with poly loads, gain 8. During calibration
  its CAL mux puts VREF on both gates.
* The trim DAC steers 63 unit currents and a half unit between the preamp outputs. One code
  step is about 1 mV at the input.
* The latch has an input stage that keeps the StrongARM's kick off the preamp outputs, an SR
  latch that holds the decision for the whole strobe period, and the strobe buffer that clocks
  the logic.
* The calibration logic sets each trim bit from 5 down to 0 by a majority of seven decisions,
  with CAL high, then raises DONE. The search ends on the last code judged high, and the half
  unit moves the threshold half a step back when CAL falls, so the residual lies within half a
  step of zero.
* The logic also counts strobes between rising edges of FCLK, through a two-flop synchroniser,
  and sets the filter's range (SLOW): slow from 24 strobes a period (40 at 250 kHz), fast up to
  16 (10 at 1 MHz), held in between. Reset gives the slow range. This count runs on after DONE,
  so the range follows a change of FCLK, and it is the only part of the logic that switches
  after calibration.
* The hysteresis is three groups of 10, 10 and 20 units of the trim DAC's own size, on its gate
  line, which the decision steers whole to one preamp output: to OUTN after a high decision,
  which lowers the threshold, and to OUTP after a low one. Setting 1 enables 10 units, setting 2
  twenty and setting 3 forty, so the width is 10, 20 or 40 code steps, and the two thresholds
  lie half of it either side of the trimmed one. A group that is not enabled passes its current
  to VDD, so its drains stay biased and enabling it leaves the gate line alone. The logic enables
  the groups only while DONE is high and the part is awake, so neither the pre-trim reading nor
  the search sees them.
* EN low stops the bias with its start-up leg and cuts the supply of the preamp's load resistors
  at once. The logic's output DACEN falls with it: the latch holds its clock low and resets its
  SR latch, so OUT is low, and a switch opens between the DAC's reference and its units' gates,
  which keep their charge. Both phases of the filter stay high, so S1 and S2 stay closed and C2
  follows the pin through the anti-alias sections. The logic keeps TRIM and DONE, returns a
  search in progress to Idle, and raises CAL, so both preamp gates sit on VREF and the tail's
  restart cannot kick C2. When EN rises the bias restarts at once, and DACEN rises 10 strobes
  later (two in the synchroniser and a wake count of eight), when the bias has settled. Then
  the DAC's units see their reference again, CAL falls and decisions count. A search waits
  200 strobes after EN's synchronised rise, because a gate line that was never charged, or
  lost its charge, takes up to 20 us at ss_cold to charge from the bias's 1 uA.

Pins
----

============ ========= =============================================================
Pin          Direction Function
============ ========= =============================================================
VDD          supply    1.8 V core rail
VSS          supply    ground
PIN          input     comparator input, through the on-chip filter
VREF         input     reference, 1.0 to 1.4 V
STROBE       input     decision clock, 10 MHz; OUT follows each rising edge
FCLK         input     filter clock, 1 MHz or 250 kHz
RST_N        input     active low; calibration starts when it is released
EN           input     high to operate, low to power down; acts at once, and the logic synchronises it to STROBE
HYST1, HYST0 input     static hysteresis setting: 0 off, 1 10 mV, 2 20 mV, 3 40 mV total width
OUT          output    high when the filtered pin is above VREF
DONE         output    high once calibration has ended
TRIM0..TRIM5 output    trim code found by calibration, for test and characterisation
============ ========= =============================================================

Operating conditions
--------------------

================================ ================ ========================================================
Condition                        Range            Note
================================ ================ ========================================================
Supply VDD                       1.62 to 1.98 V   100 mVpp ripple at 3.3 MHz inside this range
Input and reference (VREF)       1.0 to 1.4 V     common mode of PIN and VREF
VREF source impedance            1 kohm or less   as simulated; VREF feeds the preamp's gate only
PIN source impedance             10 kohm          as simulated
Temperature                      -40 to 105 C
STROBE                           10 MHz, 50%      1 ns edges; calibration and decisions use the rising edge
FCLK                             1 MHz or 250 kHz 50% duty, may change while STROBE runs (see Robustness)
RST_N release                    20 us or more    after VDD is within range and EN is high, with STROBE running
EN low (power-down)              10 us or more    at 1 MHz, for C2 to follow a 100 mV step of the pin
EN low, waking without RST_N     10 us at most    the longest simulated; after a longer one, calibrate again
================================ ================ ========================================================

The filter's corner follows FCLK: 18.75 kHz at 1 MHz and 4.69 kHz at 250 kHz. OUT is valid
from 5 ns after a rising STROBE edge until the next one. DONE rises 54 strobes after RST_N is
released, and OUT is meaningful from then on.

The filter's range follows FCLK two to three FCLK periods after a change, counted in strobes, so
it holds while STROBE is stopped. At 1 MHz the filter stays in its slow range for up to 2 us after
RST_N is released. Other FCLK rates are not supported. In the slow range at 500 kHz the corner
is 12% off at tt, and interference at twice FCLK moved the filtered level by 5 to 7 mV at 125 and
550 kHz (ff_hot, schematic). The cancellation of the odd multiples relies on the duty cycle: at
45% they moved it by 1.0 mV at ff_hot (schematic), against 0.1 mV at 50%.

Hysteresis and power-down
-------------------------

The hysteresis's width follows the DAC's step, which follows kT/q, so it is narrower cold and
wider hot. The static widths come from the hyst bench, which nulls the preamp with the steering
forced each way at code 100000, and the switching widths from the cal bench, which reads both
thresholds on a staircase of 0.8 mV after calibration with OUT steering the groups, on the
nominal devices and six mismatch seeds a corner. All are from the CI run of commit 534eff1,
with every analog block extracted.

=========== ========== ========== ========== ==================== ==================
Corner      Setting 1  Setting 2  Setting 3  Setting 3, switching  Centre, switching
=========== ========== ========== ========== ==================== ==================
tt          9.61 mV    19.26 mV   38.85 mV   36.8 to 39.2 mV      0.8 mV or less
ss_cold     8.26 mV    16.56 mV   33.41 mV   31.2 to 33.6 mV      0.4 mV or less
ff_hot      11.52 mV   23.08 mV   46.56 mV   44.0 to 47.2 mV      0.4 mV or less
=========== ========== ========== ========== ==================== ==================

Setting 0 measured 0.0003 mV or less. The model gives the width as the group's unit count times
the DAC's mean step, 38.43 mV for setting 3 at tt against 38.85 mV from the transistors
(schematic, model bench).

EN acts on the analog blocks at once and on the logic through its synchroniser:

================================================ =========================================================
Event                                            Time
================================================ =========================================================
EN falls to analog current stopped, OUT low      at once, with or without STROBE
EN rises to the bias restarted                   0.87 us or less to 2% (bias_settling)
EN rises to DACEN high                           10 strobes (two in the synchroniser)
EN rises to OUT valid, after 10 us of EN low     10 strobes, at DACEN's rise
EN rises to the first of 20 right decisions      1.09 us at every corner, after 10 us of EN low (wake_up)
EN rises to a new search, when one is due        200 strobes after the synchronised rise
================================================ =========================================================

After a power-down of up to 10 us, the longest simulated, a calibrated part wakes without a
new calibration. The wake-up row injects an offset of 28 codes at the preamp outputs, so the
trim lands at code 2 or 58, holds EN low for 10 us, moves the pin 100 mV while EN is low, and
puts the pin 5 mV past VREF on the side that an unwoken DAC would get wrong. The filtered level
at EN's rise lay within 1.2 mV of the pin after 10 us of power-down at 1 MHz. The DAC's units
keep their gate charge behind the hold switch. Their gates dip by up to 100 mV while the drains
are down and come back as they recover.

A longer power-down keeps the trim code, but the units' gate line leaks behind the open hold
switch, by 2.6 mV in 10 ms at ff_hot (schematic, reviewer's run). The logic raises DACEN
10 strobes after EN rises whatever the length of the power-down, and only a new search waits
for the 200-strobe charge count. In a run of the extracted core outside the project's benches,
with the gate line discharged at EN's rise as after a power-down long enough to drain it, and
DACEN and CAL driven as the logic drives them, decisions after DACEN rose were wrong until the
line had recharged, at tt, ss_cold and ff_hot. After a power-down longer than 10 us, a new
calibration by RST_N must therefore end (DONE high) before OUT is used. Its search waits until
200 strobes after EN's synchronised rise, the charge count sized above for the line to recharge.
No recalibration after a long power-down was simulated.

With EN low and both clocks stopped the IP draws 6.8 nA at tt and 1.22 uA at ff_hot (supply_off,
the logic in the kit's cells and held in reset). With STROBE and FCLK left running, the logic's
registers and the clock buffers draw about 6.2 uA at tt (schematic, reviewer's run). That figure
also comes from the kit's cell netlists, which carry no junction areas or wire loads, so it
understates the logic's switching current.

The curve below shows OUT against a triangle at the preamp input at each setting, untrimmed.

.. figure:: figures/hysteresis_curve.png

   OUT against a triangle of 1 mV a strobe at the preamp input, code 100000, tt, every analog
   block extracted (``signoff sim signoff/elmcal.toml hyst_curve --corner tt --at
   hyst=0,1,2,3``, ``make datasheet``).

Electrical characteristics
--------------------------

The limits are the specification's. Figures are the worst over the corners tt (1.80 V, 27 C),
ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 105 C, passives low), with six fixed
mismatch seeds where the row asks for them, except where a row names its corner. They come
from the CI run (``signoff run``) named below the table, and the table is written from that
run by ``doc/datasheet_table.py``. The Source column says what each row's bench held. Every
analog block was extracted from its layout. The logic was co-simulated in Icarus or, in the
supply benches, simulated at transistor level from the kit's cell netlists, which carry no
junction areas or wire loads, so the supply current understates the logic's switching current.
The model's row compares the model, built on block runs, with the transistors' calibration.

.. include:: datasheet_table.rst

Curves
------

Each curve is drawn by ``doc/figures.py`` or ``model/histogram.py`` from runs that
``make datasheet`` and ``make histogram`` made outside CI on the circuits and benches of commit
f07c815, drawn by the scripts of commit 2a54a0d. Its circuits are those of the commit named in
the table's note. Of the benches that the curves use, only the delay bench differs: it now finds
its threshold from 2 mV steps, 0.03 uV off the 0.5 mV steps of the curve's runs. The latch, the
preamp, the bias and the DAC have since gained their power-down devices and the DAC its
hysteresis groups, which these curves do not hold. The hysteresis curve above is from commit
9371dfc.

.. figure:: figures/filter_step.png

   Filter step response from 1.1 to 1.2 V at both clocks, filter and preamp extracted, tt
   (``signoff sim signoff/elmcal.toml filter --corner tt --at fclk=1e6,2.5e5``): corner 18.59 kHz
   at 1 MHz and 4.66 kHz at 250 kHz.

.. figure:: figures/interference.png

   Shift of the mean filtered level under a 100 mVpp square on the pin, worst of four phases
   against FCLK, filter and preamp extracted, tt (``signoff sim signoff/elmcal.toml alias
   --corner tt --at fclk=1e6,2.5e5 --at finterference=0.25e6,...,32e6``). Every point is a
   multiple of 250 kHz, and of 1 MHz from 1 MHz up. The worst is 1.36 mV, at 500 kHz on the
   250 kHz clock. The odd multiples of FCLK cancel in the two halves of C1.

.. figure:: figures/trim_transfer.png

   Threshold against trim code with CAL low, and the DNL, nominal devices, extracted
   (``signoff sim signoff/elmcal.toml transfer --corner tt,ss_cold,ff_hot``).

.. figure:: figures/residual_histogram_tt.png

   Residual offset after calibration, model, tt. The model's terms are drawn from their spread
   over the block runs of 30 seeds, extracted (``make histogram``): worst 0.68 mV of 1000 draws.

.. figure:: figures/residual_histogram_ss_cold.png

   The same at ss_cold: worst 0.63 mV.

.. figure:: figures/residual_histogram_ff_hot.png

   The same at ff_hot: worst 0.76 mV.

.. figure:: figures/delay_overdrive.png

   STROBE to OUT delay against overdrive about the preamp's threshold at code 32, VREF 1.0 V,
   extracted (``signoff sim signoff/elmcal.toml delay --corner tt,ss_cold,ff_hot
   --at overdrive=2m,5m,10m,20m,50m``). The latch's own offset (about 1 mV at the input) is not
   trimmed in this bench, so the smallest overdrive is unequal on the two edges.

Robustness
----------

These cases go beyond the specification's rows. Each is a bench in ``benches/`` run at tt with
``make robustness`` outside CI on commit 443c293, with every analog block extracted.

* Pin from rail to rail (``robust_pin``, VREF 1.2 V). The pin and the filter's capacitors start
  at one level, calibration runs, and OUT is read on the 20 strobes after DONE. At 0, 0.3, 0.7,
  1.0 and 1.17 V OUT was low on all 20, at 1.23, 1.4, 1.7 and 1.8 V high on all 20, so the
  output does not reverse with the pin at either rail.
* FCLK switched while running (``robust_fclk``, the whole IP with its logic). The pin steps from
  1.1 to 1.2 V, FCLK changes from 1 MHz to 250 kHz 20 us later and back 50 us after that, each
  time in the middle of a clock phase. The logic raised SLOW 2.9 us after the change to 250 kHz
  and lowered it 1.2 us after the change back. The filtered level, averaged over 4 us (a whole
  period of both clocks), never fell below its highest value so far, and it ended 0.30 mV below
  the pin, the filter's DC error with the latch strobing.
* STROBE stopped for 10 us during calibration (``robust_strobe``, pin 30 mV above VREF). The
  logic simply waits, because it is clocked by the strobe: the search went on where it stopped,
  ended on the same code as without the pause (30), and OUT was high on the 20 strobes after
  DONE.
* RST_N pulsed during calibration (``robust_reset``, the logic as the kit's cells at transistor
  level, pin at VREF). RST_N fell for 300 ns 2.4 us after its first release, in the trial of
  bit 3. Through the pulse TRIM read 32 with CAL and DONE low; after the second release CAL
  rose, DONE rose 54 strobes later and the search ended on code 30, the code that the STROBE
  case found without a pause.

Layout
------

All five analog blocks are drawn by Magic scripts in ``layout/``, and every row of the whole IP
is simulated on their extracted layouts. The logic is not drawn with them yet. It goes through
the stock OpenROAD flow on its own (``make flow``).

.. figure:: figures/elmcal_scfilt.png

   Filter: 3 x 3 array of 100 fF positions, each two 50 fF units, with the two halves of C1 in
   the middle and C2 around them, the anti-alias capacitors on the left, the resistor snakes on
   top, and the switches, range switches and phase generator between them.

.. figure:: figures/elmcal_preamp.png

   Preamp: cross-coupled common-centroid input pair, interdigitated poly loads, tail units, and
   the loads' supply switch in three parts on the left.

.. figure:: figures/elmcal_trimdac.png

   Trim DAC: common-centroid array of unit sources, each two 0.5/20 um devices in series, with a
   dummy ring, the hysteresis groups' rows above it inside the same ring, and the steering, dump
   and hold switches beside the slices.

.. figure:: figures/elmcal_latch.png

   Latch: mirrored StrongARM with its input stage, SR latch and buffers, and the power-down
   devices in a band along the top.

.. figure:: figures/elmcal_bias.png

   Bias: NMOS core and PMOS mirror units interdigitated with dummies at both ends, the
   degeneration strips, the start-up leg together on the right and the MIM filter capacitor.

Filter area
-----------

The filter replaces a 20 kHz RC, and its capacitors and resistors take somewhat more area than
such an RC. Their sum is the drawn area of the devices in ``cells/elmcal_scfilt.spice``. The plain
RC is sized for least area in the same kit: with res_high_po at 0.35 um (about 1 kohm a micron)
and MIM at 2 fF/um2, a time constant of 1/(2 pi 20 kHz) = 7.96 us takes least area where the
resistor and the capacitor take the same, which gives 3.36 Mohm and 2.37 pF. That RC would drift
with the absolute resistance and capacitance, where the filter's corner is set by a ratio of
capacitors and the clock.

=========================== ============ ============ ============
Filter                      MIM (um2)    poly (um2)   sum (um2)
=========================== ============ ============ ============
elmcal_scfilt               2395         622          3017
  anti-alias sections       1971         622
  C1 and C2                 423
previous fixed sections     3388         115          3503
plain 20 kHz RC             1174         1180         2354
=========================== ============ ============ ============

The drawn filter, with its switches, range switches and phase generator, is 100.0 by 66.75 um
(6675 um2, signoff's ``elmcal_scfilt.area_um2``).

Crossings and mismatch
======================

CI runs every row at tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, passives high) and ff_hot
(1.98 V, 105 C, passives low). The runs below go further, to the crossings that the
specification's ranges allow, and to more mismatch seeds than CI's six. They are make targets
and are not part of CI. ``make crossings`` runs them from ``crossings/elmcal_crossings.toml``,
which adds the corners below to the project's configuration, and ``make mismatch`` runs the
calibration on 12 seeds at each CI corner. The start-up, filter and interference runs were
repeated on commit 443c293, with every analog block extracted, after the filter's repair and the
drawing of the filter and the bias. The DAC's and the trim span's runs were repeated when the
DAC's units became series pairs, with the preamp, the DAC and the latch extracted and the bias
from its schematic. The other runs stand from the design before those changes, with the
preamp, the DAC's single-device units and the latch extracted, and the bias and the filter
from their schematics. The logic's kit cells count as schematics, so signoff's tables call a
row with them "met on the schematic".

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_1v62_high
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_hot_1v62_low
     - ff
     - 1.62 V
     - 105 C
     - low
   * - tt_hot_1v62
     - tt
     - 1.62 V
     - 105 C
     - typical
   * - ss_cold_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_cold_low
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot_high
     - ff
     - 1.98 V
     - 105 C
     - high

Each line below gives the command (``signoff sim crossings/elmcal_crossings.toml`` is left
out, along with ``-j`` and ``--out``), what it covers and the worst figure. CROSSING stands
for ``--corner ss_hot_1v62_high,ff_hot_1v62_low,ss_cold_low,ff_cold_low,ff_hot_high``.

Block benches at the crossing corners
-------------------------------------

* ``startup CROSSING --at tramp=0,1e-6``, the bias: settles in 0.93 us or less (ss_hot_1v62_high,
  tramp 0) against 10 us, and against the 1 us of the bias's own row. IPRE runs from 0.97 uA
  (ff_cold_low) to 1.39 uA (ff_hot_1v62_low).
* ``filter CROSSING --at fclk=1e6,2.5e5``, the filter loaded by the preamp: corner error 4.2% or
  less (ff_hot_high, 1 MHz) against 15%, DC error 0.24 mV or less (ff_cold_low, 1 MHz) against
  1 mV.
* ``alias CROSSING --at fclk=1e6,2.5e5 --at finterference=5e5,2e6``, the filter under a 100 mVpp
  square at twice each clock, the worst frequencies in CI: 2.26 mV or less (ss_cold_low, 500 kHz
  on 250 kHz) against the project's 5 mV.
* ``preamp CROSSING``, the preamp's gain: 7.20 (ss_cold_low) to 8.39 (ff_hot_high) against the
  budget of 7 to 9. The first run, with 64 kohm loads, gave 6.94 at ss_cold_low. The loads grew
  by 4% (strips of 34.6 um in place of 33.25 um), and the preamp's own row in
  ``signoff/elmcal_preamp.toml`` holds the same window at CI's corners.
* ``dac CROSSING --samples 0``, the trim DAC alone: mid-scale DNL of -0.017 step or less
  (ff_cold_low), step 58.8 to 59.0 nA.
* ``trim CROSSING``, the trim span with preamp, DAC, bias and latch: shorter side 26.9 mV
  (ff_cold_low) against 20 mV, longer side 38.0 mV (ff_hot_1v62_low) against 45 mV. The tt-only
  window of 28.8 to 35.2 mV is printed as missed at these corners, where it does not apply.
* ``latch CROSSING``, the latch alone with 80 mV at its input: 1.59 ns or less (ss_cold_low)
  against 2.5 ns. The input stage's outputs peak 0.19 V above VDD at most (ff_cold_low, 2.17 V at
  1.98 V), where they reached 1.17 V above it before the 50 fF capacitors (review finding W1).
* ``delay CROSSING``, strobe to output at 10 mV overdrive and 1.0 V common mode: 1.59 ns or less
  (ss_cold_low) against 5 ns.

Decisions and trim at 105 C, 1.62 V, VREF 1.4 V (R3)
----------------------------------------------------

* ``decide --corner ss_hot_1v62_high,tt_hot_1v62,ff_hot_1v62_low --at vcm=1.4 --at
  ripple=0,0.1``: no wrong decision in 200 strobes at any of the three corners, with and without
  the ripple, nominal and on six seeds at each (the configuration's seed row comes along).
* ``trim --corner ss_hot_1v62_high,tt_hot_1v62,ff_hot_1v62_low --at vcm=1.4``: span 36.0 to 36.8
  mV, shorter side 35.4 mV, longer side 37.4 mV, so the pair stays in saturation with the
  preamp's load drop near 0.65 V (review finding W2).

Decisions under ripple on seeds (R10)
-------------------------------------

* ``decide --corner tt,ss_cold,ff_hot --samples 6 --at vcm=1.0,1.4 --at ripple=0.1``: no wrong decision in 200 strobes on any of the 36
  seed runs or the six nominal runs. The decide bench carries the DAC's supply kick at the
  seed's own code, which runs from 24 to 37 on CI's seeds.

Calibration from a supply ramp (R6)
-----------------------------------

* ``cal --corner tt,ss_cold,ff_hot --samples 0 --at tramp=1e-6 --at start=5e-6``, the supply
  ramped from zero in 1 us and RST_N released 10.1 us after it is good: DONE 54 strobes after release at every
  corner, code 30, residual 0.3 mV (tt, ss_cold) and 0.5 mV (ff_hot), as from a supply that is
  on from the start.

Trim DAC unit matching (R2)
---------------------------

* ``dac --corner tt,ss_cold,ff_hot --samples 30``, the DAC alone: mid-scale DNL sigma 0.083 step
  at tt, 0.092 at ss_cold and 0.076 at ff_hot, so the unit sigma (DNL sigma over the square root
  of 63) is 1.05%, 1.16% and 0.95%. The mean is -0.018 step at each corner, and the mean plus or
  minus 3 sigma reaches 0.27, 0.29 and 0.25 step against the 0.48 step that a 2% unit gives.
* Each unit is two 0.5/20 um devices in series. A single 0.5/20 um device gave 1.92%, 2.09% and
  1.75%, and the kit's models end at L = 20 um. A wider single device gains less than its area
  promises, because it moves toward weak inversion and its output conductance grows (0.015 to
  0.061 per volt of the unit current from W = 0.5 to 2 um at ss_cold). On the schematic, 2/20 um
  gave 1.89% at ss_cold, but the mean DNL moved to -0.10 step and the mean less 3 sigma to -0.55.

Residual on 12 seeds (V2)
-------------------------

``make mismatch`` runs ``signoff sim signoff/elmcal.toml cal --corner CORNER --samples 12 --seed
2`` at each CI corner. Seeds 20001 to 20012 are draws other than CI's six. The goal of 1 mV is
met at every corner. The residual is read on a staircase of 0.2 mV steps, so it lies on odd
tenths of a millivolt.

.. list-table:: Trim code and residual (mV) of each seed
   :header-rows: 1

   * - Seed
     - tt code
     - tt residual
     - ss_cold code
     - ss_cold residual
     - ff_hot code
     - ff_hot residual
   * - 20001
     - 29
     - 0.1
     - 29
     - 0.1
     - 29
     - 0.7
   * - 20002
     - 29
     - 0.1
     - 29
     - 0.3
     - 29
     - 0.5
   * - 20003
     - 28
     - 0.1
     - 27
     - 0.3
     - 28
     - 0.5
   * - 20004
     - 33
     - 0.1
     - 33
     - 0.3
     - 33
     - 0.3
   * - 20005
     - 34
     - 0.5
     - 35
     - 0.3
     - 34
     - 0.3
   * - 20006
     - 32
     - 0.1
     - 32
     - 0.1
     - 32
     - 0.1
   * - 20007
     - 32
     - 0.1
     - 32
     - 0.1
     - 32
     - 0.3
   * - 20008
     - 29
     - 0.3
     - 28
     - 0.1
     - 29
     - 0.1
   * - 20009
     - 27
     - 0.3
     - 26
     - 0.1
     - 28
     - 0.5
   * - 20010
     - 25
     - 0.1
     - 24
     - 0.3
     - 26
     - 0.1
   * - 20011
     - 30
     - 0.1
     - 30
     - 0.1
     - 30
     - 0.3
   * - 20012
     - 34
     - 0.5
     - 34
     - 0.1
     - 33
     - 0.1
   * - worst
     -
     - 0.5
     -
     - 0.3
     -
     - 0.7

The first cut, before the latch's input stage, reached 1.9 mV at ff_hot on such seeds.

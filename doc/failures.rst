Design failures
===============

Each failure met during design, with its cause and the fix. Figures are from schematic
simulations unless a line says that a block was extracted.

Latch
-----

* The threshold while strobing differed from the static threshold by an amount that depended on
  the trim code and on CAL (ff_hot, code 32: 0.53 mV with CAL high and 0.30 mV with CAL low; code
  31: -0.30 and -0.48 mV), so the half unit moved the threshold by 0.30 mV instead of its static
  0.53 mV. The review of the first cut had found residuals up to 1.9 mV at ff_hot on seeds
  other than CI's. Each strobe stepped the preamp outputs by about 0.2 V common mode, and the
  DAC's steering nodes on those outputs turned the step into a code-dependent differential.
  Giving the INN side a network like C2 changed nothing within the 0.05 mV resolution of the
  measurement once INP carried C2. An input stage in the latch (a 2/0.5 pair with 100 kohm loads
  and a 2 uA tail from IPRE) now takes the kick, and the two thresholds agree within 0.05 mV at
  both codes and both CAL levels. On 12 seeds other than CI's at each corner the residual is
  0.5 mV or less.
* The new input stage's outputs rose up to 1.17 V above VDD when the StrongARM reset (3.15 V at
  ff, -40 C, 1.98 V, found by the review of the change), because the input pair's channel charge
  lifted nodes held only by 100 kohm. Each output now carries 50 fF of MIM.

* The comparator showed about 4 mV of input-referred hysteresis in the whole path (a slow ramp
  flipped OUT at +2.5 mV going up and at -1.5 mV going down, tt), and the latch alone
  about 17.5 mV at its input. The StrongARM outputs drove NAND SR inputs directly, and the
  load of a NAND input depends on the state it holds. Inverters now sit between the
  StrongARM and a NOR SR latch, so both outputs see the same load at every decision. The
  hysteresis fell below 0.4 mV at the latch input.
* The latch offset sigma was 15 mV at its input (12 seeds, tt). The small regeneration NMOS
  devices dominated. They grew to 1.5/0.3 um and the input pair to 4/0.3 um, which gave 7.1 mV.

Filter
------

* Interference on the pin at a harmonic of FCLK moved the filtered level by 50 mV (alias bench on
  the first-cut filter at tt, FCLK 1 MHz, a 100 mVpp square at 5 MHz). C1 tracked the pin within
  nanoseconds and S1 opened at one point of FCLK, so the interference was sampled at the same
  phase every clock. Two RC sections (164 kohm of res_high_po and 3 pF of MIM each) now sit
  ahead of S1, and the worst shift over every corner, both clocks and 2, 5 and 16 MHz is 1.72 mV.
* With those sections the pole fit over the whole step read 10.4% low at tt and 13.1% low at
  ss_cold, both at 1 MHz. Two equal sections in a ladder have a slow mode of about 1.3 us, not
  0.5 us, and it bent the first samples after the step. The fit now leaves out the first 8 us and
  reads the settled pole, 6.8% low at tt. Most of what is left is the 330 kohm in series with the
  10 Mohm of the switched capacitor.
* Behind the new capacitors the DC error at ff_hot rose to 0.62 mV with S1's NMOS 0.3 um long. The
  capacitive source takes a different share of S1's channel charge than the bench's 10 kohm did.
  At minimum length the error is 0.09 mV or less at every corner and clock.
* The datasheet's interference sweep (tt, schematic, ``make datasheet``) went below the 2 MHz
  of the alias row. With FCLK at 250 kHz a 100 mVpp square at 250 kHz moved the filtered level
  by 28.2 mV and one at 500 kHz by 12.2 mV, and with FCLK at 1 MHz a square at 1 MHz gave 5.25
  mV at ff_hot. The RC sections' slow mode (about 1.3 us, 120 kHz) lay too close to FCLK's first
  harmonics. Sections slow enough for 250 kHz at every clock would slow the filter itself at 1
  MHz (21.3% corner error at ss_cold for sections 2.3 times slower). C1 is now two 50 fF halves
  sampled on opposite phases of FCLK, which cancels the odd multiples, and the sections'
  resistance is four times higher at 250 kHz, where the logic sets SLOW. The worst shift over
  250 kHz to 16 MHz, both clocks and every corner is then 2.0 mV on the schematic.
* The first range switches, a standard PMOS of 1.68/0.15 um beside the NMOS, were 62 kohm at 1.0
  V and ss_cold (a quarter of the section they short), and 4.2 um still gave 42 kohm. A low-Vt
  PMOS of 1.68/0.35 um gives 9.1 kohm or less over 1.0 to 1.4 V at every corner.
* The alias bench's phase of three quarters started with a quarter period of the square's low
  level before its first edge, which left a step on the anti-alias capacitors and read -1.0 mV
  (250 kHz square, 1 MHz clock, tt). A delay of half a period or more is now the inverted square
  with half a period less delay, so every phase starts periodic.
* Below FCLK (250 and 500 kHz on the 1 MHz clock) the alias bench still reads 0.3 to 0.5 mV,
  a start transient that decays with the filter's own time constant through the series
  resistance. The figure over-reports, and it stays in.
* The drawn filter's first layouts gave a DC error of 0.45 and 0.75 mV at tt, against 0.05 mV on
  the schematic. Runs of the extracted netlist with single couplings removed traced it to the
  couplings between each half of C1 and its switches' gate nets, where 3 aF of difference
  between the NMOS and PMOS gates gives 0.1 mV on OUT. The wiring at the switches is balanced to
  within 2 aF, which gives 0.16 to 0.29 mV over CI's corners.
* The drawn filter misses two parasitic budgets of the plan. Each half of C1 carries about 4 fF
  of wiring and neighbours against 2 fF, and OUT about 21 fF before the switch junctions and the
  preamp gate against 25 fF for all of them. The corner rows hold (2.7% worst extracted against
  5.9% on the schematic), because the added capacitance on C1 speeds the pole, which takes back
  the slowing of the anti-alias resistance.
* A coordinate off Magic's 5 nm grid (66.8425 um) silently lost the via cuts of one wire in the
  filter's first build. LVS caught the open. Coordinates are kept on the grid.

* The DC error was 1.26 mV at ff_hot with half-size dummies on both sides of both switches.
  The two dummies on the C1 node cancel each other in steady state, so most of the injection
  of S2 was left on OUT. The dummies now sit on OUT only, and the NMOS of S1 is 0.3 um long,
  which brought the error under 0.12 mV at every corner.
* The non-overlap gap was 16 ps at ff_hot. Two long inverters in each feedback path of the
  NOR latch of the phase generator set it to 230 ps or more.
* A leakage of about 3.7 pA off OUT that did not move with temperature was ngspice's default
  gmin of 1 pS across each junction. The filter bench sets gmin to 1e-15 so that the kit's
  diodes set the leakage.

Bias
----

* The first start-up leg injected into the NMOS diode and throttled itself to 0.13 uA, so
  charging the PMOS gates took 5 us. It now pulls the PMOS mirror gate and the PMOS cascode
  gate low directly.
* The core current moved 4% between 1.62 and 1.98 V through DIBL in the wide NMOS devices.
  NMOS cascodes fixed it.
* With the first cascode bias the PMOS units left saturation at ss_cold. A narrower and
  longer bias device keeps 0.25 V across them.
* With trapezoidal integration the output currents rang for microseconds after the start-up
  kick and read tens of percent off. The start-up bench integrates with gear.
* The first drawn bias settled in 1.084 us at ss_cold from the zero-current state, against the
  block's own row of 1 us (0.990 us on the schematic with its wire estimates). The pull-up of
  0.27 uA charged the kick net, and its 12 fF of drawn wiring held the start back. The start-up
  leg was drawn together, with the sense pair as one two-finger device (5 fF on kick), and the
  two pull-up devices are 10 um long instead of 20 um (0.55 uA), which gave 0.85 us.

Power-down and hysteresis
-------------------------

* The DAC's units first kept their gate voltage through a switch between IDAC and the drains
  of the 17 reference diodes, which EN opened. The wake-up took 3.6 us at tt, 3.9 us at ss_cold
  and 3.3 us at ff_hot (codes 0 and 63, block bench ``wake_blocks``), because the bias
  overshoots about 19 times on its restart and pushed the whole gate line, some 14 pF, 130 mV
  high, which then decayed with about 0.9 us. Closing the same switch later than EN alone still
  took 2.2 to 3.6 us. The units' gates now sit on their own net behind a hold switch that the
  logic closes 8 strobes after the synchronised EN, once the bias has settled, so the overshoot
  charges only the reference's own gates. The wake-up fell to 0.29 to 0.36 us in the block
  bench. A timer of 53 fF discharged by one unit, tried in place of the strobe count, fired at
  0.25 us because the overshoot discharged it too.
* Every whole-IP bench then started with the units' gate line nearly discharged (28 mV at the
  operating point, 0.74 V of 0.755 V only at 9 us). The co-simulated logic's outputs are low at
  the operating point, so the hold switch was open there. The logic's output is now active high
  (``dac_hold``) and inverted at the DAC's input, so a logic whose registers have not settled
  leaves the switch closed, and the line sits at its level from the operating point on.
* After a wake-up the filter's output rose by 20 mV and decayed over tens of microseconds
  (wake bench, tt), so decisions 5 mV below VREF came out high for the whole 4 us window. When
  the preamp's tail restarts, its source node rises by about 0.6 V and couples through the
  pair's gate capacitance into C2. The logic now raises CAL while the part is asleep or waking,
  so both gates sit on VREF and the kick goes into VREF's source. The filtered level then stays
  within 0.01 mV through the wake-up.
* Enabling the hysteresis groups after DONE kicked the units' gate line up by 31 mV, which
  decayed over several microseconds (cal bench, ss_cold), so the width read on the staircase was
  40.8 mV against 33.4 mV from the static bench, and the centre was off by 1.2 mV. A disabled
  group's drains had floated down to VSS, and the lower device of each stack took its channel
  charge from the gate line when they rose again. A disabled group's current now goes to VDD
  through a switch, so its drains stay biased. The staircase then read 33.6 mV at ss_cold, 39.2
  mV at tt and 47.2 mV at ff_hot, within 0.8 mV of the static widths, and centres of 0.4 mV or
  less. The dump costs the current of every group that is not enabled, up to 40 units or
  2.4 uA at tt, while EN is high.
* The preamp's supply switch at w=20 l=0.15 leaked 1.4 uA at ff_hot with EN low. At w=30
  l=0.25 it leaks 0.14 nA and drops 2.5 to 3.2 mV with EN high.
* The wake bench's first runs put the pin on the side that an unwoken comparator would also give,
  and passed at once (0.29 us) because OUT is held low through the power-down. Its offsets of 24
  and 28 codes also drove the calibration to codes 0 and 63, past the trim's reach. The final
  side now follows the sign of the injected offset, chosen from the trim transfer (a high code
  raises the threshold), so that an unwoken DAC reads wrong, and the offset is 28 codes,
  landing at codes 58 and 2 (extracted).
* The datasheet and the README first said that a calibrated part wakes without a new
  calibration, with no bound on the power-down, where the wake bench holds EN low for 10 us
  only. Behind the open hold switch the units' gate line leaks, and the logic raises DACEN
  10 strobes after EN rises however long EN was low. In a run of the extracted core outside the
  project's benches, with the line discharged at EN's rise, decisions after DACEN rose were wrong
  until the line had recharged. The documents now bound the wake-up without a calibration at
  10 us of power-down, the longest simulated, and ask for a new calibration by RST_N after a
  longer one. The circuit and the logic are unchanged.

Benches
-------

* The decide bench first ran its threshold search and its ripple pattern as two transients
  joined by alterparam and reset. The Icarus co-simulation of the logic runs once in an
  ngspice process and does not restart after reset, so the second pass ran without logic.
  Both passes now share one transient, and a sample-and-hold in the stimulus carries the
  threshold into the pattern.
* In a .control block ngspice reads ">" as output redirection where it is not inside
  parentheses, which made a comparison silently wrong in a latch bench. The benches use gt,
  lt and ge.
* The delay bench's DC sweep first found the threshold with the alternating stimulus at its
  first level (-10 mV), so the transient ran at 0 and -20 mV. The stimulus now has a DC
  value of 0.
* The cal bench's supply reading at the end of the run failed (out of interval) when the supply
  ramp was added, because the last time point lies just short of the stop time. The supply is
  read 10 ns earlier.
* CI's first run with the anti-alias filter counted 7 wrong decisions in the func bench at
  ss_cold. They were the first strobes of the low window, 6.5 us after the pin fell, where the
  filtered pin still sat 3.0 mV above VREF. The filter now answers a step about 1.3 us later and
  with a corner up to 8.5% low, and OUT was right to stay high. The pin's second step and the
  last two windows moved 4 us and 8 us later, so that every window starts 10 us after a step.
* The first alias bench averaged OUT over seven time constants of the filter, which took 250 s
  for one case at 1 MHz and would have taken about 17 minutes at 250 kHz. The filtered level
  settles to the mean of what C1 carries, so the bench now takes C1 as S1 opens once the
  anti-alias sections have settled, 24 s for a case at 1 MHz.
* In a run of the logic's kit cells alone at transistor level, the trapezoidal rule at a 1 ns
  step rang on the cells' internal nodes and flipped a counter register. The benches that run
  the logic as kit cells (supply, robust_reset) use Gear integration.
* The supply bench with the logic as kit cells took 27 minutes of CPU at tt with seven other
  runs on the machine, close to signoff's 30 minutes for a run. A reltol of 1e-3 in place of
  1e-4 cut the run to 11 minutes, but DONE did not rise before the averaging window, so the
  bench keeps 1e-4. It now uses KLU (about a quarter faster than the default solver on a
  1.5 us trial) and averages over two filter clocks after DONE instead of five.

Layout
------

* Bias: the first drawing of the power-down devices shorted pgate to ENB, because the extended
  pgate wire crossed the ENB line on the same metal2. That stretch of pgate is on metal3.
* Latch: the two halves of the clock driver's new supply net were not joined, so LVS did not
  merge xm4a/b and xm36a/b, and a poly gate pad sat 0.185 um from its neighbour against 0.21 um.
  A metal2 bar joins the halves, and the PMOS row moved up by 0.05 um.
* Trim DAC: with the units' gates on their own net behind the hold switch, 232 fF of the
  extracted wiring couple IDAC to the units' gate line, from the poly next to each reference
  unit. While EN is low IDAC falls and the line follows by a few mV, and comes back with IDAC
  before the hold switch closes, so the wake-up moved from 0.29 to 0.46 us in the block bench.
* Logic: the flow's detailed placement failed in clock-tree synthesis (DPL-0036) at 85%
  utilisation with the wake count's registers. The die grew from 60 to 68 um.

* Trim DAC: the first extraction gave 603 nets against 34, because devices made by
  ``magic::gencell_makecell`` after ``units microns`` had no contacts or metal. Each device is
  now generated once through ``magic::gencell`` and placed as copies with ``getcell``.
* Trim DAC: the mid-scale DNL on 30 seeds reached 0.50 step (mean plus 3 sigma) at ss_cold against
  the 0.48 step that a 2% unit gives, a unit sigma of 2.09%, with each unit one 0.5/20 um device.
  The kit's models end at L = 20 um, and wider devices gained little (1.89% at 2/20 um on the
  schematic), so each unit is now two 0.5/20 um devices in series, which gives 1.16% at ss_cold.
* Trim DAC: DRC LU.2 on the first drawing of the series units. A slot of two 20 um devices left
  the middle of the pair more than 15 um from the channel taps, so a tap strip now runs between
  the two devices of every slot.
* Preamp: DRC nwell.2a and hvi.5, where the generated PMOS wells reached 0.01 um below the painted
  well and left a 0.31 um notch. The PMOS switches were raised by 0.05 um.
* Preamp: DRC m2.2 at 0.05 um notches between 0.4 um via pads and a 0.3 um metal2 jumper. The
  jumper is drawn 0.4 um wide.
* Preamp: the first extraction gave 10.5 fF on each output and unequal coupling from the
  outputs to the gates (0.39 against 0.16 fF). Output tracks beside the gate contacts in one row
  each, drains on alternate sides, tracks that stop at their last via and output lines 1.4 um
  apart gave 8.3 to 8.8 fF and 0.17 and 0.19 fF.
* Latch: the first LVS found 35 nets against 24. A generated device with gate contacts on one
  side only is centred on its outline and not on its channel, so each sat 0.155 um (NMOS) or
  0.18 um (PMOS) off its wiring. The placement corrects for that shift.
* Latch: DRC m1.6 (metal1 area) on gate pads reached only through li, widened to 0.42 by 0.23 um,
  and li.3 where the mirrored half drew one output buffer's gate line over the other. Both buffer
  gates are drawn outside the mirrored half.
* Latch: the resistor snake extracted shorter than its segments (7 x 14.5 um gave 98.12 um). The
  segments are 14.77 um, which gives 100.01 um.
* The block benches of the analog configurations failed with an unknown ``elmcal_bias``, because
  such a configuration supplies only its own cell. They include ``cells/elmcal_bias.spice``.

Model
-----

* The first 1000-sample histogram at tt, drawn from six seeds' block terms, had a worst residual
  of 4.7 mV and 12 draws beyond 2 mV. Each DAC weight was drawn on its own, but over the seeds the
  weights move together with the bias current (and with the pair's Gm), so the independent draws
  made a DNL at mid-scale of more than a step that no seed has. The draws are now of nearly
  independent quantities (the mid-scale threshold, the step, each bit's share of the DAC, the
  half unit in steps, the latch's and the kick's shares), which gave 0.84 mV worst on the same
  six seeds and 0.65 mV on 30.
* The latch's offset in the model's block run came out 7.15 mV at its inputs with a 0.5 ns
  time step and 8.79 mV with 0.1 ns (tt, nominal), 0.2 mV at the preamp input. The bisection's
  transients keep 0.1 ns. The kick, read from 1 us transients, did not move between 1 ns and
  0.1 ns.
* The block run's .noise analysis stopped with "Too many iterations without convergence" when
  its input source had no AC value. The source now carries ``ac 1``, and the capacitance
  measurement that follows sets it back to zero.

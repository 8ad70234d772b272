Design failures
===============

Each failure met during design, with its cause and the fix. Figures are from schematic
simulations.

Latch
-----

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

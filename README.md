# elmcal

elmcal is a self-calibrating clocked comparator for a general-purpose SKY130 microcontroller
pin on the 1.8 V core rail. The pin passes through a switched-capacitor low-pass filter, a
resistively loaded NMOS preamplifier and a StrongARM latch strobed at 10 MHz. A 6-bit current
DAC in the preamp loads cancels the offset. After reset a SystemVerilog state machine shorts
the preamp inputs to the reference and finds the trim code by successive approximation with
majority votes, so no firmware is involved. The residual input offset is within 2 mV. Two
static inputs set a hysteresis of 0, 10, 20 or 40 mV about the trimmed threshold, and EN
powers the comparator down to nanoamps. The trim code is kept through a power-down. After one
of up to 10 us, the longest simulated, the comparator works again without a new calibration,
and after a longer one OUT must not be used until a new calibration has ended.

```
          elmcal_scfilt                                  elmcal_preamp                  elmcal_latch
PIN ─► RC ─ RC ─┬► S1a ─ C1a ─ S2a ─┬─ filtered ─► CAL mux ─► NMOS pair ─ res_high_po ─ OUT P/N ─► input stage ─► StrongARM ─► SR ─► OUT
   (SLOW range) └► S1b ─ C1b ─ S2b ─┴─ C2       ▲ VREF        │ tail         ▲                                      ▲ STROBE
FCLK ─► phases                                   │             │              │ elmcal_trimdac                       │
                                                 │   elmcal_bias ─ IPRE ──────┴──────────────────── IPRE ───┘        │
                                                 │             └─ IDAC ─► ◄── TRIM[5:0], CAL                         │
RST_N, FCLK, EN, HYST ─► elmcal_cal (SystemVerilog, clocked by STROBEB) ◄── OUT ─────────────────────────────────────┘
               └─► TRIM[5:0], CAL, DONE, SLOW, hysteresis group enables, DACEN
```

The filter samples the pin into two halves of C1, one on each phase of FCLK, and shares each
into C2 on the other phase. The two samples lie half a clock apart, so interference at an odd
multiple of FCLK cancels. Two RC sections ahead of the sampler attenuate the even multiples, and
their resistance is four times higher when FCLK runs at 250 kHz, so that their corner follows the
filter's. The logic picks that range (SLOW) from its count of strobes between FCLK edges. The
latch's input stage keeps the StrongARM's kick off the preamp outputs, where the DAC's steering
nodes would turn it into an offset that calibration cannot see. All five analog blocks are drawn
by Magic scripts in `layout/`. The scripts of the bias and the filter take their drawing
procedures from `layout/draw.tcl`.

The hysteresis is three groups of 10, 10 and 20 units of the trim DAC, which the decision steers
whole to one preamp output after DONE, so the two thresholds lie 5, 10 or 20 code steps either
side of the trimmed one. EN low stops the bias and the preamp's loads at once, holds OUT low and
closes the filter's switches so that C2 follows the pin. The DAC's units keep their gate charge
behind a switch that the logic closes again 10 strobes after EN rises, once the bias has
settled. After a power-down of up to 10 us, the longest simulated, the comparator is back
1.09 us after EN rises, without a new calibration. Behind the open switch the units' gate line
leaks (2.6 mV in 10 ms at ff_hot, schematic, reviewer's run), and the logic closes the switch
10 strobes after EN rises whatever the length of the power-down. In a run of the extracted core
outside the project's benches, with the gate line discharged at EN's rise as after a long
power-down, decisions after the switch closed were wrong until the line had recharged. After a
power-down longer than 10 us, a new calibration by RST_N must therefore end (DONE high) before
OUT is used. Its search waits until 200 strobes after EN's rise, a count sized for the line to
recharge from the bias's 1 uA at ss_cold. That wait was not simulated after a long power-down.

| Filter | Preamp | Trim DAC | Latch | Bias |
|---|---|---|---|---|
| ![filter](doc/figures/elmcal_scfilt.png) | ![preamp](doc/figures/elmcal_preamp.png) | ![trim DAC](doc/figures/elmcal_trimdac.png) | ![latch](doc/figures/elmcal_latch.png) | ![bias](doc/figures/elmcal_bias.png) |

The pictures are rendered from the built GDS by `layout/render.py` (`make layout-pictures`).

## Results

The figures below were made by `.ci/run` on a clean clone of commit 534eff1, with an empty HOME
and the shared folder beside it, on 8 cores: 155.6 CPU-minutes and 22.6 minutes of wall time, as
`.ci/run` printed them. Every configuration ended `SIGNOFF PASS`: the whole IP and the filter,
preamp, trim DAC, latch and bias on their own. `signoff run` ran every row at tt (1.80 V, 27 C),
ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 105 C, passives low), with six fixed
mismatch seeds where the row asks for them. The datasheet (`doc/datasheet.rst`) holds the same
run as its electrical table, written by `doc/datasheet_table.py`. The last column gives the
worst figure of the CI run of commit 7ed6028, before hysteresis and power-down.

All five analog blocks were simulated from their extracted layouts. The logic ran as Icarus
co-simulation behind kit buffers in the cal, decide, func, wake and model benches, and as its
Yosys netlist of the kit's cells at transistor level in the supply and supply_off benches. The
kit's cell netlists carry no junction areas or wire loads, so the supply current understates the
logic's switching current.
signoff's own table calls a row "met on the schematic" where its bench holds a cell with no
layout, and the kit's standard cells count as such, so the rows of those benches carry that
status.

| Row | Limit | Worst figure | Where | Before |
|---|---|---|---|---|
| Residual offset after calibration (6 seeds a corner) | 2 mV at most | 0.5 mV | ff_hot, seed 5 | 0.5 mV |
| Offset before calibration (reported) | none | -3.5 to 5.5 mV | over all seeds | -3.5 to 4.5 mV |
| Strobes from reset release to DONE | 64 at most | 54 | every corner | 54 |
| Wrong decisions at 5 mV, VCM 1.0 and 1.4 V, with and without ripple | 0 | 0 | every corner | 0 |
| Strobe to output delay at 10 mV, VCM 1.0 V | 5 ns at most | 1.70 ns | ss_cold | 1.59 ns |
| Filter corner error at 1 MHz and 250 kHz | 15% at most | 2.7% | ss_cold, 1 MHz | 2.7% |
| Filter DC error at 1.2 V | 1 mV at most | 0.33 mV | ff_hot, 1 MHz | 0.29 mV |
| Trim half-range at tt | 28.8 to 35.2 mV | 31.2 mV | tt | 31.2 mV |
| Trim reach, shorter side | 20 mV at least | 26.4 mV | ss_cold | 26.4 mV |
| Trim reach, longer side | 45 mV at most | 37.9 mV | ff_hot | 38.0 mV |
| Supply current, logic from the kit's cell netlists, which carry no junction areas or wire loads and so understate its switching current | 60 uA at most | 31.4 uA | tt | 27.5 uA |
| Whole IP, wrong decisions (tt row and corners row) | 0 | 0 | every corner | 0 |
| Bias settling, tramp 0, 1 us and 1 ms | 10 us at most | 0.86 us | ss_cold, tramp 0 | 0.85 us |
| Model's trim code against the transistors' (6 seeds a corner) | 1 at most | 1 | ss_cold, seed 3 | 1 |
| Logic bench failures, on the model's cases | 0 | 0 of 69 | RTL | 0 of 41 |
| Logic outputs unknown after reset | 0 | 0 | RTL | 0 |
| Logic routing violations, stock OpenROAD flow | 0 | 0 | sky130hd | 0 |
| Logic setup slack, 5% derate, 100 ns clock | 0 ns at least | 42.4 ns | slow corner | 42.2 ns |
| Logic hold slack, 5% derate | 0 ns at least | 0.206 ns | fast corner | 0.212 ns |
| Input-referred noise, estimate (stretch) | 300 uV at most | 200 uV | ff_hot | 202 uV |
| Offset drift, -40 to 105 C after calibration at 27 C, the latch's offset left out (stretch) | 1 mV at most | 0.049 mV | ff_hot | 0.049 mV |
| Filtered level shift under pin interference, 250 kHz to 16 MHz (project row) | 5 mV at most | 1.86 mV | ff_hot, 500 kHz on 250 kHz | 1.86 mV |
| Hysteresis width, settings 1 to 3, static (project row) | 25% at most | 17.4% | ss_cold, setting 1 | new |
| Hysteresis width, setting 0, static (project row) | 1 mV at most | 0.0003 mV | ff_hot | new |
| Hysteresis width, setting 3, OUT steering, 6 seeds a corner (project row) | 25% at most | 22% | ss_cold, seed 4 | new |
| Hysteresis centre, setting 3, 6 seeds a corner (project row) | 2 mV at most | 0.8 mV | tt, seed 4 | new |
| EN rise to the first of 20 right decisions, codes 2 and 58 (project row) | 2 us at most | 1.09 us | every corner | new |
| Supply current with EN low, clocks stopped, tt (project row) | 100 nA at most | 6.8 nA | tt | new |
| Supply current with EN low, clocks stopped, ff_hot (printed) | none | 1.22 uA | ff_hot | new |

The blocks' own configurations passed with zero DRC errors, an LVS match and their rows:

| Block | Row | Limit | Worst figure | Area |
|---|---|---|---|---|
| Filter | corner error from its step at 1 MHz | 15% at most | 2.2%, ff_hot | 6675 um2 |
| Preamp | differential gain | 7 to 9 | 7.31, ss_cold | 1604 um2 |
| Trim DAC | mid-scale DNL, mean and 3 sigma of 30 seeds a corner | 0.48 step at most | -0.27 step (mean less 3 sigma), ss_cold | 22088 um2 |
| Latch | delay with 80 mV at its input | 2.5 ns at most | 1.69 ns, ss_cold | 632 um2 |
| Bias | settling from zero current, from a 1 us ramp and from EN's rise | 1 us at most | 0.87 us, ss_cold, EN's rise | 2517 um2 |

The planted faults were caught: the bias's open start-up leg (bias_startup), the DAC's MSB
group at half its units (trim_span_typical), the logic's majority sense inverted (logic_bench),
the hysteresis's steering pair with its drains swapped (hysteresis_width) and the missing via on
a preamp input gate (lvs). The model's unit tests catch its own planted faults, a swapped latch
sign and a doubled DAC weight.

What is still open stands in `signoff/pending`, and CI prints that list.

## Use

| Command | What it does |
|---|---|
| `make` | builds the generated trim DAC netlist and the logic bench's cases (into `build/`, where signoff compares them with the committed ones), the Icarus model of the logic for `d_cosim`, the logic as kit cells for the supply bench, and the GDS of each drawn block from its Magic script |
| `make sim` | runs calibration and comparison at tt (`cal` bench), printing the pre-trim offset, the strobes to DONE, the code and the residual |
| `make test` | the CI run: builds from source, runs the unit tests, prints `signoff/pending`, then `signoff run` on every configuration in `signoff/` |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd into `build/flow`, with slack at the slow and fast corners |
| `make histogram` | the model's residual at each corner, 1000 draws from the block terms of 30 seeds, into `doc/figures/` (outside CI) |
| `make datasheet` | the runs behind the datasheet's curves (filter step, interference, trim transfer, hysteresis, delay) and the curves themselves, into `doc/figures/` (outside CI) |
| `make robustness` | the pin at levels from 0 V to VDD, FCLK switched while running, STROBE paused, RST_N pulsed during calibration, at tt (outside CI) |
| `make mismatch` | calibration on 12 mismatch seeds other than CI's at each corner, printing each seed's code and residual (outside CI) |
| `make crossings` | each block's bench at the corners beyond CI's, and the seed and supply-ramp runs of the design review, from `crossings/elmcal_crossings.toml` (outside CI) |
| `make cases` | rewrites the logic bench's cases from the model (`make blocks-tt` first refreshes the model's typical block terms they come from) |
| `make netlists` | refreshes the committed DAC netlist after its generator changes |
| `make layout-pictures` | renders the committed layout pictures from the built GDS |
| `make cost` | runs each bench of CI at tt, one after another, and prints its runs there and their CPU seconds, for the cost table below (outside CI) |

`JOBS` sets the cores of the targets outside CI (2 by default). The results of `make mismatch`
and `make crossings`, with the commands, are in `doc/crossings.rst`, and those of `make
robustness` in `doc/datasheet.rst`.

The project needs these tools on PATH: `signoff`, ngspice 45 with `d_cosim` and Icarus Verilog,
Magic with the sky130A PDK under `$PDK_ROOT`, Yosys (with its built-in slang reader), OpenROAD
and the OpenROAD flow scripts under `$FLOW_HOME`, GNU make and Python 3 with NumPy and
Matplotlib (`requirements.txt`). The layout pictures need a Python with the `klayout` module
(`$PYTHON_EXE`). `.ci/run` installs make and patch from Debian where they are missing and the
Python packages from PyPI, and stops if a tool of the machine is missing.

`signoff` is the sign-off tool of the project. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, and `SIGNOFF FAIL` that something else failed.

## Simulation cost

`.ci/run` prints its own CPU and wall time at its end. On a clean clone with 8 cores it took
155.6 CPU-minutes and 22.6 minutes of wall time for commit 534eff1, against 84.1 and 14.4 for
commit 7ed6028, before hysteresis and power-down. The goal is 80 CPU-minutes and 15 minutes of
wall time, because a machine three times slower with 2 cores must still finish within CI's 120
minutes, and it is not reached (`signoff/pending`).

Each bench's CPU time at tt comes from `make cost`, which runs the bench with signoff alone at
tt, for the runs that the rows ask for there. These were run side by side on the 8 cores of the
machine, on commit 534eff1, which inflates the CPU time: cal took 126 s there and 77 s alone on
an idle machine, and one decide run without ripple 91 s alone. The minutes in CI are the summed
durations of its run folders in the CI run of commit 534eff1, where 8 runs shared 8 cores; the
faults' runs are not in them.

| Bench | Runs at tt | CPU at tt, side by side (s) | Runs in CI | Minutes in CI |
|---|---|---|---|---|
| model | 1 | 160 | 18 | 41.6 |
| cal | 1 | 126 | 21 | 33.8 |
| decide | 4 | 557 | 12 | 32.7 |
| supply | 1 | 695 | 1 | 12.8 |
| func | 1 | 231 | 3 | 10.0 |
| wake | 2 | 183 | 6 | 7.2 |
| alias | 12 | 90 | 36 | 4.2 |
| supply_off | 1 | 118 | 2 | 3.3 |
| filter | 2 | 42 | 6, and 3 in the filter's configuration | 2.4 |
| logic_flow | 1 | not measured | 1 | 1.7 |
| drift | 1 | 27 | 3 | 1.0 |
| startup | 3 | 20 | 9, and 12 in the bias's configuration | 1.0 |
| delay | 1 | 76 | 1 | 0.7 |
| hyst | 4 | 19 | 12 | 0.4 |
| noise | 1 | 13 | 3 | 0.1 |
| trim | 1 | 10 | 3 | 0.1 |

The blocks' own configurations, the unit tests, the builds and the extractions take the rest.
The trim DAC's DNL row runs 30 seeds at each corner.

Hysteresis and power-down added cost in three ways:

* New benches: wake (6 runs of 20.2 us of the whole IP, the 9.5 us of power-down cheap because
  both clocks stop), supply_off (2 runs of 4 us with the logic in kit cells, the clocks stopped
  after 1 us), hyst (12 operating points) and one operating point in every model run.
* The cal bench reads the hysteresis's two thresholds after the residual staircase: 3.6 us more
  in each of its 21 runs, 30% of its length. Its figures feed the switching and centre rows on
  the six seeds that the residual row already runs, so these rows add no run.
* Every whole-circuit run holds the DAC's 40 hysteresis units (80 transistors), their switches
  and inverters and the hold switch, 96 transistors more in the DAC's 423. With the longer
  run, cal at tt went from 48 s to 77 s alone on an idle machine.

In CI the whole-circuit benches took 60 to 120% more minutes than in the run of 7ed6028 (model
25.7 to 41.6, cal 15.3 to 33.8, decide 19.5 to 32.7, supply 8.4 to 12.8). The extra transistors
and the longer cal runs explain part of that. One decide run alone took 91 s, where the mean of
the four at tt had been 92 s, so the rest of the rise in CI has not been traced here.

The cuts of the change before, each measured at tt on one run with its figures before and after:


* cal: the pre-trim ramp spans 12 mV either side in place of 30 mV, about twice the widest
  pre-trim offset on CI's seeds, and the residual staircase starts after the latest DONE that
  the strobe row allows. 15.7 us became 12.2 us, and 106 s became 83 s, with the same pre-trim
  offset, code, strobes and residual.
* decide: without ripple the pattern is the locked 100 strobes, because the inverted hundred
  answer the ripple case (D1), and the threshold staircase spans 2 mV either side in place of 3.
  29.2 us became 18.2 us without ripple and 28.2 us with it.
* The whole-circuit decks (cal, decide, func and the model's calibration) use KLU, device
  bypass, a 10 ns step limit and trtol 5, where ngspice cuts trtol to 1 for the whole circuit
  once it holds an XSPICE device. On cal alone KLU took 10% off, bypass 22% and the step limit
  18%. All four took a cal deck with a residual staircase of 0.01 mV steps from 146 s to 57 s and
  moved its threshold by 0.02 mV, where a tenth of the residual row's margin is 0.17 mV. trtol 7
  would have moved it by 0.11 mV, and was not taken.
* supply: device bypass and a 10 ns step limit took 566 s to 335 s and moved the current by
  2 nA.
* filter: the default charge tolerance in place of 1e-18 C took two runs from 178 s to 31 s and
  moved the DC error by 1 uV and the corner by 0.004%. The run ends 70 clocks after the step in
  place of 110, which moved the DC error by 0.05 mV and the corner by 0.008%.
* alias: five clocks of settling and one clock of samples at a harmonic (a whole period of the
  square below FCLK), in place of 5 us and four clocks, took the 12 runs at tt from 479 s to 341
  s. The default charge tolerance and device bypass took them to 79 s and moved the shifts by
  0.02 mV or less.
* model: the latch's bisection reads OUT 8 ns into the strobe, in place of 45 ns, which took the
  block runs from 51 s to 40 s with the same latch offset.
* drift sweeps temperature in 5 C steps against its level at 27 C, and delay finds its threshold
  from 2 mV steps. Both took about half the CPU time and gave the same figures to four digits.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the core and top levels (`elmcal_gates.spice` holds the top with the logic in kit cells), and the DAC generator |
| `layout/` | one Magic script a block, the drawing procedures that two of them share, and the picture renderer |
| `rtl/` | the calibration state machine and its co-simulation wrapper |
| `synth/` | the Yosys script that maps the logic to kit cells, and the step that writes it as a SPICE subcircuit |
| `flow/` | the logic's configuration and constraints for the stock OpenROAD flow, the script that runs it and the slack report |
| `model/` | the model of the calibration, its residual histogram and the generator of the logic bench's cases |
| `benches/` | ngspice testbenches, the filter's pole fit and the alias measurement |
| `signoff/` | the sign-off configurations (the whole IP and each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration of the runs outside CI |
| `tests/` | unit tests of the measurements, of the netlist step and of the model bench's image copy, their inputs in `tests/cases/`, the logic's testbenches in `tests/logic/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and the script of its curves, the design review table, the design failures, the crossings and mismatch record, and the figures |

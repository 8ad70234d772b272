# elmcal

elmcal is a self-calibrating clocked comparator for a general-purpose SKY130 microcontroller
pin on the 1.8 V core rail. The pin passes through a switched-capacitor low-pass filter, a
resistively loaded NMOS preamplifier and a StrongARM latch strobed at 10 MHz. A 6-bit current
DAC in the preamp loads cancels the offset. After reset a SystemVerilog state machine shorts
the preamp inputs to the reference and finds the trim code by successive approximation with
majority votes, so no firmware is involved. The residual input offset is within 2 mV.

```
          elmcal_scfilt                                  elmcal_preamp                  elmcal_latch
PIN ─► RC ─ RC ─┬► S1a ─ C1a ─ S2a ─┬─ filtered ─► CAL mux ─► NMOS pair ─ res_high_po ─ OUT P/N ─► input stage ─► StrongARM ─► SR ─► OUT
   (SLOW range) └► S1b ─ C1b ─ S2b ─┴─ C2       ▲ VREF        │ tail         ▲                                      ▲ STROBE
FCLK ─► phases                                   │             │              │ elmcal_trimdac                       │
                                                 │   elmcal_bias ─ IPRE ──────┴──────────────────── IPRE ───┘        │
                                                 │             └─ IDAC ─► ◄── TRIM[5:0], CAL                         │
RST_N, FCLK ─► elmcal_cal (SystemVerilog, clocked by STROBEB) ◄── OUT ───────────────────────────────────────────────┘
               └─► TRIM[5:0], CAL, DONE, SLOW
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

| Filter | Preamp | Trim DAC | Latch | Bias |
|---|---|---|---|---|
| ![filter](doc/figures/elmcal_scfilt.png) | ![preamp](doc/figures/elmcal_preamp.png) | ![trim DAC](doc/figures/elmcal_trimdac.png) | ![latch](doc/figures/elmcal_latch.png) | ![bias](doc/figures/elmcal_bias.png) |

The pictures are rendered from the built GDS by `layout/render.py` (`make layout-pictures`).

## Results

The figures below were made by `.ci/run` on a clean clone of commit 5bb0bfc, with an empty
HOME and the shared folder beside it, on 8 cores: 70.4 minutes of wall time, 68.9 of them in
the whole IP's spec check. Every configuration ended `SIGNOFF PASS`: the whole IP and the
preamp, latch and trim DAC on their own. `signoff run` ran every row at tt (1.80 V, 27 C),
ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 105 C, passives low), with six fixed
mismatch seeds where the row asks for them. The datasheet (`doc/datasheet.rst`) holds the same
run as its electrical table, written by `doc/datasheet_table.py`.

The preamp, the trim DAC and the latch were simulated from their extracted layouts, and the
bias and the filter from their schematics. The logic ran as Icarus co-simulation in the cal,
decide, func and model benches, and as its Yosys netlist of the kit's cells at transistor level
in the supply bench. signoff's own table calls a row "met on the schematic" as long as any
block in its bench is a schematic, so it gives that status to every analog row. The Source
column says what the row's bench held.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Residual offset after calibration (6 seeds a corner) | 2 mV at most | 0.7 mV | ff_hot, seed 1 | preamp, DAC and latch extracted |
| Offset before calibration (reported) | none | -6.5 to 5.5 mV | over all seeds | preamp, DAC and latch extracted |
| Strobes from reset release to DONE | 64 at most | 54 | every corner | preamp, DAC and latch extracted |
| Wrong decisions at 5 mV, VCM 1.0 and 1.4 V, with and without ripple | 0 | 0 | every corner | preamp, DAC and latch extracted |
| Strobe to output delay at 10 mV, VCM 1.0 V | 5 ns at most | 1.59 ns | ss_cold | preamp, DAC and latch extracted, bias schematic |
| Filter corner error at 1 MHz and 250 kHz | 15% at most | 8.5% | ss_cold, 1 MHz | filter schematic, preamp extracted |
| Filter DC error at 1.2 V | 1 mV at most | 0.091 mV | ff_hot, 250 kHz | filter schematic, preamp extracted |
| Trim half-range at tt | 28.8 to 35.2 mV | 31.3 mV | tt | preamp, DAC and latch extracted, bias schematic |
| Trim reach, shorter side | 20 mV at least | 26.4 mV | ss_cold | as above |
| Trim reach, longer side | 45 mV at most | 38.1 mV | ff_hot | as above |
| Supply current, logic as kit cells | 60 uA at most | 25.1 uA | tt | preamp, DAC and latch extracted, logic's kit cells at transistor level |
| Whole IP, wrong decisions (tt row and corners row) | 0 | 0 | every corner | preamp, DAC and latch extracted |
| Bias settling, tramp 0, 1 us and 1 ms | 10 us at most | 0.99 us | ss_cold, tramp 0 | schematic |
| Model's trim code against the transistors' (6 seeds a corner) | 1 at most | 1 | tt, seed 6 | model from block runs; preamp, DAC and latch extracted |
| Logic bench failures, on the model's 28 cases | 0 | 0 | RTL | Icarus |
| Logic outputs unknown after reset | 0 | 0 | RTL | Icarus |
| Logic routing violations, stock OpenROAD flow | 0 | 0 | sky130hd | routed layout |
| Logic setup slack, 5% derate, 100 ns clock | 0 ns at least | 42.8 ns | slow corner | routed layout, nominal RC |
| Logic hold slack, 5% derate | 0 ns at least | 0.215 ns | fast corner | routed layout, nominal RC |
| Input-referred noise, estimate (stretch) | 300 uV at most | 201 uV | ff_hot | preamp, DAC and latch extracted |
| Offset drift, -40 to 105 C after calibration at 27 C (stretch) | 1 mV at most | 0.052 mV | ff_hot | preamp, DAC and latch extracted |
| Filtered level shift under pin interference (project row) | 5 mV at most | 1.72 mV | ff_hot, 250 kHz, 2 MHz | filter schematic, preamp extracted |

The drawn blocks' own configurations passed with zero DRC errors, an LVS match and their rows.
The planted faults were caught: the bias's open start-up leg (bias_startup), the DAC's MSB
group at half its units (trim_span_typical), the logic's majority sense inverted (logic_bench,
28 failures of 28) and the missing via on a preamp input gate (lvs). The model's unit tests
catch its own planted faults, a swapped latch sign and a doubled DAC weight.

What is still open stands in `signoff/pending`, and CI prints that list.

## Use

| Command | What it does |
|---|---|
| `make` | builds the generated trim DAC netlist and the logic bench's cases (into `build/`, where signoff compares them with the committed ones), the Icarus model of the logic for `d_cosim`, the logic as kit cells for the supply bench, and the GDS of each drawn block from its Magic script |
| `make sim` | runs calibration and comparison at tt (`cal` bench), printing the pre-trim offset, the strobes to DONE, the code and the residual |
| `make test` | the CI run: builds from source, runs the unit tests, prints `signoff/pending`, then `signoff run` on every configuration in `signoff/` |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd into `build/flow`, with slack at the slow and fast corners |
| `make histogram` | the model's residual at each corner, 1000 draws from the block terms of 30 seeds, into `doc/figures/` (outside CI) |
| `make datasheet` | the runs behind the datasheet's curves and the curves themselves, into `doc/figures/` (outside CI) |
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

Whole-circuit runs are slower than the budget of 1 us of simulated time for every 5 s of CPU
(0.2 us per second) since the drawn blocks are extracted and the cal and decide benches carry
the filter at the preamp input. At commit fa501de one cal run at tt (15.7 us) took 136 s of CPU
(`signoff sim signoff/elmcal.toml cal --corner tt --samples 0`), 0.12 us per second, and one
func run at tt (36 us) took 268 s, 0.13 us per second. The supply bench, which runs the logic
as the kit's cells at transistor level, took 739 s for 8.5 us at tt alone (0.012 us per second;
`signoff sim signoff/elmcal.toml supply --corner tt --samples 0`) and 14 minutes of wall time
in CI beside the other runs, as long as the slowest decide and func runs. With the model's 18 runs and the supply bench added, CI took 70.4 minutes on a clean
clone of 5bb0bfc, against the 30 minutes it aims at. The shortfall stands on the pending
list.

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

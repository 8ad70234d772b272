# elmcal

elmcal is a self-calibrating clocked comparator for a general-purpose SKY130 microcontroller
pin on the 1.8 V core rail. The pin passes through a switched-capacitor low-pass filter, a
resistively loaded NMOS preamplifier and a StrongARM latch strobed at 10 MHz. A 6-bit current
DAC in the preamp loads cancels the offset. After reset a SystemVerilog state machine shorts
the preamp inputs to the reference and finds the trim code by successive approximation with
majority votes, so no firmware is involved. The residual input offset is within 2 mV.

```
          elmcal_scfilt                    elmcal_preamp                  elmcal_latch
PIN ─► S1 ─┬─ S2 ─┬─ filtered ─► CAL mux ─► NMOS pair ─ res_high_po ─ OUTP/OUTN ─► StrongARM ─► SR ─► OUT
          C1     C2            ▲ VREF        │ tail         ▲                        ▲ STROBE
FCLK ─► phases                 │             │              │ elmcal_trimdac         │
                               │   elmcal_bias ─ IPRE ──────┘ ◄── TRIM[5:0], CAL     │
                               │             └─ IDAC ─────────────┘                  │
RST_N ─► elmcal_cal (SystemVerilog, clocked by STROBEB) ◄── OUT ─────────────────────┘
         └─► TRIM[5:0], CAL, DONE
```

## Results

All figures come from schematic simulation in ngspice with the kit's models, junction areas
and estimated wire loads. No block is laid out yet, so none is extracted. They were made by
`signoff run signoff/elmcal.toml` at commit ee3d5cb, in `.ci/run` on a clean clone (10.6
minutes of wall time on 8 cores), at the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C,
passives high) and ff_hot (1.98 V, 105 C, passives low), with six fixed mismatch seeds where
the row asks for them.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Residual offset after calibration (6 seeds a corner) | 2 mV at most | 1.3 mV | ff_hot, seed 2 |
| Offset before calibration (reported) | none | -4.5 to 6.5 mV | over all seeds |
| Strobes from reset release to DONE | 64 at most | 54 | every corner |
| Wrong decisions at 5 mV, VCM 1.0 and 1.4 V, with and without ripple | 0 | 0 | every corner |
| Strobe to output delay at 10 mV, VCM 1.0 V | 5 ns at most | 1.15 ns | ss_cold |
| Filter corner error at 1 MHz and 250 kHz | 15% at most | 3.4% | ff_hot, 250 kHz |
| Filter DC error at 1.2 V | 1 mV at most | 0.089 mV | ff_hot, 1 MHz |
| Trim half-range at tt | 28.8 to 35.2 mV | 30.7 mV | tt |
| Trim reach, shorter side | 20 mV at least | 25.7 mV | ss_cold |
| Trim reach, longer side | 45 mV at most | 37.8 mV | ff_hot |
| Supply current, logic co-simulated | 60 uA at most | 20.0 uA | tt |
| Whole IP, wrong decisions (tt row and corners row) | 0 | 0 | every corner |
| Bias settling, tramp 0, 1 us and 1 ms | 10 us at most | 0.99 us | ss_cold, tramp 0 |

The rows of the model, the logic bench, the logic's reset test and its flow are not built yet.
They stand in `signoff/pending` with every other part that is still open, and CI prints that
list.

## Use

Two commands set up and check the IP:

| Command | What it does |
|---|---|
| `make sim` | builds the logic's co-simulation and runs calibration and comparison at tt (`cal` bench), printing the pre-trim offset, the strobes to DONE, the code and the residual |
| `make test` | the CI run: builds from source, runs the unit tests, prints `signoff/pending`, then `signoff run` on every configuration in `signoff/` |

`make` alone builds the generated trim DAC netlist (into `build/`, where signoff compares it
with the committed one), the Icarus model of the logic for `d_cosim`, and the GDS of each drawn
block from its Magic script in `layout/`. `make netlists` refreshes the committed DAC netlist
after its generator changes.

The project needs these tools on PATH: `signoff`, ngspice 45 with `d_cosim` and Icarus Verilog,
Magic with the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 with NumPy
(`requirements.txt`). `.ci/run` installs make and patch from Debian where they are missing and
the Python packages from PyPI, and stops if a tool of the machine is missing.

`signoff` is the sign-off tool of the project. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, and `SIGNOFF FAIL` that something else failed.

## Simulation cost

One whole-circuit cal run at tt (15.7 us of transient, core and logic without the filter)
took 74 s of CPU at commit ee3d5cb (`signoff sim signoff/elmcal.toml cal --corner tt
--samples 0`), which is 0.21 us of simulated time per CPU second. The budget is 1 us per 5 s
of CPU (0.2 us per second), so cal meets it. The func run, which adds the filter and its
1 MHz clock, took 181 s for 28 us (0.15 us per second) and misses it, which stands on the
pending list.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the core and top levels, and the DAC generator |
| `rtl/` | the calibration state machine and its co-simulation wrapper |
| `benches/` | ngspice testbenches and the filter's pole fit |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the pole fit, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design failures |

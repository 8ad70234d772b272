"""Offset calibration of elmcal, modelled from its blocks' simulated terms.

The preamp's outputs are held at their mid-scale level, where the DAC's bit currents, the
pair's and loads' offset current and the half unit add as currents:

    I(code, CAL) = I0 + sum_k b_k(code) W_k - (1 - CAL) Ih

I0 is the output current at code 0 with CAL high, W_k the current that bit k adds, Ih the
half unit that CAL steers. The input-referred threshold is then

    Vth(code, CAL) = -I / Gm + Vlatch / A - Vkick(CAL)

with Gm the preamp's transconductance, A its voltage gain, Vlatch the latch's offset at its
own inputs and Vkick the level that the latch's kick leaves on the preamp gates just before a
strobe. OUT is high when the input exceeds Vth. During calibration both gates sit on VREF, so
a decision is high when Vth < 0, plus the amplifier's noise. In use the filter's kT/C adds to
that noise.

A supply that moves by dV moves the threshold by

    dVth = S dV

with S the static sensitivity of the mid-scale threshold, read as the shift for 100 mV. It
leaves out the kick of a fast ripple edge on the DAC's steering nodes, which the decide bench
covers with the ripple on.

After DONE, hysteresis setting s enables H_s units of the DAC's unit size, which the decision
steers whole to one output. Flipping them moves the output current by 2 H_s Iu, and one code
step is 2 Iu, so the width is

    Vhyst(s) = H_s x sum_k W_k / (63 Gm)

and the two thresholds lie half of it either side of the calibrated one.
"""

import argparse
import math
import random
import statistics
import sys
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
BITS = 6
VOTES = 7
RESET_CODE = 0b100000
# votes for bit 5 - j are sampled at edges FIRST_VOTE + 8 j onwards, counted from release
FIRST_VOTE = 6
STROBES_PER_BIT = 8
DONE_EDGE = FIRST_VOTE + STROBES_PER_BIT * (BITS - 1) + VOTES
# FCLK periods of this many strobes or more put the filter in its slow range (40 at 250 kHz), of
# FAST_PERIOD or fewer in its fast range (10 at 1 MHz); reset gives the slow range
SLOW_PERIOD = 24
FAST_PERIOD = 16
STROBE_NS = 100
# DAC units that hysteresis settings 0 to 3 steer
HYSTERESIS_UNITS = (0, 10, 20, 40)


@dataclass
class Blocks:
    """Terms of one corner and seed, SI units, as printed by benches/model_blocks.sp."""

    transconductance: float    # Gm, A/V
    gain: float                # A, preamp outputs over input
    current_zero: float        # I0, A
    weights: tuple             # W_0 .. W_5, A
    half_unit: float           # Ih, A
    latch_offset: float        # Vlatch, V at the latch inputs
    kick_calibration: float    # V at the gates, CAL high
    kick_operation: float      # V at the gates, CAL low
    noise_amplifier: float     # preamp and latch input stage, V rms at the input
    output_capacitance: float  # C at the filter output, F
    supply_shift: float        # threshold shift for 100 mV of supply, V
    temperature: float         # C


NAMES = ("transconductance", "gain", "current_zero", "half_unit", "latch_offset",
         "kick_calibration", "kick_operation", "noise_amplifier", "output_capacitance",
         "supply_shift")


def read_blocks(lines, temperature):
    """Blocks from 'name = value' lines. A missing, repeated or unreadable term is an error."""
    values = {}
    wanted = set(NAMES) | {f"weight_{bit}" for bit in range(BITS)}
    for line in lines:
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        name = name.strip()
        if name not in wanted:
            continue
        if name in values:
            raise ValueError(f"block term {name} printed twice")
        try:
            value = float(text.split()[0])
        except (ValueError, IndexError):
            raise ValueError(f"block term {name} is not a number: {text.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"block term {name} is not finite")
        values[name] = value
    missing = sorted(wanted - values.keys())
    if missing:
        raise ValueError("block terms missing: " + " ".join(missing))
    if values["transconductance"] <= 0 or values["gain"] <= 0:
        raise ValueError("the preamp's transconductance and gain must be positive")
    weights = tuple(values.pop(f"weight_{bit}") for bit in range(BITS))
    if values["output_capacitance"] <= 0:
        raise ValueError("the filter output's capacitance must be positive")
    return Blocks(weights=weights, temperature=temperature, **values)


# EQUATIONS
def output_current(blocks, code, calibrating):
    """I(code, CAL) at the held outputs."""
    current = blocks.current_zero
    for bit in range(BITS):
        if code >> bit & 1:
            current += blocks.weights[bit]
    if not calibrating:
        current -= blocks.half_unit
    return current


def threshold(blocks, code, calibrating):
    """Vth(code, CAL), the input at which OUT changes."""
    kick = blocks.kick_calibration if calibrating else blocks.kick_operation
    return (-output_current(blocks, code, calibrating) / blocks.transconductance
            + blocks.latch_offset / blocks.gain - kick)


def ripple_shift(blocks, ripple):
    """Peak-to-peak threshold movement under a supply ripple of that peak-to-peak size, V."""
    return abs(blocks.supply_shift) / 0.1 * ripple


def step(blocks):
    """Mean threshold step of one code, V."""
    return abs(sum(blocks.weights)) / (2**BITS - 1) / blocks.transconductance


def hysteresis_width(blocks, setting):
    """Vhyst(s), the total hysteresis width of a setting, V."""
    return HYSTERESIS_UNITS[setting] * step(blocks)


def noise_ktc(blocks):
    """kT/C of the filter output, V rms."""
    return math.sqrt(BOLTZMANN * (blocks.temperature + 273.15) / blocks.output_capacitance)


def input_noise(blocks):
    """Input-referred noise in use, V rms."""
    return math.hypot(blocks.noise_amplifier, noise_ktc(blocks))


# SEARCH
def search(decide):
    """The logic's search: decide(code, edge) gives the decision sampled at that edge.

    Each bit from 5 down is set, one strobe is discarded, and a high majority of seven keeps it.
    """
    code = RESET_CODE
    for index, bit in enumerate(range(BITS - 1, -1, -1)):
        code |= 1 << bit
        first = FIRST_VOTE + STROBES_PER_BIT * index
        ones = sum(1 for edge in range(first, first + VOTES) if decide(code, edge))
        if 2 * ones < VOTES:
            code &= ~(1 << bit)
    return code


def filter_slow(strobes, slow):
    """The filter range that the logic picks for an FCLK period of that many strobes, from slow.

    A period of a whole number of strobes counts that number, any other the whole numbers on
    either side in turn. A count between the thresholds keeps the range.
    """
    if math.ceil(strobes) >= SLOW_PERIOD:
        return True
    if math.floor(strobes) <= FAST_PERIOD:
        return False
    return slow


def calibrate(blocks, rng):
    """Code that the model's calibration picks, with the amplifier's noise on each decision."""
    def decide(code, edge):
        noise = rng.gauss(0.0, blocks.noise_amplifier)
        return threshold(blocks, code, calibrating=True) < noise
    return search(decide)


def residual(blocks, code):
    """Threshold in use after calibration, V."""
    return threshold(blocks, code, calibrating=False)


# HISTOGRAM DRAWS
# The seeds' terms are correlated: the bias sets the pair's Gm and every DAC weight together.
# Draws are made of nearly independent quantities instead: the pre-trim threshold at mid-scale,
# the step, each bit's share of the DAC, the half unit in steps, and the latch's and kick's
# shares of the threshold.
def independent_terms(blocks):
    total = sum(blocks.weights)
    return {
        "midscale": threshold(blocks, RESET_CODE, calibrating=True),
        "step": step(blocks),
        **{f"share_{bit}": weight / total for bit, weight in enumerate(blocks.weights)},
        "half_unit": blocks.half_unit / total,
        "latch": blocks.latch_offset / blocks.gain,
        "kick_calibration": blocks.kick_calibration,
        "kick_operation": blocks.kick_operation,
    }


def from_terms(terms, template):
    """Blocks with the template's Gm, gain and noise that give these independent terms."""
    transconductance = template.transconductance
    total = -terms["step"] * (2**BITS - 1) * transconductance
    weights = tuple(terms[f"share_{bit}"] * total for bit in range(BITS))
    latch = terms["latch"]
    current_zero = (-(terms["midscale"] - latch + terms["kick_calibration"]) * transconductance
                    - weights[BITS - 1])
    return Blocks(transconductance=transconductance, gain=template.gain,
                  current_zero=current_zero, weights=weights,
                  half_unit=terms["half_unit"] * total, latch_offset=latch * template.gain,
                  kick_calibration=terms["kick_calibration"],
                  kick_operation=terms["kick_operation"],
                  noise_amplifier=template.noise_amplifier,
                  output_capacitance=template.output_capacitance,
                  supply_shift=template.supply_shift, temperature=template.temperature)


def spread(samples):
    """Mean and sigma of each independent term over block runs of several seeds."""
    table = [independent_terms(sample) for sample in samples]
    return {name: (statistics.fmean(row[name] for row in table),
                   statistics.stdev(row[name] for row in table)) for name in table[0]}


def residuals(samples, count, seed):
    """Residual thresholds in use of count model draws, V."""
    rng = random.Random(seed)
    spreads = spread(samples)
    template = samples[0]
    result = []
    for _ in range(count):
        terms = {name: rng.gauss(mean, sigma) for name, (mean, sigma) in spreads.items()}
        blocks = from_terms(terms, template)
        result.append(residual(blocks, calibrate(blocks, rng)))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("blocks", help="log with the block terms")
    parser.add_argument("--temperature", type=float, default=27.0)
    parser.add_argument("--seed", type=int, default=0)
    args = parser.parse_args()
    with open(args.blocks) as handle:
        blocks = read_blocks(handle, args.temperature)
    code = calibrate(blocks, random.Random(args.seed))
    print(f"model_code = {code}")
    print(f"residual_mv = {residual(blocks, code) * 1e3:.4f}")
    print(f"step_mv = {step(blocks) * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())

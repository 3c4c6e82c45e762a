"""Cases of the logic bench, each checked word by word against the correction model."""

import os
import random

import cocotb

from logicdrive import Player
from siacor.logicbench import (LATENCY, PERIOD, SEED, Sample, Scenario, code_centre, count_failures, encode,
                               quantize, rising, write_results)

PAIRS = [(0, 0), (0, 1), (1, 0)]

# RST_N released just after rising edge 1, so the logic runs from edge 4
START_RESET = (0, rising(1) + 2)
SHOWN = 8


def random_sample(rng):
    bits = [bit for _ in range(6) for bit in rng.choice(PAIRS)]
    return Sample(tuple(bits), rng.randrange(8))


def random_samples(rng, count):
    return [random_sample(rng) for _ in range(count)]


def edges_for(samples):
    return len(samples) + LATENCY


async def check(dut, name, scenario, extra_failures=0):
    results = os.environ["SIACOR_LOGIC_RESULTS"]
    write_results(results, name, 0, 0, completed=False)

    observed = await Player(dut, scenario).play()
    expected = scenario.expected()
    failures = count_failures(expected, observed) + extra_failures
    write_results(results, name, failures, len(expected), completed=True)

    wrong = [(edge, want, got) for edge, (want, got) in enumerate(zip(expected, observed)) if want != got]
    for edge, want, got in wrong[:SHOWN]:
        dut._log.error("%s: edge %d expected %s, DOUT %s", name, edge, want, got)
    assert failures == 0, f"{name}: {failures} words wrong"


@cocotb.test()
async def random_codes(dut):
    rng = random.Random(SEED + 1)
    samples = random_samples(rng, 400)
    await check(dut, "random_codes", Scenario(samples, [0] * edges_for(samples), [START_RESET]))


@cocotb.test()
async def ideal_codes(dut):
    codes = list(range(256)) + list(range(255, -1, -3))
    samples = [quantize(code_centre(code)) for code in codes]

    # the plan's own points, then the model's codes against the quantizer's
    points = {-0.8: 0, -0.21: 94, 0.003: 128, 0.19: 158, 0.79: 254}
    samples += [quantize(volts) for volts in points]
    codes += list(points.values())
    model_errors = sum(sample.code() != code for sample, code in zip(samples, codes))
    if model_errors:
        dut._log.error("ideal_codes: the model disagrees with the quantizer on %d codes", model_errors)

    scenario = Scenario(samples, [0] * edges_for(samples), [START_RESET])
    await check(dut, "ideal_codes", scenario, model_errors)


@cocotb.test()
async def bubbles(dut):
    rng = random.Random(SEED + 2)
    samples = []
    for index in range(96):
        # every comparator pair, the bubble (high without low) included, and every thermometer
        levels = [(rng.random() < 0.5, rng.random() < 0.5) for _ in range(6)]
        levels[index % 6] = (True, False)
        bits = [bit for high, low in levels for bit in encode(high, low)]
        samples.append(Sample(tuple(bits), index % 8))
    await check(dut, "bubbles", Scenario(samples, [0] * edges_for(samples), [START_RESET]))


@cocotb.test()
async def early_bits(dut):
    rng = random.Random(SEED + 6)
    samples = random_samples(rng, 200)

    # the comparators latch on p1e and p2e, which fall a few ns ahead of CLK, so a stage's bits
    # can change before the edge that opens their window; the capture edge must not care
    scenario = Scenario(samples, [0] * edges_for(samples), [START_RESET], bit_delay=-3)
    await check(dut, "early_bits", scenario)


def test_levels(edges, changes):
    """TEST per rising edge from (edge, level) changes."""
    levels, level = [], 0
    steps = dict(changes)
    for edge in range(edges):
        level = steps.get(edge, level)
        levels.append(level)
    return levels


@cocotb.test()
async def test_frames(dut):
    rng = random.Random(SEED + 3)
    samples = random_samples(rng, 110)
    edges = edges_for(samples)

    # frames start on even edges from 4; after the reset below, on odd edges from 65
    changes = [
        (12, 1), (20, 0),   # raised and lowered on the boundary
        (25, 1), (33, 0),   # raised and lowered off it
        (39, 1), (40, 0),   # one cycle off the boundary, never taken
        (44, 1), (45, 0),   # one cycle on it, one whole frame
        (48, 1),            # held through the reset
        (71, 0), (76, 1), (86, 0), (93, 1), (95, 0),
    ]
    resets = [START_RESET, (rising(55) + 60, rising(62) + 2)]
    scenario = Scenario(samples, test_levels(edges, changes), resets)

    starts = scenario.frame_edges()
    assert 12 in starts and 25 not in starts and 65 in starts and 76 not in starts and 93 in starts

    await check(dut, "test_frames", scenario)


@cocotb.test()
async def mid_reset(dut):
    rng = random.Random(SEED + 4)
    samples = random_samples(rng, 140)
    resets = [
        START_RESET,
        (rising(40) + 60, rising(43) + 2),   # low phase, three edges
        (rising(70) + 60, rising(71) + 2),   # a single edge
        (rising(100) + 10, rising(102) + 2), # high phase, before DOUT is read
    ]
    changes = [(80, 1), (91, 0)]
    scenario = Scenario(samples, test_levels(edges_for(samples), changes), resets)
    await check(dut, "mid_reset", scenario)


# RST_N rises this long after a rising edge of CLK, four of them within 2 ns of the edge
RELEASE_PHASES = [-2, -1, 1, 2, 24, 49, 51, 76]
SEGMENT = 16


def release_resets(phases, segment):
    """RST_N low from the low phase after edge n + segment - 2 until edge n + segment plus the phase."""
    resets, low = [], 0
    for number, phase in enumerate(phases):
        edge = segment * number + 2
        resets.append((low, rising(edge) + phase))
        low = rising(edge + segment - 2) + 60
    return resets


@cocotb.test()
async def release_phases(dut):
    results = os.environ["SIACOR_LOGIC_RESULTS"]
    write_results(results, "release_phases", 0, 0, completed=False)

    # no sample codes 0, so a code shown early or late never passes for the zeros of a filling pipeline
    rng = random.Random(SEED + 7)
    samples = []
    while len(samples) < SEGMENT * len(RELEASE_PHASES) + LATENCY:
        sample = random_sample(rng)
        if sample.code() != 0:
            samples.append(sample)

    resets = release_resets(RELEASE_PHASES, SEGMENT)
    scenario = Scenario(samples, [0] * len(samples), resets, unknown_in_reset=True)

    player = Player(dut, scenario, watch=True)
    observed = await player.play()
    expected = scenario.expected()
    failures = count_failures(expected, observed) + player.unknown

    # each release on its own: zeros until the first whole sample, then every code
    ends = [low for low, _ in resets[1:]] + [rising(len(expected))]
    for (low, release), end, phase in zip(resets, ends, RELEASE_PHASES):
        first = scenario.first_running(release)
        shown = first + LATENCY
        last = max(edge for edge in range(len(expected)) if rising(edge) < end)
        early = sum(got != 0 for got in observed[low // PERIOD:shown])
        wrong = sum(got != want for want, got in zip(expected[shown:last + 1], observed[shown:last + 1]))
        sampled = -(-(release - rising(0)) // PERIOD)
        dut._log.info("release_phases: RST_N rises %+d ns from an edge, edge %d samples it, logic runs from "
                      "edge %d, edge %d shows %s (model %d), %d words not 0 before it, %d of %d codes wrong",
                      phase, sampled, first, shown, observed[shown], expected[shown], early, wrong,
                      last + 1 - shown)
    dut._log.info("release_phases: %d unknown DOUT bits in %d looks", player.unknown, player.looks)

    write_results(results, "release_phases", failures, len(expected) + player.looks, completed=True)
    wrong = [(edge, want, got) for edge, (want, got) in enumerate(zip(expected, observed)) if want != got]
    for edge, want, got in wrong[:SHOWN]:
        dut._log.error("release_phases: edge %d expected %s, DOUT %s", edge, want, got)
    assert failures == 0, f"release_phases: {failures} words wrong or bits unknown"

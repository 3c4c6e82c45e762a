"""Reset test: DOUT bits never unknown from power-up, with unknown converter bits under reset."""

import os
import random

import cocotb

from logicdrive import Player
from logic_cases import random_samples, test_levels
from siacor.logicbench import SEED, Scenario, rising, write_results


@cocotb.test()
async def power_up(dut):
    results = os.environ["SIACOR_LOGIC_RESULTS"]
    write_results(results, "power_up", 0, 0, completed=False)

    rng = random.Random(SEED + 5)
    samples = random_samples(rng, 80)
    resets = [
        (0, rising(5) + 2),
        (rising(30) + 60, rising(33) + 2),
        (rising(50) + 10, rising(51) + 2),
        (rising(66) + 60, rising(67) + 2),
    ]
    changes = [(12, 1), (21, 0), (27, 1), (40, 0), (45, 1), (60, 0), (63, 1)]
    scenario = Scenario(samples, test_levels(len(samples), changes), resets, unknown_in_reset=True)

    player = Player(dut, scenario, watch=True)
    words = await player.play()
    wrong = sum(want != got for want, got in zip(scenario.expected(), words))
    dut._log.info("power_up: %d looks, %d unknown bits, %d words unlike the model",
                  player.looks, player.unknown, wrong)

    write_results(results, "power_up", player.unknown, player.looks, completed=True)
    assert player.unknown == 0, f"{player.unknown} unknown DOUT bits"

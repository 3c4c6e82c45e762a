from siacor import stimulus


def test_stretched_cycle_lengths():
    cycles = stimulus.settling_schedule([(-0.8, 0.8)])
    clock = stimulus.clock_points(cycles)
    total = sum(stimulus.PERIOD / 2 + low for _, low in cycles)
    assert clock[-1][0] == total
    assert cycles[-2] == (0.8, stimulus.STRETCHED_LOW)
    assert cycles[-1][1] == stimulus.PERIOD / 2


def test_input_holds_through_falling_edge():
    cycles = stimulus.settling_schedule([(-0.8, 0.26)])
    side = stimulus.input_points(cycles)
    # the stepped level is reached 6 ns after the last rising edge, per side half the differential
    assert side[-3][1] == 0.13
    assert side[-5][1] == -0.4
    rise = sum(stimulus.PERIOD / 2 + low for _, low in cycles[:-2])
    assert abs(side[-5][0] - (rise + 5e-9)) < 1e-12
    assert abs(side[-4][0] - (rise + 6e-9)) < 1e-12

"""Plays a scenario on siacor_logic with the converter's bit timing and reads DOUT."""

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.types import LogicArray

from siacor.logicbench import HALF, READ_DELAY, TEST_LEAD, rising

# stages that change their bits just after a falling edge and just after a rising edge,
# with how many samples each lags the one taken on the latest falling edge
AFTER_FALLING = [(1, 0), (3, 1), (5, 2)]
AFTER_RISING = [(2, 0), (4, 1), (6, 2)]
FLASH_LAG = 3

# at equal times, writes go ahead of reads
ORDER = {"reset": 0, "clock": 1, "bits": 2, "test": 3, "read": 4}


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


def word(value):
    return value.to_unsigned() if value.is_resolvable else None


class Player:
    """Drives one scenario from the current simulation time and keeps what DOUT showed."""

    def __init__(self, dut, scenario, watch=False):
        self.dut = dut
        self.scenario = scenario
        self.watch = watch
        self.words = []
        self.unknown = 0
        self.looks = 0

    def set_stage(self, stage, sample):
        b1 = getattr(self.dut, f"b1_{stage}")
        b0 = getattr(self.dut, f"b0_{stage}")
        if sample is None:
            b1.value = LogicArray("X")
            b0.value = LogicArray("X")
        else:
            b1.value = sample.bits[2 * stage - 2]
            b0.value = sample.bits[2 * stage - 1]

    def set_flash(self, sample):
        self.dut.t.value = LogicArray("XXX") if sample is None else sample.thermometer

    def look(self):
        self.looks += 1
        self.unknown += unknown_bits(self.dut.dout.value)

    def events(self):
        scenario = self.scenario
        events = []
        for half in range(2 * scenario.edges + 1):
            events.append((HALF * half, "clock", half % 2))
            events.append((max(0, HALF * half + scenario.bit_delay), "bits", half))
        for edge in range(scenario.edges):
            events.append((rising(edge) - TEST_LEAD, "test", edge))
            events.append((rising(edge) + READ_DELAY, "read", edge))
        for low, high in scenario.resets:
            events.append((low, "reset", 0))
            events.append((high, "reset", 1))
        return sorted(events, key=lambda event: (event[0], ORDER[event[1]]))

    def quiet(self, time):
        """Inputs are unknown while the converter powers up under reset."""
        return self.scenario.unknown_in_reset and self.scenario.reset_low(time, time)

    def drive_bits(self, half):
        scenario = self.scenario
        newest = half // 2
        quiet = self.quiet(HALF * half + self.scenario.bit_delay)
        if half % 2 == 0:
            for stage, lag in AFTER_FALLING:
                self.set_stage(stage, None if quiet else scenario.sample(newest - lag))
            self.set_flash(None if quiet else scenario.sample(newest - FLASH_LAG))
        else:
            for stage, lag in AFTER_RISING:
                self.set_stage(stage, None if quiet else scenario.sample(newest - lag))

    async def watch_changes(self):
        while True:
            await self.dut.dout.value_change
            await ReadOnly()
            self.look()

    async def play(self):
        dut, scenario = self.dut, self.scenario
        watcher = cocotb.start_soon(self.watch_changes()) if self.watch else None

        dut.rst_n.value = 0 if scenario.reset_low(0, 0) else 1
        dut.test.value = LogicArray("X") if self.quiet(0) else scenario.test[0]
        self.drive_bits(0)

        now = 0
        for time, kind, argument in self.events():
            if time > now:
                await Timer(time - now, unit="ns")
                now = time
            if kind == "clock":
                if self.watch and argument == 1:
                    self.look()
                dut.clk.value = argument
                if self.watch and argument == 1:
                    await ReadOnly()
                    self.look()
            elif kind == "bits":
                self.drive_bits(argument)
            elif kind == "test":
                dut.test.value = LogicArray("X") if self.quiet(time) else scenario.test[argument]
            elif kind == "reset":
                dut.rst_n.value = argument
            elif kind == "read":
                await ReadOnly()
                value = dut.dout.value
                self.words.append(word(value))
                if self.watch:
                    self.look()

        if watcher is not None:
            watcher.cancel()
        return self.words

import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from benches.lib.checks import Checks
from okasense import model, trim

PARAMETERS = model.load(os.environ["VIEW_PARAMETERS"])
CHANNELS = 4
PERIOD_NS = 1000
STEP_NS = 10                                  # the view's TIME_STEP_NS, so a step falls on every multiple
EDGE_LEAD_NS = round(model.FIRST_EDGE * 1e9)  # EN and RANGE change this long before a rising edge
TIMEOUT_US = 1000

# TOLERANCES
# The view switches its gates at their own times, and OUT is read after each 10 ns step with the 1 %
# crossing interpolated between two reads. One step covers that and the bank's leakage, which the
# model's timing leaves out and which moves the crossing by a few ns at 10 nA.
SETTLE_TOLERANCE_US = STEP_NS * 1e-3
# READY is the sequencer's own register, so it rises on the model's 1 us clock edge.
READY_TOLERANCE_US = 1e-3
# Each final is read at least 33 us after the last gate change, 15 time constants of the slowest loop
# (2.2 us at slow in 3.9 MOhm), which leaves about 1 uV of a 2.4 V step.
FINAL_TOLERANCE_V = 10e-6

WAKE_RECORD_US = 50
RANGE_RECORD_US = 40
SETTLED_US = 20  # from READY to a RANGE change
GAP_US = 2       # least time from one channel's out_driven falling to the next channel's EN


def now_ns():
    return get_sim_time("ns")


def offset(code):
    """The op-amp's offset at a trim code, which the view adds to OUT and the model's timing leaves out."""
    return PARAMETERS.offset + (code - trim.MIDDLE_CODE) * PARAMETERS.code_step


def final_out(current, range_hi, code):
    """Settled OUT, with the bank's leakage through the selected branch as model.channel_offset has it in 500 kOhm."""
    return model.VREF + offset(code) + (current + PARAMETERS.leakage) * model.transimpedance(PARAMETERS, range_hi)


def settling_us(samples, final, start_ns):
    """Microseconds from start_ns after which OUT stays within 1 % of final, interpolated between steps."""
    band = model.SETTLE_TOLERANCE * abs(final)
    outside = [index for index, (_, value) in enumerate(samples) if not abs(value - final) <= band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last + 1 == len(samples):
        return math.inf
    (time, value), (next_time, next_value) = samples[last], samples[last + 1]
    error, next_error = abs(value - final), abs(next_value - final)
    fraction = (error - band) / (error - next_error)
    return (time + fraction * (next_time - time) - start_ns) * 1e-3


def driven_channels(dut):
    bits = int(dut.out_driven.value)
    return [index for index in range(CHANNELS) if bits >> index & 1]


class Bench(Checks):
    # STIMULUS
    async def start(self, code=trim.MIDDLE_CODE):
        dut = self.dut
        self.en = 0
        self.range = 0
        dut.RST_N.value = 0
        dut.EN.value = 0
        dut.RANGE.value = 0
        dut.TRIM.value = code
        for index in range(CHANNELS):
            dut.channel[index].in_current.value = 0.0
        cocotb.start_soon(Clock(dut.CLK, PERIOD_NS, unit="ns").start())
        for _ in range(3):
            await RisingEdge(dut.CLK)
        dut.RST_N.value = 1
        await RisingEdge(dut.CLK)
        await Timer(STEP_NS, "ns")
        self.check(driven_channels(dut) == [], f"channels {driven_channels(dut)} driven after reset")

    async def before_edge(self):
        await RisingEdge(self.dut.CLK)
        await Timer(PERIOD_NS - EDGE_LEAD_NS, "ns")
        return now_ns()

    def set_en(self, index, level):
        self.en = self.en | 1 << index if level else self.en & ~(1 << index)
        self.dut.EN.value = self.en

    def set_range(self, index, range_hi):
        self.range = self.range | 1 << index if range_hi else self.range & ~(1 << index)
        self.dut.RANGE.value = self.range

    async def ready_rise(self, index):
        """Time at which READY of one channel next rises."""
        while True:
            await self.dut.READY.value_change
            if int(self.dut.READY.value) >> index & 1:
                return now_ns()

    async def record(self, index, span_us):
        """OUT of one channel read after each of the view's steps."""
        view = self.dut.channel[index]
        step_ps = STEP_NS * 1000
        await Timer(step_ps - get_sim_time("ps") % step_ps, "ps")
        samples = []
        for _ in range(round(span_us * 1e3 / STEP_NS)):
            await ReadOnly()
            samples.append((now_ns(), float(view.out_voltage.value)))
            await Timer(STEP_NS, "ns")
        return samples

    async def wake(self, index, current, range_hi):
        self.dut.channel[index].in_current.value = current
        self.set_range(index, range_hi)
        start_ns = await self.before_edge()
        self.set_en(index, 1)
        return start_ns


# WAKE
# The model's wake and range change leave out the offset, so OUT is compared with the offset taken off,
# and the model's wake starts that far below VREF.
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize((("range_hi", "current", "code"), [(1, 10e-9, 16), (1, 0.5e-6, 9), (0, 0.25e-6, 23)]))
async def wake(dut, range_hi, current, code):
    bench = Bench(dut)
    await bench.start(code)
    ready = cocotb.start_soon(bench.ready_rise(0))
    start_ns = await bench.wake(0, current, range_hi)
    samples = await bench.record(0, WAKE_RECORD_US)

    expected = model.wake(PARAMETERS, current, start=model.VREF - offset(code), range_hi=bool(range_hi))
    bench.near(samples[-1][1], final_out(current, range_hi, code), FINAL_TOLERANCE_V, "final OUT (V)")

    shifted = [(time, value - offset(code)) for time, value in samples]
    out_settle_us = settling_us(shifted, model.VREF + current * PARAMETERS.branch(range_hi).total, start_ns)
    ready_us = (ready.result() - start_ns) * 1e-3 if ready.done() else math.inf
    bench.near(out_settle_us, expected["out_settle_us"], SETTLE_TOLERANCE_US, "OUT within 1 % after EN (us)")
    bench.near(ready_us, expected["ready_us"], READY_TOLERANCE_US, "READY after EN (us)")
    bench.near(max(out_settle_us, ready_us), expected["wake_us"], SETTLE_TOLERANCE_US, "wake (us)")
    bench.finish()


# RANGE CHANGE
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(to_high=[True, False])
async def range_change(dut, to_high):
    current = 0.5e-6
    bench = Bench(dut)
    await bench.start()
    await bench.wake(0, current, not to_high)
    await bench.ready_rise(0)

    # the model's range change starts from a settled OUT, which READY alone does not give at slow
    await Timer(SETTLED_US, "us")

    start_ns = await bench.before_edge()
    bench.set_range(0, to_high)
    samples = await bench.record(0, RANGE_RECORD_US)

    code = trim.MIDDLE_CODE
    bench.near(samples[-1][1], final_out(current, to_high, code), FINAL_TOLERANCE_V, "final OUT (V)")
    shifted = [(time, value - offset(code)) for time, value in samples]
    settle_us = settling_us(shifted, model.VREF + current * PARAMETERS.branch(to_high).total, start_ns)
    bench.near(settle_us, model.range_change(PARAMETERS, current, to_high), SETTLE_TOLERANCE_US,
               "OUT within 1 % after RANGE (us)")
    bench.finish()


# SHARED ADC NET
class Net:
    """Checks the resolved net at every change of the driven bits or of the conflict flag."""

    def __init__(self, bench):
        self.bench = bench
        self.overlaps = 0

    async def monitor(self, overlap_allowed):
        dut = self.bench.dut
        while True:
            await First(dut.out_driven.value_change, dut.conflict.value_change)
            await ReadOnly()
            self.check(overlap_allowed)

    def check(self, overlap_allowed):
        dut, bench = self.bench.dut, self.bench
        driven = driven_channels(dut)
        net = float(dut.net_voltage.value)
        conflict = int(dut.conflict.value)
        if len(driven) > 1:
            self.overlaps += 1
            bench.check(overlap_allowed, f"channels {driven} driven at once")
            bench.check(conflict == 1 and math.isnan(net),
                        f"channels {driven} driven, conflict {conflict}, net {net}")
        elif driven:
            voltage = float(dut.channel[driven[0]].out_voltage.value)
            bench.check(conflict == 0 and net == voltage,
                        f"channel {driven[0]} alone driven, conflict {conflict}, net {net}, its OUT {voltage}")
        else:
            bench.check(conflict == 0 and math.isnan(net), f"no channel driven, conflict {conflict}, net {net}")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def break_before_make(dut):
    currents = [0.1e-6, 0.2e-6, 0.3e-6, 0.4e-6]
    ranges = [0, 1, 0, 1]
    bench = Bench(dut)
    await bench.start()
    for index, current in enumerate(currents):
        dut.channel[index].in_current.value = current
        bench.set_range(index, ranges[index])
    net = Net(bench)
    cocotb.start_soon(net.monitor(overlap_allowed=False))

    for index in range(CHANNELS):
        await bench.before_edge()
        bench.set_en(index, 1)
        await bench.ready_rise(index)

        # READY means OUT within 1 % of its final
        await Timer(PERIOD_NS, "ns")
        await ReadOnly()
        net.check(overlap_allowed=False)
        expected = final_out(currents[index], ranges[index], trim.MIDDLE_CODE)
        bench.near(float(dut.net_voltage.value), expected, model.SETTLE_TOLERANCE * abs(expected),
                   f"net with channel {index} READY (V)")

        # break before the next channel makes
        await bench.before_edge()
        bench.set_en(index, 0)
        await dut.out_driven.value_change
        await Timer(GAP_US * 1e3 / 2, "ns")
        await ReadOnly()
        bench.check(driven_channels(dut) == [] and math.isnan(float(dut.net_voltage.value)),
                    f"net {float(dut.net_voltage.value)} with channels {driven_channels(dut)} driven in the gap")
        await Timer(GAP_US * 1e3 / 2, "ns")

    bench.check(net.overlaps == 0, f"{net.overlaps} overlaps")
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def two_drivers(dut):
    bench = Bench(dut)
    await bench.start()
    for index in (2, 3):
        dut.channel[index].in_current.value = 0.3e-6
    net = Net(bench)
    cocotb.start_soon(net.monitor(overlap_allowed=True))

    await bench.before_edge()
    bench.set_en(2, 1)
    await bench.ready_rise(2)

    # channel 3 wakes while channel 2 still drives
    await bench.before_edge()
    bench.set_en(3, 1)
    while driven_channels(dut) != [2, 3]:
        await dut.out_driven.value_change
    await ReadOnly()
    bench.check(int(dut.conflict.value) == 1, "two drivers not flagged")
    bench.check(math.isnan(float(dut.net_voltage.value)), f"net {float(dut.net_voltage.value)} with two drivers")

    await Timer(PERIOD_NS, "ns")
    bench.set_en(2, 0)
    while driven_channels(dut) != [3]:
        await dut.out_driven.value_change
    await ReadOnly()
    bench.check(int(dut.conflict.value) == 0, "conflict still flagged with channel 3 alone")
    bench.check(net.overlaps > 0, "the monitor saw no overlap")
    bench.finish()

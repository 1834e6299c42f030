import math
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from benches.lib.checks import Checks
from okasense import measure, model, trim

PARAMETERS = model.load(os.environ["VIEW_PARAMETERS"])
CHANNELS = 4
PERIOD_NS = 1000
STEP_NS = 10                                  # the views' TIME_STEP_NS
EDGE_LEAD_NS = round(model.FIRST_EDGE * 1e9)  # EN and CH change this long before a rising edge
TIMEOUT_US = 2000
MAX_EDGES = 200
SEED = 4

# CHANNELS
# Channel 0 to 1 is the switch of the tia4 row, 0.5 uA to 10 nA in 3.9 MOhm.
CURRENTS = (0.5e-6, 10e-9, 4e-6, 0.25e-6)
RANGES = (1, 1, 0, 0)
CODES = (16, 9, 23, 12)

# ADC
DONE_WIDTHS_NS = (20, 500, 3000)
CONVERT_PS = (1_000_000, 4_000_000)  # drawn in ps, so DONE falls at any phase of the clock
ROUNDS = 2
SAMPLE_TOLERANCE = 1e-3  # of the model's final OUT
LEAST_GAP_NS = 1000      # from one channel's out_driven falling to the next one's rising

# CHANNEL SWITCH
# As in benches/view, one view step covers the 1 % crossing interpolated between reads, and READY rises
# on a clock edge.
SETTLE_TOLERANCE_US = STEP_NS * 1e-3
READY_TOLERANCE_US = 1e-3
SETTLED_US = 20   # from READY to the switch, so that the old channel has settled
RECORD_US = 40


def now_ns():
    return get_sim_time("ns")


def channels_of(bits):
    return [index for index in range(CHANNELS) if bits >> index & 1]


def final_out(channel):
    return model.settled_out(PARAMETERS, CURRENTS[channel], bool(RANGES[channel]), CODES[channel])


class Bench(Checks):
    # STIMULUS
    async def start(self, ch=0, scan=0, codes=CODES):
        dut = self.dut
        dut.RST_N.value = 0
        dut.EN.value = 0
        dut.CH.value = ch
        dut.SCAN.value = scan
        dut.DONE.value = 0
        dut.RANGE.value = sum(level << index for index, level in enumerate(RANGES))
        for index in range(CHANNELS):
            dut.channel[index].current.value = CURRENTS[index]
            dut.channel[index].code.value = codes[index]
        cocotb.start_soon(Clock(dut.CLK, PERIOD_NS, unit="ns").start())
        for _ in range(3):
            await RisingEdge(dut.CLK)
        dut.RST_N.value = 1
        await RisingEdge(dut.CLK)
        await Timer(STEP_NS, "ns")

    async def before_edge(self):
        await RisingEdge(self.dut.CLK)
        await Timer(PERIOD_NS - EDGE_LEAD_NS, "ns")
        return now_ns()

    async def wait_ready(self):
        for _ in range(MAX_EDGES):
            await ReadOnly()
            if self.dut.READY.value == 1:
                return now_ns()
            await First(self.dut.READY.value_change, self.dut.CLK.rising_edge)
        return math.inf

    async def pulse_done(self, width_ns):
        self.dut.DONE.value = 1
        await ReadOnly()
        self.check(self.dut.READY.value == 0, "READY did not fall in the time step of DONE")
        await Timer(width_ns, "ns")
        self.dut.DONE.value = 0


# SHARED OUT
class Net:
    """Checks OUT, the views' out_driven and READY at every change of any of them."""

    def __init__(self, bench):
        self.bench = bench
        self.driver = None   # channel that drove last
        self.off_ns = None   # time since when no channel drives
        self.gaps_ns = []

    async def monitor(self):
        dut = self.bench.dut
        signals = (dut.driven, dut.conflict, dut.out_voltage, dut.out_driven, dut.READY, dut.READY_CH)
        while True:
            await First(*(signal.value_change for signal in signals))
            await ReadOnly()
            self.check()

    def check(self):
        dut, bench = self.bench.dut, self.bench
        driven = channels_of(int(dut.driven.value))
        out = float(dut.out_voltage.value)
        bench.check(len(driven) <= 1 and dut.conflict.value == 0,
                    f"channels {driven} driven at once, conflict {dut.conflict.value}")
        bench.check(dut.out_driven.value == int(bool(driven)), f"out_driven {dut.out_driven.value} with {driven}")

        if not driven:
            bench.check(math.isnan(out), f"no channel driven, OUT {out}")
            if self.off_ns is None:
                self.off_ns = now_ns()
        elif len(driven) == 1:
            channel = driven[0]
            voltage = float(dut.view.channel[channel].out_voltage.value)
            bench.check(out == voltage, f"channel {channel} alone driven, OUT {out}, its view {voltage}")
            if self.driver is not None and channel != self.driver:
                gap_ns = now_ns() - self.off_ns if self.off_ns is not None else 0.0
                self.gaps_ns.append(gap_ns)
                bench.check(gap_ns >= LEAST_GAP_NS,
                            f"channel {channel} drives {gap_ns:.3f} ns after channel {self.driver} stopped")
            self.driver = channel
            self.off_ns = None

        if dut.READY.value == 1:
            tag = int(dut.READY_CH.value)
            bench.check(driven == [tag], f"READY tagged {tag} with channels {driven} driven")


# SCAN
async def adc(bench, width_ns, samples, rng):
    """Converts whenever READY is high and returns the channel tags."""
    dut = bench.dut
    tags = []
    for _ in range(samples):
        if math.isinf(await bench.wait_ready()):
            bench.check(False, f"READY never rose after {len(tags)} samples")
            break
        tag = int(dut.READY_CH.value)
        tags.append(tag)
        bench.check(channels_of(int(dut.driven.value)) == [tag], f"sample tagged {tag}, driven {dut.driven.value}")
        bench.near(float(dut.out_voltage.value), final_out(tag), SAMPLE_TOLERANCE * abs(final_out(tag)),
                   f"sample of channel {tag} (V)")

        await Timer(rng.randrange(*CONVERT_PS), "ps")
        bench.check(dut.READY.value == 1 and int(dut.READY_CH.value) == tag,
                    f"conversion of channel {tag} ended with READY {dut.READY.value} tagged {dut.READY_CH.value}")
        await bench.pulse_done(width_ns)
    return tags


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(width_ns=list(DONE_WIDTHS_NS))
async def scan(dut, width_ns):
    rng = random.Random(SEED * 10_000 + width_ns)
    bench = Bench(dut)
    net = Net(bench)
    await bench.start(scan=1)
    cocotb.start_soon(net.monitor())

    await bench.before_edge()
    dut.EN.value = 1
    tags = await adc(bench, width_ns, ROUNDS * CHANNELS, rng)

    expected = [index % CHANNELS for index in range(ROUNDS * CHANNELS)]
    bench.check(tags == expected, f"samples tagged {tags}, expected {expected}")
    bench.check(len(net.gaps_ns) >= len(tags) - 1, f"{len(net.gaps_ns)} gaps seen for {len(tags)} samples")
    if net.gaps_ns:
        dut._log.info(f"break-before-make gaps {min(net.gaps_ns):.0f} to {max(net.gaps_ns):.0f} ns")
    bench.finish()


# CHANNEL SWITCH IN SELECT MODE
# Both channels sit at the middle code, so the offset is taken off OUT as in benches/view.
async def switch(bench, old, new):
    dut = bench.dut
    await bench.wait_ready()
    await Timer(SETTLED_US, "us")
    start_ns = await bench.before_edge()
    dut.CH.value = new
    ready = cocotb.start_soon(bench.wait_ready())

    # OUT is recorded on the views' step grid from the new channel's turn-on, as no channel drives it
    # before. Later tests start off the grid, where a read would find the value of the last step.
    while int(dut.driven.value) != 1 << new:
        await dut.driven.value_change
    step_ps = STEP_NS * 1000
    await Timer(step_ps - get_sim_time("ps") % step_ps, "ps")
    samples = []
    while now_ns() < start_ns + RECORD_US * 1e3:
        await ReadOnly()
        samples.append((now_ns() * 1e-9, float(dut.out_voltage.value) - PARAMETERS.offset))
        await Timer(STEP_NS, "ns")

    expected = model.channel_switch(PARAMETERS, CURRENTS[old], CURRENTS[new], bool(RANGES[old]), bool(RANGES[new]))
    final = model.VREF + CURRENTS[new] * PARAMETERS.branch(bool(RANGES[new])).total
    times, values = zip(*samples)
    out_settle_us = 1e6 * measure.settling_time(times, values, start_ns * 1e-9, model.SETTLE_TOLERANCE * final,
                                                final=final)
    ready_us = (ready.result() - start_ns) * 1e-3 if ready.done() else math.inf
    text = f"channel {old} to {new} (us)"
    bench.near(out_settle_us, expected["out_settle_us"], SETTLE_TOLERANCE_US, f"OUT within 1 % after CH, {text}")
    bench.near(ready_us, expected["ready_us"], READY_TOLERANCE_US, f"READY after CH, {text}")
    bench.near(max(out_settle_us, ready_us), expected["switch_us"], SETTLE_TOLERANCE_US, f"switch, {text}")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def channel_switch(dut):
    bench = Bench(dut)
    net = Net(bench)
    await bench.start(ch=0, codes=[trim.MIDDLE_CODE] * CHANNELS)
    cocotb.start_soon(net.monitor())

    await bench.before_edge()
    dut.EN.value = 1
    await switch(bench, 0, 1)
    await switch(bench, 1, 0)
    bench.check(len(net.gaps_ns) == 2, f"{len(net.gaps_ns)} gaps seen for two switches")
    bench.finish()

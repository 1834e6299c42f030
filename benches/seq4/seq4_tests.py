import random
from enum import Enum

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from benches.lib.checks import Checks
from seq4_model import (AMP, BIAS, BIAS_COUNT, BREAK, CHANNELS, MAKE, MAKE_COUNT, OFF, OUTPUTS, SETTLE_COUNT,
                        SYNC_STAGES, VECTORS, WAKE_COUNT, Sequencer4, bits)

PERIOD_NS = 1000
MARGIN_NS = 1          # inputs change this close to a clock edge
RETURN_DELAY_NS = 300  # amp_en back from the VDD side as amp_ok
RESET_OFFSET_NS = 600  # RST_N falls in the low half of the clock
MAX_EDGES = 200
TIMEOUT_US = 2000
SEED = 4
RANGES = 0b0101        # channels 0 and 2 in 3.9 MOhm, 1 and 3 in 500 kOhm

# Edges after EN rises or CH changes, counted from the first edge that samples it.
# amp_ok returns within one clock of amp_en, so its synchroniser delays the first settle count.
BIAS_EDGE = SYNC_STAGES + 1
AMP_EDGE = BIAS_EDGE + BIAS_COUNT
READY_EDGE = AMP_EDGE + SYNC_STAGES + SETTLE_COUNT

# Edges after RANGE changes
MAKE_EDGE = SYNC_STAGES + 1
BREAK_EDGE = MAKE_EDGE + MAKE_COUNT

# Edges after amp_ok returns
RESTORED_READY_EDGE = SYNC_STAGES + SETTLE_COUNT

# Least time from one channel's amp_en falling to another's rising
GAP_PS = BIAS_COUNT * PERIOD_NS * 1000

# ADC of the scan tests (N2)
DONE_WIDTHS_NS = (20, 500, 3000)
CONVERT_PS = (1_000_000, 4_000_000)
STRAY_PS = (500_000, 15_000_000)  # stray DONE after the real one, while READY is low
EDGE_GUARD_PS = 2000              # DONE never rises this close to a clock edge
ROUNDS = 2


class Stop(Enum):
    BIAS = "first BIAS clock"
    AMP_WAKE = "AMP wake-up, both gates closed"
    AMP_SETTLING = "half the settle count in AMP"
    AMP_READY = "READY in AMP"
    MAKE = "second MAKE clock"
    BREAK_SETTLING = "half the settle count in BREAK"
    BREAK_READY = "READY in BREAK"


def value(signal):
    text = str(signal.value)
    return int(text, 2) if text and set(text) <= {"0", "1"} else text


def bit(vector, channel):
    return bits(vector)[channel] if isinstance(vector, int) else vector


def now():
    return get_sim_time("ns")


def now_ps():
    return get_sim_time("ps")


def is_ready(model):
    return model.state in (AMP, BREAK) and model.settled == SETTLE_COUNT


class Bench(Checks):
    def __init__(self, dut):
        super().__init__(dut)
        self.model = Sequencer4()
        self.vdd = (1 << CHANNELS) - 1  # channels whose amp_en returns as amp_ok
        self.stuck = 0                  # channels whose amp_ok is held high
        self.last = {}
        self.last_done = 0
        self.fall_ps = [None] * CHANNELS
        self.rise_ps = [None] * CHANNELS
        self.clock_ps = 0

    def read(self):
        return {name: value(getattr(self.dut, name)) for name in OUTPUTS}

    def gates(self, outputs, channel):
        return {name: bit(outputs[name], channel) for name in ("sel_lo", "sel_hi")}

    def selected(self, range_hi, channel):
        high = bits(range_hi)[channel]
        return {"sel_lo": int(not high), "sel_hi": high}

    # STIMULUS
    async def start(self, ch=0, range_hi=RANGES, scan=0):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.ch.value = ch
        dut.range_hi.value = range_hi
        dut.scan.value = scan
        dut.done.value = 0
        dut.amp_ok.value = self.stuck
        self.clock_ps = get_sim_time("ps")
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        for _ in range(3):
            await self.edge()
        await Timer(MARGIN_NS, "ns")

        dut.rst_n.value = 1
        await ReadOnly()
        self.check(self.read() == self.model.outputs(ch, range_hi, scan), f"outputs after reset {self.read()}")
        cocotb.start_soon(self.monitor())
        cocotb.start_soon(self.amp_return())
        await self.edge()

    async def edge(self):
        await self.dut.clk.rising_edge
        await ReadOnly()
        return self.read()

    async def after_edge(self):
        await self.edge()
        await Timer(MARGIN_NS, "ns")

    def drive_amp_ok(self, amp_en):
        self.dut.amp_ok.value = (amp_en & self.vdd) | self.stuck

    async def delayed_amp_ok(self, amp_en):
        await Timer(RETURN_DELAY_NS, "ns")
        self.drive_amp_ok(amp_en)

    async def amp_return(self):
        while True:
            await self.dut.amp_en.value_change
            amp_en = value(self.dut.amp_en)
            cocotb.start_soon(self.delayed_amp_ok(amp_en if isinstance(amp_en, int) else 0))

    async def wake(self):
        await self.after_edge()
        self.dut.en.value = 1

    async def run_until(self, condition, text):
        for _ in range(MAX_EDGES):
            if condition(self.model):
                return
            await self.edge()
        self.check(False, f"never reached {text}")

    async def settle(self):
        await self.run_until(is_ready, "READY")
        await self.edge()
        self.check(value(self.dut.ready) == 1, "READY low after the settle count")

    async def prepare(self, stop):
        await self.wake()
        conditions = [
            (Stop.BIAS, lambda m: m.state == BIAS),
            (Stop.AMP_WAKE, lambda m: m.state == AMP and m.clocks == 1),
            (Stop.AMP_SETTLING, lambda m: m.state == AMP and m.settled == SETTLE_COUNT // 2),
            (Stop.AMP_READY, lambda m: m.state == AMP and m.settled == SETTLE_COUNT),
            (Stop.MAKE, lambda m: m.state == MAKE and m.clocks == 1),
            (Stop.BREAK_SETTLING, lambda m: m.state == BREAK and m.settled == SETTLE_COUNT // 2),
            (Stop.BREAK_READY, lambda m: m.state == BREAK and m.settled == SETTLE_COUNT),
        ]
        for point, condition in conditions:
            if point == Stop.MAKE:
                await self.change_range(self.model.channel)
            await self.run_until(condition, point.value)
            if point == stop:
                return

    async def change_range(self, channel):
        await self.after_edge()
        range_hi = value(self.dut.range_hi) ^ (1 << channel)
        self.dut.range_hi.value = range_hi
        await ReadOnly()
        return range_hi

    async def change_channel(self, channel):
        """Set CH just after an edge and check that READY falls in the same time step."""
        await self.after_edge()
        self.dut.ch.value = channel
        await ReadOnly()
        self.check(value(self.dut.ready) == 0, f"READY {value(self.dut.ready)} in the time step of CH to {channel}")

    def delay_off_edge(self, delay_ps):
        """Move a DONE edge that would fall within EDGE_GUARD_PS of a clock edge."""
        phase = (get_sim_time("ps") + delay_ps - self.clock_ps) % (PERIOD_NS * 1000)
        if phase < EDGE_GUARD_PS or phase > PERIOD_NS * 1000 - EDGE_GUARD_PS:
            delay_ps += 2 * EDGE_GUARD_PS
        return delay_ps

    async def pulse_done(self, width_ns):
        self.dut.done.value = 1
        await ReadOnly()
        self.check(value(self.dut.ready) == 0, "READY did not fall in the time step of DONE")
        await Timer(width_ns, "ns")
        self.dut.done.value = 0

    # REFERENCE COMPARISON
    # Every clock edge and every pin change is checked, so a glitch or a late output also fails.
    async def monitor(self):
        dut = self.dut
        inputs = [dut.rst_n, dut.en, dut.ch, dut.range_hi, dut.scan, dut.done, dut.amp_ok]
        pins = inputs + [getattr(dut, name) for name in OUTPUTS]
        while True:
            trigger = await First(dut.clk.rising_edge, *(pin.value_change for pin in pins))
            rst_n, en, ch, range_hi, scan, done, amp_ok = (value(pin) for pin in inputs)
            if rst_n != 1:
                self.model.reset()
            elif isinstance(trigger, RisingEdge):
                self.model.clock(en, ch, range_hi, scan, amp_ok)
            if en != 1:
                self.model.clear_en()
            if done == 1 and self.last_done != 1:
                self.model.done_rise(ch, range_hi, scan)
            self.last_done = done

            await ReadOnly()
            expected = self.model.outputs(*(value(pin) for pin in (dut.ch, dut.range_hi, dut.scan)))
            outputs = self.read()
            for name in OUTPUTS:
                self.check(outputs[name] == expected[name],
                           f"{name} is {outputs[name]}, reference {expected[name]} "
                           f"(channel {self.model.channel} in {self.model.state})")
            self.check_break_before_make(outputs["amp_en"])
            if outputs["ready"] == 1:
                self.check(bit(outputs["amp_en"], outputs["ready_ch"]) == 1,
                           f"READY tagged {outputs['ready_ch']} with amp_en {outputs['amp_en']}")
            self.last = outputs

    def check_break_before_make(self, amp_en):
        before = self.last.get("amp_en", 0)
        if not isinstance(amp_en, int) or not isinstance(before, int):
            return
        rising = [channel for channel in range(CHANNELS) if bit(amp_en, channel) and not bit(before, channel)]
        for channel in range(CHANNELS):
            if bit(before, channel) and not bit(amp_en, channel):
                self.fall_ps[channel] = now_ps()
        for channel in rising:
            self.rise_ps[channel] = now_ps()
            for other in range(CHANNELS):
                if other == channel:
                    continue
                self.check(not bit(amp_en, other),
                           f"break before make: amp_en of channel {channel} rose while channel {other} was on")
                if self.fall_ps[other] is not None:
                    gap_ps = now_ps() - self.fall_ps[other]
                    self.check(gap_ps >= GAP_PS,
                               f"break before make: amp_en of channel {channel} rose {gap_ps / 1000:.3f} ns after "
                               f"that of channel {other} fell")


def first_edge(history, name, channel=None):
    for index, outputs in history:
        level = outputs[name] if channel is None else bit(outputs[name], channel)
        if level == 1:
            return index
    return None


def fall_edge(history, name, channel):
    for index, outputs in history:
        if bit(outputs[name], channel) == 0:
            return index
    return None


async def record(bench, edges, first=1):
    return [(index, await bench.edge()) for index in range(first, first + edges)]


# WAKE
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(channel=list(range(CHANNELS)))
async def wake(dut, channel):
    bench = Bench(dut)
    await bench.start(ch=channel)
    await bench.wake()
    history = await record(bench, READY_EDGE + 5)

    for name, expected in (("bias_en", BIAS_EDGE), ("amp_en", AMP_EDGE)):
        edge = first_edge(history, name, channel)
        bench.check(edge == expected, f"{name} of channel {channel} rose on edge {edge}, expected {expected}")
    edge = first_edge(history, "ready")
    bench.check(edge == READY_EDGE, f"READY rose on edge {edge} after EN, expected {READY_EDGE}")

    for index, outputs in history:
        others = {name: outputs[name] & ~(1 << channel) for name in VECTORS}
        bench.check(not any(others.values()), f"edge {index}: outputs of idle channels {others}")
        if index >= BIAS_EDGE:
            bench.check(outputs["ready_ch"] == channel, f"edge {index}: ready_ch {outputs['ready_ch']}")
        if index >= AMP_EDGE + WAKE_COUNT:
            gates = bench.gates(outputs, channel)
            bench.check(gates == bench.selected(RANGES, channel), f"edge {index}: gates {gates} after the wake-up")
    bench.finish()


# CHANNEL CHANGE IN SELECT MODE
# A skewed change moves the low CH bit one clock before the high one.
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(change=[(0, 1, False), (1, 2, False), (2, 3, False), (3, 0, False), (0, 3, True),
                            (2, 1, True)])
async def channel_change(dut, change):
    old, new, skewed = change
    bench = Bench(dut)
    await bench.start(ch=old)
    await bench.wake()
    await bench.settle()

    first = ((old & ~1) | (new & 1)) if skewed else new
    await bench.change_channel(first)
    history = []
    if skewed:
        await bench.edge()
        history.append((1, bench.read()))
        await Timer(MARGIN_NS, "ns")
        dut.ch.value = new
    history += await record(bench, READY_EDGE + 5, first=len(history) + 1)
    delay = int(skewed)

    fall = fall_edge(history, "amp_en", old)
    bench.check(fall == BIAS_EDGE, f"amp_en of channel {old} fell on edge {fall}, expected {BIAS_EDGE}")
    rise = first_edge(history, "amp_en", new)
    bench.check(rise == AMP_EDGE + delay, f"amp_en of channel {new} rose on edge {rise}, expected {AMP_EDGE + delay}")
    ready = first_edge(history, "ready")
    bench.check(ready == READY_EDGE + delay, f"READY rose on edge {ready}, expected {READY_EDGE + delay}")
    rise_ps, fall_ps = bench.rise_ps[new], bench.fall_ps[old]
    bench.check(None not in (rise_ps, fall_ps) and rise_ps - fall_ps >= GAP_PS,
                f"amp_en of channel {new} rose at {rise_ps} ps, that of {old} fell at {fall_ps} ps")

    for index, outputs in history:
        if index >= READY_EDGE + delay:
            bench.check(outputs["ready_ch"] == new, f"edge {index}: READY tagged {outputs['ready_ch']}")
            gates = bench.gates(outputs, new)
            bench.check(gates == bench.selected(RANGES, new), f"edge {index}: gates {gates} of channel {new}")
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(stop=list(Stop))
async def channel_change_in(dut, stop):
    bench = Bench(dut)
    await bench.start(ch=0)
    await bench.prepare(stop)
    await bench.change_channel(1)
    history = await record(bench, READY_EDGE + 5)

    for index, outputs in history:
        if index >= BIAS_EDGE:
            old = {name: bit(outputs[name], 0) for name in VECTORS}
            bench.check(not any(old.values()), f"edge {index}: channel 0 still on {old}")
    ready = first_edge(history, "ready")
    bench.check(ready == READY_EDGE, f"READY rose on edge {ready}, expected {READY_EDGE}")
    bench.check(history[-1][1]["ready_ch"] == 1, f"READY tagged {history[-1][1]['ready_ch']}")
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def channel_change_and_back(dut):
    bench = Bench(dut)
    await bench.start(ch=0)
    await bench.wake()
    await bench.settle()

    # CH returns one clock later, so channel 1 has one BIAS clock and never turns its amplifier on
    await bench.change_channel(1)
    history = await record(bench, 1)
    await Timer(MARGIN_NS, "ns")
    dut.ch.value = 0
    history += await record(bench, READY_EDGE + 5, first=2)

    bench.check(history[BIAS_EDGE - 1][1]["bias_en"] == 0b0010, f"bias_en {history[BIAS_EDGE - 1][1]['bias_en']} "
                f"on edge {BIAS_EDGE}, expected channel 1 alone")
    bench.check(all(bit(outputs["amp_en"], 1) == 0 for _, outputs in history), "amp_en of channel 1 rose")
    fall = fall_edge(history, "amp_en", 0)
    bench.check(fall == BIAS_EDGE, f"amp_en of channel 0 fell on edge {fall}, expected {BIAS_EDGE}")
    rise = first_edge(history[BIAS_EDGE:], "amp_en", 0)
    bench.check(rise == AMP_EDGE + 1, f"amp_en of channel 0 rose again on edge {rise}, expected {AMP_EDGE + 1}")
    ready = first_edge(history, "ready")
    bench.check(ready == READY_EDGE + 1, f"READY rose on edge {ready}, expected {READY_EDGE + 1}")
    bench.finish()


# RANGE CHANGE
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(start_range=[0, 1])
async def range_selected(dut, start_range):
    channel = 2
    start = (RANGES & ~(1 << channel)) | (start_range << channel)
    bench = Bench(dut)
    await bench.start(ch=channel, range_hi=start)
    await bench.wake()
    await bench.settle()

    held = bench.read()
    range_hi = await bench.change_range(channel)
    outputs = bench.read()
    bench.check(outputs["ready"] == 0, "READY did not fall in the time step of the RANGE change")
    bench.check(all(outputs[name] == held[name] for name in VECTORS), f"gates moved with the RANGE pin {outputs}")

    history = await record(bench, BREAK_EDGE + SETTLE_COUNT + 5)
    for index, outputs in history:
        gates = bench.gates(outputs, channel)
        if index < MAKE_EDGE:
            expected = bench.selected(start, channel)
        elif index < BREAK_EDGE:
            expected = {"sel_lo": 1, "sel_hi": 1}
        else:
            expected = bench.selected(range_hi, channel)
        bench.check(gates == expected, f"edge {index}: gates {gates}, expected {expected}")
        bench.check(outputs["ready"] == int(index >= BREAK_EDGE + SETTLE_COUNT), f"edge {index}: READY {outputs['ready']}")
        bench.check(outputs["amp_en"] == 1 << channel, f"edge {index}: amp_en {outputs['amp_en']}")
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(idle=[1, 3])
async def range_idle(dut, idle):
    bench = Bench(dut)
    await bench.start(ch=0)
    await bench.wake()
    await bench.settle()

    held = bench.read()
    range_hi = await bench.change_range(idle)
    history = await record(bench, 2 * READY_EDGE)
    for index, outputs in history:
        bench.check(outputs == held, f"edge {index}: outputs {outputs} after the RANGE change of idle channel {idle}")

    # the new RANGE takes effect at the next wake
    await bench.change_channel(idle)
    history = await record(bench, READY_EDGE + 5)
    for index, outputs in history:
        if index >= AMP_EDGE + WAKE_COUNT:
            gates = bench.gates(outputs, idle)
            bench.check(gates == bench.selected(range_hi, idle), f"edge {index}: gates {gates} of channel {idle}")
    bench.check(first_edge(history, "ready") == READY_EDGE, f"READY on edge {first_edge(history, 'ready')}")
    bench.finish()


# RANGE held for one clock: READY stays low through MAKE and BREAK, which restores the old range
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def range_pulse(dut):
    channel = 0
    bench = Bench(dut)
    await bench.start(ch=channel)
    await bench.wake()
    await bench.settle()

    held = bench.gates(bench.read(), channel)
    await bench.change_range(channel)
    bench.check(value(dut.ready) == 0, "READY did not fall in the time step of the RANGE change")
    history = await record(bench, 1)
    await Timer(MARGIN_NS, "ns")
    dut.range_hi.value = RANGES
    history += await record(bench, BREAK_EDGE + SETTLE_COUNT + 5, first=2)
    for index, outputs in history:
        gates = bench.gates(outputs, channel)
        if MAKE_EDGE <= index < BREAK_EDGE:
            bench.check(gates == {"sel_lo": 1, "sel_hi": 1}, f"edge {index}: MAKE gates {gates}")
        else:
            bench.check(gates == held, f"edge {index}: gates {gates}, expected {held}")
        bench.check(outputs["ready"] == int(index >= BREAK_EDGE + SETTLE_COUNT), f"edge {index}: READY {outputs['ready']}")
    bench.finish()


# AMP_OK
# Only the selected channel's amp_ok counts, even with every idle one held high.
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def amp_ok_of_selected(dut):
    channel = 1
    bench = Bench(dut)
    bench.vdd = 0b1111 & ~(1 << channel)
    bench.stuck = 0b1111 & ~(1 << channel)
    await bench.start(ch=channel)
    await bench.wake()
    history = await record(bench, 3 * READY_EDGE)
    bench.check(first_edge(history, "ready") is None, "READY rose with amp_ok of the selected channel low")

    await bench.after_edge()
    bench.vdd = 0b1111
    bench.drive_amp_ok(value(dut.amp_en))
    history = await record(bench, RESTORED_READY_EDGE + 3)
    edge = first_edge(history, "ready")
    bench.check(edge == RESTORED_READY_EDGE, f"READY on edge {edge} after amp_ok, expected {RESTORED_READY_EDGE}")
    bench.finish()


# SCAN
async def wait_ready(bench):
    for _ in range(2 * MAX_EDGES):
        if value(bench.dut.ready) == 1:
            return True
        await First(bench.dut.ready.value_change, bench.dut.clk.rising_edge)
        await ReadOnly()
    return False


async def adc(bench, width_ns, samples, rng, stray=False):
    """Convert whenever READY is high and return the channel tags."""
    dut = bench.dut
    tags = []
    for _ in range(samples):
        if not await wait_ready(bench):
            bench.check(False, f"READY never rose after {len(tags)} samples")
            break
        tag = value(dut.ready_ch)
        tags.append(tag)
        bench.check(bit(value(dut.amp_en), tag) == 1, f"sample tagged {tag} with amp_en {value(dut.amp_en)}")

        await Timer(bench.delay_off_edge(rng.randrange(*CONVERT_PS)), "ps")
        bench.check(value(dut.ready) == 1 and value(dut.ready_ch) == tag and bit(value(dut.amp_en), tag) == 1,
                    f"conversion of channel {tag} ended with READY {value(dut.ready)} tagged {value(dut.ready_ch)}, "
                    f"amp_en {value(dut.amp_en)}")
        await bench.pulse_done(width_ns)

        if stray:
            await Timer(bench.delay_off_edge(rng.randrange(*STRAY_PS)), "ps")
            bench.check(value(dut.ready) == 0, "READY high at the stray DONE")
            await bench.pulse_done(width_ns)
    return tags


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(width_ns=list(DONE_WIDTHS_NS), stray=[False, True])
async def scan(dut, width_ns, stray):
    rng = random.Random(SEED * 10_000 + width_ns * 2 + stray)
    bench = Bench(dut)
    await bench.start(ch=0, scan=1)
    await bench.wake()
    tags = await adc(bench, width_ns, ROUNDS * CHANNELS, rng, stray)
    expected = [index % CHANNELS for index in range(ROUNDS * CHANNELS)]
    bench.check(tags == expected, f"samples tagged {tags}, expected {expected}")
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def done_in_select_mode(dut):
    bench = Bench(dut)
    await bench.start(ch=1)
    await bench.wake()
    await bench.settle()

    await bench.after_edge()
    dut.done.value = 1
    await ReadOnly()
    bench.check(value(dut.ready) == 1, "READY fell with DONE in select mode")
    await Timer(500, "ns")
    dut.done.value = 0
    history = await record(bench, READY_EDGE)
    for index, outputs in history:
        bench.check(outputs["ready"] == 1 and outputs["ready_ch"] == 1, f"edge {index}: {outputs}")
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def scan_entry_and_exit(dut):
    bench = Bench(dut)
    rng = random.Random(SEED)
    await bench.start(ch=1)
    await bench.wake()
    await bench.settle()

    # entry keeps the settled channel
    await bench.after_edge()
    dut.scan.value = 1
    history = await record(bench, READY_EDGE)
    for index, outputs in history:
        bench.check(outputs["ready"] == 1 and outputs["ready_ch"] == 1, f"edge {index} after SCAN rose: {outputs}")
    tags = await adc(bench, 500, 3, rng)
    bench.check(tags == [1, 2, 3], f"samples tagged {tags}")

    # exit returns to CH
    await bench.run_until(lambda m: m.channel == 0 and is_ready(m), "READY on channel 0")
    bench.check(value(dut.ready) == 1, "READY low on channel 0")
    await bench.after_edge()
    dut.scan.value = 0
    await ReadOnly()
    bench.check(value(dut.ready) == 0, "READY did not fall in the time step of SCAN")
    history = await record(bench, READY_EDGE + 5)
    ready = first_edge(history, "ready")
    bench.check(ready == READY_EDGE, f"READY rose on edge {ready}, expected {READY_EDGE}")
    fall = fall_edge(history, "amp_en", 0)
    bench.check(fall == BIAS_EDGE, f"amp_en of channel 0 fell on edge {fall}, expected {BIAS_EDGE}")
    bench.check(history[-1][1]["ready"] == 1 and history[-1][1]["ready_ch"] == 1, f"outputs {history[-1][1]}")
    bench.finish()


# EN LOW AND RESET
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(after_done=[False, True])
async def en_dropped_in_scan(dut, after_done):
    bench = Bench(dut)
    await bench.start(ch=2, scan=1)
    await bench.wake()
    await bench.settle()

    await bench.after_edge()
    if after_done:
        await bench.pulse_done(20)
    held = bench.read()["ready_ch"]
    dut.en.value = 0
    history = await record(bench, SETTLE_COUNT)
    for index, outputs in history:
        bench.check(not any(outputs[name] for name in VECTORS + ("ready",)), f"edge {index} after EN fell: {outputs}")
    bench.check(bench.model.state == OFF, f"reference in {bench.model.state} after EN fell")

    # a DONE taken while EN is low does not step, so the wake returns to the same channel
    await bench.wake()
    history = await record(bench, READY_EDGE + 2)
    bench.check(first_edge(history, "ready") == READY_EDGE, f"READY on edge {first_edge(history, 'ready')}")
    bench.check(history[-1][1]["ready_ch"] == held, f"READY tagged {history[-1][1]['ready_ch']}, expected {held}")
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def reset_in_scan(dut):
    bench = Bench(dut)
    rng = random.Random(SEED + 1)
    await bench.start(ch=0, scan=1)
    await bench.wake()
    await adc(bench, 500, 2, rng)
    await bench.run_until(lambda m: m.state == AMP and m.clocks == 1, "AMP wake-up of channel 2")

    await bench.edge()
    await Timer(RESET_OFFSET_NS, "ns")
    dut.rst_n.value = 0
    await ReadOnly()
    outputs = bench.read()
    bench.check(not any(outputs.values()), f"outputs {outputs} in the time step of RST_N")

    await bench.edge()
    await Timer(MARGIN_NS, "ns")
    dut.rst_n.value = 1
    tags = await adc(bench, 500, 2, rng)
    bench.check(tags == [0, 1], f"samples tagged {tags} after reset")
    bench.finish()

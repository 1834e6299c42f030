from enum import Enum

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from benches.lib.checks import Checks
from seq_model import (AMP, BIAS, BIAS_COUNT, BREAK, MAKE, MAKE_COUNT, OFF, OUTPUTS, SETTLE_COUNT,
                       SYNC_STAGES, WAKE_COUNT, Sequencer)

PERIOD_NS = 1000
MARGIN_NS = 1          # inputs change this close to a clock edge
RETURN_DELAY_NS = 300  # amp_en back from the VDD side as amp_ok
RESET_OFFSET_NS = 600  # RST_N falls in the low half of the clock
MAX_EDGES = 200
TIMEOUT_US = 1000

# Edges after EN rises, counted from the first edge that samples it.
# amp_ok returns within one clock of amp_en, so its synchroniser delays the first settle count.
BIAS_EDGE = SYNC_STAGES + 1
AMP_EDGE = BIAS_EDGE + BIAS_COUNT
READY_EDGE = AMP_EDGE + SYNC_STAGES + SETTLE_COUNT

# Edges after RANGE changes
MAKE_EDGE = SYNC_STAGES + 1
BREAK_EDGE = MAKE_EDGE + MAKE_COUNT

# Edges after amp_ok returns or drops
RESTORED_READY_EDGE = SYNC_STAGES + SETTLE_COUNT
DROPPED_READY_EDGE = SYNC_STAGES + 1


class Stop(Enum):
    OFF = "EN high in the synchroniser"
    BIAS = "first BIAS clock"
    AMP_WAKE = "AMP wake-up, both gates closed"
    AMP_SETTLING = "half the settle count in AMP"
    AMP_READY = "READY in AMP"
    MAKE = "second MAKE clock"
    BREAK_SETTLING = "half the settle count in BREAK"
    BREAK_READY = "READY in BREAK"


def bit(signal):
    text = str(signal.value)
    return int(text) if text in ("0", "1") else text


def now():
    return get_sim_time("ns")


class Bench(Checks):
    def __init__(self, dut):
        super().__init__(dut)
        self.model = Sequencer()
        self.vdd = True
        self.rise_ns = {}
        self.last = {}

    def read(self):
        return {name: bit(getattr(self.dut, name)) for name in OUTPUTS}

    def selected(self, range_hi):
        return {"sel_lo": int(not range_hi), "sel_hi": int(range_hi)}

    # STIMULUS
    async def start(self, range_hi=0, vdd=True):
        dut = self.dut
        self.vdd = vdd
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.range_hi.value = range_hi
        dut.amp_ok.value = 0
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        for _ in range(3):
            await self.edge()
        await Timer(MARGIN_NS, "ns")

        dut.rst_n.value = 1
        await ReadOnly()
        self.check(self.read() == self.model.outputs(range_hi), f"outputs after reset {self.read()}")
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

    async def before_edge(self):
        await self.edge()
        await Timer(PERIOD_NS - MARGIN_NS, "ns")

    def set_vdd(self, on):
        self.vdd = on
        self.dut.amp_ok.value = int(on and bit(self.dut.amp_en) == 1)

    async def amp_return(self):
        while True:
            await self.dut.amp_en.value_change
            await Timer(RETURN_DELAY_NS, "ns")
            self.dut.amp_ok.value = int(self.vdd and bit(self.dut.amp_en) == 1)

    async def wake(self, before_edge=False):
        await (self.before_edge() if before_edge else self.after_edge())
        self.dut.en.value = 1
        return now()

    async def change_range(self):
        await self.after_edge()
        range_hi = 1 - bit(self.dut.range_hi)
        held = self.read()
        self.dut.range_hi.value = range_hi
        await ReadOnly()
        self.check(bit(self.dut.ready) == 0, "READY did not fall in the time step of the RANGE change")
        outputs = self.read()
        self.check(all(outputs[name] == held[name] for name in OUTPUTS if name != "ready"),
                   f"gates moved with the RANGE pin {held} to {outputs}")
        return range_hi

    async def run_until(self, condition, text):
        for _ in range(MAX_EDGES):
            if condition(self.model):
                return
            await self.edge()
        self.check(False, f"never reached {text}")

    async def prepare(self, stop):
        await self.wake()
        if stop == Stop.OFF:
            await self.edge()
            self.check(self.model.state == OFF, f"reference in {self.model.state} for {stop.value}")
            return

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
                await self.change_range()
            await self.run_until(condition, point.value)
            if point == stop:
                return

    # REFERENCE COMPARISON
    # Every clock edge and every pin change is checked, so a glitch or a late output also fails.
    async def monitor(self):
        dut = self.dut
        pins = [dut.rst_n, dut.en, dut.range_hi, dut.amp_ok] + [getattr(dut, name) for name in OUTPUTS]
        while True:
            trigger = await First(dut.clk.rising_edge, *(pin.value_change for pin in pins))
            en, range_hi, amp_ok = bit(dut.en), bit(dut.range_hi), bit(dut.amp_ok)
            if bit(dut.rst_n) != 1:
                self.model.reset()
            elif isinstance(trigger, RisingEdge):
                self.model.clock(en, range_hi, amp_ok)
            if en != 1:
                self.model.clear_en()

            await ReadOnly()
            expected = self.model.outputs(bit(dut.range_hi))
            outputs = self.read()
            for name in OUTPUTS:
                if outputs[name] == 1 and self.last.get(name) != 1:
                    self.rise_ns[name] = now()
                self.check(outputs[name] == expected[name],
                           f"{name} is {outputs[name]}, reference {expected[name]} in {self.model.state}")
            self.last = outputs


def first_edge(history, name):
    return next((index for index, outputs in history if outputs[name] == 1), None)


async def record(bench, edges):
    return [(index, await bench.edge()) for index in range(1, edges + 1)]


# WAKE
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(before_edge=[True, False], range_hi=[0, 1])
async def wake(dut, before_edge, range_hi):
    bench = Bench(dut)
    await bench.start(range_hi)
    rise_ns = await bench.wake(before_edge)
    history = await record(bench, READY_EDGE + 5)
    first_edge_ns = rise_ns + (MARGIN_NS if before_edge else PERIOD_NS - MARGIN_NS)

    for name, expected in (("bias_en", BIAS_EDGE), ("amp_en", AMP_EDGE), ("ready", READY_EDGE)):
        edge = first_edge(history, name)
        bench.check(edge == expected, f"{name} rose on edge {edge} after EN, expected {expected}")
        delay_ns = bench.rise_ns.get(name, float("inf")) - rise_ns
        expected_ns = first_edge_ns + (expected - 1) * PERIOD_NS - rise_ns
        bench.check(abs(delay_ns - expected_ns) < MARGIN_NS,
                    f"{name} rose {delay_ns:.0f} ns after EN, expected {expected_ns:.0f} ns")
    bench.check(first_edge(history, "sel_lo") == AMP_EDGE and first_edge(history, "sel_hi") == AMP_EDGE,
                "feedback gates did not close at AMP")

    selected = bench.selected(range_hi)
    for index, outputs in history:
        gates = {name: outputs[name] for name in ("sel_lo", "sel_hi")}
        if AMP_EDGE <= index < AMP_EDGE + WAKE_COUNT:
            bench.check(gates == {"sel_lo": 1, "sel_hi": 1}, f"edge {index}: wake-up gates {gates}")
        elif index >= AMP_EDGE + WAKE_COUNT:
            bench.check(gates == selected, f"edge {index}: gates {gates} after the wake-up")
        bench.check(outputs["ready"] == int(index >= READY_EDGE), f"edge {index}: READY {outputs['ready']}")

    bench.finish()


# RANGE CHANGE
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(start_range=[0, 1])
async def range_change(dut, start_range):
    bench = Bench(dut)
    await bench.start(start_range)
    await bench.wake()
    await bench.run_until(lambda m: m.state == AMP and m.settled == SETTLE_COUNT, "READY")
    await bench.edge()
    bench.check(bit(dut.ready) == 1, "READY low before the RANGE change")

    new_range = await bench.change_range()
    history = await record(bench, BREAK_EDGE + SETTLE_COUNT + 5)
    for index, outputs in history:
        gates = {name: outputs[name] for name in ("sel_lo", "sel_hi")}
        if index < MAKE_EDGE:
            bench.check(gates == bench.selected(start_range), f"edge {index}: gates {gates} before MAKE")
        elif index < BREAK_EDGE:
            bench.check(gates == {"sel_lo": 1, "sel_hi": 1}, f"edge {index}: MAKE gates {gates}")
        else:
            bench.check(gates == bench.selected(new_range), f"edge {index}: BREAK gates {gates}")
        bench.check(outputs["ready"] == int(index >= BREAK_EDGE + SETTLE_COUNT),
                    f"edge {index}: READY {outputs['ready']}")
        bench.check(outputs["bias_en"] == 1 and outputs["amp_en"] == 1, f"edge {index}: enables {outputs}")
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def range_pulse(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.wake()
    await bench.run_until(lambda m: m.state == AMP and m.settled == SETTLE_COUNT, "READY")
    await bench.edge()
    start_range = bit(dut.range_hi)

    # one clock edge sees the new RANGE, which still reaches the state machine
    await bench.change_range()
    await bench.after_edge()
    dut.range_hi.value = start_range
    history = await record(bench, MAKE_EDGE + 1)
    for index, outputs in history:
        bench.check(outputs["ready"] == 0, f"edge {index} after the RANGE pulse: READY {outputs['ready']}")
    bench.check(bench.model.state in (MAKE, BREAK), f"reference in {bench.model.state} after the RANGE pulse")
    bench.finish()


# AMP_OK
async def restore_amp_ok(bench):
    await bench.after_edge()
    bench.set_vdd(True)
    history = await record(bench, RESTORED_READY_EDGE + 3)
    edge = first_edge(history, "ready")
    bench.check(edge == RESTORED_READY_EDGE, f"READY on edge {edge} after amp_ok, expected {RESTORED_READY_EDGE}")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def amp_ok_held_low(dut):
    bench = Bench(dut)
    await bench.start(vdd=False)
    await bench.wake()
    history = await record(bench, 3 * READY_EDGE)
    bench.check(first_edge(history, "ready") is None, "READY rose with amp_ok low")
    bench.check(bench.model.state == AMP, f"left AMP with amp_ok low ({bench.model.state})")
    bench.check(history[-1][1] == {"bias_en": 1, "amp_en": 1, "sel_lo": 1, "sel_hi": 0, "ready": 0},
                f"outputs waiting for amp_ok {history[-1][1]}")

    # a count that ran while amp_ok was low would raise READY early
    await restore_amp_ok(bench)
    bench.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(stop=[Stop.AMP_SETTLING, Stop.AMP_READY, Stop.BREAK_SETTLING, Stop.BREAK_READY])
async def amp_ok_dropped(dut, stop):
    bench = Bench(dut)
    await bench.start()
    await bench.prepare(stop)
    was_ready = bit(dut.ready)
    bench.check(was_ready == int(stop in (Stop.AMP_READY, Stop.BREAK_READY)), f"READY {was_ready} at {stop.value}")

    await bench.after_edge()
    bench.set_vdd(False)
    history = await record(bench, 2 * SETTLE_COUNT)
    for index, outputs in history:
        expected = int(was_ready and index < DROPPED_READY_EDGE)
        bench.check(outputs["ready"] == expected, f"edge {index} after amp_ok fell: READY {outputs['ready']}")

    await restore_amp_ok(bench)
    bench.finish()


# EN LOW
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(stop=list(Stop), before_edge=[False, True])
async def en_dropped(dut, stop, before_edge):
    bench = Bench(dut)
    await bench.start()
    await bench.prepare(stop)
    await (bench.before_edge() if before_edge else bench.after_edge())
    held = bench.read()
    dut.en.value = 0
    await ReadOnly()
    bench.check(bench.read() == held, f"outputs moved with EN before the clock {held} to {bench.read()}")

    history = await record(bench, SETTLE_COUNT)
    for index, outputs in history:
        bench.check(not any(outputs.values()), f"edge {index} after EN fell: {outputs}")
    bench.check(bench.model.state == OFF, f"reference in {bench.model.state} after EN fell")
    bench.finish()


# RESET
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(stop=list(Stop))
async def reset(dut, stop):
    bench = Bench(dut)
    await bench.start()
    await bench.prepare(stop)
    await bench.edge()
    await Timer(RESET_OFFSET_NS, "ns")
    dut.rst_n.value = 0
    await ReadOnly()
    bench.check(not any(bench.read().values()), f"outputs {bench.read()} in the time step of RST_N")

    history = await record(bench, 3)
    for index, outputs in history:
        bench.check(not any(outputs.values()), f"edge {index} in reset: {outputs}")

    # EN is still high, so a new wake starts from OFF
    await Timer(MARGIN_NS, "ns")
    dut.rst_n.value = 1
    history = await record(bench, AMP_EDGE + 1)
    bias_edge = first_edge(history, "bias_en")
    bench.check(bias_edge == BIAS_EDGE, f"bias_en on edge {bias_edge} after reset, expected {BIAS_EDGE}")
    bench.finish()

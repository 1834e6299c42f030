"""Checks shared by the cocotb benches. A failed check is logged with its time and counted, and
the test fails at its end, so one test reports every failure rather than the first."""
from cocotb.simtime import get_sim_time


class Checks:
    def __init__(self, dut):
        self.dut = dut
        self.failures = []
        self.checks = 0

    def check(self, condition, text):
        self.checks += 1
        if not condition:
            message = f"{get_sim_time('ns'):.0f} ns: {text}"
            self.failures.append(message)
            self.dut._log.error(message)

    def near(self, value, expected, tolerance, text):
        """A figure against the model's, within tolerance."""
        self.dut._log.info(f"{text}: {value:.9g}, model {expected:.9g}")
        self.check(abs(value - expected) <= tolerance,
                   f"{text} is {value:.6g}, model {expected:.6g}, tolerance {tolerance:.3g}")

    def finish(self):
        self.dut._log.info(f"{self.checks} checks, {len(self.failures)} failed")
        assert not self.failures, f"{len(self.failures)} failed checks, first: {self.failures[:5]}"

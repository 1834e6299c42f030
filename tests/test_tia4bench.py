import math
import pathlib

import numpy as np
import pytest

from okasense import measure, tia4bench

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDDL = 1.2


# NETLIST
def test_tail_devices_in_either_orientation():
    assert tia4bench.tail_devices(CASES / "tia4_tail.spice") == ["x40", "x165"]


def test_tail_devices_missing(tmp_path):
    with pytest.raises(tia4bench.BenchError, match="no tail device"):
        tia4bench.tail_devices(CASES / "tia4_tail.spice", cell="bias")
    with pytest.raises(tia4bench.BenchError, match="no subcircuit"):
        tia4bench.tail_devices(CASES / "tia4_tail.spice", cell="opamp")


# SWITCH RECORD
def step(t, start, final, t_step, tau):
    return np.where(t < t_step, start, final + (start - final) * np.exp(-np.clip(t - t_step, 0, None) / tau))


def record(out_tau=(2e-6, 3e-6), ready_after=(20.5e-6, 18e-6), breaks=(2e-6, 1.5e-6), idle_bump=0.2e-3,
           tails=(20.0e-6, 20.2e-6)):
    """A switch record with known answers: OUT settles exponentially after each switch from the
    level it had, READY rises a set time after it, and amp_en of the new channel rises a set
    time after that of the old one falls."""
    t = np.linspace(0, tia4bench.SWITCH_END, 110001)
    first, second = tia4bench.SWITCHES
    out = np.full_like(t, 0.239)  # channel 1 at 10 nA in 3.9 MOhm
    out = np.where(t >= first, step(t, 0.239, 2.15, first, out_tau[0]), out)
    out = np.where(t >= second, step(t, float(step(np.array([second]), 0.239, 2.15, first, out_tau[0])[0]),
                                     0.239, second, out_tau[1]), out)
    # READY falls 0.1 us after each change of CH, amp_en 0.3 us after it
    # an idle input step bumps OUT by idle_bump for 2 us
    out = out + np.where((t >= tia4bench.IDLE_STEP) & (t < tia4bench.IDLE_STEP + 2e-6), idle_bump, 0.0)
    ready = np.where(((t > 25e-6) & (t < first + 0.1e-6)) | ((t > first + ready_after[0]) & (t < second + 0.1e-6))
                     | (t > second + ready_after[1]), VDDL, 0.0)
    amp0 = np.where((t > first + 0.3e-6 + breaks[0]) & (t < second + 0.3e-6), VDDL, 0.0)
    amp1 = np.where(((t > 5e-6) & (t < first + 0.3e-6)) | (t > second + 0.3e-6 + breaks[1]), VDDL, 0.0)
    return {"time": t, "v(out)": out, "v(ready)": ready, "v(xdut.amp0)": amp0, "v(xdut.amp1)": amp1,
            "tail_dut": np.full_like(t, tails[0]), "tail_lone": np.full_like(t, tails[1]),
            "idd": np.full_like(t, 130e-6)}


def test_switch_times_wait_for_ready_or_out():
    figures = tia4bench.switch_figures(record(), VDDL)
    assert figures["switch_to_500na_us"] == pytest.approx(20.5, abs=0.01)  # READY last
    assert figures["out_settle_to_500na_us"] == pytest.approx(2 * math.log(1.911 / (0.01 * 2.15)), rel=0.01)

    slow_out = tia4bench.switch_figures(record(out_tau=(2e-6, 3.5e-6)), VDDL)
    # OUT last. The band is 1 % of OUT at the record's end, still `left` above 0.239 V.
    left = 1.911 * math.exp(-30 / 3.5)
    settle = 3.5 * math.log(1.911 / (0.01 * (0.239 + left) + left))
    assert slow_out["switch_to_10na_us"] == pytest.approx(settle, rel=0.01)
    assert slow_out["switch_us"] == pytest.approx(max(settle, 20.5), rel=0.01)


def test_break_is_the_shorter_gap():
    assert tia4bench.switch_figures(record(breaks=(2e-6, 1.5e-6)), VDDL)["break_us"] == pytest.approx(1.5, abs=0.01)
    assert tia4bench.switch_figures(record(breaks=(1.2e-6, 3e-6)), VDDL)["break_us"] == pytest.approx(1.2, abs=0.01)


def test_overlap_gives_a_negative_break():
    assert tia4bench.switch_figures(record(breaks=(-0.2e-6, 2e-6)), VDDL)["break_us"] == pytest.approx(-0.2, abs=0.01)


def test_idle_step_and_tail():
    figures = tia4bench.switch_figures(record(idle_bump=-0.3e-3, tails=(19.7e-6, 20.0e-6)), VDDL)
    assert figures["idle_step_shift_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["tail_error_pct"] == pytest.approx(1.5, rel=1e-3)
    assert figures["tail_ua"] == pytest.approx(19.7)
    assert figures["idd_active_ua"] == pytest.approx(130)
    higher = tia4bench.switch_figures(record(tails=(20.3e-6, 20.0e-6)), VDDL)
    assert higher["tail_error_pct"] == pytest.approx(1.5, rel=1e-3)


def test_switch_record_missing_edge_fails():
    broken = record()
    broken["v(xdut.amp0)"] = np.zeros_like(broken["time"])
    with pytest.raises(measure.MeasureError):
        tia4bench.switch_figures(broken, VDDL)


def test_switch_record_missing_column_fails():
    broken = record()
    del broken["tail_lone"]
    with pytest.raises(KeyError):
        tia4bench.switch_figures(broken, VDDL)

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from okasense import post

REPO = pathlib.Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"


def write(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in zip(*columns):
            stream.write(" " + " ".join(f"{value: .10e}" for value in row) + " \n")
    return str(path)


def figures(capsys, argv):
    assert post.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def exponential(t, start, final, t_step, tau):
    return np.where(t < t_step, start, final + (start - final) * np.exp(-(t - t_step) / tau))


def test_settle(tmp_path, capsys):
    t = np.linspace(0, 40e-6, 4001)
    path = write(tmp_path / "step.dat", ["time", "out"], [t, exponential(t, 0.2, 1.7, 2e-6, 1.5e-6)])
    expected_us = 1.5 * math.log(1.5 / 0.017)

    result = figures(capsys, ["settle", "--file", path, "--signal", "out", "--start", "2e-6", "--tol", "0.01",
                              "--name", "lo_settle_us", "--end", "40e-6"])
    assert result["lo_settle_us"] == pytest.approx(expected_us, rel=0.01)


def test_wake_waits_for_ready(tmp_path, capsys):
    t = np.linspace(0, 60e-6, 6001)
    out = exponential(t, 0.0, 2.15, 5e-6, 2.5e-6)
    ready = np.where(t >= 26e-6, 1.2, 0.0)
    path = write(tmp_path / "wake.dat", ["time", "v(out)", "v(ready)"], [t, out, ready])

    assert figures(capsys, ["wake", "--file", path, "--t-release", "4u"])["wake_us"] == pytest.approx(22.0, rel=0.01)


def test_wake_waits_for_out(tmp_path, capsys):
    t = np.linspace(0, 60e-6, 6001)
    out = exponential(t, 0.0, 2.15, 5e-6, 4e-6)
    ready = np.where(t >= 12e-6, 1.2, 0.0)
    path = write(tmp_path / "wake.dat", ["time", "out", "ready"], [t, out, ready])
    expected_us = 1 + 4 * math.log(100)

    assert figures(capsys, ["wake", "--file", path, "--release", "4e-6"])["wake_us"] == pytest.approx(expected_us, rel=0.01)


@pytest.mark.parametrize("tau_up, tau_down", [(6e-6, 3e-6), (2e-6, 5e-6)])
def test_range(tmp_path, capsys, tau_up, tau_down):
    t = np.linspace(0, 200e-6, 20001)
    low, high = 0.45, 2.15
    out = np.where(t < 100e-6, exponential(t, low, high, 10e-6, tau_up), exponential(t, high, low, 100e-6, tau_down))
    out[t < 5e-6] = 0.05
    path = write(tmp_path / "range.dat", ["time", "out"], [t, out])
    up_us = tau_up * 1e6 * math.log((high - low) / (0.01 * high))
    down_us = tau_down * 1e6 * math.log((high - low) / (0.01 * low))

    result = figures(capsys, ["range", "--file", path, "--t-switch", "10e-6", "100e-6", "--vdd", "3.0", "--end", "200e-6"])
    assert result["settle_us"] == pytest.approx(max(up_us, down_us), rel=0.01)
    assert result["rail_margin_v"] == pytest.approx(low, rel=1e-6)


def test_pm(tmp_path, capsys):
    f = np.logspace(2, 9, 701)
    first, second = 1e6 / math.tan(math.radians(89.0)), 1e6 / math.tan(math.radians(31.0))
    loop = math.hypot(1, 1e6 / first) * math.hypot(1, 1e6 / second) / ((1 + 1j * f / first) * (1 + 1j * f / second))
    path = write(tmp_path / "loop.dat", ["frequency", "loop", "loop"], [f, loop.real, loop.imag])

    assert figures(capsys, ["pm", "--file", path]) == {"pm_deg": pytest.approx(60.0, abs=0.2)}

    path = write(tmp_path / "parts.dat", ["frequency", "re", "im"], [f, loop.real, loop.imag])
    result = figures(capsys, ["pm", "--file", path, "--real", "re", "--imag", "im", "--name", "pm_500k_deg"])
    assert result == {"pm_500k_deg": pytest.approx(60.0, abs=0.2)}


def two_pole_loop(f, pm_deg):
    first, second = 1e6 / math.tan(math.radians(89.0)), 1e6 / math.tan(math.radians(91.0 - pm_deg))
    scale = math.hypot(1, 1e6 / first) * math.hypot(1, 1e6 / second)
    return scale / ((1 + 1j * f / first) * (1 + 1j * f / second))


@pytest.mark.parametrize("order", [(50.0, 70.0), (70.0, 50.0)])
def test_pm_takes_the_least_of_several_loops(tmp_path, capsys, order):
    f = np.logspace(2, 9, 701)
    paths = []
    for index, margin in enumerate(order):
        loop = two_pole_loop(f, margin)
        paths.append(write(tmp_path / f"loop{index}.dat", ["frequency", "loop", "loop"], [f, loop.real, loop.imag]))
    assert figures(capsys, ["pm", "--file", *paths]) == {"pm_deg": pytest.approx(50.0, abs=0.2)}


def test_linearity(tmp_path, capsys):
    current = np.linspace(0, 8e-6, 401)
    out = np.minimum(0.2 + 5e5 * current, 3.25)
    x = np.clip((out - 0.2) / 2.9, 0, 1)
    out = out + 0.003 * 4 * x * (1 - x)
    path = write(tmp_path / "linearity.dat", ["i-sweep", "i(vsense)", "v(out)"], [current, current, out])
    result = figures(capsys, ["linearity", "--file", path, "--vdd", "3.3"])
    assert result["inl_pct_fs"] == pytest.approx(100 * (2 / 3) * 0.003 / 2.9, rel=0.05)


SCAN_COLUMNS = ["time", "v(out)", "v(ready)", "v(ready_ch0)", "v(ready_ch1)", "v(done)",
                "v(xdut.amp0)", "v(xdut.amp1)", "v(xdut.amp2)", "v(xdut.amp3)"]


def scan_record(order=(0, 1, 2, 3), finals=(2.15, 0.239, 1.2, 0.59), late=(0.0, 0.004, 0.0, 0.002),
                overlap=None, visits=4):
    """A scan with known answers: channel order[k] is awake from 5 + 25k us, READY rises 20 us
    later tagged with its number, DONE rises 5 us after READY, and OUT at READY's rise lies
    late[k] (a fraction) away from the channel's final, which it reaches by DONE."""
    t = np.linspace(0, 5e-6 + 25e-6 * visits, 25 * visits * 100 + 501)
    columns = {name: np.zeros_like(t) for name in SCAN_COLUMNS}
    columns["time"] = t
    for k in range(visits):
        channel, wake = order[k % 4], 5e-6 + 25e-6 * k
        rise, done = wake + 20e-6, wake + 25e-6 - 1e-8
        awake = (t >= wake) & (t < wake + 25e-6)
        columns[f"v(xdut.amp{channel})"][awake] = 1.2
        high = (t >= rise) & (t < done)
        columns["v(ready)"][high] = 1.2
        columns["v(ready_ch0)"][high] = 1.2 * (channel & 1)
        columns["v(ready_ch1)"][high] = 1.2 * (channel >> 1)
        columns["v(done)"][(t >= done - 2e-8 + 1e-8) & (t < done + 0.5e-6)] = 1.2
        final = finals[channel]
        level = final * (1 + late[channel] * np.clip((done - t) / (done - rise), 0, 1))
        columns["v(out)"][awake] = level[awake]
    if overlap is not None:
        columns[f"v(xdut.amp{overlap})"][(t > 26e-6) & (t < 27e-6)] = 1.2
    return columns


def scan_figures(tmp_path, capsys, columns):
    path = write(tmp_path / "scan.dat", SCAN_COLUMNS, [columns[name] for name in SCAN_COLUMNS])
    return figures(capsys, ["scan", "--file", path])


def test_scan_clean(tmp_path, capsys):
    result = scan_figures(tmp_path, capsys, scan_record())
    assert result["scan_failures"] == 0
    assert result["scan_samples"] == 4
    assert result["scan_error_pct"] == pytest.approx(0.4, rel=0.02)


@pytest.mark.parametrize("late", [(0.0, 0.004, 0.0, 0.007), (0.0, 0.007, 0.0, 0.004)])
def test_scan_takes_the_worst_sample(tmp_path, capsys, late):
    assert scan_figures(tmp_path, capsys, scan_record(late=late))["scan_error_pct"] == pytest.approx(0.7, rel=0.02)


def test_scan_counts_out_of_turn_and_second_amplifier(tmp_path, capsys):
    assert scan_figures(tmp_path, capsys, scan_record(order=(0, 2, 1, 3)))["scan_failures"] == 2
    assert scan_figures(tmp_path, capsys, scan_record(overlap=3))["scan_failures"] == 1
    assert scan_figures(tmp_path, capsys, scan_record(visits=3))["scan_failures"] == 1
    # visit 0 tagged 1: out of turn, channel 1 asleep, channel 0 awake
    columns = scan_record()
    columns["v(ready_ch0)"][columns["time"] < 30e-6] = columns["v(ready)"][columns["time"] < 30e-6]
    assert scan_figures(tmp_path, capsys, columns)["scan_failures"] == 3


def test_scan_fails_without_done(tmp_path, capsys):
    columns = scan_record()
    columns["v(done)"][:] = 0.0
    path = write(tmp_path / "scan.dat", SCAN_COLUMNS, [columns[name] for name in SCAN_COLUMNS])
    assert post.main(["scan", "--file", path]) == 1
    assert "no DONE" in capsys.readouterr().err


def test_errors_exit_non_zero(tmp_path, capsys):
    assert post.main(["settle", "--file", str(CASES / "truncated.dat"), "--signal", "out",
                      "--start", "0", "--tol", "0.01", "--end", "10e-6"]) == 1
    assert "truncated" in capsys.readouterr().err
    assert post.main(["wake", "--file", str(tmp_path / "missing.dat"), "--release", "0"]) == 1
    assert "no such file" in capsys.readouterr().err
    assert post.main(["settle", "--file", str(CASES / "garbled.dat"), "--signal", "out",
                      "--start", "0", "--tol", "0.01"]) == 1
    assert post.main(["settle", "--file", str(CASES / "truncated.dat"), "--signal", "v(in)",
                      "--start", "0", "--tol", "0.01"]) == 1
    assert "no column" in capsys.readouterr().err


def test_command_line(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    path = write(tmp_path / "step.dat", ["time", "out"], [t, exponential(t, 1.7, 0.2, 2e-6, 1.5e-6)])
    command = [sys.executable, "-m", "okasense.post", "settle", "--file", path, "--signal", "out",
               "--start", "2e-6", "--tol", "0.01"]

    done = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(1.5 * math.log(1.5 / 0.002), rel=0.01)

    done = subprocess.run(command[:-1] + ["-1"], cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 1
    assert "tolerance" in done.stderr


@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("40us", 40e-6), ("3.3", 3.3), ("1e-6", 1e-6), ("-0.5m", -0.5e-3),
    ("1.6MEG", 1.6e6), ("10n", 10e-9), ("5", 5.0), (".25", 0.25), ("100p", 100e-12),
])
def test_spice_numbers(text, value):
    assert post.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["u2", "", "1.2.3", "abc", "3..3"])
def test_not_spice_numbers(text):
    with pytest.raises(Exception):
        post.spice_number(text)

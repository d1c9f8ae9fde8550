import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import toggle  # noqa: E402

DRIVE = BENCHES / "drive" / "toggle_rift_cmlbuf.sp"
LOW = {"y": 0.200, "yn": 0.200}


def single_pole(frequency, tau, swing, periods, points=2000):
    # exact steps of a first-order lag behind an ideal square wave, which
    # settles at an amplitude of tanh(T / (4 tau)) of the swing
    period = 1 / frequency
    step = period / points
    times = np.arange(periods * points + 1) * step
    target = np.where((np.arange(len(times)) // (points // 2)) % 2 == 0, swing, 0.0)
    wave = np.empty(len(times))
    wave[0] = 0.0
    decay = math.exp(-step / tau)
    for index in range(1, len(times)):
        wave[index] = target[index - 1] + (wave[index - 1] - target[index - 1]) * decay
    return times, wave


def lag(tau_y, tau_yn, swing=0.200):
    def measure(frequency):
        return {name: swing * math.tanh(1 / (4 * frequency * tau)) for name, tau in (("y", tau_y), ("yn", tau_yn))}

    return measure


def ninety(tau):
    return 1 / (4 * tau * math.atanh(0.9))


def write_raw(path, names, rows):
    header = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
        *[f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)],
        "Binary:",
    ]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def drive():
    return toggle.read_drive(DRIVE.read_text())


def transient_rows(stop, count=11):
    return [[time, 3.6, 3.5, 3.4] for time in np.linspace(0.0, stop, count)]


@pytest.mark.parametrize("share", [0.9 - 1e-9, 0.9 + 1e-9])
def test_swing_next_to_ninety_percent(share):
    swings = {"y": share * LOW["y"], "yn": LOW["yn"]}
    assert toggle.passes(swings, LOW) == (share >= 0.9)


@pytest.mark.parametrize("slow", ["y", "yn"])
def test_worse_output_decides_in_both_orders(slow):
    swings = {"y": 0.19, "yn": 0.19}
    swings[slow] = 0.17
    assert toggle.worst(swings, LOW) == (slow, pytest.approx(0.85))
    assert not toggle.passes(swings, LOW)


@pytest.mark.parametrize("tau_y, tau_yn", [(9e-12, 6e-12), (6e-12, 9e-12)])
def test_rate_follows_the_slower_output_in_both_orders(tau_y, tau_yn):
    rate, records = toggle.search(lag(tau_y, tau_yn), LOW, (2e9, 200e9), 10)
    resolution = 100 ** (1 / 2**10)
    assert rate <= ninety(max(tau_y, tau_yn)) < rate * resolution
    assert len(records) == 12


@pytest.mark.parametrize("bracket, end", [((30e9, 200e9), "lower bracket 30 GHz fails"), ((2e9, 12e9), "upper bracket 12 GHz passes")])
def test_bracket_that_cannot_decide_fails(bracket, end):
    # a lag of 9 ps reaches 90 % at 18.9 GHz
    with pytest.raises(toggle.ToggleError, match=f"cannot decide: the {end}"):
        toggle.search(lag(9e-12, 6e-12), LOW, bracket, 10)


def test_single_pole_swing_matches_the_hand_formula():
    frequency, tau = 20e9, 8e-12
    times, wave = single_pole(frequency, tau, 0.2, 8)
    swing = toggle.period_swing(times, wave, 1 / frequency, 8, 4, "y")
    assert swing == pytest.approx(0.2 * math.tanh(1 / (4 * frequency * tau)), rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.18, 0.17), (0.17, 0.18)])
def test_least_period_swing_in_both_orders(first, second):
    times = np.linspace(0.0, 2.0, 201)
    wave = np.where(times < 1.0, first, second) * np.sin(2 * np.pi * times) / 2
    assert toggle.period_swing(times, wave, 1.0, 2, 0, "y") == pytest.approx(0.17, rel=1e-3)


def test_period_with_too_few_samples_fails():
    times = np.linspace(0.0, 2.0, 21)
    with pytest.raises(toggle.ToggleError, match="fewer than 20 samples"):
        toggle.period_swing(times, np.sin(times), 1.0, 2, 1, "y")


def test_edge_of_a_single_pole_takes_tau_ln4():
    frequency, tau = 500e6, 8e-12
    times, wave = single_pole(frequency, tau, 0.2, 2, points=200000)
    swing, low, high = toggle.settled_swing(times, wave, 1 / frequency, "y")
    assert swing == pytest.approx(0.2, rel=1e-9)
    for rising in (True, False):
        edge = toggle.transition(times, wave, low, high, rising, times[-1] - 1 / frequency)
        assert edge == pytest.approx(tau * math.log(4), rel=1e-3)


def test_low_frequency_swing_that_has_not_settled_fails():
    frequency, tau = 500e6, 1e-9
    times, wave = single_pole(frequency, tau, 0.2, 2)
    with pytest.raises(toggle.ToggleError, match="has not settled"):
        toggle.settled_swing(times, wave, 1 / frequency, "y")


def test_input_ramps_take_ten_ps_from_20_to_80_percent():
    bench = drive()
    assert bench.inputs == ("a", "an") and bench.outputs == ("y", "yn")
    assert bench.swing == pytest.approx(0.2) and bench.edge == pytest.approx(10e-12)
    points = toggle.input_points(20e9, 2, bench.edge, bench.swing, True)
    assert points[:3] == [(0.0, 0.0), (pytest.approx(10e-12 / 0.6), -0.2), (25e-12, -0.2)]


@pytest.mark.parametrize("frequency", [0.5e9, 20e9, 30e9, 63.245553e9, 200e9])
def test_inputs_rise_in_time_and_stop_on_a_corner(frequency):
    points = toggle.input_points(frequency, 9, 10e-12, 0.2, False)
    times = [toggle.time_text(time) for time, _ in points]
    assert all(float(later) > float(earlier) for earlier, later in zip(times, times[1:]))
    assert toggle.time_text(toggle.stop_time(frequency, 8)) in times
    assert {value for _, value in points} == {0.0, -0.2}


def test_drive_file_without_an_edge_fails():
    with pytest.raises(toggle.ToggleError, match="no '\\* toggle: edge TIME' line"):
        toggle.read_drive(DRIVE.read_text().replace("* toggle: edge 10p\n", ""))


def test_drive_file_that_drives_an_input_fails():
    with pytest.raises(toggle.ToggleError, match="holds VA, which the bench writes"):
        toggle.read_drive(DRIVE.read_text() + "VA A VCC 0\n")


def test_reads_a_transient(tmp_path):
    path = tmp_path / "step01.raw"
    write_raw(path, ["time", "v(vcc)", "v(y)", "v(yn)"], transient_rows(400e-12))
    times, waves = toggle.read_transient(path, drive(), 400e-12, 3.6)
    assert times[-1] == 400e-12 and set(waves) == {"y", "yn"}


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(toggle.FAILURES, match="is missing"):
        toggle.read_transient(tmp_path / "step01.raw", drive(), 400e-12, 3.6)


def test_garbled_result_file_fails(tmp_path):
    path = tmp_path / "step01.raw"
    path.write_text("Title: synthetic\nPlotname: Transient Analysis\nNo. Variables: 4\nNo. Points: many\n")
    with pytest.raises(toggle.FAILURES, match="is garbled"):
        toggle.read_transient(path, drive(), 400e-12, 3.6)


def test_truncated_result_file_fails(tmp_path):
    path = tmp_path / "step01.raw"
    write_raw(path, ["time", "v(vcc)", "v(y)", "v(yn)"], transient_rows(400e-12))
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(toggle.FAILURES, match="is truncated"):
        toggle.read_transient(path, drive(), 400e-12, 3.6)


def test_transient_that_ends_early_fails(tmp_path):
    path = tmp_path / "step01.raw"
    write_raw(path, ["time", "v(vcc)", "v(y)", "v(yn)"], transient_rows(300e-12))
    with pytest.raises(toggle.ToggleError, match="ends at 300 ps, before its 400 ps"):
        toggle.read_transient(path, drive(), 400e-12, 3.6)


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    binary = tools / "ngspice"
    binary.write_text("#!/bin/sh\n" + script)
    binary.chmod(0o755)
    spiceinit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* kit setup\n")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    deck = tmp_path / "step01.sp"
    deck.write_text("* deck\n")
    return deck


def test_ngspice_error_in_its_output_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt: xdut a an y yn vcc 0 vb rift_cmlbuf'\n")
    with pytest.raises(toggle.FAILURES, match="ngspice reported: Error: unknown subckt"):
        toggle.run_ngspice(tmp_path, deck)


def test_ngspice_that_stops_midway_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'Reference value :  1.2e-10'\nexit 1\n")
    with pytest.raises(toggle.FAILURES, match="ngspice exited with 1"):
        toggle.run_ngspice(tmp_path, deck)


WIRED = """* two cells, extracted
.subckt rift_cmlbuf A AN Y YN VCC VEE VB
X0 VCC Y VEE rppd
+ l=1.28u w=2u
Cw0 A AN 2.1532e-16
Cw1 AN YN
* the value stands on the next line
+ 3.04542e-15
XQT t VB e4 VEE npn13g2 nx=2
cw2 Y VEE 2.37699e-15
.ends rift_cmlbuf

CTOP A 0 1f
.subckt rift_bias VCC VEE VB
XQREF VB VB eref VEE npn13g2 nx=2
Cw0 VB VEE 3.18025e-15
.ends rift_bias
"""


def test_unwired_copy_keeps_all_but_the_wiring_capacitors():
    copy, removed = toggle.remove_wiring(WIRED)
    assert removed == 4
    lines = copy.splitlines()
    assert [line for line in lines if line.lower().startswith("c")] == ["CTOP A 0 1f"]
    assert "+ 3.04542e-15" not in lines
    assert lines[2:4] == ["X0 VCC Y VEE rppd", "+ l=1.28u w=2u"]
    assert "XQT t VB e4 VEE npn13g2 nx=2" in lines and "XQREF VB VB eref VEE npn13g2 nx=2" in lines
    assert toggle.unwired_netlist(WIRED, "cells.spice") == copy


def test_netlist_without_capacitors_fails():
    bare = "\n".join(line for line in WIRED.splitlines() if not line.lower().startswith(("cw", "+ 3.0")))
    with pytest.raises(toggle.ToggleError, match="holds no wiring capacitor"):
        toggle.unwired_netlist(bare, "cells.spice")


@pytest.mark.parametrize(
    "text, says",
    [
        (WIRED.replace(".ends rift_bias\n", ""), "cannot be read: subcircuit rift_bias has no '.ends'"),
        ("+ l=1u\n" + WIRED, "cannot be read: continuation without a line before it"),
    ],
)
def test_netlist_that_the_copy_cannot_read_fails(text, says):
    with pytest.raises(toggle.ToggleError, match=says):
        toggle.unwired_netlist(text, "cells.spice")


def test_netlist_that_includes_another_file_fails():
    with pytest.raises(toggle.ToggleError, match="reads '.include parasitics.spice'"):
        toggle.unwired_netlist(WIRED.replace(".ends rift_bias", ".include parasitics.spice\n.ends rift_bias"), "cells.spice")


def result(rate, swing=0.2):
    low = {"y": (swing, 11e-12, 5e-12), "yn": (swing, 12e-12, 7e-12)}
    records = [(2e9, {"y": swing, "yn": swing}, True), (200e9, {"y": 0.01, "yn": 0.02}, False)]
    return toggle.Rate(low, rate, records)


def figures(lines):
    found = {}
    for line in lines:
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def test_other_corners_print_the_rate_alone():
    assert figures(toggle.report(result(19.91e9))) == {"swing_low": [0.2, 0.2], "rate": [pytest.approx(19.91)]}


def test_typ_prints_the_unwired_rate_and_the_share_kept():
    lines = toggle.report(result(19.91e9), result(24.5e9, swing=0.21))
    assert figures(lines) == {
        "swing_low": [0.2, 0.2],
        "rate": [pytest.approx(19.91)],
        "rate_unwired": [pytest.approx(24.5)],
        "rate_kept": [pytest.approx(19.91 / 24.5)],
    }
    assert "unwired: YN: swing 0.21000 V at 0.5 GHz, 20 to 80 % rise 12.00 ps, fall 7.00 ps" in lines
    assert "unwired: 200.000 GHz: Y 0.01000 V (4.8 %), YN 0.02000 V (9.5 %), fails" in lines

"""Tests of the bench measurements on signals with known answers."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from measure import (MeasureError, crossing, crossings, double_injection,  # noqa: E402
                     downward_crossings, line_error_fs, log_interpolate, phase_margin,
                     read_table, settle_time, window_mean)

FREQUENCY = np.logspace(0, 9, 1801)


def integrator_with_pole(unity, pole, sign=1):
    s = 2j * np.pi * FREQUENCY
    return sign * (2 * np.pi * unity / s) / (1 + s / (2 * np.pi * pole))


# phase margin

def test_pure_integrator_has_90_degrees():
    margin, crossing_hz = phase_margin(FREQUENCY, integrator_with_pole(1e5, 1e12))
    assert margin == pytest.approx(90, abs=0.1)
    assert crossing_hz == pytest.approx(1e5, rel=0.01)


def test_pole_at_unity_frequency():
    # |T| = 1 where x^2 (1 + x^2) = 1, x = f / 100 kHz, so x = 0.786 and 90 - atan(x)
    margin, crossing_hz = phase_margin(FREQUENCY, integrator_with_pole(1e5, 1e5))
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.78615)), abs=0.2)
    assert crossing_hz == pytest.approx(78.6e3, rel=0.01)


def test_upward_crossing_fails():
    # falls through 0 dB at 1 kHz, rises again near 100 kHz on a double zero, falls near 10 MHz
    s = 2j * np.pi * FREQUENCY
    loop = (integrator_with_pole(1e3, 1e12) * (1 + s / (2 * np.pi * 1e4)) ** 2
            / (1 + s / (2 * np.pi * 1e6)) ** 2)
    assert len(downward_crossings(FREQUENCY, loop)) == 2
    with pytest.raises(MeasureError, match="rises"):
        phase_margin(FREQUENCY, loop)


def test_gain_above_0_db_at_the_top_fails():
    # an integrator that levels out at +6 dB, as a series probe behind a resistor reads
    loop = integrator_with_pole(1e5, 1e12) + 2
    assert not downward_crossings(FREQUENCY, loop)
    with pytest.raises(MeasureError, match="still"):
        phase_margin(FREQUENCY, loop)
    with pytest.raises(MeasureError, match="still"):
        phase_margin(FREQUENCY[:-200], integrator_with_pole(3e8, 1e12)[:-200])


def test_positive_feedback_is_not_a_margin():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, integrator_with_pole(1e5, 1e5) * 1e-9)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, integrator_with_pole(1e5, 1e5, sign=-1))
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, -np.full(len(FREQUENCY), 10 + 0j) / (1 + 1j * FREQUENCY / 1e3))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, np.full(len(FREQUENCY), 10 + 0j))


# double injection

def loaded_ratios(loop, load):
    """Both injection ratios of a unilateral loop whose return side has load times the
    impedance of its amplifier side. The amplifier alone has a gain of loop * (1 + load).
    """
    amplifier = loop * (1 + load)
    return amplifier + load, (1 + amplifier) / load


def test_double_injection_recovers_the_loaded_loop():
    s = 2j * np.pi * FREQUENCY
    loop = integrator_with_pole(1e5, 3e5)
    load = 0.5 + s / (2 * np.pi * 2e5)
    voltage_ratio, current_ratio = loaded_ratios(loop, load)
    assert np.allclose(double_injection(voltage_ratio, current_ratio), loop, rtol=1e-9)
    assert np.allclose(double_injection(current_ratio, voltage_ratio), loop, rtol=1e-9)
    assert not np.allclose(voltage_ratio, loop, rtol=0.1)


def test_double_injection_needs_matching_ratios():
    with pytest.raises(MeasureError):
        double_injection(np.ones(3), np.ones(4))
    with pytest.raises(MeasureError):
        double_injection(np.array([1.0, -3.0]), np.array([1.0, 1.0]))


def test_loaded_loop_in_ngspice(tmp_path):
    # the deck's loop in closed form: an inverting gain of 3000 with poles at 1 kHz and
    # 1 MHz, 10k and 4p in parallel at its output, 10k and 2p in parallel at its input
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = ROOT / "tests" / "cases" / "loaded_loop.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = read_table(tmp_path / "loop_loaded.dat")
    frequency = table["frequency"]
    s = 2j * np.pi * frequency
    amplifier = 3000 / ((1 + s * 1e3 * 159.155e-9) * (1 + s * 1e3 * 159.155e-12))
    source = 1 / (1 / 10e3 + s * 4e-12)
    load = 1 / (1 / 10e3 + s * 2e-12)
    true_margin, true_crossing = phase_margin(frequency, amplifier * load / (load + source))

    margin, crossing_hz = phase_margin(frequency, double_injection(table["tv"], table["ti"]))
    assert margin == pytest.approx(true_margin, abs=0.5)
    assert crossing_hz == pytest.approx(true_crossing, rel=0.01)
    single, _ = phase_margin(frequency, table["tv"])
    assert single - true_margin > 5

    code, values = figures("loop", tmp_path, "--cases", "1")
    assert code == 0
    assert values["phase_margin_deg"] == pytest.approx(true_margin, abs=0.5)


# straight line

def test_line_error_of_a_symmetric_bow():
    # y = 2x + 0.12 (x - 0.5)^2: the fitted slope stays 2 and the largest deviation is c/6
    x = np.linspace(0, 1, 2001)
    y = 2 * x + 0.12 * (x - 0.5) ** 2
    assert line_error_fs(x, y, 1.0) == pytest.approx(1.0, rel=0.01)
    assert line_error_fs(x, -y, 1.0) == pytest.approx(1.0, rel=0.01)
    assert line_error_fs(x, 2 * x, 1.0) == pytest.approx(0, abs=1e-9)


def test_line_error_needs_points():
    with pytest.raises(MeasureError):
        line_error_fs([0, 1], [0, 1], 1)


# time-domain helpers

def test_settle_of_an_exponential():
    time = np.linspace(0, 10e-6, 20001)
    signal = 1 - np.exp(-time / 1e-6)
    settled = settle_time(time, signal, 1.0, 0.01, 0.0)
    assert settled == pytest.approx(math.log(100) * 1e-6, rel=0.002)
    assert settle_time(time, signal, 1.0, 0.01, 2e-6) == pytest.approx(settled - 2e-6, rel=0.01)


def test_settle_outside_the_band_at_the_end_is_infinite():
    time = np.linspace(0, 1, 101)
    assert math.isinf(settle_time(time, time, 0.5, 0.01, 0.0))


def test_crossing_directions():
    time = np.linspace(0, 2, 2001)
    signal = 1 - np.abs(time - 1)
    assert crossing(time, signal, 0.5) == pytest.approx(0.5, abs=1e-6)
    assert crossing(time, signal, 0.5, rising=False) == pytest.approx(1.5, abs=1e-6)
    with pytest.raises(MeasureError):
        crossing(time, signal, 0.5, after=0.7)
    assert crossing(time, signal, 0.5, rising=False, after=0.7) == pytest.approx(1.5, abs=1e-6)


def test_crossings_count_edges():
    time = np.linspace(0, 6, 6001)
    square = (np.sin(2 * np.pi * time) > 0).astype(float)
    assert len(crossings(time, square, 0.5)) == 6
    assert len(crossings(time, square, 0.5, rising=False)) == 6


def test_window_mean_of_a_sine():
    time = np.linspace(0, 2e-3, 4001)
    signal = 0.7 + np.sin(2 * np.pi * 1e3 * time)
    assert window_mean(time, signal, 0, 1e-3) == pytest.approx(0.7, abs=1e-4)
    with pytest.raises(MeasureError):
        window_mean(time, signal, 1e-3, 3e-3)


def test_log_interpolation():
    frequency = np.logspace(-1, 3, 41)
    density = 1e-10 / np.sqrt(frequency)
    assert log_interpolate(frequency, density, 2.0) == pytest.approx(1e-10 / math.sqrt(2), rel=1e-6)


# tables

def write(path, text):
    path.write_text(text)
    return path


def test_table_with_a_complex_vector(tmp_path):
    table = read_table(write(tmp_path / "t.dat", " frequency loop loop\n 1 2 -3\n 10 4 5\n"))
    assert table["loop"][0] == 2 - 3j
    assert table["frequency"][1] == 10


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path / "g.dat", " time out\n 0 1\n 1 nan\n"))
    with pytest.raises(MeasureError):
        read_table(write(tmp_path / "h.dat", " time out\n 0 1\n 1 2 3\n"))
    with pytest.raises(MeasureError):
        read_table(write(tmp_path / "x.dat", " time out\n 0 one\n"))
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.dat")


# post scripts on whole run folders

def figures(bench, folder, *options):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "figures.py"),
                             bench, *options, str(folder)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result.returncode, values


def loop_table(path, unity, pole, columns=("tv", "ti")):
    voltage_ratio, current_ratio = loaded_ratios(integrator_with_pole(unity, pole)[::10], 0.5)
    ratios = {"tv": voltage_ratio, "ti": current_ratio}
    lines = [" frequency " + " ".join(f"{name} {name}" for name in columns)]
    for index, frequency in enumerate(FREQUENCY[::10]):
        words = [f"{frequency:.6e}"]
        for name in columns:
            words += [f"{ratios[name][index].real:.9e}", f"{ratios[name][index].imag:.9e}"]
        lines.append(" " + " ".join(words))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(1e12, 1e5), (1e5, 1e12)])
def test_loop_picks_the_worst_case_in_either_order(tmp_path, order):
    loop_table(tmp_path / "loop_a.dat", 1e5, order[0])
    loop_table(tmp_path / "loop_b.dat", 1e5, order[1])
    code, values = figures("loop", tmp_path)
    assert code == 0
    assert values["phase_margin_deg"] == pytest.approx(51.8, abs=0.5)


def test_loop_logs_the_single_probe_beside_the_margin(tmp_path):
    loop_table(tmp_path / "loop_a.dat", 1e5, 1e5)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "figures.py"),
                             "loop", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "single probe" in result.stdout
    assert "phase_margin_deg = 51.8" in result.stdout


@pytest.mark.parametrize("columns", [("tv",), ("ti",), ("tv", "tv")])
def test_loop_with_a_missing_ratio_fails(tmp_path, columns):
    loop_table(tmp_path / "loop_a.dat", 1e5, 1e12)
    loop_table(tmp_path / "loop_b.dat", 1e5, 1e5, columns)
    code, values = figures("loop", tmp_path)
    assert code != 0 and "phase_margin_deg" not in values


def test_loop_with_a_real_ratio_fails(tmp_path):
    loop_table(tmp_path / "loop_a.dat", 1e5, 1e5)
    lines = (tmp_path / "loop_a.dat").read_text().splitlines()
    lines[0] = " frequency tv tv ti"
    lines[1:] = [" ".join(line.split()[:4]) for line in lines[1:]]
    (tmp_path / "loop_a.dat").write_text("\n".join(lines) + "\n")
    code, values = figures("loop", tmp_path)
    assert code != 0 and "phase_margin_deg" not in values


def test_loop_with_a_garbled_table_fails(tmp_path):
    loop_table(tmp_path / "loop_a.dat", 1e5, 1e12)
    loop_table(tmp_path / "loop_b.dat", 1e5, 1e5)
    text = (tmp_path / "loop_b.dat").read_text().splitlines()
    text[40] = text[40][:30]
    (tmp_path / "loop_b.dat").write_text("\n".join(text) + "\n")
    code, values = figures("loop", tmp_path)
    assert code != 0 and "phase_margin_deg" not in values


def test_loop_without_tables_fails(tmp_path):
    code, values = figures("loop", tmp_path)
    assert code != 0 and "phase_margin_deg" not in values


def test_loop_with_a_missing_case_fails(tmp_path):
    loop_table(tmp_path / "loop_a.dat", 1e5, 1e12)
    loop_table(tmp_path / "loop_b.dat", 1e5, 1e12)
    assert figures("loop", tmp_path, "--cases", "2")[0] == 0
    code, values = figures("loop", tmp_path, "--cases", "3")
    assert code != 0 and "phase_margin_deg" not in values


def transfer_tables(folder, low_site, high_site):
    currents = np.linspace(0.1e-6, 8e-6, 41)
    read = [" ictl iwe drop pot1 pot2 pot3 pot4"]
    hold = [" ictl pot1 pot2 pot3 pot4"]
    for current in currents:
        pots = [0.650] * 4
        pots[low_site] = 0.645
        pots[high_site] = 0.657
        read.append(f" {current * 1e6} {current} {current * 2e5} " + " ".join(map(str, pots)))
        hold.append(f" {current * 1e6} 0.651 0.651 0.651 0.651")
    (folder / "transfer_read.dat").write_text("\n".join(read) + "\n")
    (folder / "transfer_hold.dat").write_text("\n".join(hold) + "\n")
    other = [" ictl iwe drop"] + [f" {c * 1e6} {c * 0.9} {c * 0.9 * 2.01e5}" for c in currents]
    (folder / "transfer_rct.dat").write_text("\n".join(other) + "\n")


@pytest.mark.parametrize("sites", [(0, 3), (3, 0)])
def test_transfer_takes_extremes_over_every_site(tmp_path, sites):
    transfer_tables(tmp_path, *sites)
    code, values = figures("transfer", tmp_path)
    assert code == 0
    assert values["we_min_mv"] == pytest.approx(645)
    assert values["we_max_mv"] == pytest.approx(657)
    assert values["lead_min_ua"] == pytest.approx(0.1)
    assert values["lead_max_ua"] == pytest.approx(8)
    assert values["linearity_fs_pct"] == pytest.approx(0, abs=1e-6)
    assert values["transimpedance_kohm"] == pytest.approx(200)
    assert values["rct_gain_change_pct"] == pytest.approx(0.5, abs=1e-6)


def scan_table(folder, errors):
    """Four 100 us windows, one site each, reading off by the given share of full scale."""
    lines = [" time out vtop ready pd sel1 sel0 we1_i we2_i we3_i we4_i"]
    currents = [1e-6, 2e-6, 4e-6, 8e-6]
    for step in range(4001):
        time = step * 0.1e-6
        site = min(int(time / 100e-6), 3)
        reading = currents[site] + errors[site] * 8e-6
        ready = 1.2 if (time % 100e-6) > 50e-6 or time > 399e-6 else 0.0
        out = 2.6 - reading * 2e5
        sel1, sel0 = (site >> 1) * 1.2, (site & 1) * 1.2
        lines.append(f" {time:.7e} {out:.9f} 2.6 {ready} 0 {sel1} {sel0} "
                     + " ".join(f"{current:.6e}" for current in currents))
    (folder / "scan.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("errors", [(0.01, -0.02, 0.005, 0.0), (0.0, 0.005, -0.02, 0.01)])
def test_scan_reports_the_largest_error_of_any_site(tmp_path, errors):
    scan_table(tmp_path, errors)
    code, values = figures("scan", tmp_path)
    assert code == 0, values
    assert values["error_fs_pct"] == pytest.approx(2.0, rel=1e-3)
    for site in range(4):
        assert values[f"we{site + 1}_error_pct"] == pytest.approx(100 * errors[site], abs=1e-3)


# strobe edges halfway between two samples, so each is read at exactly its time
STROBE_TIMES = [65.05e-6 + 20e-6 * number for number in range(7)]


def ical_relaxing(time):
    """ical lead current 5 % high at 50 us, relaxing with 10 us."""
    return 4e-6 * (1 + (0.05 * math.exp(-(time - 50e-6) / 10e-6) if time >= 50e-6 else 0.0))


def ical_bump(time):
    """ical lead current 0.3 % high only around the fourth strobe."""
    return 4e-6 * (1.003 if abs(time - STROBE_TIMES[3]) < 3e-6 else 1.0)


def wake_table(folder, gain, settle_tau, ical=ical_relaxing, vcal=1.8):
    """Release at 10 us, seven strobes, ready at 250 us, out settling to the given gain."""
    names = ["time", "out", "vtop", "vcal", "ical", "pd", "half", "strobe", "ready"]
    names += [f"code{bit}" for bit in (5, 4, 3, 2, 1, 0)] + ["we1_i", "ical_i"]
    lines = [" " + " ".join(names)]
    for step in range(4001):
        time = step * 0.1e-6
        if time < 40e-6:
            drop = 0.0
        elif time < 200e-6:
            drop = 0.8 * 1.05
        else:
            drop = (2.6 - vcal) * gain * (1 - 0.5 * math.exp(-(time - 200e-6) / settle_tau))
        strobe = 1.2 if any(start <= time < start + 5e-6 for start in STROBE_TIMES) else 0.0
        row = [time, 2.6 - drop, 2.6, vcal, 1.65, 1.2 if time < 10e-6 else 0.0, 1.2, strobe,
               1.2 if time >= 250e-6 else 0.0, 0, 1.2, 0, 1.2, 1.2, 1.2, 4e-6, ical(time)]
        lines.append(" " + " ".join(f"{value:.9e}" for value in row))
    (folder / "wake.dat").write_text("\n".join(lines) + "\n")


def test_wake_figures(tmp_path):
    wake_table(tmp_path, 1.01, 5e-6)
    code, values = figures("wake", tmp_path)
    assert code == 0
    assert values["gain_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert values["gain_error_untrimmed_pct"] == pytest.approx(5.0, abs=0.01)
    # the drop starts half low and must come within 1 % of final: 5 us * ln(50) after 200 us
    assert values["settle_us"] == pytest.approx(190 + 5 * math.log(50), abs=0.5)
    assert values["final_code"] == 23.5
    # 1 % high at 23.5 steps: the true code lies 77.5 * 1 / 101 steps lower
    assert values["code_offset_steps"] == pytest.approx(77.5 / 101, abs=0.01)
    assert values["ready_us"] == pytest.approx(240, abs=0.2)


@pytest.mark.parametrize("ical, strobe, error", [
    (ical_relaxing, 1, 5 * math.exp(-1.505)),
    (ical_bump, 4, 0.3),
])
def test_wake_ical_error_is_the_largest_of_every_strobe(tmp_path, ical, strobe, error):
    wake_table(tmp_path, 1.0, 5e-6, ical)
    code, values = figures("wake", tmp_path)
    assert code == 0
    assert values["ical_error_pct"] == pytest.approx(error, rel=1e-3)
    assert values[f"strobe{strobe}_ical_error_pct"] == pytest.approx(error, rel=1e-3)
    others = [values[f"strobe{number}_ical_error_pct"] for number in range(1, 8) if number != strobe]
    assert max(abs(value) for value in others) < error


def test_wake_against_its_references(tmp_path):
    # vcal 1.7 V trims to 225 kOhm, so a drop 1 % above 0.9 V is 1 % high there and 13.6 % high
    # against 200 kOhm
    wake_table(tmp_path, 1.01, 5e-6, vcal=1.7)
    code, values = figures("wake_msb", tmp_path)
    assert code == 0
    assert values["target_kohm"] == pytest.approx(225, rel=1e-4)
    assert values["gain_error_pct"] == pytest.approx(1.0, abs=0.01)
    code, values = figures("wake", tmp_path)
    assert code == 0
    assert values["gain_error_pct"] == pytest.approx(13.625, abs=0.01)


def test_wake_reading_at_ready(tmp_path):
    # ready at 250 us, 50 us into a 20 us settle that starts half low
    wake_table(tmp_path, 1.0, 20e-6)
    code, values = figures("wake", tmp_path)
    assert code == 0
    assert values["ready_error_pct"] == pytest.approx(-50 * math.exp(-2.5), abs=0.01)


def test_wake_with_a_missing_strobe_fails(tmp_path):
    wake_table(tmp_path, 1.0, 5e-6)
    text = (tmp_path / "wake.dat").read_text().splitlines()
    header = text[0].split()
    column = header.index("strobe")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) > 150e-6:
            row[column] = "0.0"
    (tmp_path / "wake.dat").write_text("\n".join([text[0]] + [" " + " ".join(r) for r in rows]) + "\n")
    code, values = figures("wake", tmp_path)
    assert code != 0 and "gain_error_pct" not in values


def slow_site_table(folder, offsets, drift=0.0):
    """Two sites: the reading equals the lead current, which exceeds the faradaic one.

    The double layer of WE3 moves by the given drift before the release at 0.1 ms.
    """
    lines = [" time out vtop ready pd sel1 sel0 we1_i we2_i we1_far we2_far dl1 dl2 dl3 dl4"]
    for step in range(6001):
        time = step * 1e-6
        site = 0 if time < 3e-3 else 1
        faradaic = (4e-6, 0.1e-6)
        lead = [faradaic[index] + offsets[index] for index in range(2)]
        reading = lead[site] if time > 0.2e-3 else 0.0
        ready = 1.2 if (0.4e-3 < time < 3e-3) or time > 3.1e-3 else 0.0
        lines.append(f" {time:.6e} {2.6 - reading * 2e5:.9f} 2.6 {ready} "
                     f"{1.2 if time < 0.1e-3 else 0.0} 0 {1.2 if site else 0.0} "
                     f"{lead[0]:.6e} {lead[1]:.6e} {faradaic[0]:.6e} {faradaic[1]:.6e} "
                     f"1.65 1.65 {1.65 + drift * min(time, 0.1e-3) / 0.1e-3:.9f} 1.65")
    (folder / "slow_site.dat").write_text("\n".join(lines) + "\n")


def test_slow_site_separates_lead_and_faradaic_errors(tmp_path):
    slow_site_table(tmp_path, (0.8e-6, -0.4e-6))
    code, values = figures("slow_site", tmp_path)
    assert code == 0
    assert values["we1_ready_faradaic_error_pct"] == pytest.approx(10.0, abs=1e-3)
    assert values["we2_late_faradaic_error_pct"] == pytest.approx(-5.0, abs=1e-3)
    assert values["we1_late_lead_error_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("drift, passes", [(0.05e-3, True), (-0.15e-3, False)])
def test_slow_site_fails_when_a_site_starts_off_steady_state(tmp_path, drift, passes):
    slow_site_table(tmp_path, (0.0, 0.0), drift)
    code, values = figures("slow_site", tmp_path)
    assert (code == 0) == passes
    assert values["dl3_release_drift_mv"] == pytest.approx(abs(drift) * 1e3, rel=1e-3)
    assert values["dl1_release_drift_mv"] == pytest.approx(0, abs=1e-9)


def settle_table(path, excess_at_ready, gain=1.02, drift=0.0, step=0.0):
    """A change-over at 40 us: 2 pC pushed in the first microsecond, then a recharge that
    leaves the given excess over the faradaic current at ready, 80 us after the change-over.
    """
    make, ready, far = 40e-6, 120e-6, 1e-6
    tau = 79e-6 / math.log(0.4e-6 / abs(excess_at_ready))
    sign = 1 if excess_at_ready > 0 else -1
    lines = [" time out vtop ready sink dl we1_i we1_far step"]
    edges = [make - 5e-6, make, make + 1e-6]
    times = sorted({step * 0.1e-6 for step in range(4001)}
                   | {edge + shift for edge in edges for shift in (-1e-12, 1e-12)})
    for time in times:
        if time < make - 5e-6:
            lead = far
        elif time < make:
            lead = 0.0
        elif time < make + 1e-6:
            lead = far + 2e-6
        else:
            lead = far + sign * 0.4e-6 * math.exp(-(time - make - 1e-6) / tau)
        sink = 1.2 if make - 10e-6 <= time < ready - 20e-6 else 0.0
        layer = 1.65 + drift * min(time, 10e-6) / 10e-6
        lines.append(f" {time:.13e} {2.6 - lead * 2e5 * gain:.9f} 2.6 {1.2 if time >= ready else 0.0} "
                     f"{sink} {layer:.9f} {lead:.6e} {far:.6e} {step}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("excesses", [(40e-9, -16e-9), (-16e-9, 40e-9)])
def test_settle_takes_the_worst_case_and_the_pushed_charge(tmp_path, excesses):
    settle_table(tmp_path / "settle_a.dat", excesses[0])
    settle_table(tmp_path / "settle_b.dat", excesses[1], gain=0.8, step=0.007)
    code, values = figures("settle", tmp_path)
    assert code == 0, values
    assert values["error_fs_pct"] == pytest.approx(0.5, abs=0.005)
    assert values["a_error_fs_pct"] == pytest.approx(100 * excesses[0] / 8e-6, abs=0.005)
    assert values["b_error_fs_pct"] == pytest.approx(100 * excesses[1] / 8e-6, abs=0.005)
    assert values["switch_charge_pc"] == pytest.approx(2.0, abs=0.02)
    assert values["switch_step_10n_mv"] == pytest.approx(0.2, abs=0.002)
    assert "b_switch_charge_pc" not in values


def test_settle_needs_a_case_without_a_step(tmp_path):
    settle_table(tmp_path / "settle_a.dat", 40e-9, step=-0.003)
    code, values = figures("settle", tmp_path)
    assert code != 0 and "switch_charge_pc" not in values


def test_settle_fails_on_a_drifting_start_or_no_tables(tmp_path):
    assert figures("settle", tmp_path)[0] != 0
    settle_table(tmp_path / "settle_a.dat", 40e-9, drift=0.2e-3)
    code, values = figures("settle", tmp_path)
    assert code != 0 and "error_fs_pct" not in values


def test_core_linearity_of_a_bowed_transfer(tmp_path):
    currents = np.linspace(0.1e-6, 8e-6, 41)
    bow = 0.004 * 8e-6 * 2e5 * (1 - ((currents - 4.05e-6) / 3.95e-6) ** 2)
    lines = [" sweep iwe drop pin_mv"]
    lines += [f" {c:.6e} {c:.6e} {c * 1.9e5 + b:.9e} {0.5 if c < 4e-6 else -0.7}"
              for c, b in zip(currents, bow)]
    (tmp_path / "core.dat").write_text("\n".join(lines) + "\n")
    code, values = figures("core", tmp_path)
    assert code == 0
    # the best line through a parabola on even points is flat at its mean, which is farthest
    # from the zero ends
    mean = np.mean(1 - ((currents - 4.05e-6) / 3.95e-6) ** 2)
    assert values["linearity_fs_pct"] == pytest.approx(100 * 0.004 * mean * 2e5 / 1.9e5, rel=1e-3)
    assert values["transimpedance_kohm"] == pytest.approx(190, rel=0.01)
    assert values["pin_error_max_mv"] == pytest.approx(0.7)


def test_noise_parts_add_repeated_names_and_skip_totals(tmp_path):
    import figures as post
    path = tmp_path / "noise_devices.txt"
    path.write_text("frequency = 1\ninoise_spectrum = 1e-10\nonoise_spectrum = 5.385e-6\n"
                    "onoise_m1 = 5e-6\nonoise_m1_flicker = 0\nonoise_m1_flicker = 3e-6\n"
                    "onoise_m1_thermal = 4e-6\nonoise_r1 = 2e-6\n")
    parts, total = post.noise_parts(path)
    assert [name for name, _ in parts] == ["m1_thermal", "m1_flicker", "r1"]
    assert parts[1][1] == pytest.approx(3e-6)
    assert total == pytest.approx(5.385e-6)


def test_noise_parts_refuse_garbled_or_missing_lists(tmp_path):
    import figures as post
    with pytest.raises(MeasureError):
        post.noise_parts(tmp_path / "absent.txt")
    path = tmp_path / "noise_devices.txt"
    path.write_text("onoise_spectrum = 1e-6\nonoise_m1 = abc\n")
    with pytest.raises(MeasureError):
        post.noise_parts(path)
    path.write_text("onoise_m1 = 1e-6\n")
    with pytest.raises(MeasureError):
        post.noise_parts(path)


def test_powerup_slow_takes_the_slower_order_and_site(tmp_path):
    for name, re_tau, layer_tau in (("a", 20e-6, 1e-3), ("b", 50e-6, 0.5e-3)):
        lines = [" time re nre dl1 dl2 dl3 dl4"]
        for step in range(2001):
            time = step * 10e-6
            re = 1.0 * (1 - math.exp(-time / re_tau))
            layers = [0.65 * (1 - math.exp(-time / (layer_tau * scale))) for scale in (1, 0.5, 0.2, 0.1)]
            lines.append(f" {time:.6e} {re:.9f} 1.0 " + " ".join(f"{v:.9f}" for v in layers))
        (tmp_path / f"powerup_slow_{name}.dat").write_text("\n".join(lines) + "\n")
    code, values = figures("powerup_slow", tmp_path)
    assert code == 0
    assert values["re_settle_us"] == pytest.approx(50 * math.log(1.0 / 8e-3), rel=0.01)
    assert values["layer_settle_ms"] == pytest.approx(1.0 * math.log(0.65 / 8e-3), rel=0.01)


def test_cases_only_with_loop(tmp_path):
    assert figures("noise", tmp_path, "--cases", "3")[0] != 0


def test_time_beyond_a_level():
    import figures as post
    # a ramp from 0 to 2 in one step stands above 1.5 for its last quarter
    assert post.time_beyond([0, 1], [0, 2], 1.5) == pytest.approx(0.25)
    assert post.time_beyond([0, 1], [2, 0], 1.5) == pytest.approx(0.25)
    # |sin| stands above 1/2 for two thirds of every half period
    time = np.linspace(0, 2, 20001)
    assert post.time_beyond(time, np.abs(np.sin(2 * np.pi * time)), 0.5) == pytest.approx(4 / 3, rel=1e-6)
    assert post.time_beyond(time, np.abs(np.sin(2 * np.pi * time)), 1.5) == 0


def test_time_beyond_refuses_garbled_vectors():
    import figures as post
    with pytest.raises(MeasureError):
        post.time_beyond([0, 1, 1, 2], [0, 1, 2, 3], 0.5)
    with pytest.raises(MeasureError):
        post.time_beyond([0, 1], [0], 0.5)


def triangle(time, start, stop, peak):
    """0.65 V outside start to stop, a straight rise to peak at the middle and back."""
    middle = 0.5 * (start + stop)
    shape = np.clip(1 - np.abs(time - middle) / (middle - start), 0, None)
    return 0.65 + (peak - 0.65) * shape


def open_lead_tables(folder, excursions=None, currents=None, re_late=0.0):
    """Every open_lead case at 10 us steps, RE lead open at 0.2 ms and CE lead at 6.2 ms.

    excursions maps a case to (site, peak, shift): that double layer makes a triangle from
    0.2 to 1.2 ms, moved later by shift. currents maps a case to the CE lead current during
    the RE opening. re_late is how far RE still is from 1 V when the CE lead opens.
    """
    excursions = excursions or {}
    currents = currents or {}
    time = np.round(np.arange(0, 9.2e-3 + 1e-9, 10e-6), 9)
    for cell in ("10n_1k", "1u_10k"):
        for mode in ("hold", "read"):
            for rail in ("avdd", "ground"):
                case = f"{cell}_{mode}_{rail}"
                layers = [np.full(len(time), 0.65) for _ in range(4)]
                for site, peak, shift in excursions.get(case, []):
                    layers[site - 1] = triangle(time, 0.2e-3 + shift, 1.2e-3 + shift, peak)
                opened = (time > 0.2e-3) & (time < 1.2e-3)
                current = np.where(opened, currents.get(case, -4e-6), -4e-6)
                re = np.where(opened, 3.3, 1.0)
                re = np.where((time > 1.2e-3) & (time < 6.3e-3), 1.0 + re_late, re)
                re_state = (time >= 0.2e-3).astype(float) * (time < 1.2e-3)
                ce_state = (time >= 6.2e-3).astype(float) * (time < 7.2e-3)
                lines = [" time dl1 dl2 dl3 dl4 ice re re_state ce_state"]
                for row in zip(time, *layers, current, re, re_state, ce_state):
                    lines.append(" " + " ".join(f"{value:.9e}" for value in row))
                (folder / f"open_lead_{case}.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("cases", [("10n_1k_read_avdd", "1u_10k_hold_ground"),
                                   ("1u_10k_hold_ground", "10n_1k_read_avdd")])
def test_open_lead_takes_the_worst_case_in_either_order(tmp_path, cases):
    # a 1.4 V peak stands above 1.2 V for 0.2/0.75 of its 1 ms base, and a swing to -1.3 V
    # for 0.1/1.95 of it; the first case has the larger figures
    open_lead_tables(tmp_path, excursions={cases[0]: [(2, 1.4, 0.0)], cases[1]: [(4, -1.3, 0.0)]},
                     currents={cases[0]: 30e-6, cases[1]: -120e-6})
    code, values = figures("open_lead", tmp_path)
    assert code == 0, values
    assert values["we_solution_max_v"] == pytest.approx(1.4, abs=1e-6)
    assert values["over_1v2_us"] == pytest.approx(1000 * 0.2 / 0.75, rel=1e-4)
    assert values["ce_peak_ua"] == pytest.approx(120, rel=1e-6)
    assert values[f"{cases[1]}_we_solution_max_v"] == pytest.approx(1.3, abs=1e-6)
    assert values[f"{cases[1]}_over_1v2_us"] == pytest.approx(1000 * 0.1 / 1.95, rel=1e-4)
    assert values[f"{cases[0]}_ce_peak_ua"] == pytest.approx(30, rel=1e-6)
    assert values["1u_10k_read_avdd_over_1v2_us"] == 0


def test_open_lead_counts_overlapping_sites_once(tmp_path):
    # two sites above 1.2 V for 266.7 us each, the second 100 us later
    open_lead_tables(tmp_path, excursions={"10n_1k_hold_avdd": [(1, 1.4, 0.0), (3, 1.4, 0.1e-3)]})
    code, values = figures("open_lead", tmp_path)
    assert code == 0, values
    assert values["over_1v2_us"] == pytest.approx(1000 * 0.2 / 0.75 + 100, rel=1e-4)


def test_open_lead_fails_on_a_missing_or_garbled_case(tmp_path):
    assert figures("open_lead", tmp_path)[0] != 0
    open_lead_tables(tmp_path)
    assert figures("open_lead", tmp_path)[0] == 0
    (tmp_path / "open_lead_1u_10k_read_ground.dat").unlink()
    code, values = figures("open_lead", tmp_path)
    assert code != 0 and "ce_peak_ua" not in values
    open_lead_tables(tmp_path)
    path = tmp_path / "open_lead_10n_1k_hold_ground.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace(lines[300].split()[5], "nan")
    path.write_text("\n".join(lines) + "\n")
    code, values = figures("open_lead", tmp_path)
    assert code != 0 and "ce_peak_ua" not in values


def test_open_lead_needs_a_recovered_cell_before_the_ce_lead_opens(tmp_path):
    open_lead_tables(tmp_path, re_late=5e-3)
    assert figures("open_lead", tmp_path)[0] == 0
    open_lead_tables(tmp_path, re_late=-12e-3)
    code, values = figures("open_lead", tmp_path)
    assert code != 0 and "over_1v2_us" not in values

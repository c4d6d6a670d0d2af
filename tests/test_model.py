"""Tests of the error and noise model on small cases with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.chain import Chain  # noqa: E402
from model.decks import CASE_TIME, LEG_CASES  # noqa: E402
from model.noise import Noise, Site, integrated_rms  # noqa: E402
from model.results import ResultError, check_log, read_raw, read_table  # noqa: E402
from model.wakeup import (Comparator, Wakeup, load_record, replay, settle_error,  # noqa: E402
                          step_errors_pct, trim_search)

RECORD = ROOT / "tests" / "cases" / "lactate_steps.csv"
LACTATE_SITE = Site(rs=1e3, cdl=1e-6, rct=1e6)


def ideal_chain(**changes):
    # 76.5 units with the half leg is exactly 200 kOhm, and the search finds code 22
    settings = dict(resistance=200e3 * 77 / 76.5)
    settings.update(changes)
    return Chain(**settings)


# gain and search

def test_chain_without_errors_reads_its_input():
    chain = ideal_chain()
    code = trim_search(chain, Comparator())
    assert code == 22
    for current in (0.1e-6, 1e-6, 4e-6, 8e-6):
        assert chain.reading(current, code, half=True) == pytest.approx(current, rel=1e-12)


def test_one_percent_resistor_moves_gain_one_percent():
    nominal = ideal_chain()
    high = ideal_chain(resistance=nominal.resistance * 1.01)
    ratio = high.gain(4e-6, 22, True) / nominal.gain(4e-6, 22, True)
    assert ratio == pytest.approx(1.01, rel=1e-12)


def test_k_follows_the_legs():
    chain = Chain()
    assert chain.k(0, False) == pytest.approx(54 / 77)
    assert chain.k(63, True) == pytest.approx(117.5 / 77)
    assert chain.k(23, False) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        chain.k(64, False)


def test_comparator_offset_moves_the_code_its_way():
    # a positive offset asks out to sit further above vcal, so fewer bits are kept:
    # 0.8 V * (54 + code) / 76.5 must stay under 0.8 V - offset
    chain = ideal_chain()
    assert trim_search(chain, Comparator(offset=20e-3)) == 20
    assert trim_search(chain, Comparator(offset=-20e-3)) == 24


def test_low_resistor_raises_the_code():
    # 5 % less resistance needs about 5 % more k, four units of 76.5
    low = ideal_chain(resistance=200e3 * 77 / 76.5 * 0.95)
    assert trim_search(low, Comparator()) == 26


# settle after a change-over

def test_positive_step_decays_with_rs_cdl():
    site = Site(rs=1e3, cdl=10e-9)
    step, current = 7e-3, 4e-6
    # the 5 us float adds I * t / Cdl, and setting 0 waits 80 us, eight time constants
    start = step + current * 5e-6 / site.cdl
    expected = start / site.rs * np.exp(-80e-6 / (site.rs * site.cdl))
    assert settle_error(step, site, current, 0)[0] == pytest.approx(expected, rel=1e-3)


def test_large_negative_step_cuts_the_reading_off():
    site = Site(rs=10e3, cdl=1e-6, rct=1e6)
    # above (I + sink) * Rs = 11 mV the pin current is pinned, so setting 0 reads nothing
    assert settle_error(-15e-3, site, 0.1e-6, 0)[0] == pytest.approx(-0.1e-6)
    assert abs(settle_error(-5e-3, site, 0.1e-6, 3)[0]) < 80e-9


# noise

def test_site_admittance_limits():
    site = Site(rs=1e3, cdl=1e-6, rct=200e3)
    assert abs(site.admittance(1e-6)) == pytest.approx(1 / 201e3, rel=1e-4)
    assert abs(site.admittance(1e7)) == pytest.approx(1e-3, rel=1e-4)


def test_white_noise_integrates_to_root_bandwidth():
    frequency = np.logspace(-1, 5, 13)
    density = np.full_like(frequency, 10e-12)
    assert integrated_rms(frequency, density, 1.0, 101.0) == pytest.approx(100e-12, rel=1e-3)


def test_flicker_below_the_sweep_adds_per_decade():
    frequency = np.logspace(-1, 5, 13)
    density = 10e-12 / np.sqrt(frequency)
    inside = integrated_rms(frequency, density, 0.1, 10.0)
    wider = integrated_rms(frequency, density, 0.001, 10.0)
    assert wider ** 2 == pytest.approx(2 * inside ** 2, rel=1e-3)


def test_amplifier_noise_reaches_the_current_through_the_site():
    frequency = np.logspace(-1, 5, 13)
    noise = Noise(frequency=frequency, current={"mirror": np.full(13, 30e-12)},
                  voltage={"we_amp": np.full(13, 4e-6)})
    site = Site(rs=1e3, cdl=1e-6, rct=np.inf)
    expected = np.hypot(30e-12, 4e-6 * abs(site.admittance(frequency[-1])))
    assert noise.density(site)[-1] == pytest.approx(expected, rel=1e-9)


# replay

def test_replay_of_an_ideal_chain_recovers_every_step():
    record = load_record(RECORD)
    wakeup = Wakeup(site=LACTATE_SITE, setting=2, reading_noise=0.0, step_low=0.0,
                    step_high=0.0)
    steps, codes = replay(record, ideal_chain(), Comparator(), wakeup, np.random.default_rng(1))
    assert len(steps) == 5
    assert np.all(codes == 22)
    # what remains is the 5 us float's recharge, about 1 pA at ready
    assert np.max(step_errors_pct(steps, record.step)) < 1e-3


def test_replay_sees_a_gain_error():
    record = load_record(RECORD)
    wakeup = Wakeup(site=LACTATE_SITE, setting=2, reading_noise=0.0, step_low=0.0,
                    step_high=0.0)
    # 24 mV is 3 % of 0.8 V, so the search stops two units low
    steps, codes = replay(record, ideal_chain(), Comparator(offset=24e-3), wakeup,
                          np.random.default_rng(1))
    assert np.all(codes == 20)
    assert np.max(step_errors_pct(steps, record.step)) == pytest.approx(100 * 2 / 76.5, rel=1e-3)


def test_record_without_its_sample_period_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text("# step_mm = 0.2\ntime_s,lactate_mm\n0,0\n300,0.2\n")
    with pytest.raises(ValueError):
        load_record(path)


# block results

def write_core_results(folder, mirror=1.0, resistance=200e3):
    chain = Chain()
    rows = ["time iwe ires drop"]
    # each case held flat from just after its edge to the end of its window
    for index, (_, code, half) in enumerate(LEG_CASES):
        ires = 4e-6 * mirror * chain.k(code, half)
        for moment in (index * CASE_TIME + 1.5e-6, (index + 1) * CASE_TIME - 0.5e-6):
            rows.append(f"{moment:.9e} 4e-6 {ires:.12e} {ires * resistance:.12e}")
    (folder / "legs.dat").write_text("\n".join(rows) + "\n")
    rows = ["i-sweep iwe drop ires pin_mv"]
    for current in np.arange(1, 81) * 0.1e-6:
        rows.append(f"{current:e} {current:e} {current * 200e3:e} {current:e} -0.5")
    (folder / "core_sweep.dat").write_text("\n".join(rows) + "\n")


def test_core_results_give_the_chain_back(tmp_path):
    write_core_results(tmp_path, mirror=0.99, resistance=210e3)
    chain = blocks.chain_from_core(tmp_path)
    assert chain.mirror_ratio == pytest.approx(0.99, rel=1e-9)
    assert chain.resistance == pytest.approx(210e3, rel=1e-9)
    assert chain.leg_units == pytest.approx((1, 2, 4, 8, 16, 32), rel=1e-9)
    assert chain.half_units == pytest.approx(0.5, rel=1e-9)
    assert chain.pin_error(4e-6) == pytest.approx(-0.5e-3)


def test_missing_leg_table_fails(tmp_path):
    write_core_results(tmp_path)
    (tmp_path / "legs.dat").unlink()
    with pytest.raises(ResultError):
        blocks.chain_from_core(tmp_path)


def test_short_leg_table_fails(tmp_path):
    write_core_results(tmp_path)
    path = tmp_path / "legs.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(ResultError):
        blocks.chain_from_core(tmp_path)


def test_unsettled_leg_case_fails(tmp_path):
    write_core_results(tmp_path)
    path = tmp_path / "legs.dat"
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[2] = f"{1.001 * float(fields[2]):.12e}"
    lines[-1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ResultError):
        blocks.chain_from_core(tmp_path)


@pytest.mark.parametrize("row", ["1 2", "1 2 x", "1 nan 3", ""])
def test_garbled_table_fails(tmp_path, row):
    path = tmp_path / "table.dat"
    path.write_text(f"a b c\n{row}\n")
    with pytest.raises(ResultError):
        read_table(path, ("a", "b", "c"))


def test_table_without_a_column_fails(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text("a b\n1 2\n")
    with pytest.raises(ResultError):
        read_table(path, ("a", "c"))


def raw_text(values):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 2", "No. Points: 2", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tonoise_spectrum\tvoltage-density", "Values:"]
    lines += values
    return "\n".join(lines) + "\n"


def test_raw_file_reads(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text([" 0\t1.0", "\t2e-6", " 1\t10.0", "\t1e-6"]))
    vectors = read_raw(path)
    assert vectors["frequency"] == pytest.approx([1.0, 10.0])
    assert vectors["onoise_spectrum"] == pytest.approx([2e-6, 1e-6])


@pytest.mark.parametrize("values", [[" 0\t1.0", "\t2e-6", " 1\t10.0"],
                                    [" 0\t1.0", "\t2e-6", " 1\t10.0", "\tgarbage"]])
def test_garbled_raw_file_fails(tmp_path, values):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(values))
    with pytest.raises(ResultError):
        read_raw(path)


def test_ngspice_error_fails_the_run(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: test\nError: no such vector iwe\n")
    with pytest.raises(ResultError):
        check_log(path)
    with pytest.raises(ResultError):
        check_log(tmp_path / "absent.log")


def test_core_without_amplifier_nets_fails():
    devices = {
        "x1": ("sg13_hv_pmos", ["avdd", "n2", "n3", "avdd"], {"w": "13u", "l": "10.4u"}),
        "x2": ("sg13_hv_nmos", ["d0", "in", "vss", "vss"], {"w": "1u", "l": "30u"}),
        "x3": ("sg13_hv_pmos", ["fold", "vwe", "tail", "tail"], {"w": "12u", "l": "3u"}),
    }
    with pytest.raises(ResultError):
        blocks.check_core_groups(devices)
    devices["x3"] = ("sg13_hv_pmos", ["amp.fold", "vwe", "amp.tail", "amp.tail"], {"w": "12u", "l": "3u"})
    blocks.check_core_groups(devices)

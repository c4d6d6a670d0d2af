#!/usr/bin/env python3
"""Command bench `model`: block runs at the signoff corner, then the model's figures."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, decks  # noqa: E402
from model.chain import REFERENCE_CURRENT, TRANSIMPEDANCE, line_error_fs  # noqa: E402
from model.noise import Site, integrated_rms  # noqa: E402
from model.results import ResultError, check_log, subcircuit_devices  # noqa: E402
from model.wakeup import (FULL_SCALE, Wakeup, load_record, replay, step_errors_pct,  # noqa: E402
                          step_limit, trim_search)

RECORD = ROOT / "tests" / "cases" / "lactate_steps.csv"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# the lactate electrode: 1 uF, 1 kOhm, 1 MOhm, read at settle setting 2
LACTATE_SITE = Site(rs=1e3, cdl=1e-6, rct=1e6)
LACTATE_SETTING = 2

# Every reading averages out over 20 ms, one period of 50 Hz mains, so that pickup on the
# electrode leads cancels. Noise counts from the record's length up to 1/(2 * 20 ms).
READING_WINDOW = 20e-3

# slowest settle case: 1 uF at 10 kOhm, setting 3, at the bottom of the current range
SLOW_SITE = Site(rs=10e3, cdl=1e-6, rct=1e6)
SLOW_SETTING = 3
SLOW_CURRENT = 0.1e-6

# we_amp offset under mismatch (3 sigma), which one block run at one seed cannot give
WE_OFFSET_SPREAD = 3e-3

NOISE_SITE = Site(rs=1e3, cdl=1e-6, rct=200e3)
NOISE_REPORT = ("pass_pair", "trim_mirror", "out_res", "we_amp", "ctrl_amp")


def show(name, value):
    print(f"{name} = {value:.6g}")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ResultError(f"not run by signoff: {', '.join(missing)} unset")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], int(seed))


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise ResultError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(log)
    print(f"{name}: {time.monotonic() - started:.0f} s")


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI:
        path = kit / "osdi" / name
        if not path.is_file():
            raise ResultError(f"{path}: missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    folder, header, netlist, seed = environment()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # block runs
    simulate(folder, "core", decks.core(header, netlist))
    simulate(folder, "control", decks.control(header, netlist))
    simulate(folder, "multiplexer", decks.multiplexer(header, netlist))
    simulate(folder, "comparator", decks.comparator(header, netlist))
    simulate(folder, "chain", decks.chain(header, netlist, ROOT))

    # parameters
    chain = blocks.chain_from_core(folder)
    devices = subcircuit_devices(netlist, "readout_core")
    noise = blocks.noise_from_runs(folder, devices)
    comparator = blocks.comparator_from_run(folder, decks.OFFSET_WINDOW)
    park = blocks.park_drop(folder)
    transistor_gain, transistor_current = blocks.chain_gain(folder)

    show("resistance_kohm", chain.resistance / 1e3)
    show("mirror_ratio", chain.mirror_ratio)
    for bit, units in enumerate(chain.leg_units):
        show(f"leg{bit}_units", units)
    show("half_units", chain.half_units)
    currents, bend = chain.linearity
    show("linearity_fs_pct", line_error_fs(currents, currents * (1 + bend), FULL_SCALE))
    pin = 1e3 * chain.we_error[1]
    show("we_error_min_mv", np.min(pin))
    show("we_error_max_mv", np.max(pin))
    show("loop_resistance_kohm", chain.loop_resistance() / 1e3)
    show("cmp_offset_mv", 1e3 * comparator.offset)
    show("cmp_noise_uv", 1e6 * comparator.noise)
    show("park_drop_mv", 1e3 * park)

    # gain against the whole chain on transistors
    model_gain = chain.gain(transistor_current, decks.REFERENCE_CODE, half=True)
    show("gain_model_kohm", model_gain / 1e3)
    show("gain_transistor_kohm", transistor_gain / 1e3)
    show("gain_match_pct", 100 * abs(model_gain / transistor_gain - 1))

    # noise at 1 Hz and 4 uA on the 1 uF, 1 kOhm, 200 kOhm site (.noise estimates)
    parts = noise.parts(NOISE_SITE)
    for name in NOISE_REPORT:
        show(f"noise_{name}_pa", 1e12 * noise.at(parts[name], 1.0))
    show("noise_1hz_pa", 1e12 * noise.at(noise.density(NOISE_SITE), 1.0))

    # search noise: the comparator's own, and out's up to the end of the sweep, which
    # passes its 80 kHz pole; the 1 kOhm site stands in for ical, conservative below 16 kHz
    out_noise = integrated_rms(noise.frequency, noise.output, noise.frequency[0],
                               noise.frequency[-1])
    show("out_noise_uv", 1e6 * out_noise)
    comparator.noise = float(np.hypot(comparator.noise, out_noise))
    show("search_noise_uv", 1e6 * comparator.noise)
    code = trim_search(chain, comparator)
    show("search_code", code)
    show("gain_error_trimmed_pct",
         100 * (chain.gain(REFERENCE_CURRENT, code, half=True) / TRANSIMPEDANCE - 1))

    # step spread at a change-over, and what the slowest setting settles
    we_offset = chain.pin_error(REFERENCE_CURRENT)
    step_low = we_offset - WE_OFFSET_SPREAD
    step_high = we_offset + WE_OFFSET_SPREAD + park
    show("we_offset_mv", 1e3 * we_offset)
    show("step_low_mv", 1e3 * step_low)
    show("step_high_mv", 1e3 * step_high)
    show("step_spread_mv", 1e3 * max(abs(step_low), abs(step_high)))
    loop = chain.loop_resistance()
    rising = step_limit(SLOW_SITE, SLOW_CURRENT, SLOW_SETTING, loop, sign=1)
    falling = step_limit(SLOW_SITE, SLOW_CURRENT, SLOW_SETTING, loop, sign=-1)
    show("settle_step_limit_rising_mv", 1e3 * rising)
    show("settle_step_limit_falling_mv", 1e3 * falling)
    show("settle_step_limit_mv", 1e3 * min(rising, falling))

    # lactate replay
    record = load_record(RECORD)
    duration = record.time[-1] + (record.time[-1] - record.time[-2])
    reading_noise = noise.rms(LACTATE_SITE, 1 / duration, 1 / (2 * READING_WINDOW))
    show("reading_noise_na", 1e9 * reading_noise)
    wakeup = Wakeup(site=LACTATE_SITE, setting=LACTATE_SETTING, reading_noise=reading_noise,
                    step_low=step_low, step_high=step_high)
    rng = np.random.default_rng(seed)
    steps, codes = replay(record, chain, comparator, wakeup, rng)
    errors = step_errors_pct(steps, record.step)
    for number, (step, error) in enumerate(zip(steps, errors), 1):
        print(f"step {number}: {step:.5f} mM recovered, {error:.3f} % off")
    show("replay_codes_min", np.min(codes))
    show("replay_codes_max", np.max(codes))
    show("replay_error_pct", np.max(errors))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResultError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

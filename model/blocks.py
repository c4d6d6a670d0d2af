"""Model parameters from the block runs' result files."""

from pathlib import Path

import numpy as np

from .chain import BITS, Chain, linearity_from_sweep
from .decks import CASE_TIME, LEG_CASES
from .noise import Noise
from .results import ResultError, device_totals, read_raw, read_table, spice_number
from .wakeup import Comparator

CORE_INSTANCE = "xdut"


def chain_from_core(folder):
    """Mirror ratio, leg weights, resistance, bend and pin error of the readout core."""
    folder = Path(folder)
    sweep = read_table(folder / "core_sweep.dat", ("iwe", "drop", "ires", "pin_mv"))
    legs = leg_samples(read_table(folder / "legs.dat", ("time", "iwe", "ires", "drop")))
    ratio = {name: legs["ires"][index] / legs["iwe"][index]
             for index, (name, _, _) in enumerate(LEG_CASES)}
    if ratio["base"] <= 0:
        raise ResultError("no current in the base leg")

    # every leg in units of the base leg's 54
    chain = Chain()
    unit = ratio["base"] / chain.base_units
    leg_units = tuple((ratio[f"bit{bit}"] - ratio["base"]) / unit for bit in range(BITS))
    half_units = (ratio["half"] - ratio["base"]) / unit
    reference = [name for name, _, _ in LEG_CASES].index("reference")
    resistance = legs["drop"][reference] / legs["ires"][reference]

    current = sweep["iwe"]
    if np.any(np.diff(current) <= 0):
        raise ResultError("core sweep current does not rise")
    return Chain(resistance=resistance,
                 mirror_ratio=unit * chain.diode_units,
                 leg_units=leg_units,
                 half_units=half_units,
                 linearity=linearity_from_sweep(current, sweep["drop"]),
                 we_error=(current, 1e-3 * sweep["pin_mv"]))


def leg_samples(table, settle_tolerance=1e-5):
    """The end of every leg case in the transient, which must have settled by then."""
    time = table["time"]
    ends = (np.arange(len(LEG_CASES)) + 1) * CASE_TIME - 2e-6
    if np.any(np.diff(time) <= 0) or time[-1] < ends[-1]:
        raise ResultError("leg transient is short or out of order")
    samples = {}
    for name in ("iwe", "ires", "drop"):
        late = np.interp(ends, time, table[name])
        early = np.interp(ends - 5e-6, time, table[name])
        if np.any(np.abs(late - early) > settle_tolerance * np.abs(late)):
            raise ResultError(f"leg cases have not settled in {name}")
        samples[name] = late
    return samples


def classify_core_device(model, nets, parameters):
    """Noise group of one extracted readout_core device, by its kind and size."""
    length = spice_number(parameters.get("l", "0"))
    width = spice_number(parameters.get("w", "0"))
    if model == "rhigh":
        # out_res is the only wide rhigh, the narrow ones are the WE amplifier's load and zero
        return "out_res" if width >= 1.9e-6 else "we_amp"
    if model == "sg13_hv_pmos" and length >= 10e-6:
        return "pass_pair"
    if model == "sg13_hv_nmos" and length >= 29e-6:
        return "trim_mirror"
    # nets inside the WE amplifier: xamp_ in signoff's own flat extraction, amp. in ours
    if any(net.startswith(("xamp_", "amp.")) for net in nets):
        return "we_amp"
    return "core_other"


def check_core_groups(devices):
    """Every noise group of the core must hold transistors, or a renamed net hid them."""
    groups = {classify_core_device(*device) for device in devices.values()
              if device[0].startswith("sg13_")}
    missing = {"pass_pair", "trim_mirror", "we_amp"} - groups
    if missing:
        raise ResultError(f"no transistors of {', '.join(sorted(missing))} in the core netlist")


def group_noise(vectors, devices, instance=CORE_INSTANCE):
    """Output noise density of each group (V/rtHz), from a plot with every device's part."""
    groups = {}
    for name, density in device_totals(vectors).items():
        path = name.split(".")
        if len(path) >= 3 and path[1] == instance:
            device = devices.get(path[2])
            group = classify_core_device(*device) if device else "core_other"
        elif len(path) >= 3:
            group = path[1][1:] if path[1].startswith("x") else path[1]
        else:
            group = "bench"
        groups[group] = groups.get(group, 0.0) + np.square(density)
    return {group: np.sqrt(power) for group, power in groups.items()}


def _spectra(path):
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise ResultError(f"{path}: no {name}")
    frequency = vectors["frequency"]
    if len(frequency) < 2 or np.any(frequency <= 0):
        raise ResultError(f"{path}: not a noise sweep")
    transfer = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    return vectors, frequency, transfer


def noise_from_runs(folder, devices):
    """Current groups of the chain, and the voltage noise of both amplifiers."""
    folder = Path(folder)
    check_core_groups(devices)
    vectors, frequency, transimpedance = _spectra(folder / "noise_current.raw")
    current = {group: density / transimpedance
               for group, density in group_noise(vectors, devices).items() if group != "bench"}

    vectors, amplifier_frequency, gain = _spectra(folder / "noise_amplifier.raw")
    groups = group_noise(vectors, devices)
    if "we_amp" not in groups:
        raise ResultError("no WE amplifier devices in the noise run")
    voltage = {"we_amp": groups["we_amp"] / gain}
    output = np.sqrt(sum(np.square(part) for group, part in groups.items() if group != "bench"))

    vectors, control_frequency, follower = _spectra(folder / "noise_control.raw")
    groups = group_noise(vectors, {}, instance="")
    control = [density for group, density in groups.items() if group in ("ctrl", "bias")]
    if "ctrl" not in groups:
        raise ResultError("no control amplifier devices in the noise run")
    voltage["ctrl_amp"] = np.sqrt(sum(np.square(part) for part in control)) / follower

    if not (np.allclose(frequency, amplifier_frequency) and np.allclose(frequency, control_frequency)):
        raise ResultError("noise runs on different frequency grids")
    return Noise(frequency=frequency, current=current, voltage=voltage, output=output)


def comparator_from_run(folder, window):
    folder = Path(folder)
    offset = 1e-3 * read_table(folder / "cmp_offset.dat", ("offset_mv",))["offset_mv"][0]
    if abs(offset) > 0.98 * window:
        raise ResultError(f"comparator offset {1e3 * offset:.1f} mV is at the search window")
    noise = read_table(folder / "cmp_noise.dat", ("cmp_noise_v",))["cmp_noise_v"][0]
    return Comparator(offset=offset, noise=noise)


def park_drop(folder):
    """Parked pin below vpark's source (V): the park line and switch at full park current."""
    return 1e-3 * read_table(Path(folder) / "park.dat", ("park_mv",))["park_mv"][0]


def chain_gain(folder):
    """Whole-chain transistor gain (ohms) at the WE1 ammeter's current, and that current."""
    table = read_table(Path(folder) / "chain.dat", ("iwe", "drop"))
    current, drop = table["iwe"][0], table["drop"][0]
    if current <= 0:
        raise ResultError("no WE1 current in the whole-chain run")
    return drop / current, current

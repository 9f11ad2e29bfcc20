"""Block runs of the analog macro for the model, and the fit of each oscillator's parameters."""

import os
import re
from pathlib import Path

import numpy as np

from grucap_measure import (CAP_AREA_FACTOR, CPAD_NOMINAL, check_trips, cref_corner, read_raw_last, read_wrdata,
                            rising_edges)
from grucap_model import Model, Noise, Oscillator
from simulate import ROOT, deck, edge_stop, run

RELEASE = 20e-6
# the release source's middle, ahead of the buffer that drives both enables
RELEASE_MID = RELEASE + 5e-9
# rising edges after the release: the first, then three whole periods
EDGES = 4
# the two sensor loads of the fit, the cheapest pair that spans the sensor range's lower end
LOADS = [1.0e-12, 2.2e-12]
# period budget of the 6.8 pF sensor, for the time limit of a run
BUDGET = 70e-6
HOLD_SHARE = 0.5
# the swapped runs arm the opening here, so that it comes on the second OSC1 edge after the release
ARM = RELEASE + 5e-6


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def other_vdd():
    """The far end of the supply range from the corner's supply."""
    return 1.32 if corner_vdd() < 1.0 else 0.9


def cref():
    return cref_corner(area_factor=CAP_AREA_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")])


def temperature_k():
    return float(os.environ["SIGNOFF_TEMP"]) + 273.15


def header_at(vdd):
    """The sign-off header with the supply parameter set to vdd, written once per supply."""
    source = Path(os.environ["SIGNOFF_HEADER"])
    text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd:g}", source.read_text())
    if count != 1:
        raise RuntimeError(f"{source}: expected one .param vdd line, found {count}")
    path = folder() / f"header_vdd{vdd:g}.spice"
    draft = path.with_suffix(f".{os.getpid()}.{id(text)}.tmp")
    draft.write_text(text)
    os.replace(draft, path)
    return path


def block_deck(title, body, params, vdd):
    text = deck(title, body, params)
    include = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
    if text.count(include) != 1:
        raise RuntimeError("the deck does not include the sign-off header once")
    return text.replace(include, f'.include "{header_at(vdd)}"')


# ---- periods of the macro held in one state

def periods_run(name, cx, swap, vdd, offsets):
    """Edges of both oscillators after a release together, each checked at its trip level.

    offsets are the detectors' static offsets (trip level less VR) of OSC1 and OSC2. In the
    swapped state OSC2 is then held for one OSC1 pulse, as the logic opens the swapped window,
    and its record runs from that opening edge. Returns one record an oscillator.
    """
    if swap:
        # a few edges before the opening, as OSC2 runs on Cx ahead of it in a conversion
        counts, release, arm = {"osc1": 2, "osc2": EDGES + 3}, ARM, ARM
    else:
        counts, release, arm = {"osc1": EDGES, "osc2": EDGES}, RELEASE, 0
    stop = arm + RELEASE + (EDGES + 5) * BUDGET * (max(cx, 2e-12) + 0.5e-12) / 7.3e-12
    body = ((ROOT / "benches/model_periods.sp").read_text()
            .replace("{edge_stop}", edge_stop(counts, release))
            .replace("{tstop}", f"{stop * 1e6:.0f}u").replace("{levels}", f"{name}.levels"))
    state = "swapped" if swap else "direct"
    params = {"cx": cx, "swap": int(swap), "opening": int(swap), "tarm": f"{max(arm, RELEASE) * 1e6:g}u"}
    text = block_deck(f"grucap model: macro {state} at {cx * 1e12:g} pF and {vdd:g} V", body, params, vdd)
    run(name, text, [])

    time, (t1, osc1, t2, osc2) = read_wrdata(folder() / f"{name}.trips", 4)
    level_time, (vr1, vr2, enable2) = read_wrdata(folder() / f"{name}.levels", 3)
    if not np.array_equal(level_time, time):
        raise RuntimeError(f"{name}: the trip and level files do not share one time axis")
    level = vdd / 2
    records = []
    for index, (node, output, vr) in enumerate(((t1, osc1, vr1), (t2, osc2, vr2))):
        trips = check_trips(time, node, output, level, RELEASE, f"{name} osc{index + 1}")
        print(f"{name}_osc{index + 1}_trip_edges = {trips['edges']}")
        start = ramp_start = RELEASE_MID
        if swap and index == 1:
            # the opening: the last OSC1 edge before OSC2's enable falls, and OSC2's release
            held = rising_edges(time, -enable2, -level)
            held = held[held > ARM]
            if held.size == 0:
                raise RuntimeError(f"{name}: OSC2 was never held for the opening")
            osc1_rises = rising_edges(time, osc1, level)
            start = float(osc1_rises[osc1_rises < held[0]][-1])
            released = rising_edges(time, enable2, level)
            ramp_start = float(released[released > held[0]][0])
            print(f"{name}_opening_us = {start * 1e6:.6g}")
            print(f"{name}_hold_ns = {(ramp_start - held[0]) * 1e9:.6g}")
        on_sensor = (index == 0) != swap
        record = edge_record(time, node, output, vr + offsets[index], level, start, ramp_start, f"{name} osc{index + 1}")
        records.append(record | {"path": "sensor" if on_sensor else "reference",
                                 "load": cx + CPAD_NOMINAL if on_sensor else cref()})
    return records


def edge_record(time, node, output, trip, level, start, ramp_start, name):
    """Period, ramp, pulse and advance of one oscillator from its output and timing node, from start on."""
    rises = rising_edges(time, output, level)
    falls = rising_edges(time, -output, -level)
    rises = rises[rises > start][:EDGES]
    if rises.size < EDGES:
        raise RuntimeError(f"{name}: {rises.size} edges after {start:.6g} s, {EDGES} needed")
    falls = np.array([falls[falls > rise][0] for rise in rises[:-1]])
    crossing = rising_edges(time, node - trip, 0.0)
    starts = np.concatenate([[ramp_start], falls])
    # the first crossing of the trip level on each ramp; the detector's kickback can cross again
    crosses = np.array([crossing[(crossing > begin) & (crossing < rise)][0] for begin, rise in zip(starts, rises)])
    # whole periods after the first, which is still settling
    period = (rises[-1] - rises[1]) / (EDGES - 2)
    return {
        "period": float(period),
        "advance": float(period - (rises[0] - start)),
        "pulse": float(np.mean(falls - rises[:-1])),
        "ramp": float(np.mean(crosses[1:] - falls)),
        "first_ramp": float(crosses[0] - ramp_start),
        "trip": float(np.mean(np.interp(crosses, time, trip))),
    }


def fit_oscillator(records, cref_value):
    """Oscillator parameters from its sensor-path records at two loads and its reference-path records.

    The slope of the period against the load is VT / I. The delay td is the period less the ramp
    to the trip level, and Cp is what is left of the period's offset.
    """
    sensor = sorted((record for record in records if record["path"] == "sensor"), key=lambda record: record["load"])
    reference = [record for record in records if record["path"] == "reference"]
    if len(sensor) < 2 or not reference:
        raise RuntimeError("an oscillator needs two sensor loads and a reference run")
    if sensor[-1]["load"] - sensor[0]["load"] <= 0:
        raise RuntimeError("the two sensor loads are equal")
    slope = (sensor[-1]["period"] - sensor[0]["period"]) / (sensor[-1]["load"] - sensor[0]["load"])
    trip = float(np.mean([record["trip"] for record in records]))
    delay = float(np.mean([record["period"] - record["ramp"] for record in sensor]))
    return Oscillator(
        current=trip / slope,
        trip=trip,
        cp_sensor=float(np.mean([(record["period"] - delay) / slope - record["load"] for record in sensor])),
        cp_reference=float(np.mean([(record["period"] - delay) / slope - cref_value for record in reference])),
        delay=delay,
        pulse=float(np.mean([record["pulse"] for record in records])),
    )


def model_from(direct, swapped, cref_value):
    """The model from the direct and swapped runs, each a list of [OSC1 record, OSC2 record]."""
    osc1 = fit_oscillator([pair[0] for pair in direct + swapped], cref_value)
    osc2 = fit_oscillator([pair[1] for pair in direct + swapped], cref_value)
    return Model(osc1, osc2, cref=cref_value, cpad=CPAD_NOMINAL,
                 advance1=float(np.mean([pair[0]["advance"] for pair in direct])),
                 advance2=float(np.mean([pair[1]["advance"] for pair in direct])),
                 opening_advance=float(np.mean([pair[1]["advance"] for pair in swapped])))


# ---- trip level, charge current and noise, on the leaf

def settled_nodes(name, text):
    """Node voltages at the end of a deck's transient, run up to its first .noise."""
    head, noise, _ = text.partition("\nnoise ")
    if not noise:
        raise RuntimeError("the deck holds no .noise analysis")
    raw = f"{name}.raw"
    run(name, head + f"\nset filetype=ascii\nwrite {raw} allv\n.endc\n\n.end\n", [])
    return read_raw_last(folder() / raw)


def with_nodesets(text, voltages):
    """The deck with a .nodeset of every named node in voltages, ahead of its .control."""
    lines = [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items()) if "#" not in node]
    if not lines or text.count("\n.control") != 1:
        raise RuntimeError("no node voltages to seed, or no single .control in the deck")
    return text.replace("\n.control", "\n" + "\n".join(lines) + "\n.control", 1)


def leaf_run(name, vdd):
    """Static trip level and VR, the charge current with T held, and both noise spectra.

    The detector's noise is taken just below its trip, where its output is at a tenth of VDDA,
    and is kept as its output noise over its low-frequency gain. The chargers run in a deck of
    their own with T held at half the trip level.

    With the trim legs on CM, ngspice's own operating point of the chargers at slow and 0.9 V
    gave 89.5 nA after its gmin and source stepping failed, and a transient from it settled at
    70.5 nA. The charger deck therefore seeds its operating point with the node voltages at the
    end of a first transient, and a transient from that point must keep its current.

    The extraction adds capacitance only, so the leaf's operating point and low-frequency noise
    are those of the drawn core.
    """
    body = ((ROOT / "benches/model_leaf.sp").read_text().replace("{detector}", f"{name}.detector")
            .replace("{sweep_top}", f"{0.75 * vdd:.4g}"))
    text = block_deck(f"grucap model: trip detector at {vdd:g} V", body, {}, vdd)
    values = run(name, text, ["vtrip_v", "vr_v", "vnoise_v", "tx_op_v"])
    # the operating point of .noise must be on the detector's low branch, with gain
    if not 0.02 * vdd < values["tx_op_v"] < 0.3 * vdd:
        raise RuntimeError(f"{name}: the detector output sits at {values['tx_op_v']:.3g} V at the noise point, "
                           "off the low branch below its trip")

    vhold = values["vtrip_v"] * HOLD_SHARE
    print(f"{name}_vhold_v = {vhold:.6g}")
    body = ((ROOT / "benches/model_charger.sp").read_text().replace("{charger}", f"{name}.charger")
            .replace("{charger_diff}", f"{name}.charger_diff").replace("{vhold}", f"{vhold:.6g}"))
    text = block_deck(f"grucap model: chargers at {vdd:g} V", body, {}, vdd)
    text = with_nodesets(text, settled_nodes(f"{name}_settle", text))
    values.update(run(f"{name}_charger", text, ["i_op_na", "i_held_na", "i_held2_na"]))
    held, at_op = values["i_held_na"], values["i_op_na"]
    # .noise linearises at the operating point, which must be the running bias and not a stalled one
    if held <= 0 or abs(at_op / held - 1) > 0.01:
        raise RuntimeError(f"{name}: the charger gives {held:.4g} nA in transient but {at_op:.4g} nA at the "
                           "operating point of .noise")

    if abs(values["i_held2_na"] / held - 1) > 0.01:
        raise RuntimeError(f"{name}: the two chargers on one bias give {held:.4g} and {values['i_held2_na']:.4g} nA")

    freq, (input_density, output_density) = read_spectrum(folder() / f"{name}.detector", 2)
    # the output noise over the low-frequency gain: the input noise that the detector passes
    gain = output_density[0] / input_density[0]
    detector = (tuple(freq), tuple((output_density / gain) ** 2))
    charger_freq, (density,) = read_spectrum(folder() / f"{name}.charger", 1)
    diff_freq, (diff_density,) = read_spectrum(folder() / f"{name}.charger_diff", 1)
    if not np.array_equal(diff_freq, charger_freq):
        raise RuntimeError(f"{name}: the two charger spectra do not share one frequency grid")
    own, shared = split_charger(density, diff_density)
    noise = Noise(charger_freq=tuple(charger_freq), charger_psd=tuple(own), charger_shared_psd=tuple(shared),
                  detector_freq=detector[0], detector_psd=detector[1], temperature=temperature_k())
    return {"offset": values["vtrip_v"] - values["vr_v"], "trip": values["vtrip_v"], "held": held * 1e-9,
            "noise": noise}


def split_charger(single, difference):
    """Own and shared current noise (A^2/Hz) of a charger from .noise through a CCVS of 1 V per uA.

    single is one charger's output density and difference that of the difference of two
    chargers on one bias (both in V/rtHz). The difference holds each charger's own noise twice
    and none of the bias's; the rest of one charger's noise is the bias's.
    """
    single = np.asarray(single, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if single.shape != difference.shape or single.ndim != 1 or single.size < 2:
        raise ValueError("the two charger spectra must be flat and of one length")
    if not (np.all(np.isfinite(single)) and np.all(np.isfinite(difference))):
        raise ValueError("a charger spectrum holds a value that is not finite")
    if np.any(single <= 0) or np.any(difference <= 0):
        raise ValueError("a charger spectrum is not positive everywhere")
    one = (single * 1e-6) ** 2
    own = (difference * 1e-6) ** 2 / 2
    return own, np.maximum(one - own, 1e-6 * one)


def read_spectrum(path, count):
    """Frequency and count density columns (per root hertz) of a wrdata file of a noise plot."""
    frequency, columns = read_wrdata(path, count)
    if np.any(frequency <= 0):
        raise ValueError(f"{path}: frequencies must be positive")
    return frequency, [np.abs(column) for column in columns]


def rhigh_run(name):
    body = (ROOT / "benches/model_rhigh.sp").read_text().replace("{temp_k}", f"{temperature_k():.6g}")
    values = run(name, block_deck("grucap model: rhigh noise", body, {}, corner_vdd()), ["rhigh_noise_ratio"])
    return values["rhigh_noise_ratio"]


def period_tasks(vdd, offsets, prefix=""):
    """The four runs of one supply: direct and swapped at both loads."""
    tasks = []
    for swap in (False, True):
        for number, cx in enumerate(LOADS, 1):
            name = f"{prefix}{'swapped' if swap else 'direct'}{number}"
            tasks.append(lambda name=name, cx=cx, swap=swap: periods_run(name, cx, swap, vdd, offsets))
    return tasks


def direct_tasks(vdd, offsets, prefix):
    tasks = []
    for number, cx in enumerate(LOADS, 1):
        name = f"{prefix}direct{number}"
        tasks.append(lambda name=name, cx=cx: periods_run(name, cx, False, vdd, offsets))
    return tasks


def print_oscillators(model):
    for index, osc in enumerate((model.osc1, model.osc2), 1):
        print(f"i_na_{index} = {osc.current * 1e9:.6g}")
        print(f"vt_v_{index} = {osc.trip:.6g}")
        print(f"cp_ff_{index} = {osc.cp_sensor * 1e15:.6g}")
        print(f"cp_ref_ff_{index} = {osc.cp_reference * 1e15:.6g}")
        print(f"td_us_{index} = {osc.delay * 1e6:.6g}")
        print(f"pulse_us_{index} = {osc.pulse * 1e6:.6g}")
        print(f"c0_ff_{index} = {osc.offset() * 1e15:.6g}")
        print(f"c0_ref_ff_{index} = {osc.offset('reference') * 1e15:.6g}")
    print(f"advance_us_1 = {model.advance1 * 1e6:.6g}")
    print(f"advance_us_2 = {model.advance2 * 1e6:.6g}")
    print(f"opening_advance_us = {model.opening_advance * 1e6:.6g}")
    print(f"tref_us = {model.osc2.period(model.cref, 'reference') * 1e6:.6g}")
    print(f"tref_swapped_us = {model.osc1.period(model.cref, 'reference') * 1e6:.6g}")
    print(f"gain_mismatch_pct = {model.gain_mismatch() * 100:.6g}")



def direct_gain(direct, cref_value):
    """Ratio gain, the slope of Tx / Tref against Cx / Cref, from direct runs at two loads."""
    sensor = sorted((pair[0] for pair in direct), key=lambda record: record["load"])
    slope = (sensor[-1]["period"] - sensor[0]["period"]) / (sensor[-1]["load"] - sensor[0]["load"])
    tref = float(np.mean([pair[1]["period"] for pair in direct]))
    return slope * cref_value / tref

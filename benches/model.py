"""The model of grucap at one corner: block runs on the drawn core, the fit, then transfer, INL and noise."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import model_blocks as blocks
from grucap_model import (FAST_M, FINE_M, averaged_variance, endpoint_inl, endpoint_line, jitter_parts, reading_noise,
                          window_jitter, write_parameters)
from simulate import LANES

SWEEP = np.linspace(1.0e-12, 6.8e-12, 24)
NOISE_CX = 4.7e-12


def transfer(model):
    rows = []
    for cx in SWEEP:
        fast, fine = model.convert(cx, FAST_M), model.convert(cx, FINE_M)
        if fast.err or fine.err:
            raise RuntimeError(f"the model ends the conversion at {cx * 1e12:.3g} pF with ERR")
        rows.append((cx, fast, fine))
    return rows


def plots(rows, model, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    caps = np.array([row[0] for row in rows]) * 1e12
    modes = (("fast", FAST_M), ("fine", FINE_M))

    def save(figure, axes, ylabel, title, name):
        axes.set_xlabel("Cx (pF)")
        axes.set_ylabel(ylabel)
        axes.set_title(title)
        axes.grid(True, alpha=0.3)
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / name, dpi=120)
        plt.close(figure)
        return folder / name

    figure, axes = plt.subplots(figsize=(6, 4))
    for index, (label, m) in enumerate(modes):
        codes = np.array([row[1 + index].code for row in rows])
        exact = np.array([model.exact_code(cx, m) for cx in caps * 1e-12])
        axes.step(caps, codes / m, where="mid", label=f"{label}, M = {m}, quantized")
        axes.plot(caps, exact / m, ":", label=f"{label}, M = {m}, exact")
    transfer = save(figure, axes, "Cx / Cref reading (N/M or M/N)", "grucap transfer, model", "model_transfer.png")

    figure, axes = plt.subplots(figsize=(6, 4))
    for index, (label, m) in enumerate(modes):
        codes = np.array([row[1 + index].code for row in rows])
        axes.plot(caps, codes - endpoint_line(caps, codes), "o-", label=f"{label} (M = {m})")
    inl = save(figure, axes, "code - endpoint line (LSB)", "grucap INL with quantization, model", "model_inl.png")
    return [transfer, inl]


def main():
    folder = blocks.folder()
    vdd, other = blocks.corner_vdd(), blocks.other_vdd()
    cref = blocks.cref()

    # leaf runs are short and set the trip levels that the period runs check against
    ratio = blocks.rhigh_run("rhigh")
    print(f"rhigh_noise_ratio = {ratio:.6g}")
    if not 0.8 < ratio < 1.25:
        raise RuntimeError(f"rhigh gives {ratio:.3g} of its thermal noise in .noise, so the bias noise would be wrong")
    leaf, leaf_other = blocks.leaf_run("leaf", vdd), blocks.leaf_run("leaf_other", other)
    offsets = (leaf["offset"],) * 2
    other_offsets = (leaf_other["offset"],) * 2

    tasks = blocks.period_tasks(vdd, offsets) + blocks.direct_tasks(other, other_offsets, "other_")
    # the 2.2 pF runs first, since they take longest
    order = [3, 1, 5, 2, 0, 4]
    with ThreadPoolExecutor(LANES) as pool:
        futures = {index: pool.submit(tasks[index]) for index in order}
        results = [futures[index].result() for index in range(len(tasks))]
    direct, swapped, direct_other = results[0:2], results[2:4], results[4:6]
    model = blocks.model_from(direct, swapped, cref)
    noise = leaf["noise"]

    print(f"cref_pf = {cref * 1e12:.6g}")
    print(f"vtrip_leaf_v = {leaf['trip']:.6g}")
    print(f"detector_offset_mv = {leaf['offset'] * 1e3:.6g}")
    print(f"i_held_na = {leaf['held'] * 1e9:.6g}")
    blocks.print_oscillators(model)

    # ratio gain at both supply ends, from the same fit
    gain = model.gain()
    gain_other = blocks.direct_gain(direct_other, cref)
    print(f"gain_model = {gain:.6g}")
    print(f"gain_other_model = {gain_other:.6g}")
    print(f"other_vdd = {other:g}")
    print(f"gain_vdd_pct = {100 * (gain_other / gain - 1):.6g}")

    # jitter: an estimate from .noise, since ngspice has no periodic noise analysis and its
    # devices are silent in transient
    print("note: jitter is an estimate from .noise of the oscillator leaf (the charger with T held on a bias "
          "that a second charger shares, the detector next to its trip) and kT/C of the reset; each oscillator's "
          "own noise is independent of the other's, and the bias noise that both share cancels in the ratio but "
          "for the difference of their ramp shares")
    spectra = {"charger": (noise.charger_freq, noise.charger_psd, 1e12, "pa"),
               "charger_shared": (noise.charger_freq, noise.charger_shared_psd, 1e12, "pa"),
               "detector": (noise.detector_freq, noise.detector_psd, 1e9, "nv")}
    for name, (freq, psd, scale, unit) in spectra.items():
        for at in (1e2, 1e3, 1e5):
            density = np.sqrt(np.exp(np.interp(np.log(at), np.log(freq), np.log(psd))))
            print(f"{name}_{unit}_rthz_at_{at:.0f}hz = {density * scale:.6g}")
    for kind in ("charger", "charger_shared"):
        band = averaged_variance(noise.charger_freq, getattr(noise, f"{kind}_psd"), 1e-5)
        print(f"{kind}_sigma_10us_ppm = {np.sqrt(band) / leaf['held'] * 1e6:.6g}")
    load = NOISE_CX + model.cpad
    for periods, label in ((1, "period"), (FINE_M, "window")):
        for name, value in jitter_parts(model.osc1, noise, load, "sensor", periods).items():
            print(f"jitter_{label}_{name}_ns = {value * 1e9:.6g}")
    period = model.osc1.period(load)
    print(f"jitter_period_ppm = {window_jitter(model.osc1, noise, load, 'sensor', 1) / period * 1e6:.6g}")
    print(f"jitter_window_ppm = {window_jitter(model.osc1, noise, load, 'sensor', FINE_M) / (FINE_M * period) * 1e6:.6g}")
    print(f"noise_fine_ff = {reading_noise(model, noise, noise, NOISE_CX, FINE_M) * 1e15:.6g}")

    rows = transfer(model)
    caps = [row[0] for row in rows]
    for number, (cx, fast, fine) in enumerate(rows, 1):
        print(f"cx_pf_{number} = {cx * 1e12:.6g}")
        print(f"fast_code_{number} = {fast.code:.6g}")
        print(f"fine_code_{number} = {fine.code:.6g}")
    print(f"fast_inl_lsb = {endpoint_inl(caps, [row[1].code for row in rows]):.6g}")
    print(f"fast_inl_exact_lsb = {endpoint_inl(caps, [model.exact_code(cx, FAST_M) for cx in caps]):.6g}")
    print(f"inl_fine_exact_lsb = {endpoint_inl(caps, [model.exact_code(cx, FINE_M) for cx in caps]):.6g}")
    print(f"inl_fine_lsb = {endpoint_inl(caps, [row[2].code for row in rows]):.6g}")

    path = folder / "model_parameters.json"
    write_parameters(path, model, noise, noise, {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd})
    print(f"note: parameters in {path}")
    for plot in plots(rows, model, folder):
        print(f"note: plot {plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cold start traced cycle by cycle"""

import numpy as np

from . import model, plant

# Figures of the blocks bench that the plant needs
FIT_FIGURES = ("band_low_ghz", "band_high_ghz", "fine_gain_ppm", "fine_tail_fraction", "fine_tail_tau_ns",
               "coarse_settle_tau_ns", "detector_offset_ps", "detector_sigma_ps", "metastable_window_fs",
               "divider_delay_ps")
AFTER_LOCK_CYCLES = 500
SEQUENCER_NAMES = {value: key for key, value in plant.SEQUENCER_STATES.items()}


def fit_from_figures(figures):
    """The plant of one corner from the blocks bench's printed figures.

    The bench prints only the ends of its 32 measured bands, so the bands between them
    follow the tank's capacitance law, and the fine curve is a line at the printed gain."""
    missing = [name for name in FIT_FIGURES if name not in figures]
    if missing:
        raise ValueError("blocks figures missing: " + ", ".join(missing))
    high, low = figures["band_high_ghz"] * 1e9, figures["band_low_ghz"] * 1e9
    if not 0 < low < high:
        raise ValueError(f"band ends {high:.4g} and {low:.4g} Hz do not fall from band 0 to band 31")
    gain = figures["fine_gain_ppm"] * 1e-6
    if not 0 < gain * (model.FINE_CODES - 1) < 1:
        raise ValueError(f"fine gain of {gain:.3g} a code is not a falling fine curve")

    # Spread the bands by the capacitance law between the printed ends
    added = ((high / low) ** 2 - 1) / (plant.BANDS - 1)
    bands = high / np.sqrt(1 + added * np.arange(plant.BANDS))
    curve = 1 - gain * (np.arange(model.FINE_CODES) - 1024)
    return plant.CornerFit(
        bands_hz=bands, fine_curve=curve,
        fine_tail_fraction=figures["fine_tail_fraction"], fine_tail_tau_s=figures["fine_tail_tau_ns"] * 1e-9,
        coarse_settle_tau_s=figures["coarse_settle_tau_ns"] * 1e-9,
        detector_offset_s=figures["detector_offset_ps"] * 1e-12,
        detector_sigma_s=figures["detector_sigma_ps"] * 1e-12,
        metastable_window_s=figures["metastable_window_fs"] * 1e-15,
        divider_delay_s=figures["divider_delay_ps"] * 1e-12)


def wrapped(errors, period):
    """Phase errors folded into one reference period about zero."""
    errors = np.asarray(errors, dtype=float)
    return errors - period * np.floor(errors / period + 0.5)


def cold_start_trace(fit, seed, rtl_dir, build_dir="build/cold_trace"):
    """One cold start of the logic in Icarus around the plant, at the bench's target for the seed.

    Returns the run, the codes and phase error of every reference cycle, the sequencer's steps
    and the lock cycle."""
    run = plant.cold_start_runs(fit, [seed])[0]
    settings = {"fit": plant.fit_to_json(fit), "run": run, "after_lock": AFTER_LOCK_CYCLES,
                "limit": int(plant.COLD_START_LIMIT_S * run["reference_hz"])}
    results = plant.run_cocotb(rtl_dir, "cold_trace", build_dir, settings)
    cycles = np.array(results["cycles"], dtype=float)
    if cycles.ndim != 2 or cycles.shape[1] != 4 or cycles.shape[0] == 0:
        raise RuntimeError("the cold start trace came back empty or misshapen")
    if results["lock_cycle"] is None:
        raise RuntimeError(f"the cold start of seed {seed} did not lock within {settings['limit']} cycles")
    return {"run": run, "time_us": cycles[:, 0] / run["reference_hz"] * 1e6, "coarse": cycles[:, 1].astype(int),
            "fine": cycles[:, 2].astype(int), "phase_error_s": cycles[:, 3],
            "steps": [(cycle / run["reference_hz"] * 1e6, SEQUENCER_NAMES.get(state & 15, str(state)))
                      for cycle, state in results["steps"]],
            "lock_us": results["lock_cycle"] / run["reference_hz"] * 1e6, "offset_s": fit.detector_offset_s}

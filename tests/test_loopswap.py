"""Closed-loop run figure tests"""

import numpy as np
import pytest

from aegquadclock import loopswap

PERIOD = 8e-9
STEP = 1e-12
CYCLES = 140
LOG = """
Transient timepoints = 120000
Accepted timepoints = 110000
Rejected timepoints = 10000
Total analysis time (seconds) = 640.2
Transient analysis time = 638.1
user_s = 600.5
"""


def clock(time, rising, high=1.2, edge=20e-12):
    # Trapezoid clock with its rising edges centred on `rising`
    corners, levels = [], []
    for start in rising:
        for centre, low_to_high in ((start, True), (start + PERIOD / 2, False)):
            corners += [centre - edge / 2, centre + edge / 2]
            levels += [0.0, high] if low_to_high else [high, 0.0]
    return np.interp(time, corners, levels)


def loop_record(initial, lock_point, decay=10.0):
    # fb settles exponentially from initial to lock_point, and early dithers once settled
    cycles = np.arange(CYCLES)
    phase = lock_point + (initial - lock_point) * np.exp(-cycles / decay)
    ref = 4e-9 + cycles * PERIOD
    fb = ref + phase
    coarse = np.arange(0, ref[-1] + PERIOD, 50e-12)
    fine = (np.concatenate([ref, ref + PERIOD / 2, fb, fb + PERIOD / 2])[:, None]
            + np.arange(-60e-12, 60e-12, STEP)[None, :]).ravel()
    time = np.unique(np.concatenate([coarse, fine]))
    settled = np.abs(phase - lock_point) < 0.5e-12
    leads = np.where(settled, cycles % 2, phase < lock_point)
    decided = np.searchsorted(ref + 200e-12, time, side="left") - 1
    early = 1.2 * np.where(decided >= 0, leads[np.clip(decided, 0, None)], 0)
    return {"time": time, "v(ref_clk)": clock(time, ref), "v(fb)": clock(time, fb), "v(early)": early}, phase


@pytest.mark.parametrize("initial, lock_point", [(20e-12, 5e-12), (-20e-12, -3e-12)])
def test_phase_step_lock_point_and_settling(initial, lock_point):
    # Put the aperture 1 ps before the lock point
    data, phase = loop_record(initial, lock_point)
    figures, _ = loopswap.loop_figures(data, 1.2, aperture=lock_point - 1e-12)
    assert figures["phase_step_ps"] == pytest.approx((initial - lock_point) * 1e12 + 1, abs=0.01)
    assert figures["lock_point_ps"] == pytest.approx(1.0, abs=0.01)
    expected = int(np.flatnonzero(np.abs(phase - lock_point) > 1e-12)[-1] + 1)
    assert abs(figures["settling_cycles"] - expected) <= 1
    assert figures["locked"] == 1


def test_settling_counts_from_the_lock_point():
    phase = np.array([20, 10, 3.6, 2.5, 1.6, 2.2, 1.8, 2.1]) * 1e-12
    assert loopswap.settling(phase, 0.0) == 8
    assert loopswap.settling(phase, 2e-12) == 3
    assert loopswap.settling(phase, -2e-12) == 8
    assert loopswap.settling(np.zeros(5), 0.0) == 0


def test_offset_beyond_the_phase_limit_is_not_locked():
    data, _ = loop_record(40e-12, 30e-12)
    figures, _ = loopswap.loop_figures(data, 1.2)
    assert figures["lock_point_ps"] == pytest.approx(30, abs=0.01)
    assert figures["locked"] == 0


def test_missing_signal_fails():
    data, _ = loop_record(20e-12, 0.0)
    del data["v(early)"]
    with pytest.raises(ValueError):
        loopswap.loop_figures(data, 1.2)


def test_cost_figures():
    figures = loopswap.cost(LOG, 2e-6)
    assert figures["cpu_s"] == pytest.approx(600.5)
    assert figures["elapsed_s"] == pytest.approx(640.2)
    assert figures["points"] == 120000
    assert figures["ms_per_point"] == pytest.approx(600.5e3 / 120000)
    assert figures["ms_per_ns"] == pytest.approx(600.5e3 / 2000)
    assert figures["points_per_ns"] == pytest.approx(60.0)


@pytest.mark.parametrize("log, simulated", [
    (LOG.replace("Transient timepoints", "Transient points"), 2e-6),
    (LOG.replace("600.5", "nan?"), 2e-6),
    (LOG.replace("user_s = 600.5", ""), 2e-6),
    ("", 2e-6),
    (LOG, 0.0),
])
def test_cost_missing_or_garbled_fails(log, simulated):
    with pytest.raises(ValueError):
        loopswap.cost(log, simulated)


def test_command_line(tmp_path, capsys):
    data, _ = loop_record(20e-12, 2e-12)
    names = ["time", "v(ref_clk)", "v(fb)", "v(early)"]
    rows = np.column_stack([data[name] for name in names])
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    raw = tmp_path / "run.raw"
    raw.write_bytes(("\n".join(header) + "\n").encode() + rows.astype("<f8").tobytes())
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert loopswap.main([str(raw), str(log)]) == 0
    printed = capsys.readouterr().out
    assert "locked = 1" in printed
    assert "phase_step_ps = 20" in printed
    log.write_text("no figures")
    with pytest.raises(ValueError):
        loopswap.main([str(raw), str(log)])

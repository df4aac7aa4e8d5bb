"""Tests of the coarse bands from bit capacitances"""

import numpy as np
import pytest

from aegquadclock import bands

COIL = 0.8e-9
FIXED = 1.6e-12
# Unequal bits, so a swapped bit or a factor of 2 shows
BIT_FARADS = np.array([11e-15, 23e-15, 44e-15, 91e-15, 178e-15])


def tank(code, extra=0.0, group_extra=(0.0, 0.0, 0.0, 0.0), low_scale=(1.0, 1.0, 1.0, 1.0)):
    """An LC tank whose tail groups may add capacitance of their own and scale their low bits."""
    group = code >> 3
    low = sum(BIT_FARADS[k] for k in range(3) if code >> k & 1) * low_scale[group]
    high = sum(BIT_FARADS[k] for k in (3, 4) if code >> k & 1)
    capacitance = FIXED + low + high + group_extra[group] + extra
    return 1.0 / (2 * np.pi * np.sqrt(COIL * capacitance))


def simulated(extra=None, **tank_options):
    extra = extra or {}
    return {code: tank(code, extra.get(code, 0.0), **tank_options) for code in bands.simulated_codes()}


def step_farads(code):
    """Capacitance of one local coarse step at a code, for a miss of known size."""
    frequencies = np.array([tank(code) for code in range(32)])
    step = bands.local_steps(frequencies)[code]
    slope = tank(code, 1e-18) - tank(code)
    return step / abs(slope) * 1e-18


def test_codes_to_simulate():
    print("every low bit, each tail group's base and top, and the checked codes")
    assert bands.simulated_codes() == [0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 27, 31]
    assert bands.group_codes() == [(0, 7), (8, 15), (16, 23), (24, 31)]
    for low, high in [(1, 2), (3, 4), (7, 8), (15, 16)]:
        assert low in bands.simulated_codes() and high in bands.simulated_codes()


def test_an_ideal_tank_is_its_own_sum():
    print("an LC tank's bands are the sum of its bits in 1/f^2")
    found = bands.from_bits(simulated())
    expected = np.array([tank(code) for code in range(32)])
    assert np.max(np.abs(found.summed / expected - 1)) < 1e-12
    assert np.allclose(found.frequencies, expected, rtol=1e-12)
    assert sorted(found.misses) == [3, 27]
    assert abs(found.worst_miss) < 1e-9
    assert np.allclose(found.scales, 1.0)


def test_tail_groups_of_their_own_are_met():
    print("capacitance that steps with the tail bits and low bits scaled by group are met at every code")
    options = {"group_extra": (0.0, 3e-15, -2e-15, 9e-15), "low_scale": (1.0, 1.004, 0.997, 0.985)}
    found = bands.from_bits(simulated(**options))
    expected = np.array([tank(code, **options) for code in range(32)])
    assert np.max(np.abs(found.summed / expected - 1)) < 1e-12
    assert found.scales == pytest.approx([1.0, 1.004, 0.997, 0.985], rel=1e-3)


def test_larger_code_is_a_lower_band():
    print("bands fall with the code")
    found = bands.from_bits(simulated())
    assert np.all(np.diff(found.frequencies) < 0)


def test_simulated_codes_keep_their_own_frequency():
    print("a simulated code keeps its simulated frequency")
    farads = 0.01 * step_farads(27)
    found = bands.from_bits(simulated({27: farads}))
    assert found.frequencies[27] == pytest.approx(tank(27, farads), rel=1e-12)
    assert found.summed[27] == pytest.approx(tank(27), rel=1e-12)


@pytest.mark.parametrize("code", [3, 27])
def test_miss_in_steps_has_its_size_and_sign(code):
    print(f"extra capacitance of 0.015 step lowers code {code} by 0.015 step")
    found = bands.from_bits(simulated({code: 0.015 * step_farads(code)}))
    assert found.worst_code == code
    assert found.worst_miss == pytest.approx(-0.015, rel=0.02)
    found = bands.from_bits(simulated({code: -0.015 * step_farads(code)}))
    assert found.worst_miss == pytest.approx(0.015, rel=0.02)


@pytest.mark.parametrize("first, second", [(3, 27), (27, 3)])
def test_worst_miss_is_the_larger_in_either_order(first, second):
    print(f"misses of 0.005 step at {first} and 0.012 step at {second}")
    found = bands.from_bits(simulated({first: 0.005 * step_farads(first), second: -0.012 * step_farads(second)}))
    assert found.worst_code == second
    assert found.worst_miss == pytest.approx(0.012, rel=0.02)


def test_miss_beyond_the_limit_fails():
    print("a miss of 0.03 step fails, naming its code")
    with pytest.raises(bands.BandMiss, match="code 27"):
        bands.from_bits(simulated({27: 0.03 * step_farads(27)}))


def test_miss_just_inside_the_limit_passes():
    print("a miss of 0.018 step passes")
    found = bands.from_bits(simulated({3: 0.018 * step_farads(3)}))
    assert found.worst_code == 3
    assert found.worst_miss == pytest.approx(-0.018, rel=0.05)


def test_bit_measured_at_another_capacitance_shows_in_its_carry():
    print("bit 1 off by 0.05 step shows at code 3 and, through the top group's scale, at code 27")
    frequencies = simulated({2: 0.05 * step_farads(2)})
    found = bands.from_bits(frequencies, limit=1.0)
    assert found.misses[3] == pytest.approx(0.032, abs=0.003)
    assert found.misses[27] == pytest.approx(0.032, abs=0.003)
    with pytest.raises(bands.BandMiss, match="code (3|27) misses"):
        bands.from_bits(frequencies)


def test_missing_code_fails():
    print("every code of simulated_codes() is needed")
    for code in (8, 23, 27):
        frequencies = simulated()
        del frequencies[code]
        with pytest.raises(ValueError, match=f"{code}.*needed"):
            bands.from_bits(frequencies)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -4e9, None, "4e9 Hz"])
def test_garbled_frequency_fails(value):
    print(f"a frequency of {value!r} fails")
    frequencies = simulated()
    frequencies[3] = value
    with pytest.raises(ValueError):
        bands.from_bits(frequencies)


@pytest.mark.parametrize("code", [32, -1, "7", 2.0])
def test_unknown_code_fails(code):
    print(f"code {code!r} fails")
    frequencies = simulated()
    frequencies[code] = 4e9
    with pytest.raises(ValueError, match="coarse code"):
        bands.from_bits(frequencies)


def test_empty_input_fails():
    with pytest.raises(ValueError):
        bands.from_bits({})


def test_bit_that_raises_the_frequency_fails():
    print("a bit above code 0 fails")
    frequencies = simulated()
    frequencies[4] = frequencies[0] * 1.001
    with pytest.raises(ValueError, match="code 4 does not lower"):
        bands.from_bits(frequencies)


def test_group_top_above_its_base_fails():
    frequencies = simulated()
    frequencies[23] = frequencies[16] * 1.001
    with pytest.raises(ValueError, match="code 23 does not lie below code 16"):
        bands.from_bits(frequencies)

# ============================================================================
# test_model.py   INL, spectrum and noise code of the model
# ============================================================================

import numpy as np
import pytest

from model import noise, selection, spectrum, transfer

LEVELS = 65


def ladder(step_code, step_lsb):
    """An ideal 65-level ladder in LSB with one step made step_lsb larger."""
    codes = np.arange(LEVELS, dtype=float)
    return codes + step_lsb * (codes >= step_code)


def elements(currents, conductance=0.0, at=0.8):
    return transfer.Elements(currents, np.full(64, conductance), np.full(64, at))


# ----------------------------------------------------------------------------
# INL
# ----------------------------------------------------------------------------
def test_inl_of_a_ladder_with_a_step_one_lsb_larger():
    # LSB = 65/64, so INL(n) = -n/65 below code 20 and (64 - n)/65 from it.
    inl = transfer.inl(ladder(20, +1))
    assert inl[20] == pytest.approx(44 / 65)
    assert inl[19] == pytest.approx(-19 / 65)
    assert inl[0] == inl[64] == pytest.approx(0)
    assert int(np.argmax(np.abs(inl))) == 20


def test_inl_of_a_ladder_with_a_step_one_lsb_smaller():
    # LSB = 63/64, so INL(n) = n/63 below code 20 and (n - 64)/63 from it.
    inl = transfer.inl(ladder(20, -1))
    assert inl[20] == pytest.approx(-44 / 63)
    assert inl[19] == pytest.approx(19 / 63)
    assert int(np.argmax(np.abs(inl))) == 20


def test_inl_of_an_ideal_ladder_is_zero_whatever_its_scale():
    assert np.allclose(transfer.inl(3.7e-6 * ladder(0, 0) - 1e-4), 0, atol=1e-12)


def test_largest_gap_in_both_orders():
    first, second = np.zeros(LEVELS), np.zeros(LEVELS)
    first[10], second[40] = 0.3, -0.5
    assert transfer.largest_gap(first, second) == (pytest.approx(0.5), 40)
    assert transfer.largest_gap(second, first) == (pytest.approx(0.5), 40)


@pytest.mark.parametrize("levels", [np.arange(64.0), np.full(LEVELS, 1.0),
                                    np.r_[np.arange(64.0), np.nan], -np.arange(65.0), []])
def test_inl_refuses_bad_curves(levels):
    with pytest.raises(ValueError):
        transfer.inl(levels)


# ----------------------------------------------------------------------------
# Curve from the elements
# ----------------------------------------------------------------------------
def test_curve_of_equal_elements_is_a_line_of_two_elements_a_code():
    levels = transfer.curve(elements(np.full(64, 8e-6)), 1.2, 1.2, 600, 600)
    assert np.allclose(np.diff(levels), 16e-6, rtol=1e-12)
    assert levels[0] == pytest.approx(-512e-6)


def test_curve_step_follows_the_element_that_it_adds():
    currents = np.full(64, 8e-6)
    currents[19] = 12e-6                       # element 20 half as large again
    steps = np.diff(transfer.curve(elements(currents), 1.2, 1.2, 600, 600))
    assert steps[19] == pytest.approx(24e-6)
    assert np.allclose(np.delete(steps, 19), 16e-6)


def test_side_current_with_output_conductance():
    # I = (sum I_k + g (Vs - Vk)) / (1 + R sum g) for every element chosen
    parts = elements(np.full(64, 8e-6), conductance=1e-6, at=0.8)
    chosen = np.arange(64) < 10
    expected = (10 * 8e-6 + 10 * 1e-6 * (1.2 - 0.8)) / (1 + 600 * 10 * 1e-6)
    assert transfer.side_current(parts, chosen, 1.2, 600) == pytest.approx(expected)


def test_shuffle_keeps_the_currents_and_refuses_a_repeat():
    currents = np.linspace(7.9e-6, 8.1e-6, 64)
    order = np.arange(64)[::-1]
    assert np.array_equal(elements(currents).shuffled(order).current, currents[::-1])
    with pytest.raises(ValueError):
        elements(currents).shuffled(np.zeros(64, dtype=int))


@pytest.mark.parametrize("currents", [np.full(63, 8e-6), np.r_[np.full(63, 8e-6), np.nan],
                                      np.r_[np.full(63, 8e-6), -1e-6]])
def test_elements_refuse_bad_data(currents):
    with pytest.raises(ValueError):
        transfer.Elements(currents, np.zeros(currents.size), np.zeros(currents.size))


# ----------------------------------------------------------------------------
# Mismatch error and spectrum
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [+1, -1])
def test_thermometer_error_of_a_one_lsb_step(sign):
    # Element 20 at 1.5 (or 0.5) mean elements makes the step at code 20 one
    # LSB larger (smaller). About the mean, its error is [n >= 20] - n/64 of
    # a mean element, doubled in the differential output and halved in LSB.
    errors = np.zeros(64)
    errors[19] = 0.5 * sign
    codes = [0, 19, 20, 64, 33]
    error = spectrum.mismatch_error(codes, errors, rotate=False)
    expected = [sign * ((n >= 20) - n / 64) for n in codes]
    assert np.allclose(error, expected)


def test_dwa_error_follows_the_rotating_runs():
    errors = np.random.default_rng(5).normal(0, 0.01, 64)
    codes = [32, 34, 5, 64, 0, 63]
    error = spectrum.mismatch_error(codes, errors, rotate=True)
    centred = errors - errors.mean()
    expected = [2 * sum(centred[k - 1] for k in chosen) for chosen in selection.selections(codes)]
    assert np.allclose(error, expected)


def tone(length, bin_, amplitude=1.0):
    return amplitude * np.cos(2 * np.pi * bin_ * np.arange(length) / length)


def test_inband_power_of_a_tone_and_its_amplitude():
    # 65,536 points at 5.12 MHz put bin 100 at 7.8 kHz.
    assert spectrum.inband_power(tone(65536, 100)) == pytest.approx(0.5, rel=1e-9)
    assert spectrum.inband_power(tone(65536, 100, 2.0)) == pytest.approx(2.0, rel=1e-9)


def test_inband_power_at_the_band_edge():
    # Bin 256 is 20 kHz exactly. The Hann window spreads a tone over its two
    # neighbours, each with 1/6 of the power, and bin 257 lies outside.
    assert spectrum.inband_power(tone(65536, 256)) == pytest.approx(0.5 * 5 / 6, rel=1e-9)
    assert spectrum.inband_power(tone(65536, 258)) == pytest.approx(0, abs=1e-20)
    assert spectrum.inband_power(tone(65536, 1000)) == pytest.approx(0, abs=1e-20)


def test_constant_codes_leave_no_error_in_band():
    errors = np.random.default_rng(2).normal(0, 0.01, 64)
    for rotate in (False, True):
        error = spectrum.mismatch_error([16] * 4096, errors, rotate=rotate)
        assert spectrum.inband_power(error) == pytest.approx(0, abs=1e-20)


def test_noise_shaper_error_is_bounded_and_shaped():
    signal = spectrum.coherent_sine(8192, 7)
    codes = spectrum.noise_shaped(signal)
    assert codes.min() >= 0 and codes.max() <= 64
    # y = x + e - 2 e[n-1] + e[n-2], so e can be recovered and is within half a code
    error = np.zeros(len(codes) + 2)
    for n in range(len(codes)):
        error[n + 2] = codes[n] - signal[n] + 2 * error[n + 1] - error[n]
    assert np.max(np.abs(error)) <= 0.5 + 1e-9


def test_dwa_gain_of_random_and_one_step_ladders():
    random_errors = np.random.default_rng(11).normal(0, 0.004, 64)
    assert spectrum.dwa_gain_db(random_errors, length=16384, cycles=3) > 40
    step = np.zeros(64)
    step[19] = 0.5
    assert spectrum.dwa_gain_db(step, length=16384, cycles=3) > 40


def pulse_pairs(length, period, spacing):
    """Code 32 at clocks 0 and `spacing` of every period, code 0 elsewhere."""
    codes = np.zeros(length, dtype=int)
    codes[0::period] = 32
    codes[spacing::period] = 32
    return codes


@pytest.mark.parametrize("spacing", [1, 100, 75, 20])
def test_selection_gain_of_pulse_pairs_in_closed_form(spacing):
    # Elements 1 and 33 are +d and -d, so code 32 gives 2d from the fixed
    # thermometer. With DWA the pointer sits at element 1 or 33 and each
    # code 32 moves it to the other, so the pair gives +2d then -2d. Over a
    # period P the errors are pulses g_n with g_n + g_(n-s) fixed and
    # g_n - g_(n-s) with DWA, whose powers at the fundamental, the only
    # harmonic in band, differ by cot^2(pi s / P) exactly.
    length, period = 19200, 300        # fundamental 17.07 kHz, bin 64 of 19,200
    errors = np.zeros(64)
    errors[0], errors[32] = 0.01, -0.01
    gain = spectrum.selection_gain_db(pulse_pairs(length, period, spacing), errors)
    expected = 20 * np.log10(abs(1 / np.tan(np.pi * spacing / period)))
    assert gain == pytest.approx(expected, abs=1e-6)


def test_selection_gain_known_values():
    # Adjacent pulses: 39.6 dB. A third of a period apart: DWA 4.8 dB worse.
    errors = np.zeros(64)
    errors[0], errors[32] = 0.01, -0.01
    assert spectrum.selection_gain_db(pulse_pairs(19200, 300, 1), errors) == \
        pytest.approx(39.60, abs=0.01)
    assert spectrum.selection_gain_db(pulse_pairs(19200, 300, 100), errors) == \
        pytest.approx(-4.77, abs=0.01)


def test_selection_gain_needs_error_in_band():
    errors = np.zeros(64)
    errors[0], errors[32] = 0.01, -0.01
    with pytest.raises(ValueError):
        spectrum.selection_gain_db(np.zeros(4096, dtype=int), errors)


def test_dwa_gain_refuses_an_ideal_ladder():
    with pytest.raises(ValueError):
        spectrum.dwa_gain_db(np.zeros(64), length=4096, cycles=3)


@pytest.mark.parametrize("call", [
    lambda: spectrum.coherent_sine(4096, 4),
    lambda: spectrum.mismatch_error([3, 4], np.zeros(63), rotate=True),
    lambda: spectrum.mismatch_error([3, -1], np.zeros(64), rotate=True),
    lambda: spectrum.inband_power([1.0, np.nan] * 20),
    lambda: spectrum.inband_power([1.0] * 8),
    lambda: spectrum.noise_shaped([70.0] * 10),
])
def test_spectrum_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Noise split
# ----------------------------------------------------------------------------
FREQUENCY = np.logspace(np.log10(20), np.log10(20e3), 61)


def white(value, count=61):
    return np.full(count, value)


def test_split_of_white_parts():
    # Each part white at 1e-16 V^2/Hz over 19,980 Hz, through 500 ohm, and
    # a quarter of the OUTP load's power is flicker.
    parts = {part: white(1e-16) for part in noise.PARTS}
    parts["loadp_flicker"], parts["loadn_flicker"] = white(0.25e-16), white(0.0)
    total = np.sqrt(white(1e-16 * (len(noise.PARTS) + 1)))
    split = noise.split(FREQUENCY, total, parts, 500)
    one = np.sqrt(1e-16 * 19980) / 500
    assert split["sinks"] == pytest.approx(one, rel=2e-3)
    assert split["rest"] == pytest.approx(one, rel=2e-3)
    assert split["bias"] == pytest.approx(one * np.sqrt(3), rel=2e-3)
    assert split["loads"] == pytest.approx(one * np.sqrt(2), rel=2e-3)
    assert split["loadp_flicker"] == pytest.approx(one / 2, rel=2e-3)
    assert split["loadp_thermal"] == pytest.approx(one * np.sqrt(3) / 2, rel=2e-3)
    assert split["loadn_thermal"] == pytest.approx(one, rel=2e-3)
    assert split["total"] == pytest.approx(one * np.sqrt(8), rel=2e-3)


def test_split_groups_add_up_to_the_total():
    generator = np.random.default_rng(3)
    parts = {part: white(value) for part, value in
             zip(noise.PARTS, generator.uniform(1e-17, 1e-16, len(noise.PARTS)))}
    parts["loadp_flicker"], parts["loadn_flicker"] = parts["loadp"] / 3, parts["loadn"] / 5
    total = np.sqrt(sum(parts[part] for part in noise.PARTS) * 1.5)
    split = noise.split(FREQUENCY, total, parts, 600)
    groups = ("sinks", "cascodes", "bias", "loads", "rest")
    assert np.sqrt(sum(split[g] ** 2 for g in groups)) == pytest.approx(split["total"], rel=1e-12)
    sides = ("loadp_thermal", "loadp_flicker", "loadn_thermal", "loadn_flicker")
    assert np.sqrt(sum(split[s] ** 2 for s in sides)) == pytest.approx(split["loads"], rel=1e-12)


def test_split_refuses_parts_above_the_total():
    parts = {part: white(1e-16) for part in noise.DENSITIES}
    with pytest.raises(ValueError):
        noise.split(FREQUENCY, np.sqrt(white(1e-16)), parts, 500)


def test_split_refuses_flicker_above_its_load():
    parts = {part: white(1e-16) for part in noise.DENSITIES}
    parts["loadn_flicker"] = white(2e-16)
    with pytest.raises(ValueError, match="loadn"):
        noise.split(FREQUENCY, np.sqrt(white(1e-15)), parts, 500)


def test_split_refuses_a_band_that_is_not_covered():
    parts = {part: white(1e-16, 30) for part in noise.DENSITIES}
    with pytest.raises(ValueError):
        noise.split(FREQUENCY[:30], white(1e-7, 30), parts, 500)


def split_of(bias=0.0, sinks=0.0, cascodes=0.0, rest=0.0, thermal=(0.0, 0.0), flicker=0.0):
    return {"bias": bias, "sinks": sinks, "cascodes": cascodes, "rest": rest,
            "loadp_thermal": thermal[0], "loadn_thermal": thermal[1],
            "loadp_flicker": flicker, "loadn_flicker": 0.0}


def test_noise_at_codes_0_32_64():
    # Bias 4 cancels at code 32. Each load's flicker power follows the square
    # of its current: 1 at code 64 on OUTP, at code 0 on OUTN, and a quarter
    # on each side at code 32.
    split = split_of(bias=4, sinks=2, cascodes=1, rest=1, thermal=(0.5, 0.5), flicker=1)
    assert noise.at_code(split, 64) == pytest.approx(np.sqrt(16 + 4 + 1 + 1 + 0.5 + 1))
    assert noise.at_code(split, 0) == pytest.approx(np.sqrt(23.5))
    assert noise.at_code(split, 32) == pytest.approx(np.sqrt(4 + 1 + 1 + 0.5 + 0.5))


def test_noise_at_codes_in_both_orders():
    # Codes 16 and 48 mirror each other: bias share 1/2, flicker 1/16 + 9/16.
    split = split_of(bias=2, thermal=(0.3, 0.4), flicker=4)
    expected = np.sqrt(1 + 0.25 + 16 * 10 / 16)
    assert noise.at_code(split, 16) == pytest.approx(expected)
    assert noise.at_code(split, 48) == pytest.approx(expected)
    unequal = split_of(thermal=(0.0, 3.0), flicker=0.0)
    assert noise.at_code(unequal, 0) == noise.at_code(unequal, 64) == pytest.approx(3.0)


def test_noise_at_code_32_from_the_load_figures():
    # OUTP load at 512 uA: 1.29 nA, of which 0.74 nA thermal and 1.06 nA
    # flicker; the OUTN load 0.74 nA thermal. A model that held the loads
    # fixed gave 3.30 nA at code 32; with the flicker power at a quarter on
    # each side it is 3.21 nA.
    fixed_loads = 0.74 ** 2 + 1.06 ** 2 + 0.74 ** 2
    others = np.sqrt(3.30 ** 2 - fixed_loads)
    split = split_of(sinks=others, thermal=(0.74, 0.74), flicker=1.06)
    assert noise.at_code(split, 32) == pytest.approx(3.21, abs=0.01)
    assert noise.at_code(split, 64) == pytest.approx(3.30, abs=1e-9)


def test_noise_at_a_code_outside_the_range_fails():
    with pytest.raises(ValueError):
        noise.at_code(split_of(), 65)


def test_control_lines_need_every_part():
    members = {part: [f"onoise_{part}"] for part in noise.DENSITIES}
    lines = noise.control_lines(members)
    assert "let loadn = loadn + onoise_loadn^2" in lines
    assert "let loadp_flicker = loadp_flicker + onoise_loadp_flicker^2" in lines
    for part in ("filter", "loadn_flicker"):
        broken = dict(members, **{part: []})
        with pytest.raises(ValueError, match=part):
            noise.control_lines(broken)


def test_flicker_vector_of_the_load_resistor_only():
    assert noise.flicker_vector("xdut.xload.xloadp", "rppd") == \
        '"onoise_n.xdut.xload.xloadp.nr1_body 1/f noise"'
    assert noise.flicker_vector("xdut.xload.xcapp", "cap_cmim") is None


# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------
def test_pointers_follow_the_rule():
    assert selection.pointers([32, 34, 1]) == [0, 32, 2]
    assert selection.pointers([32, 34, 1], freeze=True) == [0, 0, 0]
    assert selection.pointers([100, 3]) == [0, 0]

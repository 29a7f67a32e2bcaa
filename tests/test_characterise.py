import math

import numpy as np
import pytest

from guitank import characterise


def binary_bank(fixed, bits):
    codes = np.arange(32)
    return fixed + sum(((codes >> bit) & 1) * value for bit, value in enumerate(bits))


def test_fit_bank_recovers_unequal_bits():
    bits = [27e-15, 51e-15, 115e-15, 218e-15, 450e-15]
    fixed, fitted, misfit = characterise.fit_bank(binary_bank(1.6e-12, bits))
    assert fixed == pytest.approx(1.6e-12, rel=1e-9)
    assert fitted == pytest.approx(bits, rel=1e-9)
    assert misfit < 1e-20


def test_fit_bank_reports_a_misfit():
    capacitance = binary_bank(1.6e-12, [28e-15, 56e-15, 112e-15, 224e-15, 448e-15])
    capacitance[7] += 10e-15
    assert characterise.fit_bank(capacitance)[2] > 5e-15


@pytest.mark.parametrize("bad", [np.ones(31), np.full(32, np.nan)])
def test_fit_bank_rejects_bad_input(bad):
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_bank(bad)


def test_secondary_capacitance_inverts_the_tank():
    frequency = characterise.tank_frequency(0.8e-12, 2.3e-12)
    assert characterise.secondary_capacitance(frequency, 0.8e-12) == pytest.approx(2.3e-12, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_fit_tank_recovers_the_capacitances(order):
    bank = {0: 1.6e-12, 31: 2.45e-12}
    frequencies = {code: characterise.tank_frequency(0.75e-12, bank[code] + 0.1e-12) for code in bank}
    tank = characterise.fit_tank({code: frequencies[code] for code in order}, {code: bank[code] for code in order})
    assert tank["c_primary"] == pytest.approx(0.75e-12, rel=1e-6)
    assert tank["c_core"] == pytest.approx(0.1e-12, rel=1e-4)


def test_fit_tank_rejects_a_bank_that_tunes_the_wrong_way():
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_tank({0: 2.6e9, 31: 2.3e9}, {0: 2.4e-12, 31: 1.6e-12})


def test_rejection_zero():
    magnitude = 4e-4 * math.sqrt(1 + (1e6 / 6e4)**2)
    assert characterise.rejection_zero(-4e-4, magnitude, 1e6) == pytest.approx(6e4, rel=1e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.rejection_zero(4e-4, 3e-4, 1e6)


def test_read_fails_on_missing_or_garbled_values():
    assert characterise.read("bank_code3 = 1.5e-12\n", "bank_code3") == 1.5e-12
    with pytest.raises(characterise.CharacterisationError):
        characterise.read("bank_code3 = 1.5e-12\n", "bank_code4")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read("bank_code3 = nan\n", "bank_code3")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read("bank_code3 = 1.5x\n", "bank_code3")


def test_tail_share_of_a_plain_filter_is_zero():
    corner = 80e3
    ratio = 1 / math.sqrt(1 + (1e6 / corner)**2)
    assert characterise.tail_share(ratio, corner) == pytest.approx(0, abs=1e-6)


def test_tail_share_reproduces_the_magnitude():
    corner, share = 80e3, 0.4
    pole = 1j * 1e6 / corner
    ratio = abs((1 + share * pole) / (1 + pole))
    assert characterise.tail_share(ratio, corner) == pytest.approx(share, rel=1e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.tail_share(0.5 / math.sqrt(1 + (1e6 / corner)**2), corner)

import math

import numpy as np
import pytest

from guitank import model, tank

CASES = model.ROOT / "tests" / "cases"
CAPACITANCES = ("c_primary", "c_core", "c_fixed", *(f"c_bit{bit}" for bit in range(model.BITS)))
QUIET = {"rejection_dc": 0.0, "vtank_hz_per_v": 0.0, "buffer_hz_per_v": 0.0,
         "tail_hz_per_a": 0.0, "tail_a_per_v": 0.0, "delay_s_per_v": 0.0}


@pytest.fixture(scope="module")
def built():
    osdi = model.ROOT / model.OSDI
    if not osdi.is_file():
        pytest.fail(f"{osdi} is missing, run make build")


@pytest.fixture
def typical():
    return model.load(CASES / "model_typical.json")


def phase_modulation(parameters, ripple, tone, carrier):
    """Peak phase deviation (rad) of the three supply paths for a sine on vdd."""
    omega = 2 * math.pi * tone
    vtank = parameters["rejection_dc"] * ripple * (1 + 1j * tone / parameters["rejection_zero_hz"])
    pole = 1j * tone / parameters["tail_corner_hz"]
    itail = parameters["tail_a_per_v"] * ripple * (1 + parameters["tail_share"] * pole) / (1 + pole)
    deviation = (parameters["vtank_hz_per_v"] + parameters["buffer_hz_per_v"]) * vtank \
        + parameters["tail_hz_per_a"] * itail
    cycles = deviation / (1j * omega) + carrier * parameters["delay_s_per_v"] * vtank
    return 2 * math.pi * abs(cycles)


# tank

def test_known_tank(built, typical, tmp_path):
    parameters = dict(typical, **QUIET, l_primary=2e-9, c_primary=1e-12, l_secondary=1.6e-9,
                      c_core=1e-12, c_fixed=1e-12, coupling=0.75)
    # X = 1.6, root = sqrt(3.96), w^2 = (2.6 - root) / 2.8e-21
    assert model.frequency(parameters, 0, tmp_path) == pytest.approx(2349172874.885, rel=1e-6)
    # bits 0 and 4 add 476 fF
    assert model.frequency(parameters, 17, tmp_path) == pytest.approx(2184384634.038, rel=1e-6)


def test_bank_follows_tank_equations(built, typical, tmp_path):
    for code in (0, 5, 16, 31):
        secondary = typical["c_core"] + typical["c_fixed"] + sum(
            typical[f"c_bit{bit}"] for bit in range(model.BITS) if code >> bit & 1)
        omega, _ = tank.resonances(typical["l_primary"], typical["c_primary"], typical["l_secondary"],
                                   secondary, typical["coupling"])
        expected = omega / (2 * math.pi)
        assert model.frequency(typical, code, tmp_path) == pytest.approx(expected, rel=1e-6)


def test_doubled_capacitance(built, typical, tmp_path):
    doubled = dict(typical, **{name: 2 * typical[name] for name in CAPACITANCES})
    ratio = model.frequency(typical, 16, tmp_path) / model.frequency(doubled, 16, tmp_path)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-8)


# supply

@pytest.mark.parametrize("vtank_hz_per_v", [1e9, -1e9])
def test_rail_step_sign(built, typical, tmp_path, vtank_hz_per_v):
    parameters = dict(typical, vtank_hz_per_v=vtank_hz_per_v)
    step = 0.1
    time, hertz = model.rail_step(parameters, 16, tmp_path, step=step, at=1e-6, stop=30e-6)
    before = hertz[np.searchsorted(time, 0.9e-6)]
    moved = hertz[-1] - before
    expected = step * ((parameters["vtank_hz_per_v"] + parameters["buffer_hz_per_v"]) * parameters["rejection_dc"]
                       + parameters["tail_hz_per_a"] * parameters["tail_a_per_v"])
    assert math.copysign(1, moved) == math.copysign(1, expected)
    assert moved == pytest.approx(expected, rel=1e-3)


def test_typical_sideband(built, typical, tmp_path):
    carrier = model.frequency(typical, 16, tmp_path)
    beta = phase_modulation(typical, 10e-3, 1e6, carrier)
    assert model.sideband(typical, 16, tmp_path) == pytest.approx(20 * math.log10(beta / 2), abs=0.05)


def test_sideband_floor(built, typical, tmp_path):
    assert model.sideband(typical, 16, tmp_path, ripple=0.0) < -140


def test_strong_path_gives_narrowband_fm(built, typical, tmp_path):
    parameters = dict(typical, **QUIET)
    parameters.update(rejection_dc=1.0, rejection_zero_hz=1e15, vtank_hz_per_v=1e7)
    beta = 1e7 * 10e-3 / 1e6
    assert model.sideband(parameters, 16, tmp_path) == pytest.approx(20 * math.log10(beta / 2), abs=0.05)


# parameter files

@pytest.mark.parametrize("name", ["model_absent.json", "model_garbled.json", "model_incomplete.json",
                                  "model_text_value.json"])
def test_bad_parameter_file(name):
    with pytest.raises(model.ModelError):
        model.load(CASES / name)


@pytest.mark.parametrize("change", [{"extra_hz": 1.0}, {"c_primary": 0.0}, {"coupling": 1.0},
                                    {"tail_corner_hz": float("nan")}, {"delay_s_per_v": True}])
def test_bad_parameter_value(typical, tmp_path, change):
    with pytest.raises(model.ModelError):
        model.save(dict(typical, **change), tmp_path / "bad.json")


def test_parameter_file_round_trip(typical, tmp_path):
    model.save(typical, tmp_path / "copy.json")
    assert model.load(tmp_path / "copy.json") == typical


def test_missing_osdi(typical, tmp_path):
    with pytest.raises(model.ModelError, match="make build"):
        model.frequency(typical, 16, tmp_path / "run", root=tmp_path)


# prescaler and search

@pytest.mark.parametrize("code", [0, 31])
def test_prescaler_count(built, typical, tmp_path, code):
    result = model.prescaler_count(typical, code, tmp_path)
    assert abs(result["count"] - result["expected"]) <= 1


def test_search(built, typical, tmp_path):
    result = model.search(typical, tmp_path)
    assert result["done"] and not result["error"]
    assert abs(result["frequency"] - 2440e6) <= 10e6


def test_search_stops_on_error(built, typical, tmp_path):
    # a sixth of every capacitance puts the count near 2400, past the counter's 2047
    fast = dict(typical, **{name: typical[name] / 6 for name in CAPACITANCES})
    result = model.search(fast, tmp_path)
    assert result["done"] and result["error"]
    assert result["time"] < 20e-6


def test_search_without_logic(built, typical, tmp_path):
    with pytest.raises(model.ModelError, match="search logic"):
        model.search(typical, tmp_path / "run", root=tmp_path)

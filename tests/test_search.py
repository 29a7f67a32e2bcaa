import pytest

from guitank import search


def linear(top, step):
    return lambda code: top - step * code


@pytest.mark.parametrize("target, expected", [
    (2441.75, 14),   # 2444 at code 14 against 2432 at code 15
    (2437.0, 15),    # 2432 at code 15 is nearer than 2444 at code 14
    (2700.0, 0),
    (2000.0, 31),
])
def test_search_finds_nearest_code(target, expected):
    code, seen = search.search(linear(2612.0, 12.0), target)
    assert code == expected
    assert len(seen) <= 6


def test_search_follows_a_curved_law():
    law = lambda code: 2650.0 / (1 + 0.006 * code) ** 0.5
    target = 2441.75
    code, _ = search.search(law, target)
    best = min(range(32), key=lambda c: abs(law(c) - target))
    assert code == best


def test_search_rejects_a_missing_frequency():
    with pytest.raises(ValueError):
        search.search(lambda code: 0.0, 2441.75)


@pytest.mark.parametrize("law", [
    linear(2612.0, 12.0),
    lambda code: 2650.0 / (1 + 0.006 * code) ** 0.5,
    lambda code: 2800.0 / (1 + 0.02 * code) ** 0.5,
])
def test_nearest_chooses_as_the_search_does(law):
    for target in [2000.0 + 5.0 * step for step in range(160)]:
        code, _ = search.search(law, target)
        found, seen = search.nearest(law, target)
        assert found == code, target
        assert len(seen) <= 6


def test_nearest_from_the_measured_banks():
    # frequencies of the coverage runs at ss_cold, tt and ff_hot; the search took 5 runs at each
    measured = [
        {16: 2304.908, 8: 2410.858, 4: 2467.145, 6: 2437.674, 5: 2453.299},
        {16: 2434.811, 8: 2541.224, 12: 2485.828, 14: 2460.471, 15: 2449.565},
        {16: 2577.348, 24: 2484.526, 28: 2443.716, 30: 2425.575, 29: 2434.941},
    ]
    for table, expected, runs in zip(measured, (6, 16, 28), (4, 3, 4)):
        code, seen = search.nearest(lambda code: table[code], 2441.75)
        assert code == expected
        assert len(seen) == runs


def test_nearest_rejects_a_missing_frequency():
    with pytest.raises(ValueError):
        search.nearest(lambda code: 0.0, 2441.75)

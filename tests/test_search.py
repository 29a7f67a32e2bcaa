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

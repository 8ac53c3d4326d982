# ============================================================================
# test_model_loop.py      Operating-point attempts of the loop runs
# ============================================================================

from pathlib import Path

import pytest

from model import behavioural_loop, loop
from model.spice import Corner


class Deck:
    """Stand-in deck writer and runner that fails the first few operating points."""

    def __init__(self, failures):
        self.failures = failures
        self.tries = []

    def write(self, folder, *args, grounded=(), guessed=(), **options):
        self.tries.append((tuple(grounded), tuple(guessed)))

    def run(self, folder, spiceinit=True):
        if len(self.tries) <= self.failures:
            raise behavioural_loop.OperatingPointError("transient operating point")
        return {"cpu_s": 1.0}


@pytest.fixture
def deck(monkeypatch, request):
    stand_in = Deck(request.param)
    monkeypatch.setattr(behavioural_loop, "write_deck", stand_in.write)
    monkeypatch.setattr(behavioural_loop, "run", stand_in.run)
    monkeypatch.setattr(loop, "Run", lambda paths, vdd: paths)
    monkeypatch.setattr(loop, "model_fit", lambda block_fit: {})
    return stand_in


class BlockFit:
    ring_supply = 1.03


def run(transistor, log=print):
    corner = Corner("tt", 1.2, 25, Path("header"), Path("cells"), Path("folder"))
    return loop.loop_run(corner, "transistor", BlockFit(), {}, transistor, 100, 10, log)


@pytest.mark.parametrize("deck", [0], indirect=True)
def test_transistor_run_starts_the_plates_from_zero_at_the_first_try(deck):
    run(loop.ALL_BLOCKS)
    plates = tuple(loop.bottom_plates())
    assert len(plates) == 15
    assert deck.tries == [((), plates)]


@pytest.mark.parametrize("deck", [2], indirect=True)
def test_failed_operating_points_fall_back_on_free_then_held_plates(deck):
    lines = []
    run(loop.ALL_BLOCKS, lines.append)
    plates = tuple(loop.bottom_plates())
    assert deck.tries == [((), plates), ((), ()), (plates, ())]
    assert len([line for line in lines if "run again" in line]) == 2


@pytest.mark.parametrize("deck", [3], indirect=True)
def test_three_failed_operating_points_raise(deck):
    with pytest.raises(behavioural_loop.OperatingPointError):
        run(loop.ALL_BLOCKS)
    assert len(deck.tries) == 3


@pytest.mark.parametrize("deck", [0], indirect=True)
def test_behavioural_run_leaves_the_plates_alone(deck):
    run(set())
    assert deck.tries == [((), ())]

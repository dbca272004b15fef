"""Lock range at the end of the DAC's range."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from characterisation.common import CharacterisationError  # noqa: E402
from characterisation import lock  # noqa: E402

DETUNINGS = [-120e6, -95e6, -70e6, 0.0, 60e6, 85e6]


def test_open_top_takes_the_largest_locked_detuning():
    locked = [False, True, True, True, True, True]
    below, above = lock.lock_brackets(DETUNINGS, locked, (False, True))
    assert below == (95e6, 120e6)
    assert above == (85e6, 85e6)


def test_open_bottom_takes_the_largest_locked_detuning():
    locked = [True, True, True, True, True, False]
    below, above = lock.lock_brackets(DETUNINGS, locked, (True, False))
    assert below == (120e6, 120e6)
    assert above == (60e6, 85e6)


def test_open_end_with_an_unlocked_code_keeps_the_bracket():
    locked = [False, True, True, True, True, False]
    below, above = lock.lock_brackets(DETUNINGS, locked, (True, True))
    assert below == (95e6, 120e6)
    assert above == (60e6, 85e6)


def test_closed_end_that_never_unlocks_still_fails():
    with pytest.raises(CharacterisationError, match="not bounded"):
        lock.lock_brackets(DETUNINGS, [False, True, True, True, True, True], (True, False))
    with pytest.raises(CharacterisationError, match="no code locks"):
        lock.lock_brackets(DETUNINGS, [False, True, True, True, False, False], (False, True))

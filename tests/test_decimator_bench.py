import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import decimator  # noqa: E402

LOG = (ROOT / "tests/cases/decimator_words.txt").read_text()
PATTERN = np.tile([1, 1, 0, 1, 0, 1, 1, 0], 80).astype(bool)
LENGTHS = {"five_eighths": PATTERN.size, "ones": 400}


def test_words_are_due_four_clocks_after_their_frame():
    assert decimator.word_edge(2) == 388
    assert decimator.expected_words(PATTERN) == {388: 2**18, 516: 2**18}
    assert decimator.expected_words(np.ones(387, dtype=bool)) == {}


def test_log_that_matches():
    seen = decimator.read_log(LOG, LENGTHS)
    assert decimator.count_mismatches(decimator.expected_words(PATTERN), seen["five_eighths"]) == 0
    assert decimator.count_mismatches(decimator.expected_words(np.ones(400, dtype=bool)), seen["ones"]) == 0


@pytest.mark.parametrize("seen, count", [
    ({388: 2**18, 516: 2**17}, 1),  # a factor of 2
    ({388: 2**18, 516: -(2**18)}, 1),  # sign
    ({388: 2**18}, 1),  # missing
    ({260: 2**18, 388: 2**18, 516: 2**18}, 1),  # valid during the second word
    ({387: 2**18, 515: 2**18}, 4),  # one clock early
    ({}, 2),
])
def test_each_wrong_word_counts_once(seen, count):
    expected = decimator.expected_words(PATTERN)
    assert decimator.count_mismatches(expected, seen) == count
    assert decimator.count_mismatches(seen, expected) == count


def test_early_valid():
    assert decimator.early_valids({260: 0, 387: 0, 388: 0, 516: 0}) == 2


@pytest.mark.parametrize("garbled", [
    LOG.replace("five_eighths end 640\n", ""),
    LOG.replace("end 640", "end 639"),
    LOG.replace("388 262144", "388 0x40000"),
    LOG.replace("516 262144", "388 262144"),
    LOG.replace("516 262144", "700 262144"),
    LOG.replace("ones 388 1048576", "ones 388 4194304"),
    LOG + "twelve end 12\n",
    LOG + "ones end 400\n",
    LOG + "\n",
])
def test_garbled_log_fails(garbled):
    with pytest.raises(decimator.LogError):
        decimator.read_log(garbled, LENGTHS)

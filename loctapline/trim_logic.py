import math
from typing import Callable, NamedTuple

# rx_pkg and rx_trim_search
VOTES = 64                      # decisions weighed a step
HALF = 32
UNBALANCED_UP = 48
UNBALANCED_DOWN = 16
STRIM_MAX = 63
SLICER_MAX = 42
SLICER_ZERO = 21
TARGET_MAX = 127                # rtrim is a 7-bit code
DLEV_RESET = 20
WEIGHS_MAX = 9                  # a 7-bit range halves to one code in 7 steps, then the check
SLICERS = ("even", "odd", "error")


class Search(NamedTuple):
    low: int
    high: int
    code: int
    fail: bool
    weighed: tuple              # every code weighed, in order, the final check last


def search(low, high, votes):
    """rx_trim_search from start to done. votes(code) is how many of the 64 decisions weighed
    at that code ask for a higher one."""
    if not 0 <= low <= high <= TARGET_MAX:
        raise ValueError(f"no search range from {low} to {high}")
    bottom, top = low, high
    code = (low + high) >> 1
    checking = low == high
    weighed = []
    for _ in range(WEIGHS_MAX):
        total = votes(code)
        if isinstance(total, bool) or not isinstance(total, int) or not 0 <= total <= VOTES:
            raise ValueError(f"{total!r} votes at code {code}, expected 0 to {VOTES}")
        weighed.append(code)
        if checking:
            fail = ((code == high and total > UNBALANCED_UP)
                    or (code == low and total < UNBALANCED_DOWN))
            return Search(low, high, code, fail, tuple(weighed))
        if total > HALF:
            bottom = code + 1
        else:
            top = code
        if bottom < top:
            code = (bottom + top) >> 1
        else:
            code = bottom
            checking = True
    raise ValueError(f"the search from {low} to {high} did not end in {WEIGHS_MAX} steps")


class Step(NamedTuple):
    state: str                  # sequencer state
    slicer: int                 # 0 even, 1 odd, 2 error
    search: Search
    summing: bool = False       # the summing node's null against that slicer


def run(steps, fails, state, slicer, high, votes, summing=False, keep_end=False):
    found = search(0, high, votes)
    steps.append(Step(state, slicer, found, summing))
    if found.fail and not keep_end:
        fails.append((state, 1 if summing else 2 + slicer))
    return found.code


def sum_trim(sum_votes: Callable, state="TRIM_SUM", keep_end=False):
    """The summing node's null against each slicer at code 21: (strim, nulls, steps, fails).
    sum_votes(slicer, strim) gives the votes for a higher strim; a higher strim raises the
    slicer input. With keep_end a null at a range end stands and fails nothing, as in RETRIM
    and every later RETRIM, where the slicers take the rest."""
    steps, fails = [], []
    nulls = tuple(run(steps, fails, state, slicer, STRIM_MAX,
                      lambda code, s=slicer: sum_votes(s, code), True, keep_end)
                  for slicer in range(3))
    return (min(nulls) + max(nulls)) >> 1, nulls, steps, fails


def expected_votes(margin, noise):
    """How many of the 64 decisions ask for a higher code, on average and rounded, when the input
    is margin volts on the side that asks for it and the decisions carry noise volts rms."""
    if not noise > 0:
        raise ValueError(f"decision noise {noise!r} must be positive")
    return int(round(VOTES * 0.5 * (1 + math.erf(margin / (noise * math.sqrt(2))))))

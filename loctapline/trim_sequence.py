import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from loctapline import rtl, trim_logic

HARNESS = rtl.ROOT / "benches" / "trim_sequence.sv"
TOP = "trim_sequence"
STRIM_CODES = trim_logic.STRIM_MAX + 1
SLICER_CODES = trim_logic.SLICER_MAX + 1
CAUSES = {1: "summing-node range", 2: "even range", 3: "odd range", 4: "error range",
          5: "error target range", 6: "cursor lost", 7: "time-out"}
TRAINED_STATES = ("RETRIM", "RETRIM2", "RETRIM3")


class SequenceError(RuntimeError):
    pass


class Tables(NamedTuple):
    """Of the 64 decisions weighed at a step, the number that come out one."""
    summing: np.ndarray         # [slicer, trained, strim], the slicer at code 21
    slicers: np.ndarray         # [slicer, trained, strim, slicer code]


def tables(levels, zero, thresholds, noise):
    """Decision counts from the slicer input at every strim code (levels[trained]), each
    slicer's threshold at code 21 as the summing-node searches see it (zero) and at every code
    as its own search sees it (thresholds[slicer])."""
    levels = np.asarray(levels, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if levels.shape != (2, STRIM_CODES) or thresholds.shape != (3, SLICER_CODES) or len(zero) != 3:
        raise SequenceError(f"tables of {levels.shape} levels, {len(zero)} zero thresholds and "
                            f"{thresholds.shape} thresholds")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(thresholds))
            and np.all(np.isfinite(zero))):
        raise SequenceError("a level or threshold that is not finite")
    summing = np.array([[[trim_logic.expected_votes(level - zero[slicer], noise)
                          for level in levels[on]] for on in range(2)] for slicer in range(3)])
    slicers = np.array([[[[trim_logic.expected_votes(level - threshold, noise)
                           for threshold in thresholds[slicer]] for level in levels[on]]
                         for on in range(2)] for slicer in range(3)])
    return Tables(summing, slicers)


def table_text(found):
    lines = []
    for slicer in range(3):
        for on in range(2):
            for strim in range(STRIM_CODES):
                lines.append(f"0 {slicer} {on} {strim} {trim_logic.SLICER_ZERO} "
                             f"{found.summing[slicer, on, strim]}")
                lines += [f"1 {slicer} {on} {strim} {code} {found.slicers[slicer, on, strim, code]}"
                          for code in range(SLICER_CODES)]
    return "\n".join(lines) + "\n"


# BUILD AND RUN

def build(folder):
    """A Verilator binary of the harness on the logic's sequencer."""
    files = [rtl.RTL / rtl.PACKAGE, rtl.RTL / "rx_trim_search.sv", rtl.RTL / "rx_sequencer.sv",
             HARNESS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SequenceError(f"missing: {', '.join(missing)}")
    try:
        return rtl.verilator(TOP, files, Path(folder).resolve())
    except rtl.LogicError as error:
        raise SequenceError(str(error)) from None


def run(binary, folder, found, dlev, name="sequence", level=None):
    """The sequence on the tables, read back from the harness. The error trims add dlev up to
    ADAPT2 and level (dlev unless given) after it, as the logic adds the level it sets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tables"
    path.write_text(table_text(found))
    return run_file(binary, folder, path, dlev, name, level)


def run_file(binary, folder, path, dlev, name="sequence", level=None):
    plusargs = [f"+tables={Path(path).resolve()}", f"+dlev={dlev}"]
    if level is not None:
        plusargs.append(f"+level={level}")
    try:
        text = rtl.execute(binary, folder, plusargs, f"{name}.log")
    except (rtl.LogicError, OSError) as error:
        raise SequenceError(str(error)) from None
    return read(text)


# HARNESS OUTPUT

class Search(NamedTuple):
    state: str
    slicer: int                 # 0 even, 1 odd, 2 error
    summing: bool               # the summing node's null against that slicer
    code: int
    fail: bool
    codes: tuple                # strim, etrim, otrim, rtrim when it ended
    weighed: tuple              # (code, votes for a higher code) of every step, the check last

    @property
    def high(self):
        return trim_logic.STRIM_MAX if self.summing else trim_logic.SLICER_MAX

    @property
    def strim(self):
        return self.codes[0]

    @property
    def trained(self):
        return self.state in TRAINED_STATES


class Sequence(NamedTuple):
    searches: tuple
    entries: tuple              # (state, strim, etrim, otrim, rtrim) on entering each state
    state: str                  # DATA or FAIL
    fail_state: str
    cause: int
    codes: tuple                # strim, etrim, otrim, rtrim at the end

    @property
    def failed(self):
        return self.state == "FAIL"

    def entered(self, state):
        """strim on entering a state, or None when the sequence never reached it."""
        found = [entry[1] for entry in self.entries if entry[0] == state]
        return found[0] if found else None

    @property
    def first_strim(self):
        return self.entered("TRIM_EVEN")

    @property
    def nulls(self):
        return tuple(search.code for search in self.searches
                     if search.summing and search.state == "TRIM_SUM")

    def final(self, slicer):
        """The last search of a slicer's own trim."""
        found = [search for search in self.searches
                 if not search.summing and search.slicer == slicer]
        return found[-1] if found else None

    def describe(self):
        if not self.failed:
            return "DATA"
        return f"FAIL in {self.fail_state}, cause {self.cause} ({CAUSES.get(self.cause, '?')})"


NAME = r"[A-Z][A-Z0-9_]*"
SEARCH_LINE = re.compile(rf"search (\d+) ({NAME}) ([0-2]) ([01]) (\d+) ([01]) "
                         r"(\d+) (\d+) (\d+) (\d+) (\d+)((?: \d+:\d+)*)")
STATE_LINE = re.compile(rf"state ({NAME}) (\d+) (\d+) (\d+) (\d+)")
RESULT_LINE = re.compile(rf"result ({NAME}) ({NAME}) (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)")


def read(text):
    """The harness's searches, state entries and result. A line that starts as one of them
    and does not parse, a search out of order or a run without its result fails."""
    searches, entries, results, ended = [], [], [], False
    for line in text.splitlines():
        line = line.strip()
        word = line.split()[0] if line else ""
        if word not in ("search", "state", "result", "end"):
            continue
        if ended:
            raise SequenceError(f"harness output after its end: {line!r}")
        if word == "end":
            if line != "end":
                raise SequenceError(f"garbled harness line {line!r}")
            ended = True
            continue
        pattern = {"search": SEARCH_LINE, "state": STATE_LINE, "result": RESULT_LINE}[word]
        match = pattern.fullmatch(line)
        if not match:
            raise SequenceError(f"garbled harness line {line!r}")
        if word == "search":
            searches.append(search_of(match, len(searches)))
        elif word == "state":
            entries.append((match.group(1), *map(int, match.groups()[1:])))
        else:
            results.append(match)
    if not ended or len(results) != 1:
        raise SequenceError(f"the harness printed {len(results)} results and "
                            f"{'an' if ended else 'no'} end")
    result = results[0]
    state, fail_state, cause = result.group(1), result.group(2), int(result.group(3))
    if state not in ("DATA", "FAIL") or (state == "FAIL") != (cause != 0):
        raise SequenceError(f"the sequence ended in {state} with cause {cause}")
    codes = tuple(int(value) for value in result.groups()[3:7])
    return Sequence(tuple(searches), tuple(entries), state, fail_state, cause, codes)


def search_of(match, index):
    groups = match.groups()
    if int(groups[0]) != index:
        raise SequenceError(f"search {groups[0]} where search {index} was due")
    weighed = tuple(tuple(int(value) for value in pair.split(":")) for pair in groups[11].split())
    if len(weighed) != int(groups[10]) or not weighed:
        raise SequenceError(f"search {index} gives {groups[10]} steps and lists {len(weighed)}")
    summing = groups[3] == "1"
    high = trim_logic.STRIM_MAX if summing else trim_logic.SLICER_MAX
    code = int(groups[4])
    if code > high or any(step > high or votes > trim_logic.VOTES for step, votes in weighed):
        raise SequenceError(f"search {index} weighs codes or votes out of range: {weighed}")
    return Search(groups[1], int(groups[2]), summing, code, groups[5] == "1",
                  tuple(int(value) for value in groups[6:10]), weighed)

"""Reference codes and word sequence."""

import re
from dataclasses import dataclass

ENTRY = re.compile(r"^\s*9'd(\d+)\s*:\s*vm_table\s*=\s*\{1'd([01]),\s*6'd(\d+)\s*,\s*6'd(\d+)\s*\};")


class ReferenceError(RuntimeError):
    """The table could not be read, or a word is out of range."""


@dataclass(frozen=True)
class Codes:
    si: int
    sq: int
    ci: int
    cq: int

    def __str__(self):
        return f"si={self.si} sq={self.sq} ci={self.ci} cq={self.cq}"


@dataclass(frozen=True)
class Word:
    p: int
    a: int
    load: bool = True
    reset: bool = False

    def __str__(self):
        text = f"p={self.p} a={self.a} LOAD {'high' if self.load else 'low'}"
        return text + ", reset" if self.reset else text


def read_table(path):
    """First-quadrant entries {a*32 + p: (nq, ci1, cq1)} of the generated table."""
    entries = {}
    with open(path) as handle:
        for line in handle:
            match = ENTRY.match(line)
            if not match:
                continue
            index, nq, ci, cq = (int(x) for x in match.groups())
            if index in entries:
                raise ReferenceError(f"{path}: entry {index} given twice")
            if ci > 63 or cq > 63:
                raise ReferenceError(f"{path}: entry {index} has a code above 63")
            entries[index] = (nq, ci, cq)
    if sorted(entries) != list(range(512)):
        missing = sorted(set(range(512)) - set(entries))
        raise ReferenceError(f"{path}: {len(entries)} entries of 512 read, first missing {missing[:4]}")
    return entries


def rotate(entry, quadrant):
    """Codes of a first-quadrant entry turned by quadrant * 90 deg, as the encoder's header states."""
    nq, ci1, cq1 = entry
    if quadrant == 0:
        return Codes(0, nq, ci1, cq1)
    if quadrant == 1:
        return Codes(1 ^ nq, 0, cq1, ci1)
    if quadrant == 2:
        return Codes(1, 1 ^ nq, ci1, cq1)
    if quadrant == 3:
        return Codes(nq, 1, cq1, ci1)
    raise ReferenceError(f"quadrant {quadrant} is not 0 to 3")


def codes(entries, p, a):
    if not (0 <= p < 128 and 0 <= a < 16):
        raise ReferenceError(f"word p={p} a={a} is out of range")
    return rotate(entries[a * 32 + p % 32], p // 32)


def reset_codes(entries):
    return codes(entries, 0, 0)


def timeline(entries, words):
    """(codes loaded at the window's edge, codes held in its measured part) for each window."""
    held = reset_codes(entries)
    result = []
    for word in words:
        if word.load:
            held = codes(entries, word.p, word.a)
        loaded = held
        if word.reset:
            held = reset_codes(entries)
        result.append((loaded, held))
    return result


def expected(entries, words):
    return [held for _, held in timeline(entries, words)]


def _sweep(a, phases, load=True):
    return [Word(p, a, load) for p in phases]


BOUNDARIES = [0, 31, 32, 63, 64, 95, 96, 127, 0, 127, 96, 95, 64, 63, 32, 31, 0]

# Window words in order. a = 3 has the Q sign bit set at p = 0, so its 127/0 crossing also turns nq.
WORDS = (
    _sweep(0, BOUNDARIES)
    + [Word(80, 5, False), Word(17, 12, False)]
    + _sweep(3, BOUNDARIES)
    + [Word(5, 15), Word(48, 7), Word(23, 6, False)]
    + [Word(45, 9, True, True), Word(100, 2, False), Word(100, 2)]
    + [Word(16, 1), Word(77, 10), Word(110, 14), Word(58, 4), Word(88, 11, False), Word(88, 11),
       Word(121, 13), Word(9, 8), Word(70, 15), Word(40, 2, False), Word(36, 5)]
)

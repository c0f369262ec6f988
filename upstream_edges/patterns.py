"""Pattern files for the 16-stage matched-delay generator.

File format
-----------
* Plain text.  ``#`` starts a comment that runs to the end of the line.
  Blank (or comment-only) lines are ignored.
* Exactly 16 *words*, one per line.  A word is exactly 16 characters, each
  ``0`` or ``1``; whitespace around the word is allowed, inside it is not.
* Word ``k`` (0..15, in file order) is output clock period ``k`` of the
  16-period pattern loop.  Character ``m`` (0..15, left to right) is output
  slot ``m`` of that period; one slot is tauXC = tauX - tauC = 80 ps.  The file
  therefore reads as the output waveform in time order: 256 slots that repeat.
* ``1`` means an output edge (a toggle) in that slot, ``0`` no edge -- the
  paper's encoding ("1 indicating the presence of an edge").  An odd number of
  ``1`` s in the loop is legal; the output level then flips every loop.

Slot ``m`` of any period is produced by generator stage ``N - m`` (1-based):
within one clock pulse the last stage's edge reaches the output first.

Errors raise :class:`PatternError`, whose message is a single line
``PATH:LINE: reason`` (or ``PATH: reason`` when no line applies).

CLI: ``python -m upstream_edges.patterns check FILE [FILE...]`` prints
``FILE: ok, E edges, narrowest pulse W slots`` for each file; at the first bad file it prints the
one-line error on stderr and exits with status 2.
"""
from __future__ import annotations

import sys

N_STAGES = 16   # generator stages = slots per output period
N_PERIODS = 16  # words per pattern = register depth


class PatternError(ValueError):
    """A pattern file is missing or malformed; str() is one line."""


def load_pattern(path) -> list[list[int]]:
    """Read a pattern file; return 16x16 bits indexed [period][slot]."""
    path = str(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise PatternError(f"{path}: file not found") from None
    except OSError as exc:
        raise PatternError(f"{path}: cannot read ({exc.strerror})") from None

    words: list[list[int]] = []
    for lineno, raw in enumerate(lines, start=1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        for col, ch in enumerate(text, start=1):
            if ch not in "01":
                raise PatternError(
                    f"{path}:{lineno}: bad character {ch!r} at column {col} "
                    "(only 0 and 1 allowed)")
        if len(text) != N_STAGES:
            raise PatternError(
                f"{path}:{lineno}: expected {N_STAGES} bits, found {len(text)}")
        if len(words) == N_PERIODS:
            raise PatternError(
                f"{path}:{lineno}: too many words (word {N_PERIODS + 1}; "
                f"expected {N_PERIODS})")
        words.append([int(ch) for ch in text])

    if not words:
        raise PatternError(f"{path}: no pattern words (empty file)")
    if len(words) != N_PERIODS:
        # Name the last line: that is where the file ended too early.
        raise PatternError(
            f"{path}:{len(lines)}: expected {N_PERIODS} words, found {len(words)}")
    return words


def slot_toggles(pattern) -> list[int]:
    """Flatten [period][slot] into the 256-slot output sequence (time order)."""
    return [bit for word in pattern for bit in word]


def narrowest_pulse(pattern) -> int | None:
    """Fewest slots between two successive edges, the loop taken as cyclic.

    The data chain passes a pulse only if it is wide enough (paper sec. 2.3);
    the hand analysis sets that width (gen.min_pulse_width). None: < 2 edges.
    """
    where = [i for i, bit in enumerate(slot_toggles(pattern)) if bit]
    if len(where) < 2:
        return None
    loop = len(slot_toggles(pattern))
    gaps = [b - a for a, b in zip(where, where[1:])] + [where[0] + loop - where[-1]]
    return min(gaps)


def slot_to_stage(slot: int, n: int = N_STAGES) -> int:
    """Stage (1-based) whose edge fills output slot ``slot`` of a period."""
    if not 0 <= slot < n:
        raise ValueError(f"slot {slot} out of range 0..{n - 1}")
    return n - slot


def stage_to_slot(stage: int, n: int = N_STAGES) -> int:
    """Inverse of :func:`slot_to_stage`."""
    if not 1 <= stage <= n:
        raise ValueError(f"stage {stage} out of range 1..{n}")
    return n - stage


def _main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] != "check":
        print("usage: python -m upstream_edges.patterns check FILE [FILE...]",
              file=sys.stderr)
        return 2
    for path in argv[1:]:
        try:
            pattern = load_pattern(path)
        except PatternError as exc:
            print(exc, file=sys.stderr)
            return 2
        print(f"{path}: ok, {sum(slot_toggles(pattern))} edges, narrowest pulse "
              f"{narrowest_pulse(pattern)} slots")
    return 0


if __name__ == "__main__":
    sys.exit(_main())

# Pattern files (`*.pat`)

Test inputs written by this project for the 16-stage matched-delay generator.
Loader and checker: `upstream_edges/patterns.py`
(`python -m upstream_edges.patterns check FILE...`).

## Format

- Plain text; `#` starts a comment running to end of line; blank lines are ignored.
- Exactly **16 words**, one per line; each word is exactly **16 characters** of
  `0`/`1` (whitespace around the word is allowed, not inside it).
- Word `k` (0..15) is output clock period `k` of the 16-period loop; character `m`
  (0..15, left to right) is output slot `m` of that period. One slot is
  tauXC = tauX - tauC = 80 ps, one period T = 16 x 80 ps = 1.28 ns. Read top to
  bottom, left to right, the file is the output waveform in time order: 256 slots
  (20.48 ns), repeating.
- `1` = an output edge (toggle) in that slot, `0` = no edge (the paper's encoding).
  An odd number of `1`s is legal: the output level then flips every loop.
- Slot `m` is produced by generator stage `16 - m` (the last stage's edge of a
  clock pulse reaches the output first).
- Errors are one line, `PATH:LINE: reason` (`PATH: reason` for a missing or empty
  file). A short file reports its last line; a long one the line of word 17.

## Files

| file | content |
|---|---|
| `all_toggle.pat` | every slot `1` (256 edges) |
| `single_edge.pat` | one edge in the loop (period 5, slot 9) |
| `pulse_train_640ps.pat` | edge every 8 slots: 640 ps pulses |
| `wide_walk.pat` | 29 edges 8 or 9 slots apart: every stage and every period used, no pulse under 8 slots |
| `width_sweep.pat` | edges at triangular slot numbers: pulse widths 1,2,3,...,22 slots |
| `random_1.pat`, `random_2.pat` | fair-coin bits, `random.Random(1)` / `(2)`, from `make_random.py` |
| `bad/*.pat` | malformed inputs for the loader tests (see each header) |

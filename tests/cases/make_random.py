"""Regenerate random_1.pat / random_2.pat (fixed seeds; stdlib only).

    python tests/cases/make_random.py        # rewrites both files here

Each bit is an independent fair coin from random.Random(seed).
"""
import pathlib
import random

SEEDS = {"random_1.pat": 1, "random_2.pat": 2}


def random_words(seed: int) -> list[str]:
    rng = random.Random(seed)
    return ["".join(rng.choice("01") for _ in range(16)) for _ in range(16)]


def render(name: str, seed: int) -> str:
    head = (f"# {name}: random 16x16 edge pattern, random.Random({seed}), one fair\n"
            "# coin per bit, written by tests/cases/make_random.py.\n"
            "# Word k = output period k; character m = slot m (80 ps); 1 = edge.\n")
    return head + "\n".join(random_words(seed)) + "\n"


if __name__ == "__main__":
    here = pathlib.Path(__file__).parent
    for name, seed in SEEDS.items():
        (here / name).write_text(render(name, seed))

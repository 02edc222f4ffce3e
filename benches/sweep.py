#!/usr/bin/env python3
"""sweep: fourteen codes at quarter-LSB steps, one lap of the slow ring, for the code widths, DNL and INL.

Four decks of fourteen conversions run side by side, so the sweep takes about a quarter of its CPU time."""

import os
from concurrent.futures import ThreadPoolExecutor

import chime

FIRST_CODE = 24
SPAN = 14
STEPS_PER_CODE = 4
DECKS = 4


def main():
    trimmed = chime.trim()
    lsb = trimmed["lsb_free_ps"] * 1e-12
    points = [FIRST_CODE + (k + 0.5) / STEPS_PER_CODE for k in range(SPAN * STEPS_PER_CODE)]
    chunks = [points[i::DECKS] for i in range(DECKS)]

    def convert(index):
        run, _ = chime.convert([n * lsb for n in chunks[index]], trimmed["coarse_code"], trimmed["fine_code"],
                               f"sweep{index}")
        return [None if r["overflow"] else r["code"] for r in run.results()]

    with ThreadPoolExecutor(max_workers=min(DECKS, os.cpu_count() or 1)) as pool:
        results = list(pool.map(convert, range(DECKS)))
    codes = [None] * len(points)
    for i, chunk in enumerate(results):
        codes[i::DECKS] = chunk

    widths = chime.code_widths(codes, 1 / STEPS_PER_CODE)
    dnl = {code: width - 1 for code, width in widths.items()}
    inl = chime.inl_from_dnl(dnl)
    figures = dict(trimmed)
    figures["dnl_peak_lsb"] = max(abs(v) for v in dnl.values())
    figures["inl_peak_lsb"] = max(abs(v) for v in inl.values())
    for code in sorted(widths):
        figures[f"width_{code}"] = widths[code]
    for n, code in zip(points, codes):
        figures[f"code_at_{n:g}".replace(".", "p")] = -1 if code is None else code
    chime.emit(figures)


if __name__ == "__main__":
    chime.main_guard(main)

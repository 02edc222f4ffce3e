#!/usr/bin/env python3
"""offset: the interval at which the code first leaves 0, less one LSB, untrimmed launch path.

The sweep runs from a quarter to seven quarters of an LSB, so an offset within 0.75 LSB either way gives a
figure, read midway between the two intervals around the transition."""

import chime

STEPS = [0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75]


def main():
    trimmed = chime.trim()
    lsb = trimmed["lsb_free_ps"] * 1e-12
    intervals = [step * lsb for step in STEPS]
    run, _ = chime.convert(intervals, trimmed["coarse_code"], trimmed["fine_code"], "offset")
    codes = [None if r["overflow"] else r["code"] for r in run.results()]
    transition = chime.first_transition(intervals, codes)
    figures = dict(trimmed)
    figures["offset_lsb"] = (transition - lsb) / lsb
    for step, code in zip(STEPS, codes):
        figures[f"code_at_{step:g}".replace(".", "p")] = -1 if code is None else code
    chime.emit(figures)


if __name__ == "__main__":
    chime.main_guard(main)

#!/usr/bin/env python3
"""supply: average supply current over three 26 MHz conversions at mid-scale, after the first."""

import chime

INTERVAL = 480e-12
CONVERSIONS = 4


def main():
    trimmed = chime.trim()
    starts = chime.ref_times(CONVERSIONS)
    window = (starts[1], starts[-1] + chime.T_REF)
    run, figures = chime.convert([INTERVAL] * CONVERSIONS, trimmed["coarse_code"], trimmed["fine_code"],
                                 "supply", average=window)
    results = run.results()
    if any(r["code"] is None for r in results):
        raise chime.SimulationError("a mid-scale conversion gave no VALID")
    (idd,) = chime.require(figures, ["idd_avg"])
    out = dict(trimmed)
    # i(vdd) of the bench source is negative while it delivers current
    out["idd_avg_ua"] = -idd * 1e6
    out["codes_seen"] = len({r["code"] for r in results})
    chime.emit(out)


if __name__ == "__main__":
    chime.main_guard(main)

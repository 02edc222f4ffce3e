#!/usr/bin/env python3
"""convert900: one 900 ps conversion, its code and the time from START to VALID."""

import chime

INTERVAL = 900e-12


def main():
    trimmed = chime.trim()
    lsb = trimmed["lsb_free_ps"] * 1e-12
    run, _ = chime.convert([INTERVAL], trimmed["coarse_code"], trimmed["fine_code"], "convert900")
    result = run.result(0)
    if result["code"] is None or result["valid_ns"] is None:
        raise chime.SimulationError("the 900 ps conversion gave no VALID")
    figures = dict(trimmed)
    figures["code"] = result["code"]
    figures["code_error"] = chime.CODES if result["overflow"] else abs(result["code"] - INTERVAL / lsb)
    figures["valid_ns"] = result["valid_ns"]
    figures["decode_margin_ns"] = run.decode_margin_ns(0)
    figures["rearm_margin_ns"] = run.rearm_margin_ns(0)
    chime.emit(figures)


if __name__ == "__main__":
    chime.main_guard(main)

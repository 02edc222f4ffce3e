#!/usr/bin/env python3
"""convert: codes on every tap near code edges, and a probe interval after reset, an overflow and a lost STOP."""

import chime

# TEST INTERVALS
# One code on each of the seven taps, in LSBs, near the lower and upper edges of their code bins. The probe
# is converted first after reset, then after an overflow and after a lost STOP; the park phases left by
# normal conversions are the history bench's.
TESTS = [2.2, 10.8, 18.2, 26.8, 34.2, 42.8, 57.5]
PROBE = 30.5
OVERFLOW = 70.0


def sequence():
    """Intervals in LSBs, None for a lost STOP, and what each one is."""
    steps = [(PROBE, "probe")]
    steps += [(interval, "test") for interval in TESTS]
    steps += [(OVERFLOW, "overflow"), (PROBE, "probe"), (None, "lost"), (PROBE, "probe")]
    return steps


def main():
    trimmed = chime.trim()
    lsb = trimmed["lsb_free_ps"] * 1e-12
    steps = sequence()
    intervals = [None if n is None else n * lsb for n, _ in steps]
    run, _ = chime.convert(intervals, trimmed["coarse_code"], trimmed["fine_code"], "convert")
    results = run.results()

    expected, measured, probes = [], [], []
    for (n, kind), result in zip(steps, results):
        code = result["code"]
        if kind in ("overflow", "lost"):
            # past full scale, or no STOP at all: code 63 with OVERFLOW
            expected.append(chime.CODES - 1)
            measured.append(code if result["overflow"] else None)
            continue
        expected.append(chime.ideal_code(n * lsb, lsb))
        measured.append(None if result["overflow"] else code)
        if kind == "probe":
            probes.append(measured[-1])

    captured = [i for i, (_, kind) in enumerate(steps) if kind in ("test", "probe")]
    tests = [i for i, (_, kind) in enumerate(steps) if kind == "test"]
    longest = max(tests, key=lambda i: steps[i][0])
    leads = [run.code_lead_ns(i) for i in range(len(steps))]
    leads = [lead for lead in leads if lead is not None]
    if not leads:
        raise chime.SimulationError("no conversion changed CODE, so its lead on VALID is unknown")
    gaps = [run.strobe_gap_ps(i) for i in captured]
    if any(gap is None for gap in gaps):
        raise chime.SimulationError("a converting interval gave no STROBE")

    figures = dict(trimmed)
    figures["lsb_edge_diff_ps"] = abs(trimmed["lsb_rise_ps"] - trimmed["lsb_fall_ps"])
    figures["code_error"] = chime.code_error(expected, measured)
    figures["history_error"] = (chime.CODES if None in probes else max(probes) - min(probes))
    figures["lsb_ps"] = chime.lsb_from_transfer([intervals[i] for i in captured],
                                                [measured[i] for i in captured]) * 1e12
    figures["lsb_converting_ps"] = run.converting_lsb_ps(longest)
    figures["converting_error_pct"] = (figures["lsb_converting_ps"] / trimmed["lsb_free_ps"] - 1) * 100
    figures["bias_move_mv"] = max(run.bias_move_mv(i) for i in range(len(steps)))
    figures["strobe_gap_ps"] = min(gaps)
    figures["code_lead_ns"] = min(leads)
    figures["decode_margin_ns"] = min(run.decode_margin_ns(i) for i in range(len(steps)))
    figures["rearm_margin_ns"] = min(run.rearm_margin_ns(i) for i in range(len(steps)))
    for i, (n, kind) in enumerate(steps):
        if kind == "test":
            figures[f"code_at_{n:g}".replace(".", "p")] = -1 if measured[i] is None else measured[i]
    figures["probe_first"] = -1 if probes[0] is None else probes[0]
    figures["overflow_ok"] = int(measured[steps.index((OVERFLOW, "overflow"))] == chime.CODES - 1)
    figures["lost_stop_ok"] = int(measured[steps.index((None, "lost"))] == chime.CODES - 1)
    chime.emit(figures)


if __name__ == "__main__":
    chime.main_guard(main)

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chime  # noqa: E402


# FIGURES

def test_read_figures_takes_last_value_of_each_name():
    log = "tsa = 1.5e-08\nnoise line\nidd                 =  -3.2e-04 from=  1e-08 to= 2e-08\ntsa = 2.0e-08\n"
    assert chime.read_figures(log) == {"tsa": 2.0e-08, "idd": -3.2e-04}


def test_require_fails_on_missing_or_nan():
    with pytest.raises(chime.SimulationError):
        chime.require({"a": 1.0}, ["a", "b"])
    with pytest.raises(chime.SimulationError):
        chime.require({"a": float("nan")}, ["a"])


def test_garbled_log_gives_no_figures():
    assert chime.read_figures("tsa = \nmeasure tsa failed!\n= 3\n") == {}


def test_code_from_levels_least_significant_first():
    # 0b000101 = 5; swapping the order would give 40
    assert chime.code_from_levels([1.8, 0.0, 1.79, 0.01, 0.0, 0.0], 1.8) == 5


def test_code_from_levels_refuses_mid_rail():
    with pytest.raises(chime.SimulationError):
        chime.code_from_levels([1.8, 0.9, 0.0, 0.0, 0.0, 0.0], 1.8)


def test_bits_round_trip_and_range():
    assert chime.bits(22, 5) == [0, 1, 1, 0, 1]
    with pytest.raises(ValueError):
        chime.bits(32, 5)


# TRANSFER

def test_code_error_picks_worst_in_either_order():
    assert chime.code_error([1, 9, 17], [1, 11, 16]) == 2
    assert chime.code_error([17, 9, 1], [16, 11, 1]) == 2


def test_code_error_counts_missing_code_as_full_scale():
    assert chime.code_error([1, 9], [1, None]) == 64
    with pytest.raises(ValueError):
        chime.code_error([1, 9], [1])


def test_lsb_from_transfer_known_slope():
    lsb = 15.3e-12
    codes = [1, 9, 17, 25, 33]
    intervals = [(c + 0.5) * lsb for c in codes]
    assert chime.lsb_from_transfer(intervals, codes) == pytest.approx(lsb)
    # codes that read half as large mean an LSB twice as wide
    assert chime.lsb_from_transfer(intervals, [c / 2 for c in codes]) == pytest.approx(2 * lsb)


def test_lsb_from_transfer_needs_two_codes():
    with pytest.raises(chime.SimulationError):
        chime.lsb_from_transfer([1e-12, 2e-12], [3, None])


def test_first_transition_between_points_in_any_order():
    intervals = [10e-12, 5e-12, 15e-12, 20e-12]
    codes = [0, 0, 1, 1]
    assert chime.first_transition(intervals, codes) == pytest.approx(12.5e-12)


def test_first_transition_fails_without_a_transition():
    with pytest.raises(chime.SimulationError):
        chime.first_transition([5e-12, 10e-12], [0, 0])
    with pytest.raises(chime.SimulationError):
        chime.first_transition([5e-12, 10e-12], [1, 1])
    with pytest.raises(chime.SimulationError):
        chime.first_transition([5e-12, 10e-12], [0, None])


def test_stop_wave_skips_a_lost_stop():
    wave = chime.stop_wave([100e-12, None, 200e-12])
    edges = chime.ref_times(3)
    assert f"{edges[0] + 100e-12:.6g}" in wave
    assert f"{edges[2] + 200e-12:.6g}" in wave
    assert wave.count("{vdd}") == 4


def test_env_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(chime.SimulationError):
        chime.env("SIGNOFF_DIR")


# WAVEFORMS

def write_raw(path, names, rows):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_read_raw_known_vectors(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(Out)"], [[0.0, 0.1], [1e-9, 1.7], [2e-9, 0.2]])
    waves = chime.read_raw(raw)
    assert list(waves) == ["time", "v(out)"]
    assert waves["v(out)"].tolist() == [0.1, 1.7, 0.2]


def test_read_raw_refuses_cut_or_garbled_files(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(out)"], [[0.0, 0.1], [1e-9, 1.7]])
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(chime.SimulationError):
        chime.read_raw(raw)
    raw.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(chime.SimulationError):
        chime.read_raw(raw)


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert chime.crossings(time, wave, 0.5, 1).tolist() == pytest.approx([0.25])
    assert chime.crossings(time, wave, 0.5, -1).tolist() == pytest.approx([2.75])
    assert chime.crossings(time, wave, 0.5).tolist() == pytest.approx([0.25, 2.75])


def test_nearest_distance_and_window_picks():
    edges = np.array([1.0, 4.0, 9.0])
    assert chime.nearest_distance(edges, 5.0) == 1.0
    assert chime.nearest_distance([], 5.0) == float("inf")
    assert chime.first_after(edges, 2.0) == 4.0
    assert chime.last_before(edges, 0.0, 9.0) == 4.0
    assert chime.first_after(edges, 10.0) is None


def test_stage_gain_known_slope_and_sign():
    slow = [100 + 350 * k for k in range(20)]
    fast = [130 + 335 * k for k in range(20)]
    assert chime.stage_gain(slow, fast) == pytest.approx(15.0)
    # rings exchanged: the fast ring loses, so the gain turns negative
    assert chime.stage_gain(fast, slow) == pytest.approx(-15.0)
    with pytest.raises(chime.SimulationError):
        chime.stage_gain(slow[:2], fast[:2])


def test_ideal_code_floor_and_range():
    lsb = 15e-12
    assert chime.ideal_code(30.8 * lsb, lsb) == 30
    assert chime.ideal_code(2.2 * lsb, lsb) == 2
    assert chime.ideal_code(70 * lsb, lsb) == 63
    assert chime.ideal_code(-1 * lsb, lsb) == 0


# CONVERSION MEASUREMENTS

def synthetic_run(vdd=1.8):
    """One conversion of a made-up converter: REF at 10 ns, STROBE at 12.30 ns, slow tap samples crossing
    every 0.35 ns from 10.1 ns, LOAD at 15 ns after the decode input settles at 13 ns, CODE changing at
    15.3 ns and VALID rising at 16.5 ns, CLR falling at 30 ns."""
    time = np.arange(0, 48.5e-9, 1e-12)
    step = lambda at: np.where(time >= at, vdd, 0.0)
    waves = {"time": time, "v(valid)": step(16.5e-9), "v(overflow)": 0 * time,
             "v(xtop.strobe)": step(12.30e-9), "v(xtop.load)": step(15e-9),
             "v(xtop.clr)": vdd - step(30e-9) + step(48e-9), "v(xtop.xlogic.d1)": step(13e-9)}
    for b in range(6):
        waves[f"v(code{b})"] = step(15.3e-9) if b in (0, 2) else 0 * time
    for k in range(7):
        edges = [10.1e-9 + 0.35e-9 * (k + 7 * n) for n in range(12)]
        wave = np.zeros_like(time)
        for n, at in enumerate(edges):
            wave = np.where(time >= at, vdd * ((n + k) % 2 == 0), wave)
        waves[f"v(xtop.ts{k})"] = wave
    return chime.Conversions(waves, 1, vdd, ["d1"])


def test_conversion_result_and_timing():
    run = synthetic_run()
    assert run.result(0) == {"code": 5, "overflow": False, "valid_ns": pytest.approx(6.5, abs=1e-3)}
    assert run.code_lead_ns(0) == pytest.approx(1.2, abs=1e-3)
    assert run.decode_margin_ns(0) == pytest.approx(2.0, abs=1e-3)
    assert run.rearm_margin_ns(0) == pytest.approx(10 + 1e9 / 26e6 - 30, abs=1e-3)


def test_strobe_gap_to_the_nearest_slow_tap():
    run = synthetic_run()
    # tap edges at 10.1 + 0.35 k ns: 12.20 and 12.55 lie around STROBE at 12.30
    assert run.strobe_gap_ps(0) == pytest.approx(100, abs=1.5)


def test_missing_node_fails():
    run = synthetic_run()
    with pytest.raises(chime.SimulationError):
        run.wave("xtop.vbn_s")


def test_read_figures_drops_the_plot_prefix():
    log = "const.fine_code = 1.400000e+01\ntran11.lsb_free_ps = 1.441039e+01\nrise_s1 = 3.6e-10 targ= 1e-8\n"
    assert chime.read_figures(log) == {"fine_code": 14.0, "lsb_free_ps": 14.41039, "rise_s1": 3.6e-10}


# SWEEP

def test_code_widths_of_a_uniform_and_an_uneven_sweep():
    uniform = [3] * 2 + [4] * 4 + [5] * 4 + [6] * 3
    assert chime.code_widths(uniform, 0.25) == {4: 1.0, 5: 1.0}
    # code 5 wide, code 6 missing
    uneven = [3] * 2 + [4] * 4 + [5] * 8 + [7] * 4 + [8] * 1
    assert chime.code_widths(uneven, 0.25) == {4: 1.0, 5: 2.0, 6: 0.0, 7: 1.0}


def test_code_widths_refuse_gaps_and_reversals():
    with pytest.raises(chime.SimulationError):
        chime.code_widths([3, 4, None, 5], 0.25)
    with pytest.raises(chime.SimulationError):
        chime.code_widths([3, 5, 4, 6], 0.25)


def test_inl_is_flat_for_equal_widths_and_bows_for_a_wide_code():
    assert all(abs(v) < 1e-12 for v in chime.inl_from_dnl({4: 0.1, 5: 0.1, 6: 0.1}).values())
    inl = chime.inl_from_dnl({4: 0.5, 5: -0.25, 6: -0.25})
    assert inl == pytest.approx({4: 0.5, 5: 0.25, 6: 0.0})

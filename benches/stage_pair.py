#!/usr/bin/env python3
"""stage_pair: slow and fast stages at the operating point the deck finds, slow minus fast delay per edge."""

import chime

# Start of the deck's own current search: near the replica current for a 350 ps slow stage
# (schematic, nominal devices), so two runs bracket the target closely.
START_CURRENT = {"tt": 22.5e-6, "ss": 19.8e-6, "ff": 25.5e-6}

NAMES = ["rise_s", "rise_f", "rise_g", "fall_s", "fall_f", "fall_g", "i_slow_ua", "i_fast_ua"]


def main():
    corner = chime.env("SIGNOFF_CORNER")
    include = (chime.header() + chime.netlists("arbiter") + f".param i_start={START_CURRENT[corner]:.4g}\n"
               + f".csparam lsb_target={chime.LSB_TARGET:.6g}\n")
    figures, _ = chime.run("stage_pair", "stage_pair", include)
    rise_s, rise_f, rise_g, fall_s, fall_f, fall_g, i_slow, i_fast = chime.require(figures, NAMES)
    chime.emit({
        "diff_rise_ps": (rise_s - rise_f) * 1e12,
        "diff_fall_ps": (fall_s - fall_f) * 1e12,
        "ring_diff_rise_ps": (rise_s - rise_g) * 1e12,
        "ring_diff_fall_ps": (fall_s - fall_g) * 1e12,
        "tau_s_ps": (rise_s + fall_s) / 2 * 1e12,
        "tau_f_ps": (rise_g + fall_g) / 2 * 1e12,
        "i_slow_ua": i_slow,
        "i_fast_ua": i_fast,
    })


if __name__ == "__main__":
    chime.main_guard(main)

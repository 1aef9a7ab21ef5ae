"""Known-answer tests of the measurements in bench/*.inc, on decks of ideal elements in tests/cases."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run(deck):
    # Each deck runs in its own folder, where drive_probes.inc writes its files, and $ROOT is
    # left for the shell as the sign-off would have filled it in.
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True,
                              timeout=120, env={**os.environ, "ROOT": str(ROOT)})
    return {name: float(value) for name, value in VALUE.findall(done.stdout)}, done.stdout + done.stderr


@pytest.mark.parametrize("deck, figures", [
    ("tian_two_pole.sp", {"pm_deg": 65.656, "ugf_hz": 455089, "dc_gain_db": 53.979}),
    ("tian_positive_feedback.sp", {"pm_deg": -114.344, "ugf_hz": 455089}),
    ("function_light_worse.sp", {"vout_err_pct": 2.0}),
    ("function_heavy_worse.sp", {"vout_err_pct": 3.0}),
    ("function_oscillating.sp", {"vout_err_pct": 2.7778}),
    ("loadstep_dip_worse.sp", {"excursion_mv": 150, "up_dip_mv": 150, "release_peak_v": 1.89, "recovery_us": 0.878}),
    ("loadstep_overshoot_worse.sp", {"excursion_mv": 170, "up_dip_mv": 60, "release_peak_v": 1.96, "recovery_us": 1.825}),
    ("psrr_resistive.sp", {"psrr_10k_db": 20.0, "psrr_1m_db": 20.0}),
    ("psrr_high_pass.sp", {"psrr_10k_db": 20.043, "psrr_1m_db": 0.0432}),
    ("accuracy_low_end.sp", {"err_pct": 8.8611}),
    ("accuracy_high_end.sp", {"err_pct": 22.222}),
    ("accuracy_offset_kept.sp", {"err_pct": 11.667, "ea_input_mv": 8.0}),
    ("accuracy_offset_everywhere.sp", {"err_pct": 8.8611, "ea_input_mv": 30.0}),
    ("accuracy_transient_close.sp", {"err_pct": 0.31111, "settle_shift_mv": 3.0}),
    ("accuracy_false_point_mended.sp", {"err_pct": 14.158}),
    ("dropout_slope.sp", {"shift_mv": 20.0}),
    ("startup_overshoot.sp", {"settle_us": 26.4, "vout_peak_v": 1.95}),
    ("startup_late_dip.sp", {"settle_us": 41.46, "vout_peak_v": 1.8}),
    ("iq_mp_larger.sp", {"ground_ua": 33.0, "mp_rest_ua": 5.0, "mn_rest_ua": 2.0, "sre_rest_ua": 5.0}),
    ("iq_mn_larger.sp", {"ground_ua": 30.0, "mp_rest_ua": 2.0, "mn_rest_ua": 5.0, "sre_rest_ua": 5.0}),
    ("iq_offset_kept.sp", {"ground_ua": 33.0, "ea_input_mv": 30.0}),
    ("iq_mb_larger.sp", {"ground_ua": 35.0, "mp_rest_ua": 2.0, "mn_rest_ua": 3.0, "mb_rest_ua": 5.0, "sre_rest_ua": 5.0}),
    ("iq_fingers_swapped.sp", {"ground_ua": 33.0, "mp_rest_ua": 5.0, "mn_rest_ua": 2.0, "sre_rest_ua": 5.0}),
    ("iq_mun_larger.sp", {"ground_ua": 34.0, "mp_rest_ua": 2.0, "mn_rest_ua": 3.0, "mb_rest_ua": 4.0, "mun_rest_ua": 6.0,
                          "sre_rest_ua": 6.0}),
    ("sre_delays_known.sp", {"sre_n_on_ns": 24.27, "sre_n_off_ns": 35.73, "sre_p_on_ns": 54.27, "sre_p_off_ns": 75.73}),
    ("sre_delays_mn_silent.sp", {"sre_n_on_ns": 1e9, "sre_p_on_ns": 54.27}),
])
def test_known_answer(deck, figures):
    values, log = run(deck)
    for name, expected in figures.items():
        assert name in values, f"{deck} printed no {name}:\n{log[-2000:]}"
        assert values[name] == pytest.approx(expected, rel=0.01), f"{deck}: {name}"


@pytest.mark.parametrize("deck, name", [
    ("tian_probe_reversed.sp", "pm_deg"),
    ("tian_missing_node.sp", "pm_deg"),
    ("function_missing_output.sp", "vout_err_pct"),
    ("loadstep_missing_output.sp", "excursion_mv"),
    ("psrr_missing_input.sp", "psrr_10k_db"),
    ("psrr_unregulated.sp", "psrr_10k_db"),
    ("loadstep_unregulated.sp", "excursion_mv"),
    ("dropout_unregulated.sp", "shift_mv"),
    ("iq_unregulated.sp", "sre_rest_ua"),
    ("accuracy_missing_feedback.sp", "err_pct"),
    ("accuracy_false_point.sp", "err_pct"),
    ("accuracy_transient_moves.sp", "err_pct"),
    ("accuracy_unregulated_point.sp", "err_pct"),
    ("accuracy_resolved_unsettled.sp", "err_pct"),
    ("dropout_false_point.sp", "shift_mv"),
    ("tian_false_point.sp", "pm_deg"),
    ("psrr_false_point.sp", "psrr_10k_db"),
    ("iq_false_point.sp", "sre_rest_ua"),
    ("iq_missing_boost.sp", "sre_rest_ua"),
    ("iq_missing_up_boost.sp", "sre_rest_ua"),
])
def test_garbled_input_gives_no_figure(deck, name):
    values, log = run(deck)
    assert name not in values, f"{deck} printed {name} = {values.get(name)} from a broken input"
    assert re.search(r"(?i)error", log)

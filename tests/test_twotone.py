"""The two-tone measurement (rebanto.twotone) and its post step, on synthetic records through a memoryless cubic.

Record: two equal tones f1 = 2.445 GHz and f2 = 2.455 GHz, A cos(w1 t) + A cos(w2 t) of EMF (A per tone, peak,
differential), in two drive steps of 221 ns (20 ns settling, then a 200 ns window, one period of 5 MHz, then
1 ns; the bench settles longer, but a memoryless law needs none). The time grid is uneven, as ngspice's is:
steps drawn between 4 and 10 ps (fixed seed), under the 10.18 ps that the fit needs (8 points a cycle of 5 f2).

The amplifier is y = a1 x + a3 x^3 from EMF to output, a1 = 3, a3 = -5 / V^2. With x = A cos w1 t + A cos w2 t the
output holds (a1 A + 9/4 a3 A^3) at each tone and 3/4 a3 A^3 at 2 f1 - f2 and at 2 f2 - f1. The small-signal lines,
a1 A and 3/4 |a3| A^3, meet at A_ip^2 = 4 a1 / (3 |a3|); there each tone delivers (a1 A_ip)^2 / 200 W into the
100 ohm load, so

    OIP3 = 4 a1^3 / (3 |a3| 200) W = a1^3 / (150 |a3|) W = 27 / 750 W = 36 mW = 15.563 dBm.

At -35 dBm available per tone (A = sqrt(800 Pav) = 15.9 mV) the 9/4 a3 A^2 / a1 = -0.1 % compression of the tones
moves the measured figure by 30 log10(1 - 0.00095) = -0.012 dB from the intercept, well inside 0.1 dB; a factor
of 2 in a power (3 dB) or a lost 3/4 (1.25 dB) is not.
"""

import numpy as np
import pytest

from conftest import write_schedule, write_wrdata
from rebanto import MeasurementError, twotone

F1, F2 = 2.445e9, 2.455e9
T_STEP, SETTLE = 221e-9, 20e-9
A1, A3 = 3.0, -5.0
OIP3_DBM = 10 * np.log10(A1 ** 3 / (150 * abs(A3)) / 1e-3)   # 15.563 dBm
GAIN_DB = 10 * np.log10(4 * A1 ** 2)                          # transducer gain 4 a1^2: 15.563 dB
PAV_DBM = (-35.0, -29.0)


def emf(pav_dbm):
    """Peak EMF of one tone for its available power: Pav = A^2 / 800."""
    return np.sqrt(800 * 1e-3 * 10 ** (pav_dbm / 10))


def grid(t_end, lo=4e-12, hi=10e-12, seed=1):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(lo, hi, int(t_end / lo) + 10))))
    return np.append(t[t < t_end - lo], t_end)


def record(pav=PAV_DBM, balance=(1.0, 1.0), extra=None, **grid_args):
    """(t, vs, vo): vs the EMF, vo the cubic's output plus extra(t, step amplitude) when given."""
    t = grid(len(pav) * T_STEP, **grid_args)
    k = np.minimum((t / T_STEP).astype(int), len(pav) - 1)
    amp = np.array([emf(p) for p in pav])[k]
    vs = amp * (balance[0] * np.cos(2 * np.pi * F1 * t) + balance[1] * np.cos(2 * np.pi * F2 * t))
    vo = A1 * vs + A3 * vs ** 3
    if extra is not None:
        vo = vo + extra(t, amp)
    return t, vs, vo


def write_run(run_dir, schedule=None, **kwargs):
    t, vs, vo = record(**kwargs)
    write_wrdata(run_dir / "twotone.txt", t, [vs, vo])
    write_schedule(run_dir / "twotone_sched.txt", schedule or [F1, F2, T_STEP, 2, SETTLE])
    return run_dir


def im3_amplitude(pav_dbm):
    return 0.75 * abs(A3) * emf(pav_dbm) ** 3


def test_cubic_gives_the_analytic_intercept(tmp_path, post_runner):
    code, fig, out, err = post_runner("twotone", write_run(tmp_path))
    assert code == 0, err
    assert OIP3_DBM == pytest.approx(15.563, abs=1e-3)
    assert fig["oip3_dbm"] == pytest.approx(OIP3_DBM, abs=0.1)
    assert fig["oip3_s1_dbm"] == pytest.approx(OIP3_DBM, abs=0.1)
    assert fig["pav_dbm"] == pytest.approx(-35.0, abs=1e-3)
    assert fig["pav_s1_dbm"] == pytest.approx(-29.0, abs=1e-3)
    assert fig["gain_db"] == pytest.approx(GAIN_DB, abs=0.02)
    assert fig["iip3_dbm"] == pytest.approx(fig["oip3_dbm"] - fig["gain_db"], abs=1e-9)
    # each product at 3/4 |a3| A^3: -89.44 dBm at -35 dBm available, both sides equal
    p_im3 = 10 * np.log10(im3_amplitude(-35.0) ** 2 / 200 / 1e-3)
    assert p_im3 == pytest.approx(-89.44, abs=0.01)
    assert fig["im3_low_dbm"] == pytest.approx(p_im3, abs=0.01)
    assert fig["im3_high_dbm"] == pytest.approx(p_im3, abs=0.01)
    worse = max(fig["im3_low_dbm"], fig["im3_high_dbm"])
    assert fig["im3_dbc"] == pytest.approx(worse - fig["pout_dbm"], abs=1e-9)
    assert fig["oip3_dbm"] == pytest.approx(fig["pout_dbm"] + (fig["pout_dbm"] - worse) / 2, abs=1e-9)
    assert fig["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert out.splitlines()[0].startswith("oip3_dbm = ")


def test_steps_in_swapped_order_give_the_same_figures(tmp_path, post_runner):
    # the larger drive first: the figures follow the drive, not the schedule. Each step then falls on another
    # stretch of the uneven grid, whose window ends are interpolated linearly, so a -70 dBc product reads within
    # a few thousandths of a dB (the two steps' intercepts differ by 0.04 dB, their drives by 6 dB)
    _, rising, _, _ = post_runner("twotone", write_run(tmp_path))
    code, falling, _, err = post_runner("twotone", write_run(tmp_path, pav=PAV_DBM[::-1]))
    assert code == 0, err
    assert set(falling) == set(rising)
    assert rising["oip3_dbm"] - rising["oip3_s1_dbm"] > 0.02
    for key in rising:
        assert falling[key] == pytest.approx(rising[key], abs=0.005), key


@pytest.mark.parametrize("side, other", [("im3_low", "im3_high"), ("im3_high", "im3_low")])
def test_worse_third_order_product_is_taken_on_either_side(tmp_path, post_runner, side, other):
    # a tone of half the product's amplitude added in phase with it at 2 f1 - f2 (or 2 f2 - f1): that side rises
    # 20 log10(1.5) = 3.52 dB, the other stays, and the intercept falls by half of it, 1.76 dB
    f = 2 * F1 - F2 if side == "im3_low" else 2 * F2 - F1

    def extra(t, amp):
        return np.sign(A3) * 0.5 * 0.75 * abs(A3) * amp ** 3 * np.cos(2 * np.pi * f * t)

    _, clean, _, _ = post_runner("twotone", write_run(tmp_path))
    code, fig, _, err = post_runner("twotone", write_run(tmp_path, extra=extra))
    assert code == 0, err
    rise = 20 * np.log10(1.5)
    for sfx in ("", "_s1"):
        assert fig[f"{side}{sfx}_dbm"] == pytest.approx(clean[f"{side}{sfx}_dbm"] + rise, abs=0.01)
        assert fig[f"{other}{sfx}_dbm"] == pytest.approx(clean[f"{other}{sfx}_dbm"], abs=0.01)
        assert fig[f"im3{sfx}_dbc"] == pytest.approx(clean[f"im3{sfx}_dbc"] + rise, abs=0.01)
        assert fig[f"oip3{sfx}_dbm"] == pytest.approx(clean[f"oip3{sfx}_dbm"] - rise / 2, abs=0.01)


@pytest.mark.parametrize("balance", [(1.0, 0.97), (0.97, 1.0)])
def test_unequal_source_tones_are_refused(balance):
    t, vs, vo = record(balance=balance)
    with pytest.raises(MeasurementError, match="source tones differ by [+-]0.26"):
        twotone.measure_steps(t, vs, vo, F1, F2, T_STEP, 2, SETTLE)


def test_tones_equal_within_the_balance_pass():
    t, vs, vo = record(balance=(1.0, 0.995))      # 0.04 dB
    steps = twotone.measure_steps(t, vs, vo, F1, F2, T_STEP, 2, SETTLE)
    assert steps[0].oip3_dbm == pytest.approx(OIP3_DBM, abs=0.1)


def test_window_of_no_whole_common_period_is_refused():
    t, vs, vo = record()
    with pytest.raises(MeasurementError, match="not a whole number of cycles of both tones"):
        twotone.measure(t, vs, vo, F1, F2, SETTLE, SETTLE + 150e-9)
    with pytest.raises(MeasurementError, match="not a whole number of cycles of both tones"):
        twotone.measure(t, vs, vo, F1, F2, SETTLE, SETTLE + 200e-9 + 0.2 / F1)


def test_step_too_short_for_a_common_period_is_refused(tmp_path, post_runner):
    # 220 ns steps with 20 ns settling: the window must end before the step does, so no 200 ns period fits
    code, _, out, err = post_runner("twotone", write_run(tmp_path, schedule=[F1, F2, 220e-9, 2, SETTLE]))
    assert code == 1 and out == ""
    assert "two-tone step 0" in err and "holds no whole period" in err


def test_steps_coarser_than_the_limit_are_refused():
    t, vs, vo = record(lo=6e-12, hi=12e-12)
    with pytest.raises(MeasurementError, match="coarser than 1.02e-11 s"):
        twotone.measure_steps(t, vs, vo, F1, F2, T_STEP, 2, SETTLE)


def test_same_drive_twice_is_refused(tmp_path, post_runner):
    code, _, _, err = post_runner("twotone", write_run(tmp_path, pav=(-35.0, -35.0)))
    assert code == 1 and "same drive" in err


# ---- Missing and garbled files, through the post step

def test_missing_record_fails(tmp_path, post_runner):
    write_run(tmp_path)
    (tmp_path / "twotone.txt").unlink()
    code, _, out, err = post_runner("twotone", tmp_path)
    assert code == 1 and out == ""
    assert "twotone.txt: missing file" in err


def test_missing_schedule_fails(tmp_path, post_runner):
    write_run(tmp_path)
    (tmp_path / "twotone_sched.txt").unlink()
    code, _, _, err = post_runner("twotone", tmp_path)
    assert code == 1 and "twotone_sched.txt: missing file" in err


def test_garbled_record_fails(tmp_path, post_runner):
    write_run(tmp_path)
    path = tmp_path / "twotone.txt"
    lines = path.read_text().splitlines()
    row = lines[1000].split()
    row[3] = "nan?"
    lines[1000] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    code, _, _, err = post_runner("twotone", tmp_path)
    assert code == 1 and "twotone.txt: line 1001, column 4 (vo): 'nan?' is not a number" in err


def test_record_without_the_output_column_fails(tmp_path, post_runner):
    write_run(tmp_path)
    path = tmp_path / "twotone.txt"
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in path.read_text().splitlines()) + "\n")
    code, _, _, err = post_runner("twotone", tmp_path)
    assert code == 1 and "twotone.txt: line 1 has 2 columns, expected 4" in err


def test_record_shorter_than_the_schedule_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("twotone", write_run(tmp_path, schedule=[F1, F2, T_STEP, 3, SETTLE]))
    assert code == 1 and "two-tone step 2" in err and "not inside the data" in err


@pytest.mark.parametrize("schedule, words", [
    ([F1, F2, T_STEP, 2], "4 rows, expected 5"),
    ([F2, F1, T_STEP, 2, SETTLE], "values out of range"),
    ([F1, F2, T_STEP, 1.5, SETTLE], "values out of range"),
    ([F1, F2, T_STEP, 2, T_STEP], "schedule out of range"),
])
def test_bad_schedule_fails(tmp_path, post_runner, schedule, words):
    code, _, out, err = post_runner("twotone", write_run(tmp_path, schedule=schedule))
    assert code == 1 and out == ""
    assert words in err


def test_garbled_schedule_fails(tmp_path, post_runner):
    write_run(tmp_path)
    path = tmp_path / "twotone_sched.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].split()[0] + " 2.21e-0y"
    path.write_text("\n".join(lines) + "\n")
    code, _, _, err = post_runner("twotone", tmp_path)
    assert code == 1 and "twotone_sched.txt: line 3, column 2 (schedule): '2.21e-0y' is not a number" in err

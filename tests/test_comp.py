"""The comp post step on synthetic stepped-tone transients through memoryless amplifier laws.

Sampling: 40 points a cycle of 2.45 GHz on a uniform grid from t = 0, so every sample of the cosine's peak is on
the grid; each step lasts 16 cycles, the first 4 of them settling. Powers: Pav = |Vs1|^2 / 800,
Pout = |Vo1|^2 / 200, so a voltage gain g from EMF to load gives G = 4 g^2.
"""

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import write_schedule, write_wrdata
from rebanto import MeasurementError, tone

F0 = 2.45e9
PTS = 40
CYCLES = 16
SETTLE = 4
T_STEP = CYCLES / F0
G_LIN = np.sqrt(10 ** 1.4 / 4)          # 14 dB transducer gain
VSUP = 1.8
P_REF = 0.18e-3                          # W, 100 uA from 1.8 V


def pout_to_vo(p_dbm):
    return np.sqrt(2 * 100 * 1e-3 * 10 ** (p_dbm / 10))


def write_run(run_dir, vs_amps, law=lambda v: G_LIN * v, law_i=lambda v: 3.0 * v, idd=None, vds=(1.0, 0.5),
              vgd=(0.4, 0.8), n_steps=None):
    """One step per entry of vs_amps (EMF peak volts, in schedule order)."""
    n = len(vs_amps)
    t = np.arange(n * CYCLES * PTS + 1) / (F0 * PTS)
    k = np.minimum((t * F0 / CYCLES + 1e-9).astype(int), n - 1)
    amp = np.asarray(vs_amps)[k]
    vs = amp * np.cos(2 * np.pi * F0 * t)
    vo = law(vs)
    vi2 = law_i(vs)
    idd = np.full(n, 10e-3) if idd is None else np.asarray(idd)
    vectors = [vs, vo, vi2, idd[k], np.full_like(t, VSUP),
               VSUP + vds[0] * vo, VSUP - vds[1] * vo,            # drains swing in antiphase about the supply
               -1.2 - vgd[0] * vo, -1.2 + vgd[1] * vo]            # gate-drain: about -1.2 V, swinging with vo
    write_wrdata(run_dir / "comp.txt", t, vectors)
    write_schedule(run_dir / "comp_sched.txt", [F0, T_STEP, n if n_steps is None else n_steps, SETTLE / F0, P_REF])
    return run_dir


LIN_POUT = [-20, -16, -12, -8, -4, 0, 4, 8]


def test_ideal_linear_amplifier(tmp_path, post_runner):
    code, fig, _, err = post_runner("comp", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT]))
    assert code == 0, err
    assert fig["gain_ss_db"] == pytest.approx(14.0, abs=1e-3)
    assert fig["comp_db"] == pytest.approx(0.0, abs=1e-3)
    assert fig["comp1_db"] == pytest.approx(0.0, abs=1e-3)
    assert "p1db_dbm" not in fig
    assert fig["p1db_lower_bound_dbm"] == pytest.approx(8.0, abs=1e-3)
    assert fig["pout_max_dbm"] == pytest.approx(8.0, abs=1e-3)
    assert fig["pdc_mw"] == pytest.approx(VSUP * 10.0 + 0.18, abs=1e-6)
    # peaks at 3 dBm out: linear in dBm between the 0 dBm and 4 dBm steps (3/4 of the way)
    vo_at_3 = pout_to_vo(0) + 0.75 * (pout_to_vo(4) - pout_to_vo(0))
    assert vo_at_3 == pytest.approx(0.64339, abs=1e-5)
    assert fig["vds_max_v"] == pytest.approx(VSUP + 1.0 * vo_at_3, abs=1e-5)
    assert fig["vgd_max_v"] == pytest.approx(1.2 + 0.8 * vo_at_3, abs=1e-5)
    # over the whole sweep: the largest drive (8 dBm out, 14 dB below it available) and its peaks
    assert fig["pav_max_dbm"] == pytest.approx(-6.0, abs=1e-3)
    assert fig["vds_max_sweep_v"] == pytest.approx(VSUP + 1.0 * pout_to_vo(8), abs=1e-5)
    assert fig["vgd_max_sweep_v"] == pytest.approx(1.2 + 0.8 * pout_to_vo(8), abs=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_peaks_at_the_largest_drive_in_either_schedule_order(tmp_path, post_runner, order):
    """The sweep's largest drive and its peaks, with the steps run in either order: the 4 dBm step's drive
    (-10 dBm available) and peaks, not those of the last step in the schedule (-8 dBm out, or -20 dBm)."""
    amps = [pout_to_vo(p) / G_LIN for p in (-20, -12, -4, 0, 4, -8)][::order]
    code, fig, _, err = post_runner("comp", write_run(tmp_path, amps, vds=(0.5, 1.0), vgd=(0.8, 0.4)))
    assert code == 0, err
    assert fig["pav_max_dbm"] == pytest.approx(4.0 - 14.0, abs=1e-3)
    assert fig["vds_max_sweep_v"] == pytest.approx(VSUP + 1.0 * pout_to_vo(4), abs=1e-5)
    assert fig["vgd_max_sweep_v"] == pytest.approx(1.2 + 0.8 * pout_to_vo(4), abs=1e-5)


def tanh_fundamental(u):
    """Peak fundamental of tanh(u cos theta): (1 / pi) * integral over one period of tanh(u cos) cos, by the
    trapezoid rule on 4096 points (exact to rounding for a smooth periodic integrand)."""
    theta = np.arange(4096) * 2 * np.pi / 4096
    return 2 * np.mean(np.tanh(u * np.cos(theta)) * np.cos(theta))


def test_tanh_amplifier_compression(tmp_path, post_runner):
    # vo = Vsat tanh(g vs / Vsat), Vsat = 1 V: with u = g |Vs1|, |Vo1| = F(u), F(u) ~ u - u^3/4 + u^5/12.
    # 3 dBm out needs F(u) = 0.63172 V: u = 0.7048 and a compression of 20 log10(u / F(u)) ~ 0.95 dB.
    v3 = pout_to_vo(3.0)
    u3 = brentq(lambda u: tanh_fundamental(u) - v3, 0.1, 2.0)
    u1 = brentq(lambda u: 20 * np.log10(u / tanh_fundamental(u)) - 1.0 - 20 * np.log10(0.02 / tanh_fundamental(0.02)),
                0.1, 2.0)
    us = [0.02, 0.1, 0.3, 0.5, 0.65, u3, 0.75, 0.8, 1.0]
    law = lambda v: np.tanh(G_LIN * v)                      # noqa: E731
    code, fig, _, err = post_runner("comp", write_run(tmp_path, [u / G_LIN for u in us], law=law,
                                                      law_i=lambda v: 2.0 * np.tanh(G_LIN * v)))
    assert code == 0, err
    comp_exact = 20 * np.log10(u3 / v3) - 20 * np.log10(0.02 / tanh_fundamental(0.02))
    assert 0.9 < comp_exact < 1.0
    assert fig["comp_db"] == pytest.approx(comp_exact, abs=1e-3)
    assert fig["comp1_db"] == pytest.approx(comp_exact, abs=1e-3)   # the interstage follows the same law
    assert fig["gain_ss_db"] == pytest.approx(14.0 + 20 * np.log10(tanh_fundamental(0.02) / 0.02), abs=1e-4)
    assert fig["p1db_dbm"] == pytest.approx(10 * np.log10(tanh_fundamental(u1) ** 2 / 200 / 1e-3), abs=0.02)


def test_steps_in_swapped_order_give_the_same_figures(tmp_path, post_runner):
    amps = [pout_to_vo(p) / G_LIN for p in LIN_POUT]
    idd = np.linspace(10e-3, 13.5e-3, len(amps))
    _, rising, _, _ = post_runner("comp", write_run(tmp_path, amps, idd=idd))
    code, falling, _, err = post_runner("comp", write_run(tmp_path, amps[::-1], idd=idd[::-1]))
    assert code == 0, err
    for key in rising:
        assert falling[key] == pytest.approx(rising[key], abs=1e-6), key


@pytest.mark.parametrize("where", ["first", "last_in_bracket"])
def test_supply_power_is_the_largest_up_to_3_dbm(tmp_path, post_runner, where):
    # steps at -20 ... 8 dBm; the 3 dBm bracket ends at the 4 dBm step (index 6); the 8 dBm step draws the most
    # and lies beyond it, so it must not count
    idd = [12e-3, 10e-3, 10e-3, 10e-3, 10e-3, 10e-3, 11e-3, 20e-3]
    if where == "last_in_bracket":
        idd = [11e-3, 10e-3, 10e-3, 10e-3, 10e-3, 10e-3, 12e-3, 20e-3]
    code, fig, _, err = post_runner("comp", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT], idd=idd))
    assert code == 0, err
    assert fig["pdc_mw"] == pytest.approx(VSUP * 12.0 + 0.18, abs=1e-6)


@pytest.mark.parametrize("vds, vgd", [((1.0, 0.5), (0.4, 0.8)), ((0.5, 1.0), (0.8, 0.4))])
def test_peaks_take_the_worse_device_in_both_orders(tmp_path, post_runner, vds, vgd):
    code, fig, _, err = post_runner("comp", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT],
                                                      vds=vds, vgd=vgd))
    assert code == 0, err
    vo_at_3 = pout_to_vo(0) + 0.75 * (pout_to_vo(4) - pout_to_vo(0))
    assert fig["vds_max_v"] == pytest.approx(VSUP + 1.0 * vo_at_3, abs=1e-5)
    assert fig["vgd_max_v"] == pytest.approx(1.2 + 0.8 * vo_at_3, abs=1e-5)


def test_never_reaching_3_dbm_fails(tmp_path, post_runner):
    code, fig, out, err = post_runner("comp", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in (-20, -10, 0, 2.9)]))
    assert code == 1 and out == ""
    assert "no step reaches 3 dBm out" in err


def test_first_step_already_at_3_dbm_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("comp", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in (3.5, 6, 9)]))
    assert code == 1 and "no small-signal reference" in err


def test_schedule_longer_than_the_data_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("comp", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT], n_steps=9))
    assert code == 1 and "comp step 8" in err and "not inside the data" in err


def test_fractional_step_count_fails(tmp_path, post_runner):
    code, _, _, err = post_runner("comp", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT], n_steps=7.5))
    assert code == 1 and "comp_sched.txt" in err


def test_missing_vector_fails(tmp_path, post_runner):
    write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT])
    path = tmp_path / "comp.txt"
    path.write_text("\n".join(" ".join(line.split()[:16]) for line in path.read_text().splitlines()) + "\n")
    code, _, _, err = post_runner("comp", tmp_path)
    assert code == 1 and "comp.txt: line 1 has 16 columns, expected 18" in err


def test_equal_drives_are_refused():
    step = tone.Step(index=0, pav_w=1e-5, pout_w=2.5e-4, interstage=1.0, pdc_w=0.02, vds_max=2.0, vgd_max=1.0)
    with pytest.raises(MeasurementError, match="same drive"):
        tone.compression_figures([step, step])


# ---- The comp crossing (R11): peaks up to 9 dBm output, 6 dB past 3 dBm (python3 -m rebanto.post comp_ext)

EXT_POUT = [-20, -12, -4, 0, 4, 8, 10, 12]


@pytest.mark.parametrize("vds, vgd", [((1.0, 0.5), (0.4, 0.8)), ((0.5, 1.0), (0.8, 0.4))])
def test_ext_peaks_at_9_dbm_of_a_linear_amplifier(tmp_path, post_runner, vds, vgd):
    code, fig, _, err = post_runner("comp_ext", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in EXT_POUT],
                                                          vds=vds, vgd=vgd))
    assert code == 0, err
    # 9 dBm lies half way (in dBm) between the 8 and 10 dBm steps; the 3 dBm figures stand as in the comp bench
    vo_at_9 = (pout_to_vo(8) + pout_to_vo(10)) / 2
    vo_at_3 = pout_to_vo(0) + 0.75 * (pout_to_vo(4) - pout_to_vo(0))
    assert vo_at_9 == pytest.approx(1.26878, abs=1e-5)
    assert fig["vds_max_9dbm_v"] == pytest.approx(VSUP + 1.0 * vo_at_9, abs=1e-5)
    assert fig["vgd_max_9dbm_v"] == pytest.approx(1.2 + 0.8 * vo_at_9, abs=1e-5)
    assert fig["vds_max_v"] == pytest.approx(VSUP + 1.0 * vo_at_3, abs=1e-5)
    assert fig["vgd_max_v"] == pytest.approx(1.2 + 0.8 * vo_at_3, abs=1e-5)
    # linear: 14 dB of gain at every drive, so 9 dBm out takes -5 dBm available and 3 dBm takes -11 dBm
    assert fig["pav_9dbm_dbm"] == pytest.approx(-5.0, abs=1e-3)
    assert fig["pav_3dbm_dbm"] == pytest.approx(-11.0, abs=1e-3)
    assert fig["drive_past_3dbm_db"] == pytest.approx(6.0, abs=1e-3)
    assert fig["comp_db"] == pytest.approx(0.0, abs=1e-3)


def test_ext_peak_below_the_target_counts(tmp_path, post_runner):
    # a drain level that falls as the drive rises (the feed's drop grows with the class-AB current): 2.0 V at the
    # smallest drive, 50 mV less each step; the largest peak up to 9 dBm is the smallest drive's 2.0 V, not the
    # 1.725 V interpolated at 9 dBm (half way from the 8 dBm step's 1.75 V to the 10 dBm step's 1.70 V)
    amps = [pout_to_vo(p) / G_LIN for p in EXT_POUT]
    write_run(tmp_path, amps)
    path = tmp_path / "comp.txt"
    data = np.loadtxt(path)
    k = np.minimum((data[:, 0] * F0 / CYCLES + 1e-9).astype(int), len(amps) - 1)
    data[:, 11] = 2.0 - 0.05 * k          # vdsp
    data[:, 13] = 2.0 - 0.05 * k          # vdsn
    with open(path, "w") as handle:
        for row in data:
            handle.write("".join(f"{v: .8e} " for v in row) + "\n")
    code, fig, _, err = post_runner("comp_ext", tmp_path)
    assert code == 0, err
    assert fig["vds_max_9dbm_v"] == pytest.approx(2.0, abs=1e-6)
    assert fig["vds_max_v"] == pytest.approx(2.0, abs=1e-6)


def test_ext_drive_past_3_dbm_of_a_compressing_amplifier(tmp_path, post_runner):
    # vo = 2 tanh(g vs / 2): with x = g |Vs1| / 2 the output fundamental is 2 F(x); steps placed exactly at 3 and
    # 9 dBm out, so the figures need no interpolation: 20 log10(x9 / x3) ~ 6.8 dB of drive for 6 dB of output
    x3 = brentq(lambda x: 2 * tanh_fundamental(x) - pout_to_vo(3.0), 0.01, 2.0)
    x9 = brentq(lambda x: 2 * tanh_fundamental(x) - pout_to_vo(9.0), 0.01, 2.0)
    xs = [0.01, 0.1, 0.2, x3, 0.45, 0.6, x9, 0.9]
    code, fig, _, err = post_runner("comp_ext", write_run(
        tmp_path, [2 * x / G_LIN for x in xs], law=lambda v: 2 * np.tanh(G_LIN * v / 2)))
    assert code == 0, err
    expected = 20 * np.log10(x9 / x3)
    assert 6.5 < expected < 7.2
    assert fig["drive_past_3dbm_db"] == pytest.approx(expected, abs=2e-3)
    assert fig["pav_9dbm_dbm"] == pytest.approx(10 * np.log10((2 * x9 / G_LIN) ** 2 / 800 / 1e-3), abs=2e-3)
    # the drain's instantaneous peak is the law's, 2 tanh(x9), not the fundamental's amplitude
    assert fig["vds_max_9dbm_v"] == pytest.approx(VSUP + 2 * np.tanh(x9), abs=1e-4)


def test_ext_never_reaching_9_dbm_fails(tmp_path, post_runner):
    code, _, out, err = post_runner("comp_ext", write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in LIN_POUT]))
    assert code == 1 and out == ""
    assert "no step reaches 9 dBm out (largest 8.000 dBm)" in err


def test_ext_missing_schedule_fails(tmp_path, post_runner):
    write_run(tmp_path, [pout_to_vo(p) / G_LIN for p in EXT_POUT])
    (tmp_path / "comp_sched.txt").unlink()
    code, _, _, err = post_runner("comp_ext", tmp_path)
    assert code == 1 and "comp_sched.txt: missing file" in err

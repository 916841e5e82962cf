# ----------------------------------------------------------------------------
# test_measure.py : figures of the OTA benches
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from nonoverlap_forge.cli import main
from nonoverlap_forge.measure import (HOLD_LIMIT, SETTLE_LIMIT, MeasureError, hand_gain,
                                      headroom_figures, hold_figures, loop_figures,
                                      ota_dc_figures, phase_margin, read_raw, signal_devices,
                                      swing_reached, tian)

HOLD = ("raw ctrl_tran 0.674300\nraw ctrl_hold {hold}\nraw ocm_tran 0.9010\n"
        "raw ocm_early {early}\nraw idd -3.1e-4\n")


def hold_log(hold_offset=0.0, drift=0.0):
    return HOLD.format(hold=0.6743 + hold_offset, early=0.9010 - drift)


def text(cases, name):
    return (cases / "ota_tt" / name).read_text()


# ============================================================================
# Raw lines
# ============================================================================

def test_raw_lines_read_numbers_and_words():
    raw = read_raw("noise\nraw gain 70.2\nraw margin xdut.xm1 0.5 -0.1\nraw gain 3\n")
    assert raw["gain"] == [[70.2], [3.0]]
    assert raw["margin"] == [["xdut.xm1", 0.5, -0.1]]


@pytest.mark.parametrize("line", ["raw gain 7o.2", "raw gain", "raw gain 1e999", "raw gain -inf"])
def test_garbled_raw_line_fails(line):
    with pytest.raises(MeasureError):
        read_raw(line)


def test_nan_never_becomes_a_figure(cases):
    log = re.sub(r"raw gain_vcm \S+", "raw gain_vcm nan", text(cases, "ota_dc_raw.txt"))
    with pytest.raises(MeasureError, match="gain_vcm is not one number"):
        ota_dc_figures(read_raw(log))


# ============================================================================
# CMFB hold
# ============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_hold_just_inside_and_just_past_its_limit(sign):
    inside = hold_figures(read_raw(hold_log(sign * (HOLD_LIMIT - 1e-4))))
    assert abs(inside["hold_mv"]) < HOLD_LIMIT * 1e3
    with pytest.raises(MeasureError, match="held CMFB net"):
        hold_figures(read_raw(hold_log(sign * (HOLD_LIMIT + 1e-4))))


@pytest.mark.parametrize("sign", [1, -1])
def test_unsettled_common_mode_fails(sign):
    hold_figures(read_raw(hold_log(drift=sign * (SETTLE_LIMIT - 1e-4))))
    with pytest.raises(MeasureError, match="still moves"):
        hold_figures(read_raw(hold_log(drift=sign * (SETTLE_LIMIT + 1e-4))))


def test_missing_hold_value_fails():
    with pytest.raises(MeasureError, match="no raw value ctrl_hold"):
        hold_figures(read_raw("raw ctrl_tran 0.6\nraw ocm_tran 0.9\nraw ocm_early 0.9\n"))


# ============================================================================
# ota_dc
# ============================================================================

def test_ota_dc_figures_of_the_tt_run(cases):
    figures = ota_dc_figures(read_raw(text(cases, "ota_dc_raw.txt")))
    assert figures["dc_gain_db"] == pytest.approx(70.2752, abs=1e-3)
    assert figures["end_gain_db"] == pytest.approx(67.47, abs=0.01)
    assert figures["swing_v"] == pytest.approx(1.0)
    assert figures["ugf_mhz"] == pytest.approx(177.79, abs=0.01)


def test_feedback_factor_and_time_constant_by_hand(cases):
    """200 fF each for C1 and C2, 58.6194 fF into the input and 10 fF of wiring:
    beta = 200 / 468.6194 = 0.42679, and tau = 1 / (2 pi beta ugf) = 2.0975 ns
    with ugf = 177.787 MHz."""
    figures = ota_dc_figures(read_raw(text(cases, "ota_dc_raw.txt")))
    assert figures["beta"] == pytest.approx(0.42679, abs=1e-5)
    assert figures["tau_ns"] == pytest.approx(2.0975, abs=1e-3)


@pytest.mark.parametrize("cin", ["raw cin", "raw cin 0", "raw cin -5e-14",
                                 "raw cin 5e-14\nraw cin 5e-14", "raw cin abc"])
def test_garbled_input_capacitance_fails(cases, cin):
    lines = [line for line in text(cases, "ota_dc_raw.txt").splitlines()
             if not line.startswith("raw cin")]
    with pytest.raises(MeasureError, match="cin|input capacitance"):
        ota_dc_figures(read_raw("\n".join(lines + cin.split("\\n"))))


def test_boosted_gain_agrees_with_the_sg13g2_run(cases):
    """The SG13G2 OTA's boosted cascodes at tt: the hand gain against ota_dc."""
    headroom = read_raw((cases / "ota_sg13g2_tt" / "headroom_raw.txt").read_text())
    devices = signal_devices(headroom)
    hand_db, _ = hand_gain(devices)
    plain_db, _ = hand_gain({role: devices[role] for role in
                             ("pair", "source", "pcascode", "ncascode", "sink", "sinkc")})
    simulated = ota_dc_figures(read_raw((cases / "ota_sg13g2_tt" / "ota_dc_raw.txt")
                                        .read_text()))["dc_gain_db"]
    assert abs(hand_db - simulated) < 1.0
    assert plain_db < simulated - 4.0


def test_boost_roles_come_all_or_none(cases):
    lines = [line for line in (cases / "ota_sg13g2_tt" / "headroom_raw.txt").read_text()
             .splitlines() if not line.startswith("raw opdev load")]
    with pytest.raises(MeasureError, match="no opdev line for load"):
        signal_devices(read_raw("\n".join(lines)))


def test_boost_gain_of_ideal_stages():
    """An ideal diode (gds and gmbs zero, an ideal feed) lifts Y by exactly the
    sink node's swing, and the stage then gains gm / (gds + gds)."""
    from nonoverlap_forge.measure import boost_gain
    zero = {"gm": 0.0, "gds": 0.0, "gmbs": 0.0, "cdd": 0.0, "css": 0.0}
    devices = {"shifter": {**zero, "gm": 1e-4}, "feed": zero,
               "amplifier": {**zero, "gm": 2e-4, "gds": 4e-6}, "load": {**zero, "gds": 6e-6}}
    gain, shunt = boost_gain(devices)
    assert gain == pytest.approx(20.0)
    assert shunt == pytest.approx(0.0)


def test_p_boost_multiplies_the_pmos_branch():
    """An ideal PMOS boost of gain 20 multiplies the PMOS cascode's gm by 21 in
    the hand formula, and a missing role of it fails."""
    ro, gm = 100e3, 1e-3
    device = {"gm": gm, "gds": 1 / ro, "gmbs": 0.0, "cdd": 0.0, "css": 100e-15}
    half = {**device, "gds": 0.5 / ro}
    zero = {"gm": 0.0, "gds": 0.0, "gmbs": 0.0, "cdd": 0.0, "css": 0.0}
    plain = {"pair": half, "source": half, "pcascode": device, "ncascode": device,
             "sink": half, "sinkc": half}
    boosted = {**plain, "pshifter": {**zero, "gm": 1e-4}, "pfeed": zero,
               "pamplifier": {**zero, "gm": 2e-4, "gds": 4e-6}, "pload": {**zero, "gds": 6e-6}}
    by_hand = {**plain, "pcascode": {**device, "gm": 21 * gm}}
    assert hand_gain(boosted)[0] == pytest.approx(hand_gain(by_hand)[0])
    lines = [f"raw opdev {role} 1 1e-4 1e-6 0 0 1e-15"
             for role in ("pair", "source", "pcascode", "ncascode", "sink", "sinkc",
                          "pshifter", "pfeed", "pamplifier")]
    with pytest.raises(MeasureError, match="no opdev line for pload"):
        signal_devices(read_raw("\n".join(lines)))


def test_hand_gain_of_ideal_cascodes():
    """gm ro = 100 in both cascodes, ro = 100 kohm below each: both branches by hand."""
    ro, gm = 100e3, 1e-3
    device = {"gm": gm, "gds": 1 / ro, "gmbs": 0.0, "cdd": 0.0, "css": 100e-15}
    half = {**device, "gds": 0.5 / ro}
    devices = {"pair": half, "source": half, "pcascode": device, "ncascode": device,
               "sink": half, "sinkc": half}
    up = down = ro + (1 + gm * ro) * ro
    share = ro / (ro + ro / (1 + gm * ro))
    hand_db, pole = hand_gain(devices)
    assert hand_db == pytest.approx(20 * math.log10(gm * share * up * down / (up + down)))
    assert pole == pytest.approx(gm / (2 * math.pi * 100e-15))


def test_missing_signal_device_fails(cases):
    lines = [line for line in text(cases, "headroom_raw.txt").splitlines()
             if not line.startswith("raw opdev sinkc")]
    with pytest.raises(MeasureError, match="no opdev line for sinkc"):
        headroom_figures(read_raw("\n".join(lines)))


def test_swing_stops_at_the_first_step_below_the_floor():
    assert swing_reached([(0.8, 60.0), (0.9, 56.0), (1.0, 54.9), (1.1, 58.0)], 55.0) == 0.9
    assert swing_reached([(-0.8, 54.0), (-0.9, 60.0)], 55.0) == 0.0
    assert swing_reached([(0.8, 55.0)], 55.0) == 0.8


def test_swing_is_the_smaller_of_the_two_sides(cases):
    base = [line for line in text(cases, "ota_dc_raw.txt").splitlines()
            if not line.startswith("raw swing")]
    for first, second in ((1.0, 0.9), (0.9, 1.0)):
        steps = [f"raw swing {sign * 0.8:.3f} 60" for sign in (1, -1)]
        steps += [f"raw swing {0.9:.3f} {60 if first >= 0.9 else 50}",
                  f"raw swing {1.0:.3f} {60 if first >= 1.0 else 50}",
                  f"raw swing {1.1:.3f} 50",
                  f"raw swing {-0.9:.3f} {60 if second >= 0.9 else 50}",
                  f"raw swing {-1.0:.3f} {60 if second >= 1.0 else 50}",
                  f"raw swing {-1.1:.3f} 50"]
        figures = ota_dc_figures(read_raw("\n".join(base + steps)))
        assert figures["swing_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("plus, minus", [(67.4, 66.1), (66.1, 67.4)])
def test_end_gain_is_the_smaller_end_in_either_order(cases, plus, minus):
    lines = text(cases, "ota_dc_raw.txt").replace(
        "raw swing 0.800 67.4727", f"raw swing 0.800 {plus}").replace(
        "raw swing -0.800 67.4727", f"raw swing -0.800 {minus}")
    assert ota_dc_figures(read_raw(lines))["end_gain_db"] == pytest.approx(66.1)


def test_missing_swing_end_fails(cases):
    lines = [line for line in text(cases, "ota_dc_raw.txt").splitlines()
             if not line.startswith("raw swing -")]
    with pytest.raises(MeasureError, match="no swing step at -0.8"):
        ota_dc_figures(read_raw("\n".join(lines)))


# ============================================================================
# loop
# ============================================================================

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles_by_hand():
    frequency = np.logspace(3, 11, 801)
    gain, first, second = 1000.0, 1e5, 2e8
    margin, crossing = phase_margin(frequency, two_pole(frequency, gain, first, second))
    # crossing where |T| = 1, solved by hand for these poles
    expected = math.sqrt((-(first**2 + second**2) + math.sqrt(
        (first**2 + second**2) ** 2 + 4 * (gain**2 - 1) * first**2 * second**2)) / 2)
    assert crossing == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / first)
                                                      + math.atan(expected / second)), abs=0.2)


@pytest.mark.parametrize("second, above", [(1.55e8, True), (1.45e8, False)])
def test_phase_margin_either_side_of_sixty(second, above):
    frequency = np.logspace(3, 11, 801)
    margin, _ = phase_margin(frequency, two_pole(frequency, 2000.0, 5e4, second))
    assert (margin >= 60) is above


def test_positive_feedback_open_or_unending_loop_fails():
    frequency = np.logspace(3, 10, 141)
    loop = two_pole(frequency, 1000.0, 1e5, 1e9)
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(frequency, -loop)
    with pytest.raises(MeasureError, match="below one"):
        phase_margin(frequency, loop / 1e6)
    with pytest.raises(MeasureError, match="stays above one"):
        phase_margin(frequency, loop * 1e9)
    with pytest.raises(MeasureError, match="loop is open"):
        tian(np.ones(3), np.zeros(3), np.ones(3), 1.0)


def run_ngspice(folder, deck: str) -> subprocess.CompletedProcess:
    """ngspice in batch on one thread, as signoff runs the benches."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("gm_cm, smaller", [(0.2e-3, "dm"), (5e-3, "cm")])
def test_tian_probe_against_known_loops(tmp_path, cases, gm_cm, smaller):
    """A second simulation: ngspice on a loop whose DM and CM return ratios are
    known, with either margin the smaller one."""
    deck = (cases / "tian_loop.sp").read_text()
    (tmp_path / "tian_loop.sp").write_text(deck.replace("0.2m *", f"{gm_cm * 1e3:g}m *"))
    run = run_ngspice(tmp_path, "tian_loop.sp")
    assert run.returncode == 0, run.stdout + run.stderr
    figures = loop_figures(tmp_path)
    frequency = np.logspace(3, 10, 141)
    s = 2j * np.pi * frequency
    feedback = 1 / (10e3 + 1 / (s * 0.1e-12))
    node = 1 / (2 / 100e3 + 2 * s * 1e-12 + feedback)
    rc = feedback / (s * 0.1e-12)
    for mode, gm in (("dm", 1e-3), ("cm", gm_cm)):
        margin, crossing = phase_margin(frequency, gm * rc * node)
        assert figures[f"pm_{mode}_deg"] == pytest.approx(margin, abs=0.01)
        assert figures[f"fc_{mode}_mhz"] == pytest.approx(crossing / 1e6, rel=1e-4)
    larger = "cm" if smaller == "dm" else "dm"
    assert figures["pm_deg"] == figures[f"pm_{smaller}_deg"] < figures[f"pm_{larger}_deg"]


def test_loop_figures_of_the_tt_run(cases):
    figures = loop_figures(cases / "ota_tt")
    assert figures["pm_dm_deg"] == pytest.approx(79.40, abs=0.01)
    assert figures["pm_cm_deg"] == pytest.approx(87.69, abs=0.01)
    assert figures["pm_deg"] == figures["pm_dm_deg"]
    assert figures["tau_ns"] == pytest.approx(1e3 / (2 * math.pi * figures["fc_dm_mhz"]))


def test_garbled_or_missing_loop_data_fails(tmp_path, cases):
    for name in ("loop_dm_v.txt", "loop_dm_i.txt", "loop_cm_v.txt"):
        shutil.copy(cases / "ota_tt" / name, tmp_path)
    with pytest.raises(MeasureError, match="loop_cm_i.txt"):
        loop_figures(tmp_path)
    lines = (cases / "ota_tt" / "loop_cm_i.txt").read_text().splitlines()
    (tmp_path / "loop_cm_i.txt").write_text("\n".join(lines[:5] + ["1e3 nan 0 1e3 0 0"]))
    with pytest.raises(MeasureError):
        loop_figures(tmp_path)


# ============================================================================
# headroom
# ============================================================================

def margins(first, second):
    lines = [f"raw opdev {role} 1 1e-3 1e-5 0 0 1e-13"
             for role in ("pair", "source", "pcascode", "ncascode", "sink", "sinkc")]
    for target in (0, 0.8, -0.8):
        lines.append(f"raw case {target} 0.9 0.9")
        lines.append(f"raw margin xdut.xma 0.300 {0.300 - first}")
        lines.append(f"raw margin xdut.xmb -0.300 {-(0.300 - second)}")
    return "\n".join(lines)


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_headroom_picks_the_least_margin_in_either_order(first, second):
    figures, worst = headroom_figures(read_raw(margins(first, second)))
    assert figures["min_margin_mv"] == pytest.approx(1e3 * min(first, second))
    assert ("xdut.xma" if first < second else "xdut.xmb") in worst[0]


def test_headroom_reports_a_device_out_of_saturation():
    figures, _ = headroom_figures(read_raw(margins(-0.01, 0.05)))
    assert figures["min_margin_mv"] == pytest.approx(-10.0)


def test_headroom_of_the_tt_run(cases):
    figures, worst = headroom_figures(read_raw(text(cases, "headroom_raw.txt")))
    assert figures["min_margin_mv"] == pytest.approx(107.14, abs=0.01)
    assert worst[0].startswith("vcm: xdut.xmtail ")


def test_headroom_with_a_case_or_device_missing_fails(cases):
    lines = text(cases, "headroom_raw.txt").splitlines()
    with pytest.raises(MeasureError, match="cases"):
        headroom_figures(read_raw("\n".join(line for line in lines
                                            if not line.startswith("raw case -"))))
    first = next(number for number, line in enumerate(lines) if line.startswith("raw margin"))
    dropped = lines[:first] + lines[first + 1:]
    with pytest.raises(MeasureError):
        headroom_figures(read_raw("\n".join(dropped)))


# ============================================================================
# Post command
# ============================================================================

def test_post_prints_figures_and_fails_without_a_run(tmp_path, cases, capsys, monkeypatch):
    shutil.copy(cases / "ota_tt" / "ota_dc_raw.txt", tmp_path / "run.log")
    assert main(["post", "ota_dc", "--dir", str(tmp_path)]) == 0
    assert "dc_gain_db = 70.2752" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "nowhere"))
    assert main(["post", "loop"]) == 1
    assert "no run.log" in capsys.readouterr().err


@pytest.mark.parametrize("value", [None, ""])
def test_post_without_a_folder_fails_beside_a_run_log(tmp_path, cases, capsys, monkeypatch,
                                                      value):
    # a run.log in the current folder must not stand in for the missing one
    shutil.copy(cases / "ota_tt" / "ota_dc_raw.txt", tmp_path / "run.log")
    monkeypatch.chdir(tmp_path)
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    assert main(["post", "ota_dc"]) == 1
    captured = capsys.readouterr()
    assert "no run folder" in captured.err and "dc_gain_db" not in captured.out


# ============================================================================
# clockgen
# ============================================================================

def trapezoid(time, rises, falls, edge=0.1e-9, vdd=1.8):
    """0 V to vdd at each rise and back at each fall, with linear edges."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        level = np.maximum(level, up - down)
    return vdd * level


def clock_run(tmp_path, p2_rise=39.0, p2_fall=60.0, p2b_lead=0.0, q1e_fall=59.7, periods=4,
              log_periods=None):
    """P1E on 21 to 38 ns, P1 21.1 to 38.2 ns and P2 from p2_rise to p2_fall,
    every 40 ns; the next stage's P1E falls at q1e_fall."""
    ns = 1e-9
    time = np.arange(0, periods * 40, 0.01) * ns
    starts = range(-1, periods)
    def phase(rise, fall):
        return ([(40 * k + rise) * ns for k in starts], [(40 * k + fall) * ns for k in starts])
    p1e = trapezoid(time, *phase(21.0, 38.0))
    p1 = trapezoid(time, *phase(21.1, 38.2))
    p2 = trapezoid(time, *phase(p2_rise, p2_fall))
    p2b = 1.8 - trapezoid(time, *phase(p2_rise, p2_fall - p2b_lead))
    q1e = trapezoid(time, *phase(1.0, q1e_fall - 40))
    columns = [p1, 1.8 - p1, p1e, 1.8 - p1e, p2, p2b, q1e, 1.8 - q1e]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(tmp_path / "clockgen.txt", data)
    (tmp_path / "run.log").write_text(f"raw periods {log_periods or periods}\nraw vdd 1.8\n")
    return tmp_path


def test_clock_gaps_and_handover_of_known_waveforms(tmp_path):
    from nonoverlap_forge.measure import clock_figures
    figures = clock_figures(clock_run(tmp_path))
    assert figures["gap_sample_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["gap_amplify_ns"] == pytest.approx(1.0, abs=2e-3)
    assert figures["gap_min_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["handover_ns"] == pytest.approx(0.3, abs=2e-3)


def test_clock_least_gap_in_either_order(tmp_path):
    from nonoverlap_forge.measure import clock_figures
    figures = clock_figures(clock_run(tmp_path, p2_rise=39.5, p2_fall=60.4))
    assert figures["gap_sample_ns"] == pytest.approx(1.3, abs=2e-3)
    assert figures["gap_amplify_ns"] == pytest.approx(0.6, abs=2e-3)
    assert figures["gap_min_ns"] == pytest.approx(0.6, abs=2e-3)


def test_clock_overlap_and_early_complement_count_against(tmp_path):
    from nonoverlap_forge.measure import clock_figures
    figures = clock_figures(clock_run(tmp_path, p2_rise=38.0, p2b_lead=0.05))
    assert figures["gap_sample_ns"] == pytest.approx(-0.2, abs=2e-3)
    assert figures["handover_ns"] == pytest.approx(0.25, abs=2e-3)


def test_clock_run_that_cannot_be_read_fails(tmp_path):
    from nonoverlap_forge.measure import clock_figures
    with pytest.raises(MeasureError, match="run.log|No such file"):
        clock_figures(tmp_path)
    clock_run(tmp_path, log_periods=10)
    with pytest.raises(MeasureError, match="whole P1 windows in 10 periods"):
        clock_figures(tmp_path)
    clock_run(tmp_path)
    data = np.loadtxt(tmp_path / "clockgen.txt")
    np.savetxt(tmp_path / "clockgen.txt", data[:, :-2])
    with pytest.raises(MeasureError, match="need 16 columns"):
        clock_figures(tmp_path)
    data[5, 1] = np.nan
    np.savetxt(tmp_path / "clockgen.txt", data)
    with pytest.raises(MeasureError, match="not finite"):
        clock_figures(tmp_path)


# ============================================================================
# sampler: measure.fft
# ============================================================================

def tone(carrier=31, spur_bin=3, spur_db=-70.0, count=64, phase=0.3):
    """A full-scale tone in bin `carrier` and a spur spur_db below it."""
    n = np.arange(count)
    return (np.sin(2 * np.pi * carrier * n / count + phase)
            + 10 ** (spur_db / 20) * np.sin(2 * np.pi * spur_bin * n / count + 1.1))


@pytest.mark.parametrize("spur_db", [-60.0, -75.5, -90.0])
def test_fft_reads_a_known_spur_within_a_tenth_of_a_db(spur_db):
    from nonoverlap_forge.measure import fft
    assert fft(tone(spur_db=spur_db), 31) == pytest.approx(-spur_db, abs=0.1)


def test_fft_takes_the_largest_of_two_spurs_in_either_order():
    from nonoverlap_forge.measure import fft
    n = np.arange(64)
    low = 10 ** (-80 / 20) * np.sin(2 * np.pi * 5 * n / 64)
    for first, second in ((-70.0, -80.0), (-80.0, -70.0)):
        samples = tone(spur_bin=3, spur_db=first) + 10 ** (second / 20) * np.sin(
            2 * np.pi * 9 * n / 64)
        assert fft(samples + low, 31) == pytest.approx(70.0, abs=0.1)


def test_fft_leaves_dc_out():
    from nonoverlap_forge.measure import fft
    assert fft(tone(spur_db=-80.0) + 0.9, 31) == pytest.approx(80.0, abs=0.1)


def test_fft_fails_on_a_tone_in_the_wrong_bin():
    from nonoverlap_forge.measure import fft
    with pytest.raises(MeasureError, match="largest bin is 29, not the carrier's 31"):
        fft(tone(carrier=29), 31)
    with pytest.raises(MeasureError, match="outside 1 to 32"):
        fft(tone(), 33)


def test_fft_fails_on_too_few_or_garbled_samples():
    from nonoverlap_forge.measure import MIN_SAMPLES, fft
    with pytest.raises(MeasureError, match="too few"):
        fft(tone(carrier=3, count=MIN_SAMPLES - 1, spur_bin=1), 3)
    assert fft(tone(carrier=3, count=MIN_SAMPLES, spur_bin=1), 3) > 60
    samples = tone()
    samples[7] = np.nan
    with pytest.raises(MeasureError, match="not a finite number"):
        fft(samples, 31)


def sampler_run(tmp_path, count=64, period_ns=40.0, first_ns=128.0, spur_db=-72.0):
    """A held staircase: each period's value from tone() from first_ns - 20 ns on,
    a ramp between, as wrdata writes it, and the log that the deck prints."""
    values = tone(spur_db=spur_db, count=count)
    rows = []
    for index, value in enumerate(values):
        start = (first_ns - 20 + index * period_ns) * 1e-9
        for offset, level in ((0.0, 0.0), (2e-9, value), (period_ns * 1e-9 - 2e-9, value)):
            rows.append((start + offset, level))
    end = rows[-1][0] + period_ns * 1e-9
    rows.append((end, 0.0))
    np.savetxt(tmp_path / "sampler.txt", np.array(rows))
    (tmp_path / "run.log").write_text(
        f"raw period_ns {period_ns}\nraw first_ns {first_ns}\nraw samples {count}\n"
        f"raw carrier_bin 31\n")
    return tmp_path


def test_sampler_figures_of_a_known_staircase(tmp_path):
    from nonoverlap_forge.measure import sampler_figures
    figures = sampler_figures(sampler_run(tmp_path))
    assert figures["sfdr_db"] == pytest.approx(72.0, abs=0.1)
    assert figures["samples_read"] == 64
    assert figures["carrier_bin"] == 31


def test_sampler_run_that_cannot_be_read_fails(tmp_path):
    from nonoverlap_forge.measure import sampler_figures
    with pytest.raises(MeasureError, match="no run.log"):
        sampler_figures(tmp_path)
    sampler_run(tmp_path)
    (tmp_path / "run.log").write_text("raw period_ns 40\nraw samples 64\nraw carrier_bin 31\n")
    with pytest.raises(MeasureError, match="no raw value first_ns"):
        sampler_figures(tmp_path)
    sampler_run(tmp_path)
    (tmp_path / "run.log").write_text("raw period_ns 40\nraw first_ns 200\nraw samples 64\n"
                                      "raw carrier_bin 31\n")
    with pytest.raises(MeasureError, match="before the last sample"):
        sampler_figures(tmp_path)
    sampler_run(tmp_path)
    (tmp_path / "sampler.txt").write_text("0 0\n1e-9 garbled\n")
    with pytest.raises(MeasureError, match="sampler.txt"):
        sampler_figures(tmp_path)
    (tmp_path / "sampler.txt").unlink()
    with pytest.raises(MeasureError, match="sampler.txt"):
        sampler_figures(tmp_path)


def test_transient_rows_at_one_printed_time_keep_the_last_and_falling_time_fails(tmp_path):
    from nonoverlap_forge.measure import read_transient
    path = tmp_path / "wave.txt"
    np.savetxt(path, [(0.0, 1.0), (1e-9, 2.0), (1e-9, 3.0), (2e-9, 4.0)])
    time, (value,) = read_transient(path, 1)
    assert list(time) == [0.0, 1e-9, 2e-9] and list(value) == [1.0, 3.0, 4.0]
    np.savetxt(path, [(0.0, 1.0), (2e-9, 2.0), (1e-9, 3.0)])
    with pytest.raises(MeasureError, match="time falls"):
        read_transient(path, 1)


# ============================================================================
# kT/C: measure.ktc
# ============================================================================

def test_ktc_by_hand_at_27_and_125_c():
    from nonoverlap_forge.measure import ktc
    # k T / C on 1 pF: 1.380649e-23 * 300.15 / 1e-12 = 4.14402e-9 V^2, 64.374 uV;
    # at 398.15 K 5.49705e-9 V^2, 74.142 uV
    assert ktc(27, 1000) == pytest.approx(64.374e-6, rel=1e-4)
    assert ktc(125, 1000) == pytest.approx(74.142e-6, rel=1e-4)
    with pytest.raises(MeasureError, match="no meaning"):
        ktc(27, 0)


def ktc_raw(cases, **changes):
    raw = read_raw((cases / "ktc_tt" / "ktc_raw.txt").read_text())
    for key, value in changes.items():
        raw[key] = value
    return raw


def test_ktc_figures_of_the_tt_run(cases):
    from nonoverlap_forge.measure import ktc_figures
    figures = ktc_figures(ktc_raw(cases))
    # sqrt(2) * 98.8197 uV over 127.975 uV
    assert figures["ratio"] == pytest.approx(1.0920, abs=1e-3)
    assert figures["held_sb1p_mv"] == pytest.approx(0.0, abs=1e-6)
    assert set(name for name in figures if name.startswith("held_")) == {
        "held_sb1p_mv", "held_sb2p_mv", "held_sb1n_mv", "held_sb2n_mv"}


def test_ktc_held_gates_of_an_extracted_netlist_keep_their_names(cases):
    from nonoverlap_forge.measure import ktc_figures
    raw = ktc_raw(cases)
    for key in ("gate_tran", "gate_hold"):
        raw[key] = [[name.replace(".gate", "_gate"), value] for name, value in raw[key]]
    assert set(name for name in ktc_figures(raw) if name.startswith("held_")) == {
        "held_sb1p_mv", "held_sb2p_mv", "held_sb1n_mv", "held_sb2n_mv"}


def test_ktc_two_gates_of_one_name_fail(cases):
    from nonoverlap_forge.measure import ktc_figures
    raw = ktc_raw(cases)
    for key in ("gate_tran", "gate_hold"):
        raw[key] = [[name.replace("xdut.xsb2n.gate", "xsb1p.gate"), value]
                    for name, value in raw[key]]
    with pytest.raises(MeasureError, match="both give held_sb1p_mv"):
        ktc_figures(raw)


def test_ktc_doubled_capacitance_fails(cases):
    from nonoverlap_forge.measure import ktc_figures
    with pytest.raises(MeasureError, match="kT/C of 848.7 fF"):
        ktc_figures(ktc_raw(cases, side_ff=[[2 * 424.36]]))
    with pytest.raises(MeasureError, match="kT/C source"):
        ktc_figures(ktc_raw(cases, temp_c=[[125.0]]))


@pytest.mark.parametrize("offset, fails", [(4.9e-3, False), (5.1e-3, True),
                                           (-4.9e-3, False), (-5.1e-3, True)])
def test_ktc_held_gate_just_inside_and_past_five_mv(cases, offset, fails):
    from nonoverlap_forge.measure import ktc_figures
    raw = ktc_raw(cases)
    raw["gate_hold"] = [[name, value + offset] if name == "xdut.xsb2n.gate" else [name, value]
                        for name, value in raw["gate_hold"]]
    if fails:
        with pytest.raises(MeasureError, match="held gate xdut.xsb2n.gate"):
            ktc_figures(raw)
    else:
        assert ktc_figures(raw)["held_sb2n_mv"] == pytest.approx(offset * 1e3, abs=1e-3)


def test_ktc_missing_or_garbled_hold_fails(cases):
    from nonoverlap_forge.measure import ktc_figures
    raw = ktc_raw(cases)
    raw["gate_hold"] = raw["gate_hold"][:3]
    with pytest.raises(MeasureError, match="do not match"):
        ktc_figures(raw)
    raw = ktc_raw(cases)
    raw["gate_hold"] = raw["gate_hold"][:3] + [raw["gate_hold"][0]]
    with pytest.raises(MeasureError, match="twice"):
        ktc_figures(raw)
    raw = ktc_raw(cases)
    raw["gate_tran"] = [["xdut.xsb1p.gate"]] + raw["gate_tran"][1:]
    with pytest.raises(MeasureError, match="not a name and a number"):
        ktc_figures(raw)
    with pytest.raises(MeasureError, match="no raw value noise_rms_v"):
        ktc_figures(ktc_raw(cases, noise_rms_v=[]))


def test_boost_share_against_the_hand_figure(cases):
    """The gate rises by VDD C / (C + Cp). By hand on SKY130, C is 2 fF/um2 on
    10.15 um squared, 206 fF, and Cp the switch's gate (17.4 fF: 8.33 fF/um2 on
    10 by 0.15 um and 0.245 fF/um of overlap on each side of 10 um) and about
    6 fF of the small devices' gates and junctions on GATE and B, 23.4 fF: C / Cp
    about 8.8. The tt run must agree within a factor of 1.5, and be 3 or more."""
    from nonoverlap_forge.measure import ktc_figures
    from nonoverlap_forge.pdk import sky130
    from nonoverlap_forge.sampler import sampler_cells
    switch = sampler_cells(sky130).input_switch
    hand = switch.boost_ff() / (switch.switch_gate_ff() + 6.0)
    simulated = ktc_figures(ktc_raw(cases))["boost_over_load"]
    assert hand == pytest.approx(8.81, abs=0.05)
    assert hand / 1.5 < simulated < hand * 1.5
    assert simulated >= 3


def test_ktc_boost_outside_the_supply_fails(cases):
    from nonoverlap_forge.measure import ktc_figures
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        ktc_figures(ktc_raw(cases, vin=[[2.6]]))


def test_ktc_ratio_of_resistors_only_is_one(tmp_path, cases):
    """A second simulation: the ktc bench's held charge on resistors, whose
    4kTR noise gives exactly kT/C, at 27 C and at 125 C."""
    from nonoverlap_forge.measure import ktc_figures
    for temp in (27, 125):
        deck = (cases / "ktc_resistors.sp").read_text().replace(".temp 27", f".temp {temp}")
        (tmp_path / "run.sp").write_text(deck)
        run = run_ngspice(tmp_path, "run.sp")
        assert run.returncode == 0, run.stdout + run.stderr
        figures = ktc_figures(read_raw(run.stdout))
        assert figures["temp_c"] == temp
        assert figures["ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("scale, fails", [(1.009, False), (1.011, True),
                                          (0.991, False), (0.989, True)])
def test_ktc_source_just_inside_and_past_one_percent(cases, scale, fails):
    from nonoverlap_forge.measure import ktc, ktc_figures
    source = scale * ktc(27, 424.36000000000007)
    raw = ktc_raw(cases, ktc_rms_v=[[source]])
    if fails:
        with pytest.raises(MeasureError, match="kT/C source"):
            ktc_figures(raw)
    else:
        assert ktc_figures(raw)["ktc_uv"] == pytest.approx(1e6 * math.sqrt(2) * source)


def gates_at(values):
    names = ("xdut.xsb1p.gate", "xdut.xsb2p.gate", "xdut.xsb1n.gate", "xdut.xsb2n.gate")
    return [[name, value] for name, value in zip(names, values)]


@pytest.mark.parametrize("share, fails", [(0.999, False), (1.001, True),
                                          (0.001, False), (-0.001, True)])
def test_ktc_boost_share_at_its_bounds(cases, share, fails):
    from nonoverlap_forge.measure import ktc_figures
    gates = gates_at([0.9 + share * 1.8] * 4)
    raw = ktc_raw(cases, gate_tran=gates, gate_hold=gates)
    if fails:
        with pytest.raises(MeasureError, match="outside 0 to 1"):
            ktc_figures(raw)
    else:
        assert ktc_figures(raw)["boost_share"] == pytest.approx(share)


@pytest.mark.parametrize("values", [(2.5, 2.45, 2.51, 2.52), (2.52, 2.51, 2.5, 2.45)])
def test_ktc_boost_share_is_the_least_gate_in_either_order(cases, values):
    from nonoverlap_forge.measure import ktc_figures
    gates = gates_at(values)
    figures = ktc_figures(ktc_raw(cases, gate_tran=gates, gate_hold=gates))
    assert figures["boost_share"] == pytest.approx((2.45 - 0.9) / 1.8)

import numpy as np
import pytest

from loctapline import spice, weight_step
from loctapline.measure import prbs

UI = 100e-12
T_STEP = 2e-9


def grid(stop=6e-9, step=1e-12):
    return np.arange(0.0, stop, step)


def dip(t, depth, tau):
    """A deviation of depth at the step that decays with tau."""
    return np.where(t >= T_STEP, depth * np.exp(-(t - T_STEP) / tau), 0.0)


def signal_like(t):
    return 0.3 + 2e-3 * np.sin(2 * np.pi * 5e9 * t)


# EXCURSION AND RECOVERY

def test_excursion_is_the_signed_peak_after_the_step():
    t = grid()
    reference = signal_like(t)
    peak, at = weight_step.excursion(t, reference + dip(t, -5e-3, 1e-9), t, reference, T_STEP)
    assert peak == pytest.approx(-5e-3, rel=1e-3)
    assert at == pytest.approx(T_STEP, abs=2e-12)
    peak, _ = weight_step.excursion(t, reference + dip(t, 10e-3, 1e-9), t, reference, T_STEP)
    assert peak == pytest.approx(10e-3, rel=1e-3)


def test_excursion_ignores_what_came_before_the_step():
    t = grid()
    reference = signal_like(t)
    moved = reference + dip(t, 2e-3, 0.2e-9) + np.where(np.abs(t - 1e-9) < 5e-12, 20e-3, 0.0)
    peak, _ = weight_step.excursion(t, moved, t, reference, T_STEP)
    assert peak == pytest.approx(2e-3, rel=1e-3)


def test_recovery_of_an_exponential():
    t = grid()
    reference = signal_like(t)
    recovery = weight_step.recovery_time(t, reference + dip(t, -5e-3, 1e-9), t, reference, T_STEP, 1e-3)
    assert recovery == pytest.approx(np.log(5) * 1e-9, abs=2e-12)
    slower = weight_step.recovery_time(t, reference + dip(t, -5e-3, 0.5e-9), t, reference, T_STEP, 1e-3)
    assert slower == pytest.approx(np.log(5) * 0.5e-9, abs=2e-12)
    wider = weight_step.recovery_time(t, reference + dip(t, -5e-3, 1e-9), t, reference, T_STEP, 2e-3)
    assert wider == pytest.approx(np.log(2.5) * 1e-9, abs=2e-12)


def test_recovery_on_a_coarser_reference_grid():
    t = grid()
    coarse = grid(stop=6.001e-9, step=2e-12)
    recovery = weight_step.recovery_time(t, 0.3 + dip(t, 4e-3, 1e-9), coarse, np.full(coarse.size, 0.3),
                                         T_STEP, 1e-3)
    assert recovery == pytest.approx(np.log(4) * 1e-9, abs=2e-12)


def test_no_excursion_recovers_at_once():
    t = grid()
    reference = signal_like(t)
    assert weight_step.recovery_time(t, reference + dip(t, 0.5e-3, 1e-9), t, reference, T_STEP, 1e-3) == 0


def test_deviation_left_at_the_end_fails():
    t = grid()
    reference = signal_like(t)
    with pytest.raises(weight_step.StepError):
        weight_step.recovery_time(t, reference + dip(t, -5e-3, 10e-9), t, reference, T_STEP, 1e-3)


@pytest.mark.parametrize("change", ["nan", "short_reference", "step_outside", "length"])
def test_garbled_waveforms_fail(change):
    t = grid()
    v = signal_like(t)
    t_reference, reference, t_step = t, v.copy(), T_STEP
    if change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "short_reference":
        t_reference, reference = t[:-500], reference[:-500]
    elif change == "step_outside":
        t_step = 7e-9
    else:
        v = v[:-1]
    with pytest.raises(ValueError):
        weight_step.excursion(t, v, t_reference, reference, t_step)


def test_tolerance_must_be_positive():
    t = grid()
    with pytest.raises(ValueError):
        weight_step.recovery_time(t, signal_like(t), t, signal_like(t), T_STEP, 0.0)


# SEGMENT GATES

def test_switching_time_of_a_rising_and_a_falling_gate():
    t = grid()
    rising = np.where(t >= T_STEP, 0.29 * (1 - np.exp(-(t - T_STEP) / 100e-12)), 0.0)
    assert weight_step.switching_time(t, rising, T_STEP, 0.9) == pytest.approx(np.log(10) * 100e-12, abs=1.5e-12)
    falling = 0.29 - np.where(t >= T_STEP, 0.29 * (1 - np.exp(-(t - T_STEP) / 50e-12)), 0.0)
    assert weight_step.switching_time(t, falling, T_STEP, 0.9) == pytest.approx(np.log(10) * 50e-12, abs=1.5e-12)
    assert weight_step.switching_time(t, rising, T_STEP, 0.5) == pytest.approx(np.log(2) * 100e-12, abs=1.5e-12)


def test_gate_that_does_not_move_fails():
    t = grid()
    with pytest.raises(ValueError):
        weight_step.switching_time(t, np.full(t.size, 0.29), T_STEP, 0.9)
    with pytest.raises(ValueError):
        weight_step.switching_time(t, signal_like(t), T_STEP, 1.5)


# SLICER INPUT

def nrz(t, bits, t_launch, latency_ui):
    """+-50 mV at each bit's centre, cosine between centres, bit k centred at
    t_launch + (k + latency_ui + 0.5) UI."""
    centres = t_launch + (np.arange(len(bits)) + latency_ui + 0.5) * UI
    levels = np.where(np.asarray(bits) == 1, 0.05, -0.05)
    position = np.clip((t - centres[0]) / UI, 0, len(bits) - 1)
    index = np.minimum(position.astype(int), len(bits) - 2)
    fraction = position - index
    blend = (1 - np.cos(np.pi * fraction)) / 2
    return levels[index] * (1 - blend) + levels[index + 1] * blend


@pytest.mark.parametrize("latency_ui", [3.3, 1.75])
def test_sampling_start_finds_the_bit_centre(latency_ui):
    bits = prbs.prbs7(60)
    t = grid(stop=7e-9)
    v = nrz(t, bits, 0.4e-9, latency_ui)
    t_first, result = weight_step.sampling_start(t, v, bits, 0.4e-9, UI, 8)
    assert t_first == pytest.approx(0.4e-9 + (latency_ui + 0.5) * UI, abs=1.5e-12)
    assert result.height_v == pytest.approx(0.1, rel=1e-3)


def test_sampling_start_of_an_inverted_signal_is_closed():
    bits = prbs.prbs7(60)
    t = grid(stop=7e-9)
    _, result = weight_step.sampling_start(t, -nrz(t, bits, 0.4e-9, 2.0), bits, 0.4e-9, UI, 8)
    assert result.height_v < 0


def test_disturbance_is_read_at_the_instants_only():
    t = grid()
    reference = signal_like(t)
    instants = 0.05e-9 + UI * np.arange(55)
    between = np.where(np.abs(((t - 0.05e-9) / UI) % 1 - 0.5) < 0.2, 8e-3, 0.0) * (t > T_STEP)
    moved = reference + between + dip(t, 3e-3, 0.3e-9)
    peak, at = weight_step.disturbance(t, moved, t, reference, T_STEP, instants)
    assert at == pytest.approx(2.05e-9)
    assert peak == pytest.approx(3e-3 * np.exp(-0.05e-9 / 0.3e-9), rel=1e-3)


@pytest.mark.parametrize("first, second", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_disturbance_takes_the_worst_in_either_order(first, second):
    t = grid()
    reference = np.zeros(t.size)
    moved = np.where(np.abs(t - 2.5e-9) < 10e-12, first, 0.0) + np.where(np.abs(t - 3.5e-9) < 10e-12, second, 0.0)
    peak, at = weight_step.disturbance(t, moved, t, reference, T_STEP, [1.5e-9, 2.5e-9, 3.5e-9])
    assert peak == pytest.approx(-3e-3)
    assert at == pytest.approx(2.5e-9 if first < 0 else 3.5e-9)


def test_no_instant_after_the_step_fails():
    t = grid()
    with pytest.raises(ValueError):
        weight_step.disturbance(t, signal_like(t), t, signal_like(t), T_STEP, [0.5e-9, 1.5e-9])


def test_wrong_decisions_count_flipped_bits():
    bits = prbs.prbs7(60)
    t = grid(stop=7e-9)
    v = nrz(t, bits, 0.4e-9, 2.0)
    instants = 0.4e-9 + (np.arange(60) + 2.5) * UI
    assert weight_step.wrong_decisions(t, v, instants, bits) == 0
    dented = v - np.where(np.abs(t - instants[10]) < 20e-12, 2 * v, 0.0) - np.where(
        np.abs(t - instants[20]) < 20e-12, 2 * v, 0.0)
    assert weight_step.wrong_decisions(t, dented, instants, bits) == 2
    assert weight_step.wrong_decisions(t, -v, instants, bits) == 60


def test_wrong_decisions_need_a_bit_for_every_instant():
    t = grid()
    with pytest.raises(ValueError):
        weight_step.wrong_decisions(t, signal_like(t), [1e-9, 2e-9], [1])
    with pytest.raises(ValueError):
        weight_step.wrong_decisions(t, signal_like(t), [1e-9, 2e-9], [1, 2])


# RESULT FILE

def write_result(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_result_is_read_by_name(tmp_path):
    path = tmp_path / "result.txt"
    columns = len(weight_step.SIGNALS)
    write_result(path, [[k * 1e-9] + [0.1 * (column + 1) for column in range(columns)] for k in range(4)])
    result = weight_step.read_result(path, 3e-9)
    assert list(result) == ["x"] + list(weight_step.SIGNALS)
    assert result["vbf"][0] == pytest.approx(0.2)
    assert result["bus"][-1] == pytest.approx(0.1 * (weight_step.SIGNALS.index("bus") + 1))


@pytest.mark.parametrize("change", ["missing", "column", "short", "text"])
def test_bad_result_fails(tmp_path, change):
    path = tmp_path / "result.txt"
    columns = len(weight_step.SIGNALS) - (change == "column")
    rows = [[k * 1e-9] + [0.1] * columns for k in range(4)]
    if change != "missing":
        write_result(path, rows)
    if change == "text":
        path.write_text(path.read_text() + "nan-ish garbage\n")
    t_stop = 5e-9 if change == "short" else 3e-9
    with pytest.raises((spice.SimulationError, ValueError)):
        weight_step.read_result(path, t_stop)


def test_cases_step_one_code_on_the_cursor():
    assert weight_step.CASES["segment"] == (15, 16)
    for code_from, code_to in weight_step.CASES.values():
        assert code_to - code_from == 1
    assert (15 ^ 16) == 0b11111 and (16 ^ 17) == 0b00001


# FIGURES OF A CASE

def synthetic_runs(gates_move=True):
    """Runs held at 15 and 16 and stepped between them, with known answers: vbf dips 0.5 mV,
    the bus rises 30 mV with a 1 ns decay, and the slicer input loses 30 mV at the sampled bit
    1.5 UI after the step."""
    t_step = weight_step.step_time()
    t = np.arange(0.0, weight_step.stop_time() + 0.5e-12, 1e-12)
    sent = weight_step.sent_bits()
    t_launch = (weight_step.IDLE_UI + weight_step.SETTLE_UI) * UI
    slicer = nrz(t, sent[weight_step.SETTLE_UI:], t_launch, 2.0)
    after = t >= t_step

    def run(slicer_level, vbf, bus, gate16, gate8):
        out = {"x": t, "slicer": slicer_level, "vbf": vbf, "bus": bus, "gate16": gate16, "gate8": gate8}
        for name in ("vbd", "vpg", "vcm", "supply"):
            out[name] = np.full(t.size, 0.5)
        return out

    flat = np.full(t.size, 0.28)
    rising = np.where(after, 0.28 * (1 - np.exp(-(t - t_step) / 100e-12)), 0.0) if gates_move else flat * 0
    falling = 0.28 - np.where(after, 0.28 * (1 - np.exp(-(t - t_step) / 20e-12)), 0.0) if gates_move else flat
    glitch = -0.03 * np.exp(-((t - t_step - 1.5 * UI) / 20e-12) ** 2)
    stepped_slicer = np.where(after, 1.1 * slicer + glitch, slicer)
    bus = 0.42 + np.where(after, 0.03 * np.exp(-(t - t_step) / 1e-9), 0.0)
    vbf = 0.28 + np.where(after, -0.5e-3 * np.exp(-(t - t_step) / 1e-9), 0.0)
    return {(15, 15): run(slicer, flat, np.full(t.size, 0.42), flat * 0, flat),
            (16, 16): run(1.1 * slicer, flat, np.full(t.size, 0.42), flat, flat * 0),
            (15, 16): run(stepped_slicer, vbf, bus, rising, falling)}, sent


def test_case_figures_of_known_runs():
    runs, sent = synthetic_runs()
    figures = weight_step.case_figures(runs, "segment", sent)
    assert figures["vbf_before_v"] == pytest.approx(0.28)
    assert figures["vbf_peak_mv"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["vbf_recovery_ps"] == 0
    assert figures["bus_peak_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["bus_recovery_ps"] == pytest.approx(np.log(30) * 1000, abs=2)
    assert figures["vcm_peak_mv"] == 0
    assert figures["gate16_90pct_ps"] == pytest.approx(np.log(10) * 100, abs=1.5)
    assert figures["gate8_90pct_ps"] == pytest.approx(np.log(10) * 20, abs=1.5)
    assert abs(figures["slicer_code_change_mv"]) == pytest.approx(5, rel=1e-3)
    assert figures["slicer_glitch_mv"] == pytest.approx(-30, rel=1e-2)
    assert figures["slicer_glitch_ui_after"] == pytest.approx(1.5, abs=0.02)
    assert figures["eye_height_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["wrong_decisions_held"] == 0
    assert figures["wrong_decisions_stepped"] == 0
    assert figures["bits_after_step"] > 70


def test_segment_case_with_gates_that_do_not_switch_fails():
    runs, sent = synthetic_runs(gates_move=False)
    with pytest.raises(weight_step.StepError):
        weight_step.case_figures(runs, "segment", sent)

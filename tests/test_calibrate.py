import os

import pytest

from measure.calibrate import analyse, clock_edges, main, trip_point
from measure.waveform import MeasurementError
import synthetic

CASES = os.path.join(os.path.dirname(__file__), "cases")

DECISIONS = 41   # evaluations 10 ns to 810 ns after the pattern starts, the last level loses its third to the window's end

# The default run's DONE ends 97 cycles, and its pattern starts at the third rising edge after it.
START = synthetic.pattern_start(synthetic.done_time(97))


def evaluation(after_start_ns):
    """Index of the evaluation (falling clock edge) the given time after the pattern starts."""
    return int(round((START + after_start_ns * 1e-9 - 15e-9) / synthetic.PERIOD))


def figures_of(data):
    figures, missing = analyse(data)
    return dict(figures), missing


# TRIP POINT

@pytest.mark.parametrize("offset, trip_mv", [(0.7e-3, -0.705), (-0.9e-3, 0.895), (1.5e-3, -1.505)])
def test_trip_point_of_known_offset(offset, trip_mv):
    # The ramp is sampled at -1.555 mV + 0.1 mV a cycle, and the trip point is the midpoint
    # of the two samples around -offset.
    figures, missing = figures_of(synthetic.calibrate_run(offset=offset))
    assert figures["trip_point_mv"] == pytest.approx(trip_mv, abs=0.005)
    assert figures["offset_residual_mv"] == pytest.approx(abs(trip_mv), abs=0.005)
    assert not missing


def test_offset_beyond_ramp_is_not_measured():
    figures, missing = figures_of(synthetic.calibrate_run(offset=4e-3))
    assert "offset_residual_mv" not in figures
    assert any(reason.startswith("offset_residual_mv") for reason in missing)


def test_ramp_direction_does_not_matter():
    data = synthetic.calibrate_run(offset=0.5e-3)
    time = data["time"]
    rising, falling, period = clock_edges(time, data["v(clk)"], 0.9)
    window = (START + 881e-9, START + 1521e-9)
    falling_ramp = -data["v(pattern)"]
    out = synthetic.comparator(time, falling_ramp, 0.5e-3)
    trip = trip_point(time, falling_ramp, out, falling, period, window, 0.9)
    assert trip == pytest.approx(-0.5e-3, abs=0.03e-3)


# CALIBRATION AND POWER

def test_clean_run_has_no_errors_and_counts_cycles():
    figures, missing = figures_of(synthetic.calibrate_run(cycles=97))
    assert figures["detect_errors"] == 0
    assert figures["cycles_to_done"] == 97
    assert figures["decisions_judged"] == DECISIONS
    # 100 uA in the detection window, 160 uA elsewhere
    assert figures["power_uw"] == pytest.approx(180.0, rel=1e-3)


def test_failed_calibration_gives_no_cycles():
    figures, missing = figures_of(synthetic.calibrate_run(failed=True, cycles=196))
    assert "cycles_to_done" not in figures
    assert figures["detect_errors"] == 1
    assert any(reason.startswith("cycles_to_done") for reason in missing)


# DETECTION

def test_wrong_decisions_are_counted():
    # two decisions in the pattern, 30 ns and 190 ns after it starts
    figures, _ = figures_of(synthetic.calibrate_run(wrong=(evaluation(30), evaluation(190))))
    assert figures["detect_errors"] == 2


def test_one_wrong_small_negative_decision():
    # the evaluation 790 ns after the pattern starts sees the last -2 mV level
    figures, _ = figures_of(synthetic.calibrate_run(wrong=(evaluation(790),)))
    assert figures["detect_errors"] == 1
    assert figures["decisions_judged"] == DECISIONS


def test_kickback_on_the_pin_is_not_the_input():
    # 0.3 mV on the INN pin around every evaluation, the source stays at 0 V
    figures, _ = figures_of(synthetic.calibrate_run(kickback=0.3e-3))
    assert figures["detect_errors"] == 0
    assert figures["decisions_judged"] == DECISIONS


def test_output_lost_in_reset_phase_is_an_error():
    figures, _ = figures_of(synthetic.calibrate_run(reset_low=True))
    # every decision that should read 1 reads 0 in the high clock phase
    assert figures["decisions_judged"] == DECISIONS
    assert figures["detect_errors"] == 21


def test_zero_level_in_the_pattern_fails():
    data = synthetic.calibrate_run()
    time = data["time"]
    data["v(pattern)"][(time > START + 122e-9) & (time < START + 181e-9)] = 0.0
    with pytest.raises(MeasurementError, match="zero"):
        analyse(data)


def test_step_inside_the_stable_interval_fails():
    # the -10 mV step lands 4 ns before the evaluation 310 ns after the pattern starts
    data = synthetic.calibrate_run()
    time = data["time"]
    data["v(pattern)"][(time >= START + 302e-9) & (time < START + 306e-9)] = 10e-3
    with pytest.raises(MeasurementError, match="moves"):
        analyse(data)


# NOISE AT THE PREAMPLIFIER

@pytest.mark.parametrize("noise, reach", [(0.3e-3, 1.0), (0.4e-3, 0.5), (0.2e-3, 0.0)])
def test_noise_reach_of_known_draw(noise, reach):
    # the INN pin's kickback reaches both preamplifier inputs and must cancel
    figures, _ = figures_of(synthetic.calibrate_run(noise=noise, reach=reach, kickback=0.3e-3))
    assert figures["noise_draw_uv"] == pytest.approx(noise * 1e6, rel=1e-6)
    assert figures["noise_at_inputs_uv"] == pytest.approx(reach * noise * 1e6, rel=1e-6, abs=1e-6)
    assert figures["noise_reach"] == pytest.approx(reach, rel=1e-6, abs=1e-9)


def test_zero_draw_fails():
    with pytest.raises(MeasurementError, match="draw"):
        analyse(synthetic.calibrate_run(noise=0.0))


def test_noise_off_fails():
    with pytest.raises(MeasurementError, match="noise_rms"):
        analyse(synthetic.calibrate_run(noise_rms=0.0))


@pytest.mark.parametrize("cycles, measured", [(20, False), (21, True)])
def test_noise_needs_twenty_evaluations(cycles, measured):
    # a calibration of n cycles holds n - 1 evaluations
    data = synthetic.calibrate_run(cycles=cycles)
    if measured:
        figures, _ = figures_of(data)
        assert figures["noise_reach"] == pytest.approx(1.0, rel=1e-6)
    else:
        with pytest.raises(MeasurementError, match="fewer than 20"):
            analyse(data)


def test_calibration_without_done_leaves_noise_unmeasured():
    data = synthetic.calibrate_run()
    data["v(done)"][:] = 0.0
    figures, missing = figures_of(data)
    assert "noise_reach" not in figures
    assert figures["detect_errors"] == 1
    assert any(reason.startswith("noise_reach") for reason in missing)


# INPUTS

@pytest.mark.parametrize("name", ["v(phase)", "v(pattern)", "v(inn_src)", "v(xdut.xanalog.inp_int)",
                                  "v(xdut.xanalog.inn_int)", "v(noise_rms)", "v(random)", "v(out)", "i(vdd)"])
def test_missing_vector_fails(name):
    data = synthetic.calibrate_run()
    del data[name]
    with pytest.raises(MeasurementError):
        analyse(data)


def test_main_prints_figures_from_a_raw_file(tmp_path, capsys):
    path = tmp_path / "calibrate.raw"
    synthetic.write_raw(path, synthetic.calibrate_run())
    assert main(["calibrate", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"decisions_judged = {DECISIONS}" in lines
    assert "noise_reach = 1" in lines


@pytest.mark.parametrize("name", ["garbled.raw", "truncated.raw", "absent.raw"])
def test_main_fails_on_a_bad_raw_file(name, capsys):
    assert main(["calibrate", os.path.join(CASES, name)]) == 1
    assert capsys.readouterr().out == ""


def test_noise_left_on_in_the_ramp_gives_no_residual():
    figures, missing = figures_of(synthetic.calibrate_run(ramp_noise=True))
    assert "offset_residual_mv" not in figures
    assert figures["ramp_stray_uv"] == pytest.approx(300, rel=0.3)
    assert any(reason.startswith("offset_residual_mv") for reason in missing)


def test_quiet_ramp_strays_nothing():
    figures, _ = figures_of(synthetic.calibrate_run())
    assert figures["ramp_stray_uv"] < 1.0

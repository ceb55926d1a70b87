import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from measure.waveform import MeasurementError
from model import bench as model_bench
from model import distribution, zcd_model
from model.bench import parse_figures
from model.zcd_model import LoopParameters, Sequencer, calibrate, packet, packets_to_reach, step_at_input
import synthetic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = LoopParameters(packet_ratio=64.0, injection=0.0, gt=0.2, vos=0.0, noise=0.0)


# PUMP

def test_up_packets_from_zero_to_vl():
    # (64/65)^n <= 2/3 first holds at n = 27, that is ceil(65 ln 1.5) for 1/65 a packet
    assert packets_to_reach(0.2, IDEAL) == 27
    assert packets_to_reach(0.2, replace(IDEAL, packet_ratio=32.0)) == 14


def test_down_packet_below_vl_raises_vh():
    assert packet(0.1, 0.2, IDEAL) == pytest.approx(0.1 + 0.1 / 65)
    assert packet(0.5, 0.2, IDEAL) == pytest.approx(0.5 - 0.3 / 65)


def test_fine_packet_uses_its_own_ratio_and_injection():
    params = replace(IDEAL, fine_ratio=199.0, fine_injection=0.1e-3)
    assert packet(0.4, 0.6, params, fine=True) - 0.4 == pytest.approx(0.2 / 200 + 0.1e-3)
    assert packet(0.4, 0.6, params) - 0.4 == pytest.approx(0.2 / 65)


def test_injection_shifts_both_steps_the_same_way():
    params = replace(IDEAL, injection=0.2e-3)
    assert packet(0.4, 0.6, params) - 0.4 == pytest.approx(0.2 / 65 + 0.2e-3)
    assert 0.4 - packet(0.4, 0.2, params) == pytest.approx(0.2 / 65 - 0.2e-3)


# CALIBRATION

def test_zero_offset_without_noise():
    # From 0 V and with no vote window: 71 coarse up packets pass vmid, then 16 fine packets
    # of DUDU from the first reversal, and the reversal after the last up packet (a tie)
    # raises DONE: 4 + 71 + 16 + 1 edges
    result = calibrate(IDEAL, start=0.0, vote_windows=0)
    held_step = step_at_input(result.vh, IDEAL, down=False, fine=True)
    assert result.cycles == 92
    assert 0.0 < result.residual <= held_step
    assert held_step == pytest.approx(0.2 * 0.2 / 257, rel=0.01)


def test_preset_at_balance_takes_one_coarse_packet():
    # From the preset at vmid: one coarse up packet, 16 fine ones and the ending reversal
    result = calibrate(IDEAL, vote_windows=0)
    assert result.cycles == 4 + 1 + 16 + 1
    assert abs(result.residual) <= step_at_input(result.vh, IDEAL, down=True, fine=True)
    # each vote window adds its four decisions
    assert calibrate(IDEAL, vote_windows=3).cycles == 4 + 1 + 16 + 1 + 3 * 4


def test_preset_landing_sets_the_approach():
    # From 40 mV below vmid, (64/65)^n <= 0.2/0.24 first holds at n = 12 up packets, against
    # one from vmid itself.
    low = replace(IDEAL, preset=0.36)
    assert packets_to_reach(0.4, low, start=0.36) == 12
    assert calibrate(low, vote_windows=0).cycles == calibrate(IDEAL, vote_windows=0).cycles + 11


def test_noiseless_votes_cross_balance_each_window():
    # Without noise every window is unanimous, so each applies a fine packet across
    # balance: an odd count of windows ends on the other side, an even one where it began.
    before = calibrate(IDEAL, vote_windows=0)
    odd = calibrate(IDEAL, vote_windows=1)
    even = calibrate(IDEAL, vote_windows=2)
    assert np.sign(odd.residual) == -np.sign(before.residual)
    assert even.vh == pytest.approx(before.vh, abs=1e-5)


@pytest.mark.parametrize("vos", [-0.05, 0.05])
def test_offset_beyond_range_fails(vos):
    result = calibrate(replace(IDEAL, vos=vos))
    assert result.cycles is None


@pytest.mark.parametrize("windows", [0, zcd_model.VOTE_WINDOWS])
def test_fail_takes_the_whole_limit(windows):
    cycles, _, _ = zcd_model.run(replace(IDEAL, vos=-0.05), vote_windows=windows)
    assert cycles[0] == -1
    sequencer = Sequencer(vote_windows=windows)
    assert sequencer.steer_limit == 192 - 4 * windows
    for _ in range(4 + 192 - 4 * windows):
        sequencer.edge(False)
        assert not sequencer.done[0]
    sequencer.edge(False)
    assert sequencer.done[0] and sequencer.fail[0]


def test_votes_too_many_for_the_limit_raise():
    with pytest.raises(ValueError, match="vote windows"):
        Sequencer(vote_windows=45)
    with pytest.raises(ValueError, match="negative"):
        Sequencer(vote_windows=-1)


@pytest.mark.parametrize("above, small, large", [(True, "up", "down"), (False, "down", "up")])
def test_unequal_steps_hold_the_smaller(above, small, large):
    # balance 0.3 H from vmid with Gt 0.2 and 256 fine units: the fine step towards vmid
    # is 0.2 mV, the other 0.109 mV
    balance = 0.4 + (0.06 if above else -0.06)
    params = replace(IDEAL, vos=-0.2 * (balance - 0.4))
    result = calibrate(params, vote_windows=0)
    steps = {"up": step_at_input(balance, params, down=False, fine=True),
             "down": step_at_input(balance, params, down=True, fine=True)}
    assert steps[small] == pytest.approx(0.2 * 0.14 / 257, rel=0.01)
    assert steps[large] == pytest.approx(0.2 * 0.26 / 257, rel=0.01)
    assert result.cycles is not None
    # the held state is the one left by the smaller step, so the residual has its sign
    if above:
        assert 0.0 < result.residual <= steps["up"]
    else:
        assert -steps["down"] <= result.residual < 0.0


def test_samples_run_alike_and_noise_is_seeded():
    offsets = np.array([-0.012, 0.0, 0.012])
    cycles, residual, _ = zcd_model.run(IDEAL, vos=offsets, samples=3)
    for index, vos in enumerate(offsets):
        alone = calibrate(replace(IDEAL, vos=vos))
        assert cycles[index] == alone.cycles
        assert residual[index] == pytest.approx(alone.residual)
    noisy = replace(IDEAL, noise=0.3e-3)
    first = zcd_model.run(noisy, samples=50, seed=4)
    again = zcd_model.run(noisy, samples=50, seed=4)
    assert np.array_equal(first[0], again[0])
    assert np.ptp(first[1]) > 0.1e-3


# SEQUENCER AGAINST THE RTL

SETTLE = [1, 1, 1, 1]                      # ignored while shorted
APPROACH = [0, 0, 0]                       # three up packets
WINDOW = [1, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 0]   # 10 down, 6 up, ends up
# The first reversal after the window ends an up run, the minority, so the packet is
# applied. The next reversal ends a down run and raises DONE without a packet.
ENDING = [1, 1, 0]
SEQUENCE = SETTLE + APPROACH + WINDOW + ENDING


OUTPUTS = ("short_in", "preset", "pump_en", "up", "dn", "upf", "dnf", "done", "fail")
# Three vote windows after the dither: unanimous down, split, unanimous up.
VOTES = [1, 1, 1, 1] + [0, 1, 0, 0] + [0, 0, 0, 0]


def python_trace(decisions, windows):
    sequencer = Sequencer(vote_windows=windows)
    trace = []
    for dec in decisions:
        sequencer.edge(bool(dec))
        trace.append(tuple(int(getattr(sequencer, name)[0]) for name in OUTPUTS))
    return trace


def packets(trace):
    letters = "UDud"
    return ["".join(letter for letter, bit in zip(letters, row[3:7]) if bit) or "-" for row in trace]


def test_sequencer_by_hand():
    trace = python_trace(SEQUENCE + [0, 0], windows=0)
    # inputs shorted and the pulse line running from the first edge, PRESET in the second cycle
    assert [row[:3] for row in trace[:5]] == [(1, 0, 1), (1, 1, 1), (1, 0, 1), (1, 0, 1), (1, 0, 1)]
    # coarse packets until the first reversal, fine ones from it on
    assert "".join(packets(trace)[:4]) == "----"
    assert "".join(packets(trace)[4:25]) == "UUU" + "dduddudduddudduu" + "dd"
    done_at = [index for index, row in enumerate(trace) if row[7]][0]
    assert done_at == 25
    assert trace[done_at] == (0, 0, 1, 0, 0, 0, 0, 1, 0)
    assert all(row == (0, 0, 0, 0, 0, 0, 0, 1, 0) for row in trace[done_at + 1:])


def test_vote_windows_by_hand():
    trace = python_trace(SEQUENCE + VOTES + [1, 1], windows=3)
    # the edge that ended the dither applies no packet and keeps the inputs shorted
    assert trace[25] == (1, 0, 1, 0, 0, 0, 0, 0, 0)
    assert "".join(packets(trace)[26:38]) == "---d" + "----" + "---u"
    assert not any(row[7] for row in trace[:37])
    # DONE with the last window's packet, SHORT falls at the same edge
    assert trace[37] == (0, 0, 1, 0, 0, 1, 0, 1, 0)
    assert all(row == (0, 0, 0, 0, 0, 0, 0, 1, 0) for row in trace[38:])


def test_sequencer_tie_ends_at_any_reversal():
    trace = python_trace(SETTLE + APPROACH + [1, 0] * 8 + [1], windows=0)
    assert [row[7] for row in trace].index(1) == 4 + 3 + 16


def rtl_trace(decisions, folder, windows):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the sequencer RTL")
    steps = "\n".join(f"    dec = 1'b{dec}; @(posedge clk); #1 show();" for dec in decisions)
    bench = f"""`timescale 1ns / 1ps
module trace_tb;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, refresh = 1'b0, sleep = 1'b0, dec = 1'b0;
  logic short_in, preset, pump_en, power_down, hold_mid, up, dn, upf, dnf, done, fail, busy;
  zcd_sequencer #(.VoteWindows({windows})) dut (.clk, .rst_n, .en, .refresh, .sleep, .dec, .short_in, .preset,
    .pump_en, .power_down, .hold_mid, .up, .dn, .upf, .dnf, .done, .fail, .busy);
  always #10 clk = ~clk;
  task automatic show();
    $display("%b%b%b%b%b%b%b%b%b", short_in, preset, pump_en, up, dn, upf, dnf, done, fail);
  endtask
  initial begin
    @(posedge clk); #1 rst_n = 1'b1;
    @(posedge clk); #1 en = 1'b1;
{steps}
    $finish;
  end
endmodule
"""
    source = folder / "trace_tb.sv"
    source.write_text(bench)
    binary = folder / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "rtl", "zcd_sequencer.sv"),
                    os.path.join(ROOT, "rtl", "zcd_clock_gate.sv"), str(source)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line for line in result.stdout.splitlines() if len(line) == len(OUTPUTS) and set(line) <= {"0", "1"}]
    return [tuple(int(bit) for bit in row) for row in rows]


@pytest.mark.parametrize("windows", [0, 3])
def test_sequencer_matches_rtl(tmp_path, windows):
    decisions = SEQUENCE + VOTES + [1, 1]
    assert rtl_trace(decisions, tmp_path, windows) == python_trace(decisions, windows)


def test_fail_matches_rtl(tmp_path):
    windows = zcd_model.VOTE_WINDOWS
    decisions = [0] * (4 + 192 + 3)
    assert rtl_trace(decisions, tmp_path, windows) == python_trace(decisions, windows)


def test_default_vote_windows_match_rtl():
    text = open(os.path.join(ROOT, "rtl", "zcd_sequencer.sv")).read()
    match = re.search(r"parameter\s+int\s+VoteWindows\s*=\s*(\d+)", text)
    assert match, "rtl/zcd_sequencer.sv declares no VoteWindows parameter"
    assert int(match.group(1)) == zcd_model.VOTE_WINDOWS


# FITTING AND PARSING

LOGS = {
    "pump": "step_up_mv = 3.2662\npacket_ratio = 60.4305\ninjection_mv = 0.0113845\nfine_ratio = 191.723\n"
            "fine_injection_mv = 0.0338597\nvmid_v = 0.400001\npreset_landing_v = 0.396512\n",
    "preamp_dc": "gain                =  2.23e+00 at=  0.00e+00\ngt = 0.194411\n",
    "noise": "noise_gain = 2.82412\npreamp_noise_uv = 214.798\ninswitch_noise_uv = 91.3595\n",
    "latch": "latch_noise_uv = 223.846\n",
    "pump_hold": "hold_pf = 1.28078\nleak_vl_pa = -0.00168688\nleak_vmid_pa = -0.00209786\n"
                 "leak_vu_pa = -0.00250123\nleak_pa = 0.00250123\n",
}
WANTED = {
    "pump": ("packet_ratio", "injection_mv", "fine_ratio", "fine_injection_mv", "vmid_v", "preset_landing_v"),
    "preamp_dc": ("gt",),
    "noise": ("preamp_noise_uv", "inswitch_noise_uv", "noise_gain"),
    "latch": ("latch_noise_uv",),
    "pump_hold": ("leak_pa", "hold_pf", "leak_vl_pa", "leak_vmid_pa", "leak_vu_pa"),
}


def fitted(offset_mv=1.5):
    figures = {"offset_open.offset_mv": offset_mv}
    for bench, text in LOGS.items():
        for name, value in parse_figures(text, WANTED[bench]).items():
            figures[f"{bench}.{name}"] = value
    return zcd_model.fit(figures)


def test_fit_from_logs():
    params = fitted()
    assert params.packet_ratio == pytest.approx(60.4305)
    assert params.injection == pytest.approx(11.3845e-6)
    assert params.fine_ratio == pytest.approx(191.723)
    assert params.fine_injection == pytest.approx(33.8597e-6)
    assert params.gt == pytest.approx(0.194411)
    # a trip point of +1.5 mV is an offset of -1.5 mV added to the input
    assert params.vos == pytest.approx(-1.5e-3)
    assert params.noise == pytest.approx(1e-6 * math.sqrt(214.798 ** 2 + 91.3595 ** 2 + (223.846 / 2.82412) ** 2))
    assert params.leak == pytest.approx(-2.50123e-15)
    assert params.hold_capacitance == pytest.approx(1.28078e-12)
    assert params.preset == pytest.approx(0.396512)


def test_fitted_offset_is_trimmed_to_its_balance():
    params = replace(fitted(offset_mv=8.0), noise=0.0)
    result = calibrate(params)
    assert result.vh == pytest.approx(params.vmid + 8e-3 / params.gt, abs=4e-3)
    # within the larger fine step there, 0.194 (0.44 - 0.2) / 192.7 = 0.24 mV
    assert abs(result.residual) <= 0.25e-3


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="noise_gain"):
        parse_figures(LOGS["noise"].replace("noise_gain = 2.82412\n", ""), WANTED["noise"])


@pytest.mark.parametrize("garbled", ["gt = $&gtrim", "gt = nan", "gt = 0.19x", "gt ="])
def test_garbled_figure_fails(garbled):
    with pytest.raises(MeasurementError):
        parse_figures(garbled + "\n", ("gt",))


# DISTRIBUTION

def test_distribution_file(tmp_path):
    params_path = tmp_path / "params.json"
    params_path.write_text(json.dumps(replace(IDEAL, noise=0.25e-3).to_dict()))
    out = tmp_path / "residual.csv"
    assert distribution.main([str(params_path), str(out), "--samples", "2000"]) == 0
    rows = out.read_text().splitlines()
    assert rows[0] == "sample,vos_mv,cycles_to_done,residual_mv,vh_v"
    assert len(rows) == 2001
    # offsets uniform across +-20 mV: standard deviation 20 / sqrt(3) mV
    vos = np.array([float(row.split(",")[1]) for row in rows[1:]])
    assert np.all(np.abs(vos) <= 20.0)
    assert np.std(vos) == pytest.approx(20.0 / math.sqrt(3), rel=0.05)


def test_summary_counts_a_failed_calibration_beyond_the_limit():
    cycles = np.array([90, -1, 100, 110])
    residual = np.array([0.2e-3, 0.0, -1.6e-3, 0.4e-3])
    figures = dict(distribution.summary(cycles, residual))
    assert figures["failures"] == 1
    assert figures["beyond_limit"] == 2
    assert figures["residual_max_mv"] == math.inf
    assert figures["cycles_max"] == 110


def test_summary_percentiles_of_known_residuals():
    residual = np.linspace(-1e-3, 1e-3, 1001)
    figures = dict(distribution.summary(np.full(residual.size, 100), residual))
    # |residual| runs 0 to 1 mV, every value twice but zero
    assert figures["residual_p99_mv"] == pytest.approx(0.99, abs=0.002)
    assert figures["residual_p999_mv"] == pytest.approx(0.999, abs=0.002)
    assert figures["residual_max_mv"] == pytest.approx(1.0)


def test_failure_bound_of_a_clean_run():
    # with no failure in n samples the bound is 1 - 0.05 ** (1 / n)
    assert distribution.failure_bound(0, 10000) == pytest.approx(1 - 0.05 ** (1 / 10000), rel=1e-6)
    assert distribution.failure_bound(0, 10000) < distribution.failure_bound(3, 10000)
    assert distribution.failure_bound(5, 5) == 1.0


# TRANSISTOR CYCLES

def stopped_calibration(cycles, failed=False):
    """A calibrate run cut where the model bench's run stops: when the pattern starts."""
    data = synthetic.calibrate_run(cycles=cycles, failed=failed)
    keep = data["v(phase)"] < 0.5
    keep &= np.cumsum(~keep) == 0
    return {name: values[keep] for name, values in data.items()}


def fake_calibrate(cycles, failed, decks):
    def run(folder, name, text):
        decks.append(text)
        synthetic.write_raw(os.path.join(folder, "calibrate.raw"), stopped_calibration(cycles, failed))
    return run


def test_transistor_cycles_stop_after_done(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(model_bench, "run", fake_calibrate(93, False, decks))
    monkeypatch.chdir(ROOT)
    cycles = model_bench.transistor_cycles(ROOT, str(tmp_path), "header.spice", "netlist.spice", 0.25e-3)
    assert cycles == 93
    assert re.search(r"^\.param stop_after_done = 1$", decks[0], flags=re.M)
    assert re.search(r"^\.param noise_rms = 0\.00025$", decks[0], flags=re.M)


def test_transistor_calibration_that_fails_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "run", fake_calibrate(196, True, []))
    with pytest.raises(MeasurementError, match="FAIL"):
        model_bench.transistor_cycles(ROOT, str(tmp_path), "header.spice", "netlist.spice", 0.25e-3)

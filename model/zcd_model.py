import math
from dataclasses import asdict, dataclass, replace

import numpy as np

VU = 0.6
VL = 0.2
VMID = 0.4
PERIOD = 20e-9

SETTLE_CYCLES = 4
DITHER_CYCLES = 16
MAX_STEPS = 192
VOTE_WINDOWS = 6      # K, vote windows before DONE (sequencer VoteWindows)
VOTE_DECISIONS = 4    # decisions a vote window counts, all of which must agree (RefreshDecisions)

IDLE, SETTLE, STEER, VOTE, FINISHED = range(5)


@dataclass(frozen=True)
class LoopParameters:
    packet_ratio: float = 64.0        # Ch over the coarse packet capacitor
    injection: float = 0.0            # V at vh, added by every coarse packet
    fine_ratio: float = 256.0         # Ch over the fine packet capacitor
    fine_injection: float = 0.0       # V at vh, added by every fine packet
    leak: float = 0.0                 # A into Ch, positive raises vh
    hold_capacitance: float = 1.3e-12
    gt: float = 0.2                   # trim gain, input-referred V per V of vh
    vos: float = 0.0                  # V, adds to the input with the trim term
    noise: float = 0.0                # V rms at the input, one draw per decision
    vu: float = VU
    vl: float = VL
    vmid: float = VMID
    preset: float = VMID              # V, vh where the preset pulse leaves it
    period: float = PERIOD

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        known = {name: float(values[name]) for name in cls.__dataclass_fields__ if name in values}
        return cls(**known)

    def with_offset(self, vos):
        return replace(self, vos=vos)


@dataclass(frozen=True)
class Calibration:
    cycles: int | None                # edges from the first after EN to DONE, None on FAIL
    residual: float                   # V, input-referred offset left after DONE
    vh: float                         # V, held trim


# PUMP AND TRIM

def packet(vh, rail, params, fine=False):
    """vh after one coarse or fine packet dumped towards rail."""
    if fine:
        return vh + (rail - vh) / (params.fine_ratio + 1.0) + params.fine_injection
    return vh + (rail - vh) / (params.packet_ratio + 1.0) + params.injection


def offset(vh, params, vos=None):
    """Input-referred offset of the comparator with the trim at vh."""
    return (params.vos if vos is None else vos) + params.gt * (vh - params.vmid)


def step_at_input(vh, params, down, fine=False):
    """Input-referred size of the next packet from vh."""
    rail = params.vl if down else params.vu
    return abs(params.gt * (packet(vh, rail, params, fine) - vh))


def packets_to_reach(level, params, start=0.0, limit=1000):
    """Up packets from start until vh reaches level."""
    vh = start
    for count in range(limit + 1):
        if vh >= level:
            return count
        vh = packet(vh, params.vu, params)
    raise ValueError(f"vh does not reach {level} V in {limit} packets")


# SEQUENCER

class Sequencer:
    """Registers and next-state rules of rtl/zcd_sequencer.sv with EN high, one lane per sample."""

    def __init__(self, lanes=1, settle_cycles=SETTLE_CYCLES, dither_cycles=DITHER_CYCLES,
                 max_steps=MAX_STEPS, vote_windows=VOTE_WINDOWS, vote_decisions=VOTE_DECISIONS):
        if vote_windows < 0:
            raise ValueError(f"vote_windows must not be negative, not {vote_windows}")
        self.settle_cycles = settle_cycles
        self.dither_cycles = dither_cycles
        self.vote_windows = vote_windows
        self.vote_decisions = vote_decisions
        # The votes come out of the step limit, so DONE or FAIL still comes within
        # settle_cycles + max_steps edges.
        self.steer_limit = max_steps - vote_windows * vote_decisions
        if self.steer_limit <= dither_cycles:
            raise ValueError(f"{vote_windows} vote windows leave {self.steer_limit} packets, "
                             f"not more than the {dither_cycles} of the dither window")
        self.state = np.full(lanes, IDLE)
        self.count = np.zeros(lanes, dtype=int)
        self.last_down = np.zeros(lanes, dtype=bool)
        self.dithering = np.zeros(lanes, dtype=bool)
        self.window = np.zeros(lanes, dtype=int)
        self.balance = np.zeros(lanes, dtype=int)
        self.sampled = np.zeros(lanes, dtype=int)
        self.down_votes = np.zeros(lanes, dtype=int)
        self.windows_done = np.zeros(lanes, dtype=int)
        self.short_in = np.zeros(lanes, dtype=bool)
        self.preset = np.zeros(lanes, dtype=bool)
        self.pump_en = np.zeros(lanes, dtype=bool)
        self.up = np.zeros(lanes, dtype=bool)
        self.dn = np.zeros(lanes, dtype=bool)
        self.upf = np.zeros(lanes, dtype=bool)
        self.dnf = np.zeros(lanes, dtype=bool)
        self.done = np.zeros(lanes, dtype=bool)
        self.fail = np.zeros(lanes, dtype=bool)

    def edge(self, dec):
        """One rising clock edge with the held decision dec (True when the input looks positive)."""
        want_down = np.broadcast_to(np.asarray(dec, dtype=bool), self.state.shape)
        reversal = (self.count != 0) & (want_down != self.last_down)
        window_full = self.window == self.dither_cycles
        ends_majority = (self.balance == 0) | np.where(self.last_down, self.balance < 0, self.balance > 0)
        fine = self.dithering | reversal

        state = self.state.copy()
        count = self.count.copy()
        last_down = self.last_down.copy()
        dithering = self.dithering.copy()
        window = self.window.copy()
        balance = self.balance.copy()
        sampled = self.sampled.copy()
        down_votes = self.down_votes.copy()
        windows_done = self.windows_done.copy()
        short_in = self.short_in.copy()
        preset = np.zeros_like(self.preset)
        pump_en = self.pump_en.copy()
        up = self.up.copy()
        dn = self.dn.copy()
        upf = self.upf.copy()
        dnf = self.dnf.copy()
        done = self.done.copy()
        fail = self.fail.copy()

        # IDLE
        idle = self.state == IDLE
        state[idle] = SETTLE
        count[idle] = 1
        short_in[idle] = True
        pump_en[idle] = True

        # SETTLE
        # PRESET is high for the second shorted cycle alone.
        settle = self.state == SETTLE
        preset[settle & (self.count == 1)] = True
        settled = settle & (self.count == self.settle_cycles - 1)
        state[settled] = STEER
        count[settled] = 0
        count[settle & ~settled] += 1

        # STEER
        steer = self.state == STEER
        finish = steer & self.dithering & window_full & reversal & ends_majority
        give_up = steer & ~finish & (self.count == self.steer_limit)
        vote = finish & (self.vote_windows > 0)
        stop = (finish & ~vote) | give_up
        state[vote] = VOTE
        sampled[vote] = 0
        down_votes[vote] = 0
        windows_done[vote] = 0
        up[vote] = dn[vote] = upf[vote] = dnf[vote] = False

        move = steer & ~finish & ~give_up
        up[move] = ~fine[move] & ~want_down[move]
        dn[move] = ~fine[move] & want_down[move]
        upf[move] = fine[move] & ~want_down[move]
        dnf[move] = fine[move] & want_down[move]
        last_down[move] = want_down[move]
        count[move] += 1
        counted = move & fine & ~window_full
        dithering[counted] = True
        window[counted] += 1
        balance[counted] += np.where(want_down[counted], -1, 1)

        # VOTE
        # A window's packet comes at the edge that reads its last decision, and only when
        # every decision agrees. The last window's packet edge raises DONE.
        voting = self.state == VOTE
        votes = self.down_votes + want_down
        last = voting & (self.sampled == self.vote_decisions - 1)
        counting = voting & ~last
        sampled[counting] += 1
        down_votes[counting] = votes[counting]
        upf[counting] = dnf[counting] = False
        upf[last] = votes[last] == 0
        dnf[last] = votes[last] == self.vote_decisions
        sampled[last] = 0
        down_votes[last] = 0
        windows_done[last] += 1
        stop |= last & (windows_done == self.vote_windows)

        state[stop] = FINISHED
        short_in[stop] = False
        done[stop] = True
        fail[give_up] = True

        # FINISHED
        # PUMP_EN stays high through the edge that raises DONE, which may apply a packet.
        finished = self.state == FINISHED
        up[stop | finished] = False
        dn[stop | finished] = False
        upf[finished | (stop & ~last)] = False
        dnf[finished | (stop & ~last)] = False
        pump_en[finished] = False

        self.state, self.count, self.last_down = state, count, last_down
        self.dithering, self.window, self.balance = dithering, window, balance
        self.sampled, self.down_votes, self.windows_done = sampled, down_votes, windows_done
        self.short_in, self.up, self.dn, self.done, self.fail = short_in, up, dn, done, fail
        self.upf, self.dnf, self.preset, self.pump_en = upf, dnf, preset, pump_en


# LOOP

def run(params, vos=None, samples=1, seed=0, start=None, rng=None, vote_windows=VOTE_WINDOWS):
    """Calibrations of many samples at once.

    vos may be an array with one offset a sample. vh starts where the preset leaves it,
    unless start gives another level. Returns arrays of cycles (-1 on FAIL), residual
    offset (V) and held vh (V).
    """
    if rng is None:
        rng = np.random.default_rng(seed)
    vos = np.broadcast_to(np.asarray(params.vos if vos is None else vos, dtype=float), (samples,))
    sequencer = Sequencer(samples, vote_windows=vote_windows)
    vh = np.full(samples, float(params.preset if start is None else start))
    cycles = np.zeros(samples, dtype=int)
    dec = np.zeros(samples, dtype=bool)
    drift = params.leak / params.hold_capacitance * params.period
    limit = SETTLE_CYCLES + MAX_STEPS + 2

    for _ in range(limit):
        running = ~sequencer.done
        if not running.any():
            break
        sequencer.edge(dec)
        cycles[running] += 1

        # PACKET OF THIS CYCLE
        vh = np.where(sequencer.up, packet(vh, params.vu, params), vh)
        vh = np.where(sequencer.dn, packet(vh, params.vl, params), vh)
        vh = np.where(sequencer.upf, packet(vh, params.vu, params, fine=True), vh)
        vh = np.where(sequencer.dnf, packet(vh, params.vl, params, fine=True), vh)
        vh = vh + drift

        # DECISION AT THE FALLING EDGE
        draw = rng.standard_normal(samples) * params.noise
        dec = np.where(sequencer.done, dec, offset(vh, params, vos) + draw > 0.0)

    if not sequencer.done.all():
        raise RuntimeError("the sequencer neither finished nor failed")
    cycles = np.where(sequencer.fail, -1, cycles)
    return cycles, offset(vh, params, vos), vh


def calibrate(params, seed=0, start=None, rng=None, vote_windows=VOTE_WINDOWS):
    """One calibration from the preset, or from vh = start."""
    cycles, residual, vh = run(params, samples=1, seed=seed, start=start, rng=rng, vote_windows=vote_windows)
    count = int(cycles[0])
    return Calibration(None if count < 0 else count, float(residual[0]), float(vh[0]))


def median_cycles(params, samples=200, seed=1, vos=None, vote_windows=VOTE_WINDOWS):
    """Median cycles to DONE over noise samples; None when most samples fail."""
    cycles, _, _ = run(params, vos=vos, samples=samples, seed=seed, vote_windows=vote_windows)
    ranked = np.where(cycles < 0, np.iinfo(int).max, cycles)
    middle = float(np.median(ranked))
    return None if middle > SETTLE_CYCLES + MAX_STEPS + 1 else middle


# FITTING

def input_noise(preamp_uv, inswitch_uv, latch_uv, preamp_gain):
    """Input-referred rms noise (V) of one decision, the latch's own referred through the preamplifier."""
    return 1e-6 * math.sqrt(preamp_uv ** 2 + inswitch_uv ** 2 + (latch_uv / preamp_gain) ** 2)


def fit(figures):
    """Loop parameters from the block bench figures at one corner.

    figures maps "bench.name" to a number, as parsed from the bench logs.
    """
    readings = [figures[f"pump_hold.leak_{level}_pa"] for level in ("vl", "vmid", "vu")]
    worst = max(readings, key=abs)
    if abs(abs(worst) - figures["pump_hold.leak_pa"]) > 1e-3 * abs(worst) + 1e-9:
        raise ValueError("pump_hold leak_pa does not match its three readings")
    return LoopParameters(
        packet_ratio=figures["pump.packet_ratio"],
        injection=figures["pump.injection_mv"] * 1e-3,
        fine_ratio=figures["pump.fine_ratio"],
        fine_injection=figures["pump.fine_injection_mv"] * 1e-3,
        leak=worst * 1e-12,
        hold_capacitance=figures["pump_hold.hold_pf"] * 1e-12,
        gt=figures["preamp_dc.gt"],
        vos=-figures["offset_open.offset_mv"] * 1e-3,
        noise=input_noise(figures["noise.preamp_noise_uv"], figures["noise.inswitch_noise_uv"],
                          figures["latch.latch_noise_uv"], figures["noise.noise_gain"]),
        vmid=figures["pump.vmid_v"],
        preset=figures["pump.preset_landing_v"],
    )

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

IDLE, SETTLE, STEER, FINISHED = range(4)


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
                 max_steps=MAX_STEPS):
        self.settle_cycles = settle_cycles
        self.dither_cycles = dither_cycles
        self.max_steps = max_steps
        self.state = np.full(lanes, IDLE)
        self.count = np.zeros(lanes, dtype=int)
        self.last_down = np.zeros(lanes, dtype=bool)
        self.dithering = np.zeros(lanes, dtype=bool)
        self.window = np.zeros(lanes, dtype=int)
        self.balance = np.zeros(lanes, dtype=int)
        self.short_in = np.zeros(lanes, dtype=bool)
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
        short_in = self.short_in.copy()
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

        # SETTLE
        settle = self.state == SETTLE
        settled = settle & (self.count == self.settle_cycles - 1)
        state[settled] = STEER
        count[settled] = 0
        count[settle & ~settled] += 1

        # STEER
        steer = self.state == STEER
        finish = steer & self.dithering & window_full & reversal & ends_majority
        give_up = steer & ~finish & (self.count == self.max_steps)
        stop = finish | give_up
        state[stop] = FINISHED
        short_in[stop] = False
        done[stop] = True
        fail[give_up] = True

        move = steer & ~stop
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

        # FINISHED
        quiet = stop | (self.state == FINISHED)
        up[quiet] = False
        dn[quiet] = False
        upf[quiet] = False
        dnf[quiet] = False

        self.state, self.count, self.last_down = state, count, last_down
        self.dithering, self.window, self.balance = dithering, window, balance
        self.short_in, self.up, self.dn, self.done, self.fail = short_in, up, dn, done, fail
        self.upf, self.dnf = upf, dnf


# LOOP

def run(params, vos=None, samples=1, seed=0, start=0.0, rng=None):
    """Calibrations of many samples at once.

    vos may be an array with one offset a sample. Returns arrays of cycles (-1 on FAIL),
    residual offset (V) and held vh (V).
    """
    if rng is None:
        rng = np.random.default_rng(seed)
    vos = np.broadcast_to(np.asarray(params.vos if vos is None else vos, dtype=float), (samples,))
    sequencer = Sequencer(samples)
    vh = np.full(samples, float(start))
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


def calibrate(params, seed=0, start=0.0, rng=None):
    """One calibration from vh = start."""
    cycles, residual, vh = run(params, samples=1, seed=seed, start=start, rng=rng)
    count = int(cycles[0])
    return Calibration(None if count < 0 else count, float(residual[0]), float(vh[0]))


def median_cycles(params, samples=200, seed=1):
    """Median cycles to DONE over noise samples; None when most samples fail."""
    cycles, _, _ = run(params, samples=samples, seed=seed)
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
    )

"""Bit-true copy of the loop logic's filter, delta-sigma, gear stepping and gain calibration."""

F = 14
WIDTH = 9 + F
TOP = (1 << WIDTH) - 1
FRACTION = (1 << F) - 1

ACQ_DWELL_MIN = 32
GEAR_DWELL_MIN = 64
PINNED_LIMIT = 16
FAST_LENGTH = 512
SLOW_LENGTH = 4096
FAST_SHIFT = 3
LFSR_SEED = 0x4EE5

# reset values of the registers that the model reads
REGISTERS = {
    "acq_dwell": 192,
    "gear_dwell": 64,
    "lock_window": 32,
    "lock_threshold": 16,
    "cal_target": 90,
    "cal_lag": 4,
    "beta_min": 1638,
    "beta_max": 9830,
    "cal_fast": 0,
    "track_timeout": 2048,
}


class SequencerAction(RuntimeError):
    """The integrator stayed at an end code long enough for the sequencer to leave the loop."""


def gains(gear, beta):
    """Alpha and beta of a gear in 2^-14 LSB, with the tracking gear's beta given."""
    if gear == 7:
        return beta >> 8, beta
    if gear == 0:
        return 1 << (1 + F), 1 << (5 + F)
    return 1 << (F - gear), 1 << (5 + F - gear)


class LoopFilter:
    """aitq_logic's loop from the first cycle after a preset start, one REF edge a call.

    Values are integers in the RTL's units: integrator, y, beta and dither in 2^-14 fine LSB. The
    model takes the divider's Johnson phase as still, so a window of e that is balanced is quiet.
    The band hop, the returns to acquisition, lock and the timeout in tracking gear are not modelled.
    An integrator pinned for 16 cycles, or a gear held for TRACK_TIMEOUT cycles, raises
    SequencerAction, because from there on the RTL leaves the loop states.
    """

    def __init__(self, fine=256, gear=7, beta_track=4096, calibrate=True, lag=REGISTERS["cal_lag"],
                 lfsr_seed=LFSR_SEED, **registers):
        unknown = set(registers) - set(REGISTERS)
        if unknown:
            raise TypeError(f"unknown registers: {', '.join(sorted(unknown))}")
        if not 0 <= fine <= 511 or not 0 <= gear <= 7 or not 1 <= lag <= 15:
            raise ValueError("fine must be 0 to 511, gear 0 to 7 and lag 1 to 15")
        if not 0 <= beta_track < 1 << 16 or not 0 < lfsr_seed < 1 << 15:
            raise ValueError("beta_track must fit 16 bits and lfsr_seed 15 bits, not zero")
        self.registers = dict(REGISTERS, **registers)
        self.beta_track = beta_track
        self.calibrate = calibrate
        self.lag = lag
        self.seed = lfsr_seed

        # filter and delta-sigma as the preset start leaves them
        self.integrator = fine << F
        self.y = fine << F
        self.residue = 0
        self.fine = fine
        self.sat = False
        alpha, beta = gains(gear, beta_track)
        self.alpha = alpha
        self.rise = alpha + beta
        self.fall = alpha + beta
        self.dither = 0

        # gear stepping
        self.gear = gear
        self.count = 0
        self.window_count = 0
        self.window_sum = 0
        self.quiet_last = False
        self.pinned = 0
        self.hop_up = False
        # the sequencer sees e and the clamp one edge late
        self.early_late = False
        self.clip_late = False

        # calibration, idle until the first tracking cycle
        self.beta = beta_track
        self._reset_calibration()
        self.last_count = 0

    def _reset_calibration(self):
        self.lfsr = self.seed
        self.history = 0
        self.filled = 0
        self.cal_count = 0
        self.correlation = 0
        self.windows = 0
        self.judge = None
        self.settle = None

    @property
    def fast(self):
        return self.windows < self.registers["cal_fast"]

    def step(self, early):
        """One REF edge that samples early; returns the fine code after that edge."""
        early = bool(early)
        regs = self.registers
        integ = self.integrator

        # filter
        if early:
            integ_next = integ - self.alpha
            int_clip = integ_next < 0
            integ_next = max(integ_next, 0)
            y_next = integ - self.fall
            sat = y_next < 0
            y_next = max(y_next, 0)
        else:
            integ_next = integ + self.alpha
            int_clip = integ_next > TOP
            integ_next = min(integ_next, TOP)
            y_next = integ + self.rise
            sat = y_next > TOP
            y_next = min(y_next, TOP)

        # delta-sigma on the y of the previous edge
        total = self.residue + (self.y & FRACTION)
        fine_next = min((self.y >> F) + (total >> F), 511)
        residue_next = total & FRACTION

        # gains and dither for the next edge, from this cycle's gear and beta
        dither_on = self.calibrate and self.gear == 7
        dither_up = bool(self.lfsr >> 14 & 1)
        alpha, beta = gains(self.gear, self.beta)
        dither = (beta >> 2 if dither_up else -(beta >> 2)) if dither_on else 0

        # calibration
        if not dither_on:
            self.beta = self.beta_track
            self._reset_calibration()
        else:
            # the step and the clamp follow a window's end by one and two edges
            if self.settle is not None:
                if self.settle > regs["beta_max"]:
                    self.beta = regs["beta_max"]
                elif self.settle < regs["beta_min"]:
                    self.beta = regs["beta_min"]
                else:
                    self.beta = self.settle
                self.settle = None
            if self.judge is not None:
                count, fast = self.judge
                self.judge = None
                reading = count << FAST_SHIFT if fast else count
                size = self.beta >> 2 if fast else self.beta >> 4
                if reading != regs["cal_target"]:
                    self.settle = self.beta - size if reading > regs["cal_target"] else self.beta + size

            counting = self.filled > self.lag
            applied = self.history >> self.lag & 1
            self.lfsr = (self.lfsr << 1 & 0x7FFF) | ((self.lfsr >> 14 ^ self.lfsr >> 13) & 1)
            self.history = (self.history << 1 & 0xFFFF) | dither_up
            self.filled = min(self.filled + 1, 16)
            if counting:
                correlation = self.correlation + (1 if early == bool(applied) else -1)
                fast = self.fast
                if self.cal_count == (FAST_LENGTH if fast else SLOW_LENGTH) - 1:
                    self.cal_count = 0
                    self.correlation = 0
                    self.last_count = correlation
                    self.judge = (correlation, fast)
                    if fast:
                        self.windows += 1
                else:
                    self.cal_count += 1
                    self.correlation = correlation

        # gear stepping, on the e and clamp of the edge before
        early_late, clip_late = self.early_late, self.clip_late
        self.early_late, self.clip_late = early, int_clip
        if clip_late:
            up = not early_late
            self.pinned = self.pinned + 1 if (self.hop_up == up and self.pinned) else 1
            self.hop_up = up
        else:
            self.pinned = 0
        window_count = self.window_count + 1
        window_sum = self.window_sum + (-1 if early_late else 1)
        window_end = window_count >= regs["lock_window"]
        quiet = abs(window_sum) < regs["lock_threshold"]
        gear_next = self.gear
        if self.pinned >= PINNED_LIMIT:
            raise SequencerAction(f"integrator pinned {'high' if self.hop_up else 'low'} in gear {self.gear}")
        if self.gear < 7:
            if self.gear == 0:
                dwell = max(regs["acq_dwell"], ACQ_DWELL_MIN)
            else:
                dwell = max(regs["gear_dwell"], GEAR_DWELL_MIN)
            self.count = min(self.count + 1, 0xFFFF)
            if self.count >= dwell and window_end and quiet and self.quiet_last:
                self.count = 0
                gear_next = self.gear + 1
            elif self.count >= regs["track_timeout"]:
                raise SequencerAction(f"gear {self.gear} held for {self.count} cycles")
        if gear_next != self.gear:
            self.quiet_last = False
        elif window_end:
            self.quiet_last = quiet
        if window_end or gear_next != self.gear:
            window_count = window_sum = 0
        self.window_count = window_count
        self.window_sum = window_sum

        # registers take their new values together
        self.integrator = integ_next
        self.y = y_next
        self.sat = sat
        self.residue = residue_next
        self.fine = fine_next
        self.dither = (self.rise - self.fall) // 2
        self.alpha = alpha
        self.rise = alpha + beta + dither
        self.fall = alpha + beta - dither
        self.gear = gear_next
        return fine_next

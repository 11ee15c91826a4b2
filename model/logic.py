"""Cycle model of the loop logic"""

# Sequencer states, also the status code
IDLE, SETTLE, SEARCH, CHANGE, ACQUIRE, TRACK, STANDBY, FAIL = range(8)
STATE_NAMES = ("idle", "settle", "search", "change", "acquire", "track", "standby", "fail")

# Band search trial phases
TRIAL_RESET, TRIAL_WAIT, TRIAL_READ, TRIAL_ENTER = range(4)

# Durations in clk4 cycles
SETTLE_CYCLES = 16
ENTER_CYCLES = 2
TRIAL_RESET_CYCLES = 2
TRIAL_WAIT_CYCLES = 10
TRIAL_READ_CYCLES = 4
CHANGE_APPLY = 2
CHANGE_CYCLES = 6
WAKE_CYCLES = 4
FILL_CYCLES = 8

DAC_MID = 128
# Standby moves a DAC code this close to an end to the neighbouring band
END_SPAN = 16
ADDRESS_CONTROL = 7
ADDRESS_STATUS = 6
HANDOVER_EDGES = 3

RESET_WORDS = {0: 0x08, 1: 0x80, 2: 0x00, 3: 0x00, 4: 0x10, 5: 0x8E, 6: 0x00, 7: 0xC1}
GAIN_SCALE = 1024
RESIDUE_HALF = GAIN_SCALE // 2

# A tracking update at a DAC end leaves it on an error beyond 60 counts (15/16 of the
# lock window) while fewer than 4 updates in a row have come inside the window
EDGE_COUNTS = 60
EDGE_UPDATES = 4


def tracking_codes_per_count(registers=None):
    """DAC codes a sinc2 count (tau_v / 128) of the tracking gear."""
    word = (registers or {}).get(5, RESET_WORDS[5])
    return (word & 7) / GAIN_SCALE


def acquisition_step(registers=None):
    """DAC codes of an acquisition step on a word of no or four ones, also the step of a saturated tracking update."""
    word = (registers or {}).get(5, RESET_WORDS[5])
    return 1 << (word >> 3 & 3)


# Quarter codes that an acquisition word of one or three ones is worth
ACQUISITION_QUARTERS = 1

# Quarter codes that both counts hold when an acquisition run starts
ENTRY_QUARTERS = 3


def acquisition_quarters(band):
    """Quarter codes of an acquisition word of one or three ones in a band.

    A word is worth a quarter code in every band. Half a code in bands 0 to 7
    put the acquisition gear's bandwidth at 0.12 of its update rate at ff, where
    a code there moves D by 1.1 ps.
    """
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is not 0 to 15")
    return ACQUISITION_QUARTERS


def acquisition_fraction(band):
    """Mean DAC codes of an acquisition word of one or three ones in a band."""
    return acquisition_quarters(band) / 4


def recentred_codes(band, dac, band_step):
    """(band, DAC code) that standby moves a code within END_SPAN of a DAC end to.

    A code at END_SPAN or less from the top moves to the band below at the code
    band_step lower, and one near the bottom to the band above at the code
    band_step higher, where the band step register puts the code of equal delay.
    The end bands have no neighbour on that side and keep their codes, and so
    does every code further from the ends.
    """
    if not 0 <= band <= 15 or not 0 <= dac <= 255 or not 0 <= band_step <= 124:
        raise ValueError(f"band {band}, DAC {dac} or band step {band_step} out of range")
    if dac >= 255 - END_SPAN and band != 0:
        return band - 1, dac - band_step
    if dac <= END_SPAN and band != 15:
        return band + 1, dac + band_step
    return band, dac


def sinc2(bits):
    """Weight the last 32 detector bits 1, 2 .. 16 .. 1, 0 (bit 0 is the newest)."""
    total = 0
    for index in range(32):
        if bits >> index & 1:
            total += index + 1 if index < 16 else 31 - index
    return total


class Synchronizer:
    """Two flops, so a level sampled at one edge is seen after the next."""

    def __init__(self):
        self.meta = 0
        self.q = 0

    def clock(self, value):
        self.q, self.meta = self.meta, int(bool(value))


class Interpolator:
    """Code stepper of one interpolator, as ledvern_interp."""

    def __init__(self):
        self.code = 0
        self.even_select = 0
        self.odd_select = 0
        self.weight = 0

    @staticmethod
    def thermometer(count):
        return (1 << min(count, 4)) - 1

    def clock(self, target):
        pair = self.code >> 3
        odd_interval = self.code >> 2 & 1
        step = self.code & 3
        odd_wanted = pair
        if not odd_interval:
            even_wanted = pair
            weight_wanted = self.thermometer(step)
        else:
            even_wanted = (pair + 1) & 3
            weight_wanted = self.thermometer(4 - step)
        distance = (target - self.code) & 31

        if self.even_select != even_wanted:
            if self.weight == 0b1111:
                self.even_select = even_wanted
            else:
                self.weight = weight_wanted
        elif self.odd_select != odd_wanted:
            if self.weight == 0:
                self.odd_select = odd_wanted
            else:
                self.weight = weight_wanted
        elif self.weight != weight_wanted:
            self.weight = weight_wanted
        elif distance != 0:
            self.code = (self.code + (1 if distance <= 16 else -1)) & 31


class Logic:
    """The loop logic of ledvern_logic, one clk4 cycle a step.

    Logic(registers) is the logic on the first clk4 edge after its reset
    synchronizer has released the clk4 domain. The registers hold their reset
    values, overridden by registers, a dict {address: byte} that stands for
    words loaded before that edge.

    write(address, value) is a write through the register port between two
    clk4 edges. pclk is taken to be fast enough (at least four pclk cycles in
    a clk4 cycle) that the word is launched before the next clk4 edge, so the
    hand-over loads it on the third clk4 edge after the call, when the request
    toggle has passed its two-flop synchronizer. A word written while another
    is in flight waits, and waiting words go lowest address first. A control
    word restarts the sequencer on the edge after it is loaded.

    step(dsm, s2, s4, s6, stby) is one clk4 rising edge. dsm is the
    deserializer word as an int, with bit 0 the oldest detector decision and
    bit 3 the newest. s2, s4, s6 and stby are the levels at the edge before the
    logic's synchronizers, so the sequencer acts on them two edges later. stby
    also gates ph_en and lock at once, as the RTL's asynchronous standby flag
    does. standby_pulse() is a stby pulse while clk4 is stopped.

    After each step these attributes hold the outputs: band, dac, lock,
    calfail, det_rst, ph_en, state (the status code), tail_en, and the
    interpolator codes pia and pib (even select, odd select, weight).

    The tracking gear moves the DAC by error * gain / 1024 codes an update,
    where error is the sinc2 sum less 128 (one count is tau_v / 128) and gain
    is bits [2:0] of the gear register, and carries the remainder to the next
    update. A saturated update moves it by the acquisition step, and a second
    one in a row returns the loop to acquisition. A reversal count of zero in
    the gear register holds the acquisition gear.

    The acquisition gear moves by its step on a word of no or four ones (or a
    long-line sampler pattern) and by a fraction of a code on a word of one or
    three ones (acquisition_quarters): a count of quarter codes is kept for
    each direction, the DAC moves one code when it reaches four, and a reversal
    or a balanced word clears it. Both counts start a run at three quarters of
    a code, and neither the word taken while det_rst is high nor the first two
    words after it clear them. A short-line pattern defers to the detector,
    which reads the same sign from 0 to 2T. A move in the detector's linear
    range (a word of one or three ones, or a tracking update inside the lock
    window) never passes a DAC end: the acquisition gear reads such a word as
    balanced, and the tracking gear drops the move.

    A word of no or four ones that points past a DAC end steps the band only
    when the last 16 detector bits agree and none of them came in the first
    three words after the detector reset (saturated_run, the test of a
    saturated tracking update), and otherwise reads as balanced too. A move
    of the acquisition gear that reaches an end clears the integrators, so
    that such a run holds only bits decided there. A run of 16 needs an error
    of about 0.85 tau_v or more, while the integrators' start-up after a wake
    gives words of no ones for errors inside the lock window.

    The acquisition gear skips the word taken while det_rst is high. ldv_des4
    hands the logic the decisions of the 2nd to 5th comparator clocks before
    each edge, so that word holds two decisions from before the clear and two
    from the reset. The newer of the first two comes from the tap 8 edge just
    after the clk4 edge that raised det_rst, 14 to 19 ps after it at tt, while
    the reset follows that edge by about 20 ps, so the circuit can keep that
    decision or lose it to the reset. A skipped word repeats a saturated move
    made on the word before (coast) and otherwise holds: it moves nothing,
    counts no reversal and clears no remainder.

    In the acquisition run that follows a wake or a band step from a DAC end,
    a move on a word of no or four ones also clears the integrators, unless
    det_rst is already high or the word is the first after a reset. The word
    taken while det_rst is high and the first word after it, which holds two
    reset decisions, both repeat the move (coast), so the slew keeps its step
    every cycle while the integrators never hold more than two words of one
    sign. Entering tracking or the band search, or a restart, ends this.

    Once standby has stopped the line (tail_en low with stby held) and the
    codes are valid, the logic moves them once to recentred_codes, so a wake
    after a supply or temperature drift has room on both sides of the lock
    code. A stby pulse that never stops the line leaves them where they were.

    A tracking update steps the band at an end when it is saturated. While
    lock is low, an unsaturated update whose error points past the end steps
    it when the error lies outside the lock window, or beyond EDGE_COUNTS
    (15/16 of the window) while lock_progress is under EDGE_UPDATES. The loop
    otherwise holds the end, and once lock is high only a saturated update
    leaves it.
    """

    def __init__(self, registers=None):
        self.config = dict(RESET_WORDS)
        for address, value in (registers or {}).items():
            if not 0 <= address <= 7 or address == ADDRESS_STATUS:
                raise ValueError(f"no writable register at address {address}")
            self.config[address] = value & 0xFF
        self.pending = {}
        self.in_flight = None
        self.restart = 0

        self.s2 = Synchronizer()
        self.s4 = Synchronizer()
        self.s6 = Synchronizer()
        self.stby = Synchronizer()
        self.stby_flag_sync = Synchronizer()
        self.stby_flag = 0

        self.state = SETTLE
        self.count = 0
        self.band = 8
        self.dac = DAC_MID
        self.gate = 0
        self.det_rst = 1
        self.tail_en_q = 0
        self.lock_q = 0
        self.calfail = 0
        self.codes_valid = 0
        self.restart_pending = 0
        self.change_band = 8
        self.change_dac = DAC_MID
        self.change_next = ACQUIRE
        self.search_next = ACQUIRE
        self.trial_bit = 3
        self.trial_nearest = 0
        self.trial_phase = TRIAL_RESET
        self.trial_ones = 0
        self.last_direction = 0
        self.reversal_count = 0
        self.quarters_up = 0
        self.quarters_down = 0
        self.track_phase = 0
        self.lock_progress = 0
        self.saturated_before = 0
        self.residue = RESIDUE_HALF
        self.trial_end = 0
        self.history = 0
        self.fill = 0
        self.slewing = 0
        self.clear_slew = 0
        self.recentred = 0

        self.interp_a = Interpolator()
        self.interp_b = Interpolator()
        self.cycle = 0
        self._outputs()

    # Register fields
    @property
    def band_preset(self):
        return self.config[0] & 15

    @property
    def dac_preset(self):
        return self.config[1]

    @property
    def lock_count(self):
        return self.config[4]

    @property
    def track_gain(self):
        return self.config[5] & 7

    @property
    def acq_step(self):
        return 1 << (self.config[5] >> 3 & 3)

    @property
    def reversals(self):
        return self.config[5] >> 5

    @property
    def go(self):
        return self.config[7] & 1

    @property
    def preset(self):
        return self.config[7] >> 1 & 1

    @property
    def start_tracking(self):
        return self.config[7] >> 2 & 1

    @property
    def band_step(self):
        return (self.config[7] >> 3) << 2

    def write(self, address, value):
        """Write one register through the port (see the class docstring)."""
        if not 0 <= address <= 7:
            raise ValueError(f"no register at address {address}")
        if address != ADDRESS_STATUS:
            self.pending[address] = value & 0xFF

    def load(self, flops, registers=None):
        """Set flops to values read from a run and update the outputs.

        flops maps attribute names (state, residue, history ...) to values, and
        s2, s4 and s6 to a synchronizer's (meta, q). registers maps addresses to
        words, as loaded.
        """
        for name, value in flops.items():
            if name in ("s2", "s4", "s6"):
                synchronizer = getattr(self, name)
                synchronizer.meta, synchronizer.q = (int(bit) for bit in value)
            elif not hasattr(self, name) or callable(getattr(self, name)):
                raise ValueError(f"the logic has no flop {name}")
            else:
                setattr(self, name, int(value))
        for address, value in (registers or {}).items():
            if not 0 <= address <= 7 or address == ADDRESS_STATUS:
                raise ValueError(f"no writable register at address {address}")
            self.config[address] = value & 0xFF
        self._outputs()

    def standby_pulse(self):
        """A stby pulse that falls again before the next clk4 edge."""
        self.stby_flag = 1
        self._outputs()

    def _launch(self):
        if self.in_flight is None and self.pending:
            address = min(self.pending)
            self.in_flight = [address, self.pending.pop(address), HANDOVER_EDGES]

    def step(self, dsm, s2, s4, s6, stby=0):
        """One clk4 edge with these inputs; the outputs are updated."""
        if not 0 <= dsm <= 15:
            raise ValueError(f"dsm {dsm} is not a 4-bit word")
        self._launch()
        stby = int(bool(stby))
        flag_before = self.stby_flag | stby

        # Newest bit at the bottom, dsm bit 3 is the newest of a word
        word = (dsm & 1) << 3 | (dsm >> 1 & 1) << 2 | (dsm >> 2 & 1) << 1 | (dsm >> 3 & 1)
        history_now = (self.history << 4 | word) & 0xFFFFFFFF
        ones = bin(dsm).count("1")
        following, flag_clear = self._sequence(history_now, ones)

        # Clock every flop
        self.s2.clock(s2)
        self.s4.clock(s4)
        self.s6.clock(s6)
        self.stby.clock(stby)
        self.stby_flag_sync.clock(flag_before)
        if stby:
            self.stby_flag = 1
        elif flag_clear:
            self.stby_flag = 0
        else:
            self.stby_flag = flag_before

        self.interp_a.clock(self.config[2] & 31)
        self.interp_b.clock(self.config[3] & 31)

        if self.det_rst:
            self.fill = 0
        elif self.fill != FILL_CYCLES:
            self.fill += 1
        self.history = history_now

        for name, value in following.items():
            setattr(self, name, value)

        self.restart = 0
        if self.in_flight is not None:
            self.in_flight[2] -= 1
            if self.in_flight[2] == 0:
                address, value, _ = self.in_flight
                self.config[address] = value
                self.restart = int(address == ADDRESS_CONTROL)
                self.in_flight = None

        self.cycle += 1
        self._outputs()

    def _outputs(self):
        self.ph_en = int(self.gate and not self.stby_flag)
        self.lock = int(self.lock_q and not self.stby_flag)
        self.tail_en = self.tail_en_q
        self.pia = (self.interp_a.even_select, self.interp_a.odd_select, self.interp_a.weight)
        self.pib = (self.interp_b.even_select, self.interp_b.odd_select, self.interp_b.weight)

    def _sequence(self, history_now, ones):
        """Next values of the sequencer flops, as the RTL's always_comb."""
        s2, s4, s6 = self.s2.q, self.s4.q, self.s6.q
        pattern_fast = not s2 and not s4 and not s6
        pattern_slow = bool(s2 or s4)
        pattern_lock = not s2 and not s4 and bool(s6)

        sinc_out = sinc2(history_now)
        newest_one = history_now & 1
        recent = history_now & 0xFFFF
        recent_saturated = recent in (0, 0xFFFF)
        saturated_run = recent_saturated and not self.det_rst and self.fill >= FILL_CYCLES // 2 + 2
        error = sinc_out - DAC_MID
        in_window = abs(error) < 64
        correction_sum = error * self.track_gain + self.residue

        state, count, band, dac = self.state, self.count, self.band, self.dac
        n = dict(
            state=state, count=count, band=band, dac=dac, lock_q=self.lock_q,
            calfail=self.calfail, codes_valid=self.codes_valid,
            restart_pending=int(self.restart_pending or self.restart),
            change_band=self.change_band, change_dac=self.change_dac,
            change_next=self.change_next, search_next=self.search_next,
            trial_bit=self.trial_bit, trial_nearest=self.trial_nearest,
            trial_phase=self.trial_phase, trial_ones=self.trial_ones,
            last_direction=self.last_direction, reversal_count=self.reversal_count,
            quarters_up=self.quarters_up, quarters_down=self.quarters_down,
            track_phase=self.track_phase, lock_progress=self.lock_progress,
            saturated_before=self.saturated_before, residue=self.residue,
            trial_end=self.trial_end, slewing=0, clear_slew=self.clear_slew,
            recentred=self.recentred)
        flag_clear = False
        do_start = do_search = do_change = do_acquire = do_track = False
        do_fail = do_standby = flush = move_up = move_down = False
        move_size = 0

        # Pick the action of this cycle
        if state == SETTLE:
            n["count"] = (count + 1) & 31
            if count == SETTLE_CYCLES - 1:
                if self.stby_flag_sync.q:
                    do_standby = True
                else:
                    do_start = True
        elif state == FAIL:
            if n["restart_pending"]:
                do_start = True
        elif state == STANDBY:
            if self.stby.q:
                n["count"] = 0

                # Recentre a code near a DAC end once the tails are off
                if not self.tail_en_q and not self.recentred and self.codes_valid:
                    n["recentred"] = 1
                    n["band"], n["dac"] = recentred_codes(band, dac, self.band_step)
            else:
                flag_clear = True
                n["count"] = (count + 1) & 31
                if count == WAKE_CYCLES - 1:
                    if not self.go:
                        n["state"] = IDLE
                    elif self.codes_valid and not n["restart_pending"]:
                        do_acquire = True
                        n["clear_slew"] = 1
                    else:
                        do_start = True
        elif self.stby_flag_sync.q:
            do_standby = True
        elif n["restart_pending"]:
            do_start = True
        elif state == SEARCH:
            n["count"] = (count + 1) & 31
            phase = self.trial_phase
            if phase == TRIAL_ENTER:
                if count == ENTER_CYCLES - 1:
                    n.update(band=0b1000, dac=DAC_MID, trial_phase=TRIAL_RESET, count=0)
            elif phase == TRIAL_RESET:
                if count == TRIAL_RESET_CYCLES - 1:
                    n.update(trial_phase=TRIAL_WAIT, count=0)
            elif phase == TRIAL_WAIT:
                if count == TRIAL_WAIT_CYCLES - 1:
                    n.update(trial_phase=TRIAL_READ, count=0, trial_ones=0)
            else:
                n["trial_ones"] = (self.trial_ones + ones) & 31
                if count == TRIAL_READ_CYCLES - 1:
                    more_delay = pattern_fast or (
                        pattern_lock and n["trial_ones"] < TRIAL_READ_CYCLES * 2)
                    less_delay = pattern_slow or (
                        pattern_lock and n["trial_ones"] > TRIAL_READ_CYCLES * 2)
                    n.update(trial_phase=TRIAL_RESET, count=0)
                    if not self.trial_nearest:
                        # Keep or clear the trial bit, then try the next
                        if not more_delay:
                            n["band"] = band & ~(1 << self.trial_bit) & 15
                        if self.trial_bit != 0:
                            n["band"] |= 1 << (self.trial_bit - 1)
                            n["trial_bit"] = self.trial_bit - 1
                        else:
                            n["trial_nearest"] = 1
                            n["dac"] = (DAC_MID - (self.band_step >> 1)) & 0xFF
                    elif not self.trial_end and ((band == 15 and more_delay)
                                                 or (band == 0 and less_delay)):
                        # Try the end band at its DAC end before giving up
                        n.update(trial_end=1, dac=255 if band == 0 else 0)
                    else:
                        outward = self.trial_end and (less_delay if band == 0 else more_delay)
                        final_band = band
                        if more_delay and band != 15:
                            final_band = band + 1
                        if outward:
                            do_fail = True
                        else:
                            do_change = True
                            n.update(change_band=final_band, change_dac=DAC_MID,
                                     change_next=self.search_next)
        elif state == CHANGE:
            n["count"] = (count + 1) & 31
            if count == CHANGE_APPLY:
                n.update(band=self.change_band, dac=self.change_dac)
            if count == CHANGE_CYCLES - 1:
                if self.change_next == TRACK:
                    do_track = True
                elif self.change_next == ACQUIRE:
                    do_acquire = True
                else:
                    n["state"] = IDLE
        elif state == ACQUIRE:
            if pattern_slow and band != 0:
                do_search = True
                n["search_next"] = ACQUIRE
            else:
                # Bang-bang on one word, a fraction of a code on a word of one or three ones
                detector = not pattern_slow
                fine_word = detector and ones in (1, 3)
                word_up = pattern_slow or (detector and ones > 2)
                word_down = detector and ones < 2

                # Skip the word taken with det_rst high, whose decisions straddle the
                # clear, one of them within 20 ps of the clk4 edge that raised it; a slew
                # repeats its move on it and on the next, which holds reset decisions
                skipped = detector and bool(self.det_rst)
                coast = (detector and self.slewing and (self.det_rst or self.fill == 0)
                         and self.last_direction in (1, 2))
                if skipped or coast:
                    fine_word = False
                    word_up = coast and self.last_direction == 1
                    word_down = coast and self.last_direction == 2

                # Read a word past a DAC end as balanced unless 16 fresh bits agree
                past_end = (word_up and dac == 255) or (word_down and dac == 0)
                if detector and past_end and (fine_word or not saturated_run):
                    word_up = word_down = False

                # Count quarter codes for each direction
                quarters = acquisition_quarters(band)
                up_total = self.quarters_up + quarters
                down_total = self.quarters_down + quarters
                move_size = 1 if fine_word else self.acq_step
                move_up = word_up and (not fine_word or up_total >= 4)
                move_down = word_down and (not fine_word or down_total >= 4)
                if fine_word and word_up:
                    n["quarters_up"] = up_total & 3
                if fine_word and word_down:
                    n["quarters_down"] = down_total & 3

                # Clear the integrators on a move that reaches a DAC end
                if (move_up and dac + move_size >= 255) or (move_down and dac <= move_size):
                    flush = True

                # After a wake or a band step from a DAC end clear them after a saturated
                # move too, so that they never wind up
                saturated_move = detector and not fine_word and (move_up or move_down)
                if (self.clear_slew and saturated_move and not coast and not self.det_rst
                        and self.fill >= 1):
                    flush = True
                n["slewing"] = int(saturated_move)

                # Clear the remainders on a reversal or a fresh balanced word
                fresh = self.fill >= 2 and not self.det_rst
                if not word_up and (word_down or fresh):
                    n["quarters_up"] = 0
                if not word_down and (word_up or fresh):
                    n["quarters_down"] = 0

                if word_up or word_down:
                    direction = int(word_down) << 1 | int(word_up)
                    n["last_direction"] = direction
                    if (self.last_direction != 0 and self.last_direction != direction
                            and self.reversal_count != 7):
                        n["reversal_count"] = self.reversal_count + 1
                elif fresh and self.reversal_count != 7:
                    # A balanced word counts as a reversal
                    n["reversal_count"] = self.reversal_count + 1
                # A reversal count of zero holds the acquisition gear
                if self.reversals and n["reversal_count"] >= self.reversals:
                    do_track = True
        elif state == TRACK:
            if pattern_slow and band != 0:
                do_search = True
                n["search_next"] = ACQUIRE
            elif pattern_slow or (pattern_fast and recent == 0):
                # A short-line pattern counts only with the last 16 bits all early
                move_size = self.acq_step
                move_up = pattern_slow
                move_down = not pattern_slow
                do_acquire = True
            else:
                n["track_phase"] = (self.track_phase + 1) & 3
                if self.track_phase == 3 and saturated_run:
                    # Step off a saturated word and clear the integrators
                    flush = True
                    n.update(lock_progress=0, saturated_before=1, residue=RESIDUE_HALF)
                    if self.saturated_before:
                        n["lock_q"] = 0
                        do_acquire = True
                    move_size = self.acq_step
                    move_up = bool(newest_one)
                    move_down = not newest_one
                elif self.track_phase == 3 and self.fill == FILL_CYCLES:
                    n["saturated_before"] = 0
                    if in_window:
                        if self.lock_progress != 255:
                            n["lock_progress"] = self.lock_progress + 1
                        if n["lock_progress"] >= self.lock_count:
                            n["lock_q"] = 1
                    else:
                        n["lock_progress"] = 0
                    # Carry the remainder of error * gain / 1024 codes
                    n["residue"] = correction_sum % GAIN_SCALE
                    move_size = 1
                    move_up = correction_sum >= GAIN_SCALE
                    move_down = correction_sum < 0

                    # Leave a DAC end only while lock is low, on an error past it outside
                    # the window or at the window's edge early in a lock count
                    outward = (error > 0 and dac == 255) or (error < 0 and dac == 0)
                    if outward:
                        edge = abs(error) > EDGE_COUNTS and self.lock_progress < EDGE_UPDATES
                        leave = not self.lock_q and (not in_window or edge)
                        move_up = leave and error > 0
                        move_down = leave and error < 0

        # Move the DAC, or step the band at a DAC end
        if move_up:
            if dac == 255:
                if band == 0:
                    do_fail = True
                else:
                    do_change = True
                    n.update(change_band=band - 1, change_dac=255 - self.band_step,
                             change_next=ACQUIRE, clear_slew=1)
            else:
                n["dac"] = 255 if 255 - dac < move_size else dac + move_size
        if move_down:
            if dac == 0:
                if band == 15:
                    do_fail = True
                else:
                    do_change = True
                    n.update(change_band=band + 1, change_dac=self.band_step,
                             change_next=ACQUIRE, clear_slew=1)
            else:
                n["dac"] = 0 if dac < move_size else dac - move_size

        # Start from the control fields
        if do_start:
            n.update(restart_pending=0, calfail=0, codes_valid=0, clear_slew=0)
            if self.preset:
                do_change = True
                if not self.go:
                    following = IDLE
                else:
                    following = TRACK if self.start_tracking else ACQUIRE
                n.update(change_band=self.band_preset, change_dac=self.dac_preset,
                         change_next=following)
            elif self.go:
                do_search = True
                n["search_next"] = TRACK if self.start_tracking else ACQUIRE
            else:
                n["state"] = IDLE

        # Apply the transition, later ones take priority
        if do_track:
            n.update(state=TRACK, track_phase=0, lock_progress=0, saturated_before=0,
                     residue=RESIDUE_HALF, codes_valid=1, clear_slew=0)
        if do_acquire:
            n.update(state=ACQUIRE, last_direction=0, reversal_count=0,
                     quarters_up=ENTRY_QUARTERS, quarters_down=ENTRY_QUARTERS,
                     codes_valid=1)
        if do_change:
            n.update(state=CHANGE, count=0)
        if do_search:
            n.update(state=SEARCH, count=0, band=band, dac=dac, trial_bit=3,
                     trial_nearest=0, trial_end=0, trial_phase=TRIAL_ENTER, codes_valid=0,
                     clear_slew=0)
        if do_fail:
            n.update(state=FAIL, calfail=1)
        if do_standby:
            n.update(state=STANDBY, count=0, recentred=0)

        # Lock lives only inside one tracking run
        if n["state"] != TRACK or state != TRACK:
            n["lock_q"] = 0

        # Register the gates from the next state
        n["gate"] = int(n["state"] in (ACQUIRE, TRACK, IDLE))
        if n["state"] == SEARCH:
            n["det_rst"] = int(n["trial_phase"] in (TRIAL_RESET, TRIAL_ENTER))
        else:
            n["det_rst"] = int(n["state"] not in (ACQUIRE, TRACK) or flush)

        # Tails off while standby is held
        n["tail_en_q"] = int(not (self.stby.q and n["state"] in (STANDBY, SETTLE, FAIL)))

        for name in ("calfail", "codes_valid", "restart_pending", "trial_nearest",
                     "trial_end", "saturated_before", "lock_q", "clear_slew", "recentred"):
            n[name] = int(n[name])
        return n, flag_clear

"""Python logic model against the RTL, code for code"""
import random

import pytest

from ledvern import logicsim
from ledvern.spice import ROOT
from model import logic as logic_model

TESTBENCH = ROOT / "tests" / "logic" / "ledvern_logic_replay_tb.sv"
COMPARED = ("band", "dac", "lock", "calfail", "state", "det_rst", "ph_en", "tail_en",
            "pia", "pib")

# Line seen by the stimulus: D = D0 + band * BAND_PS - dac * DAC_PS
D0 = 477.5
BAND_PS = 48.0
DAC_PS = 0.5
TAU_V = 4.0


class Stimulus:
    """Detector and samplers around the model's codes, with seeded noise."""

    def __init__(self, seed):
        self.random = random.Random(seed)
        self.accumulator = 0.5
        self.period = 500.0
        self.corrupt = 0.0
        self.noise = False
        self.noise_density = 0.5
        self.cycle = 0

    def inputs(self, logic):
        delay = D0 + logic.band * BAND_PS - logic.dac * DAC_PS
        error = delay - self.period
        density = 0.5 if logic.det_rst else min(1.0, max(0.0, 0.5 * (1 + error / TAU_V)))
        dsm = 0
        for bit in range(4):
            self.accumulator += density + self.random.gauss(0.0, 0.05)
            if self.accumulator >= 1.0:
                dsm |= 1 << bit
                self.accumulator -= 1.0
        s6 = 0.8 * self.period < delay <= 1.6 * self.period
        s4 = 4 * self.period / 3 < delay <= 8 * self.period / 3
        s2 = delay > 4 * self.period
        samplers = [int(s2), int(s4), int(s6)]
        if self.noise:
            # Hold a density for about an update, mostly near the lock window's edges
            if self.cycle % 5 == 0:
                edge = 0.25 + self.random.uniform(-0.04, 0.04)
                self.noise_density = self.random.choice(
                    [0.5 - edge, 0.5 + edge, self.random.random()])
            dsm = sum(1 << bit for bit in range(4) if self.random.random() < self.noise_density)
        self.cycle += 1
        if self.random.random() < self.corrupt:
            dsm = self.random.randrange(16)
        if self.random.random() < self.corrupt:
            samplers = [self.random.randrange(2) for _ in range(3)]
        return dsm, samplers


def scenario(seed, cycles, events, registers=None):
    """Run the model closed around the stimulus and record every cycle."""
    logic = logic_model.Logic(registers)
    stimulus = Stimulus(seed)
    chooser = random.Random(seed + 1)
    words, expected = [], []
    stby = 0
    for cycle in range(cycles):
        write, pulse = None, False
        for action in events.get(cycle, ()):
            kind = action[0]
            if kind == "period":
                stimulus.period = action[1]
            elif kind == "write":
                write = action[1:]
            elif kind == "stby":
                stby = action[1]
            elif kind == "pulse":
                pulse = True
            elif kind == "corrupt":
                stimulus.corrupt = action[1]
            elif kind == "noise":
                stimulus.noise = action[1]
        if stimulus.corrupt > 0.0:
            if write is None and chooser.random() < 0.01:
                write = (chooser.choice([0, 1, 2, 3, 4, 5, 7]), chooser.randrange(256))
            if chooser.random() < 0.01:
                stby = 1 - stby
            pulse = pulse or chooser.random() < 0.005

        if write is not None:
            logic.write(*write)
        if pulse:
            logic.standby_pulse()
        dsm, (s2, s4, s6) = stimulus.inputs(logic)
        logic.step(dsm, s2, s4, s6, stby)

        word = dsm | s2 << 4 | s4 << 5 | s6 << 6 | stby << 7 | int(pulse) << 20
        if write is not None:
            word |= 1 << 8 | write[0] << 9 | write[1] << 12
        words.append(word)
        expected.append(tuple(getattr(logic, name) for name in COMPARED))
    return words, expected


def replay(tmp_path, words, registers=None):
    """Run the same inputs through the RTL and read its outputs a cycle."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "stimulus.mem").write_text("".join(f"{word:08x}\n" for word in words))
    registers = registers or {}
    preload = [1 << 8 | registers[address] if address in registers else 0
               for address in range(8)]
    (tmp_path / "preload.mem").write_text("".join(f"{word:03x}\n" for word in preload))
    text = logicsim.run_testbench(TESTBENCH, tmp_path, arguments=[f"+cycles={len(words)}"])
    if "replay done" not in text:
        raise logicsim.LogicError("replay ended early:\n" + text[-2000:])
    rows = []
    for line in text.splitlines():
        if line.startswith("C "):
            values = [int(field) for field in line.split()[1:]]
            cycle, flat = values[0], values[1:]
            if cycle != len(rows):
                raise logicsim.LogicError(f"cycle {cycle} out of order")
            rows.append(tuple(flat[:8]) + (tuple(flat[8:11]), tuple(flat[11:14])))
    if len(rows) != len(words):
        raise logicsim.LogicError(f"read {len(rows)} cycles of {len(words)}")
    return rows


def mismatches(expected, actual):
    found = []
    for cycle, (model_row, rtl_row) in enumerate(zip(expected, actual)):
        for name, model_value, rtl_value in zip(COMPARED, model_row, rtl_row):
            if model_value != rtl_value:
                found.append(f"cycle {cycle}: {name} model {model_value} RTL {rtl_value}")
    return found


def compare(tmp_path, seed, cycles, events, registers=None):
    words, expected = scenario(seed, cycles, events, registers)
    print(f"replaying {cycles} cycles in Icarus")
    actual = replay(tmp_path, words, registers)
    found = mismatches(expected, actual)
    print(f"{len(found)} mismatches")
    assert not found, "\n".join(found[:20])
    return expected


def events_of(*timed):
    events = {}
    for cycle, action in timed:
        events.setdefault(cycle, []).append(action)
    return events


MODE_EVENTS = events_of(
    (700, ("period", 416.7)),
    (1400, ("write", 0, 3)), (1401, ("write", 1, 140)), (1402, ("write", 4, 8)),
    (1403, ("write", 7, 0xC7)), (1400, ("period", 500.0)),
    (2100, ("stby", 1)), (2160, ("period", 490.0)), (2200, ("stby", 0)),
    (2500, ("pulse",)),
    (2700, ("write", 0, 5)), (2701, ("write", 1, 250)), (2702, ("write", 7, 0xC3)),
    (2700, ("period", 582.5)),
    (3300, ("write", 5, 0x4B)), (3301, ("write", 7, 0xC1)), (3300, ("period", 520.0)),
    (3500, ("write", 2, 30)), (3500, ("write", 3, 9)),
    (4000, ("period", 1400.0)), (4001, ("write", 7, 0xC1)),
    (4500, ("stby", 1)), (4560, ("stby", 0)),
    (4800, ("period", 300.0)), (4801, ("write", 7, 0xC1)),
    (5600, ("period", 500.0)), (5601, ("write", 7, 0xC1)),
    (6400, ("corrupt", 0.2)),
    (9000, ("corrupt", 0.0)), (9000, ("stby", 0)), (9000, ("period", 500.0)),
    (9001, ("write", 0, 1)), (9002, ("write", 1, 51)), (9003, ("write", 4, 2)),
    (9004, ("write", 7, 0xC7)), (9100, ("noise", True)))


def test_model_follows_rtl_through_the_modes(tmp_path):
    expected = compare(tmp_path, 11, 12000, MODE_EVENTS)

    # Check the run reached the modes it was meant to
    states = {row[COMPARED.index("state")] for row in expected}
    assert {logic_model.SEARCH, logic_model.CHANGE, logic_model.ACQUIRE, logic_model.TRACK,
            logic_model.STANDBY, logic_model.FAIL} <= states
    assert any(row[COMPARED.index("lock")] for row in expected)


def test_model_follows_rtl_from_preset_registers(tmp_path):
    registers = {0: 3, 1: 140, 4: 8, 7: 0xC7}
    events = events_of((0, ("stby", 1)), (30, ("stby", 0)), (300, ("corrupt", 0.3)))
    compare(tmp_path, 5, 1200, events, registers)


def test_mismatch_is_reported():
    expected = [(1, 2, 0, 0, 5, 0, 1, 1, (0, 0, 0), (0, 0, 0))]
    actual = [(1, 3, 0, 0, 5, 0, 1, 1, (0, 0, 0), (0, 0, 0))]
    assert mismatches(expected, actual) == ["cycle 0: dac model 2 RTL 3"]
    assert mismatches(expected, expected) == []


def test_replay_of_missing_cycles_fails(tmp_path):
    with pytest.raises(logicsim.LogicError):
        replay(tmp_path, [])


def test_model_rejects_garbled_input():
    logic = logic_model.Logic()
    with pytest.raises(ValueError):
        logic.step(16, 0, 0, 1)
    with pytest.raises(ValueError):
        logic.write(8, 0)
    with pytest.raises(ValueError):
        logic_model.Logic({6: 1})


def test_model_gear_settings_and_bit_order():
    assert logic_model.tracking_codes_per_count() == pytest.approx(6 / 1024, abs=1e-9)
    assert logic_model.tracking_codes_per_count({5: 0x8B}) == pytest.approx(3 / 1024, abs=1e-9)
    assert logic_model.acquisition_step() == 2
    assert logic_model.acquisition_step({5: 0x98}) == 8
    assert logic_model.sinc2(0xFFFFFFFF) == 256
    assert logic_model.sinc2(1 << 15) == 16
    assert logic_model.sinc2(1 << 16) == 15

    # dsm bit 3 is the newest decision and lands at the bottom of the history
    logic = logic_model.Logic()
    logic.step(0b1000, 0, 0, 1)
    assert logic.history == 1
    logic.step(0b0001, 0, 0, 1)
    assert logic.history == 0b10000 | 0b1000


def test_zero_reversals_hold_the_acquisition_gear(tmp_path):
    # Preset at zero error, where every word is balanced
    registers = {0: 1, 1: 51, 7: 0xC3}
    held = compare(tmp_path / "held", 3, 600, {}, {**registers, 5: 0x0E})
    states = [row[COMPARED.index("state")] for row in held]
    assert states[-1] == logic_model.ACQUIRE
    assert logic_model.TRACK not in states

    # The reset count of four reversals moves on to tracking
    leaves = compare(tmp_path / "leaves", 3, 600, {}, registers)
    assert leaves[-1][COMPARED.index("state")] == logic_model.TRACK


WORDS = {0: 0b0000, 1: 0b0100, 2: 0b0101, 3: 0b1101, 4: 0b1111}


def entered_acquisition(registers=None, band=8, code=100):
    """The model preset to a band and DAC code, on its first edge in acquisition."""
    logic = logic_model.Logic({0: band, 1: code, 5: 0x0E, 7: 0xC3, **(registers or {})})
    for _ in range(40):
        logic.step(WORDS[2], 0, 0, 1)
        if logic.state == logic_model.ACQUIRE:
            return logic
    raise AssertionError("the preset never reached acquisition")


def held_acquisition(registers=None, band=8, code=100):
    """The same, after four balanced words, which clear the counts that a run starts with."""
    logic = entered_acquisition(registers, band, code)
    for _ in range(4):
        logic.step(WORDS[2], 0, 0, 1)
    assert logic.quarters_up == logic.quarters_down == 0
    return logic


def moves(logic, ones, s6=1):
    """DAC move on each word of the given counts of ones."""
    found = []
    for count in ones:
        before = logic.dac
        logic.step(WORDS[count], 0, 0, s6)
        found.append(logic.dac - before)
    return found


def test_acquisition_word_is_worth_a_quarter_code_in_every_band():
    assert [logic_model.acquisition_quarters(band) for band in (0, 7, 8, 15)] == [1, 1, 1, 1]
    assert logic_model.acquisition_fraction(9) == 0.25
    with pytest.raises(ValueError):
        logic_model.acquisition_quarters(16)


def test_acquisition_moves_a_fraction_of_a_code_on_one_or_three_ones():
    # A quarter code in every band, so the fourth word of three ones moves one code
    for band in (0, 7, 8, 15):
        assert moves(held_acquisition(band=band), [3] * 8) == [0, 0, 0, 1, 0, 0, 0, 1]
        assert moves(held_acquisition(band=band), [1] * 4) == [0, 0, 0, -1]

    # A balanced word or a reversal clears the remainder
    assert moves(held_acquisition(band=7), [3, 3, 3, 2, 3, 3, 3, 3]) == [0] * 7 + [1]
    assert moves(held_acquisition(band=7), [1, 3, 1, 3, 1, 3]) == [0] * 6

    # No or four ones take the gear's step and keep the remainder of that direction
    assert moves(held_acquisition(band=7), [3, 3, 3, 4, 3]) == [0, 0, 0, 2, 1]
    assert moves(held_acquisition({5: 0x16}, band=7), [4, 0, 1, 1, 1, 1]) == [4, -4, 0, 0, 0, -1]


def test_acquisition_run_starts_at_three_quarters_of_a_code():
    # The two words filled during the detector reset keep the counts, and the first
    # fresh word of one or three ones moves the DAC
    assert moves(entered_acquisition(band=8), [2, 2, 1, 1, 1, 1, 1, 1]) == [0, 0, -1, 0, 0, 0, -1, 0]
    assert moves(entered_acquisition(band=7), [2, 2, 3, 3, 3]) == [0, 0, 1, 0, 0]

    # A fresh balanced word clears them
    assert moves(entered_acquisition(band=8), [2, 2, 2, 3, 3, 3, 3]) == [0, 0, 0, 0, 0, 0, 1]


def test_fine_words_never_step_the_band_at_a_dac_end():
    # A word of three ones at the top holds, and four words of four ones step the band
    logic = held_acquisition(band=7, code=255)
    assert moves(logic, [3, 3, 3, 3]) == [0, 0, 0, 0]
    assert logic.band == 7 and logic.state == logic_model.ACQUIRE
    assert moves(logic, [4, 4, 4]) == [0, 0, 0] and logic.state == logic_model.ACQUIRE
    logic.step(WORDS[4], 0, 0, 1)
    assert logic.state == logic_model.CHANGE

    # The same at the bottom with one and no ones
    logic = held_acquisition(band=7, code=0)
    assert moves(logic, [1, 1, 1, 1]) == [0, 0, 0, 0]
    assert logic.state == logic_model.ACQUIRE
    assert moves(logic, [0, 0, 0]) == [0, 0, 0] and logic.state == logic_model.ACQUIRE
    logic.step(WORDS[0], 0, 0, 1)
    assert logic.state == logic_model.CHANGE

    # With the reset gear the held words count as balanced and hand over to tracking
    logic = logic_model.Logic({0: 7, 1: 255, 7: 0xC3})
    for _ in range(40):
        logic.step(WORDS[3], 0, 0, 1)
        if logic.state == logic_model.TRACK:
            break
    assert logic.state == logic_model.TRACK and logic.band == 7 and logic.dac == 255


def test_saturated_words_step_the_band_at_a_dac_end_only_in_a_run():
    # Sixteen bits on one side step the band: four words of no ones at the bottom
    logic = held_acquisition(band=7, code=0)
    assert moves(logic, [0, 0, 0]) == [0, 0, 0]
    logic.step(WORDS[0], 0, 0, 1)
    assert logic.state == logic_model.CHANGE and logic.change_band == 8

    # A word of one one breaks the run, and the count starts again
    logic = held_acquisition(band=7, code=0)
    assert moves(logic, [0, 0, 0, 1, 0, 0, 0]) == [0] * 7
    assert logic.state == logic_model.ACQUIRE and logic.band == 7
    logic.step(WORDS[0], 0, 0, 1)
    assert logic.state == logic_model.CHANGE and logic.change_band == 8

    # At the top, four ones; words of no ones there move the DAC down at once
    logic = held_acquisition(band=7, code=255)
    assert moves(logic, [4, 4, 4, 0]) == [0, 0, 0, -2]
    logic = held_acquisition(band=7, code=255)
    assert moves(logic, [4, 4, 4]) == [0, 0, 0]
    logic.step(WORDS[4], 0, 0, 1)
    assert logic.state == logic_model.CHANGE and logic.change_band == 6

    # With the reset gear the words read as balanced hand the loop over to tracking
    # first, and its saturated update steps the band
    logic = entered_acquisition({5: 0x8E}, band=7, code=0)
    states = []
    for _ in range(10):
        logic.step(WORDS[0], 0, 0, 1)
        states.append(logic.state)
    assert states == [logic_model.ACQUIRE] * 5 + [logic_model.TRACK] * 4 + [logic_model.CHANGE]
    assert logic.change_band == 8


def test_move_onto_a_dac_end_clears_the_integrators():
    # Two codes from the bottom a word of no ones reaches the end and sets det_rst for a cycle
    logic = held_acquisition(band=7, code=2)
    logic.step(WORDS[0], 0, 0, 1)
    assert logic.dac == 0 and logic.det_rst == 1
    logic.step(WORDS[2], 0, 0, 1)
    assert logic.det_rst == 0 and logic.fill == 0

    # Three codes from it the move stops short and the integrators keep running
    logic = held_acquisition(band=7, code=3)
    logic.step(WORDS[0], 0, 0, 1)
    assert logic.dac == 1 and logic.det_rst == 0

    # The run that walked it in does not count until seven words after the clear
    logic = held_acquisition(band=7, code=2)
    states = []
    for _ in range(9):
        logic.step(WORDS[0], 0, 0, 1)
        states.append(logic.state)
    assert states == [logic_model.ACQUIRE] * 8 + [logic_model.CHANGE]

    # A fine word that moves the DAC onto the top clears them too
    logic = held_acquisition(band=7, code=254)
    assert moves(logic, [3, 3, 3]) == [0, 0, 0] and logic.det_rst == 0
    logic.step(WORDS[3], 0, 0, 1)
    assert logic.dac == 255 and logic.det_rst == 1


def woken(band, code, words_in_standby=2, gear=0x8E, pulse=False):
    """The model locked at a band and code in tracking, put in standby, on its first edge awake.

    With pulse, standby is a stby pulse between two edges, which never stops the
    line, so a code near a DAC end stays where it was.
    """
    logic = logic_model.Logic({0: band, 1: code, 4: 4, 5: gear, 7: 0xC7})
    for _ in range(80):
        logic.step(WORDS[2], 0, 0, 1)
    assert logic.lock and (logic.band, logic.dac) == (band, code)
    if pulse:
        logic.standby_pulse()
        for _ in range(3):
            logic.step(WORDS[words_in_standby], 0, 0, 1)
    else:
        for _ in range(8):
            logic.step(WORDS[words_in_standby], 0, 0, 1, stby=1)
    assert logic.state == logic_model.STANDBY
    for _ in range(20):
        logic.step(WORDS[2], 0, 0, 1)
        if logic.state == logic_model.ACQUIRE:
            return logic
    raise AssertionError("no wake into acquisition")


def test_wake_at_a_dac_end_holds_the_band_on_start_up_words():
    # Words of no ones between words of one one, as the integrators give soon after
    # a wake for an error inside the lock window, never step the band. A stby pulse
    # keeps the codes at the end.
    for band, code, sparse, saturated in ((7, 0, 1, 0), (7, 255, 3, 4)):
        logic = woken(band, code, pulse=True)
        for index in range(40):
            logic.step(WORDS[saturated if index % 2 == 0 else sparse], 0, 0, 1)
            assert logic.band == band and logic.dac == code
            assert logic.state in (logic_model.ACQUIRE, logic_model.TRACK)
            if logic.state == logic_model.TRACK:
                break
        assert logic.state == logic_model.TRACK


def test_wake_at_a_dac_end_steps_the_band_on_sixteen_fresh_bits():
    # Every word from the wake on is saturated. A run counts only once none of its
    # four words is among the first three after the detector reset, so with the
    # acquisition gear held the seventh word steps the band and none before it.
    for band, code, word, step in ((7, 0, 0, 8), (7, 255, 4, 6)):
        logic = woken(band, code, gear=0x0E, pulse=True)
        states = []
        for _ in range(8):
            logic.step(WORDS[word], 0, 0, 1)
            states.append(logic.state)
        assert states[:6] == [logic_model.ACQUIRE] * 6
        assert states[6] == logic_model.CHANGE and logic.change_band == step
        assert logic.dac == code

    # With the reset gear four of them read as balanced and hand the loop to
    # tracking, whose saturated update on the tenth word steps the band
    for band, code, word, step in ((7, 0, 0, 8), (7, 255, 4, 6)):
        logic = woken(band, code, pulse=True)
        states = []
        for _ in range(10):
            logic.step(WORDS[word], 0, 0, 1)
            states.append(logic.state)
        assert states == [logic_model.ACQUIRE] * 5 + [logic_model.TRACK] * 4 + [logic_model.CHANGE]
        assert logic.change_band == step and logic.dac == code


def test_recentred_codes_known_answers():
    # Within 16 codes of the top the band below takes the code one band step lower
    assert logic_model.recentred_codes(7, 255, 44) == (6, 211)
    assert logic_model.recentred_codes(7, 252, 44) == (6, 208)
    assert logic_model.recentred_codes(7, 239, 44) == (6, 195)
    assert logic_model.recentred_codes(7, 238, 44) == (7, 238)

    # Within 16 of the bottom the band above takes the code one band step higher
    assert logic_model.recentred_codes(7, 0, 44) == (8, 44)
    assert logic_model.recentred_codes(7, 3, 44) == (8, 47)
    assert logic_model.recentred_codes(7, 16, 44) == (8, 60)
    assert logic_model.recentred_codes(7, 17, 44) == (7, 17)
    assert logic_model.recentred_codes(7, 128, 44) == (7, 128)

    # The end bands have no neighbour past the end, so they keep their codes
    assert logic_model.recentred_codes(0, 252, 44) == (0, 252)
    assert logic_model.recentred_codes(15, 3, 44) == (15, 3)
    assert logic_model.recentred_codes(0, 3, 44) == (1, 47)
    assert logic_model.recentred_codes(15, 252, 44) == (14, 208)

    # Fields out of range fail
    for band, dac, step in ((16, 3, 44), (7, 256, 44), (7, -1, 44), (7, 3, 128)):
        with pytest.raises(ValueError):
            logic_model.recentred_codes(band, dac, step)


def standby_codes(band, code, control=0xC7, held=40, pulse=False):
    """Lock at a band and code, enter standby and wake; the codes and outputs of each edge.

    Returns rows of (band, dac, state, tail_en, ph_en) from the first standby
    word, and the logic on its first edge in acquisition.
    """
    logic = logic_model.Logic({0: band, 1: code, 4: 4, 7: control})
    for _ in range(80):
        logic.step(WORDS[2], 0, 0, 1)
    assert logic.lock and (logic.band, logic.dac) == (band, code)
    rows = []
    if pulse:
        logic.standby_pulse()
    for index in range(held + 20):
        logic.step(WORDS[2], 0, 0, 1, stby=int(index < held and not pulse))
        rows.append((logic.band, logic.dac, logic.state, logic.tail_en, logic.ph_en))
        if logic.state == logic_model.ACQUIRE:
            return rows, logic
    raise AssertionError("no wake into acquisition")


def test_standby_recentres_a_code_near_a_dac_end_with_the_line_stopped():
    # Band step 96 (control 0xC7): DAC 3 goes to band 8 at 99, DAC 252 to band 6 at 156
    for band, code, moved in ((7, 3, (8, 99)), (7, 252, (6, 156))):
        rows, logic = standby_codes(band, code)
        change = next(index for index, row in enumerate(rows) if row[:2] != (band, code))
        print(f"band {band} DAC {code}: moved to {rows[change][:2]} on standby edge {change}")

        # Gated, then stopped, then moved, and held until the wake
        assert change == 3
        assert rows[change - 1][2:] == (logic_model.STANDBY, 0, 0)
        assert rows[change][:2] == moved and rows[change][2:] == (logic_model.STANDBY, 0, 0)
        assert {row[:2] for row in rows[change:]} == {moved}
        assert (logic.band, logic.dac) == moved and logic.clear_slew

    # A stby that falls on the edge that takes standby, as when clk_in stops there and
    # stby falls before it returns, still moves the codes before the tails come back.
    # One that falls an edge earlier lets the tails off for one cycle and keeps them.
    for held, moved in ((3, (8, 99)), (2, (8, 99)), (1, (7, 3))):
        rows, logic = standby_codes(7, 3, held=held)
        assert rows[2][2:4] == (logic_model.STANDBY, 0)
        assert rows[3][:2] == moved and (logic.band, logic.dac) == moved
        if moved != (7, 3):
            assert rows[3][3] == 0

    # Codes outside the span, end bands and a stby pulse keep their codes
    for band, code, pulse in ((7, 17, False), (7, 238, False), (15, 3, False), (0, 252, False),
                              (7, 3, True), (7, 252, True)):
        rows, logic = standby_codes(band, code, pulse=pulse)
        assert {row[:2] for row in rows} == {(band, code)}
        assert (logic.band, logic.dac) == (band, code)


def test_standby_recentres_once():
    # With a band step of 8 codes DAC 3 moves to 11 in band 8, still inside the span,
    # and stays there through a long standby and a second stby during the wake count
    control = 2 << 3 | 0b111
    rows, logic = standby_codes(7, 3, control=control, held=60)
    assert {row[:2] for row in rows[4:]} == {(8, 11)}
    logic = logic_model.Logic({0: 7, 1: 3, 4: 4, 7: control})
    for _ in range(80):
        logic.step(WORDS[2], 0, 0, 1)
    seen = set()
    for level in [1] * 10 + [0] * 2 + [1] * 20 + [0] * 10:
        logic.step(WORDS[2], 0, 0, 1, stby=level)
        seen.add((logic.band, logic.dac))
    assert seen == {(7, 3), (8, 11)} and (logic.band, logic.dac) == (8, 11)


@pytest.mark.parametrize("band, code, moved", [(7, 3, (8, 99)), (7, 252, (6, 156)),
                                               (15, 3, (15, 3)), (0, 252, (0, 252))])
def test_standby_recentring_matches_rtl(tmp_path, band, code, moved):
    # Standby at DAC 3 and 252, the wake on word 93, then balanced words to lock
    registers, sequence = raw_wake_script(code, [WORDS[2]] * 60, band=band)
    rows = replayed(tmp_path, registers, sequence, f"standby at band {band}, DAC {code}")
    bands, codes = column(rows, "band"), column(rows, "dac")
    tails, enables = column(rows, "tail_en"), column(rows, "ph_en")
    assert (bands[79], codes[79]) == (band, code)
    for index in range(80, len(rows)):
        if (bands[index], codes[index]) != (bands[index - 1], codes[index - 1]):
            assert tails[index - 1] == 0 and enables[index - 1] == 0 and tails[index] == 0
    assert column(rows, "state")[93] == logic_model.ACQUIRE
    assert (bands[93], codes[93]) == moved
    assert set(zip(bands[93:], codes[93:])) == {moved} and column(rows, "lock")[-1] == 1


@pytest.mark.parametrize("held, moved", [(1, (7, 3)), (2, (8, 99))])
def test_short_standby_matches_rtl(tmp_path, held, moved):
    # stby held for one or two words at DAC 3: only the longer one keeps the line
    # stopped long enough for the move, which comes with the tails still off
    sequence = ([(WORDS[2], 1, 0)] * 80 + [(WORDS[2], 1, 1)] * held
                + [(WORDS[2], 1, 0)] * 40)
    rows = replayed(tmp_path, {0: 7, 1: 3, 4: 4, 7: 0xC7}, sequence, f"stby for {held} words")
    codes = list(zip(column(rows, "band"), column(rows, "dac")))
    tails = column(rows, "tail_en")
    assert codes[79] == (7, 3) and codes[-1] == moved and set(codes[80:]) == {(7, 3), moved}
    if moved != (7, 3):
        change = codes.index(moved)
        assert tails[change - 1] == tails[change] == 0


def tracking_at_top(words):
    """The model preset in tracking at band 7, DAC 255, fed the given words in turn."""
    logic = logic_model.Logic({0: 7, 1: 255, 4: 4, 7: 0xC7})
    tracked = locked = False
    for index in range(300):
        logic.step(words[index % len(words)], 0, 0, 1)
        tracked = tracked or logic.state == logic_model.TRACK
        locked = locked or bool(logic.lock)
        if tracked and logic.state == logic_model.CHANGE:
            break
    return logic, locked


def test_tracking_holds_a_dac_end_inside_the_window():
    # Words of three and two ones put the sinc2 error at +32, inside the window of 64
    logic, locked = tracking_at_top([WORDS[3], WORDS[2]])
    assert logic.state == logic_model.TRACK and logic.band == 7 and logic.dac == 255 and locked

    # Words of three ones put it at +64, outside, so the band steps
    logic, _ = tracking_at_top([WORDS[3]])
    assert logic.state == logic_model.CHANGE and logic.band == 7
    assert logic.change_band == 6


def test_locked_loop_steps_the_band_at_a_dac_end_only_on_a_saturated_update(tmp_path):
    # Lock at the top inside the window, then put the error at +64 counts, outside
    # the window but unsaturated, and last saturate it
    registers = {0: 7, 1: 255, 4: 4, 7: 0xC7}
    words = [WORDS[count] | 1 << 6 for count in [3, 2] * 60 + [3] * 200 + [4] * 12]
    logic = logic_model.Logic(registers)
    expected = []
    for word in words:
        logic.step(word & 15, 0, 0, 1)
        expected.append(tuple(getattr(logic, name) for name in COMPARED))
    print(f"replaying {len(words)} words in Icarus")
    found = mismatches(expected, replay(tmp_path, words, registers))
    assert not found, "\n".join(found[:20])

    # Locked before the words of three ones, held through them, and stepped by the run
    states = [row[COMPARED.index("state")] for row in expected]
    bands = [row[COMPARED.index("band")] for row in expected]
    locks = [row[COMPARED.index("lock")] for row in expected]
    assert locks[119] == 1
    assert set(bands[120:320]) == {7} and set(locks[120:320]) == {1}
    assert states.index(logic_model.CHANGE, 120) > 320 and bands[-1] == 6


def density_words(density, count):
    """dsm words of a first-order modulator at a density of ones (bit 0 the oldest)."""
    total = 0.5
    words = []
    for _ in range(count):
        word = 0
        for bit in range(4):
            total += density
            if total >= 1.0:
                word |= 1 << bit
                total -= 1.0
        words.append(word)
    return words


def tracking_at_end(code, words):
    """The model preset in tracking at band 7 and a DAC end with the reset lock count of 16.

    Returns the logic after the words or after its first band change from tracking, the
    sinc2 error read at each update, and the cycles of the first lock and of that change.
    """
    logic = logic_model.Logic({0: 7, 1: code, 7: 0xC7})
    errors, locked, changed = [], None, None
    tracked = False
    for cycle, word in enumerate(words):
        updating = (logic.state == logic_model.TRACK and logic.track_phase == 3
                    and logic.fill == logic_model.FILL_CYCLES)
        logic.step(word, 0, 0, 1)
        if updating:
            errors.append(logic_model.sinc2(logic.history) - logic_model.DAC_MID)
        if logic.lock and locked is None:
            locked = cycle
        tracked = tracked or logic.state == logic_model.TRACK
        if tracked and logic.state == logic_model.CHANGE:
            changed = cycle
            break
    return logic, errors, locked, changed


def test_dac_end_steps_the_band_at_the_window_edge_early_in_a_lock_count():
    # A density of 0.742 reads 61 counts, past 15/16 of the window of 64, so the
    # first update steps the band, away from the end the error points past
    for code, density, band in ((255, 0.742, 6), (0, 0.258, 8)):
        logic, errors, locked, changed = tracking_at_end(code, density_words(density, 200))
        assert [abs(error) for error in errors] == [61]
        assert locked is None and changed == 33 and logic.change_band == band

    # At 0.733 it reads 58 to 60, so the end holds and the loop locks there
    for code, density in ((255, 0.733), (0, 0.267)):
        logic, errors, locked, changed = tracking_at_end(code, density_words(density, 200))
        assert {abs(error) for error in errors} == {58, 59, 60}
        assert changed is None and locked == 93
        assert logic.lock and (logic.band, logic.dac) == (7, code)

    # After four updates inside 15/16 of the window, reads of 61 to 63 hold the end too
    for code, inside, edge in ((255, 0.72, 0.742), (0, 0.28, 0.258)):
        logic, errors, locked, changed = tracking_at_end(
            code, density_words(inside, 48) + density_words(edge, 200))
        assert max(abs(error) for error in errors[:4]) <= 60
        assert {abs(error) for error in errors[6:16]} == {61, 62, 63}
        assert changed is None and locked == 93 and (logic.band, logic.dac) == (7, code)


def slew(logic, count, word=WORDS[0]):
    """DAC move and det_rst after each of count words."""
    rows = []
    for _ in range(count):
        before = logic.dac
        logic.step(word, 0, 0, 1)
        rows.append((logic.dac - before, logic.det_rst))
    return rows


def test_slew_after_a_wake_clears_the_integrators_every_third_cycle():
    # A move on a fresh saturated word clears them, the next word was decided before
    # the clear and moves again, and the word filled during it repeats the move
    for gear in (0x8E, 0x0E):
        logic = woken(7, 128, gear=gear)
        rows = slew(logic, 12)
        assert [move for move, _ in rows] == [-2] * 12
        assert [reset for _, reset in rows] == [0, 1, 0] * 4

    # With the gear held the run keeps clearing them, and tracking ends it
    for _ in range(8):
        logic.step(WORDS[2], 0, 0, 1)
    assert logic.state == logic_model.ACQUIRE and logic.clear_slew
    logic = woken(7, 128)
    slew(logic, 6)
    for _ in range(8):
        logic.step(WORDS[2], 0, 0, 1)
    assert logic.state == logic_model.TRACK and not logic.clear_slew

    # The same words from a preset run the integrators through
    rows = slew(held_acquisition(band=7, code=128), 12)
    assert rows == [(-2, 0)] * 12

    # The move onto the bottom clears them and the word filled then stays at the end
    logic = woken(7, 9, pulse=True)
    rows = slew(logic, 8)
    assert [move for move, _ in rows] == [-2, -2, -2, -2, -1, 0, 0, 0]
    assert [reset for _, reset in rows] == [0, 1, 0, 0, 1, 0, 0, 0]
    assert logic.dac == 0 and logic.band == 7 and logic.state == logic_model.ACQUIRE


def test_slew_after_a_band_step_from_a_dac_end_clears_the_integrators():
    # Walk into the bottom with the gear held, confirm the end and step to band 8
    logic = held_acquisition(band=7, code=2)
    for _ in range(20):
        logic.step(WORDS[0], 0, 0, 1)
        if logic.state == logic_model.CHANGE:
            break
    assert logic.state == logic_model.CHANGE and logic.change_band == 8 and logic.clear_slew
    while logic.state != logic_model.ACQUIRE:
        logic.step(WORDS[2], 0, 0, 1)
    assert (logic.band, logic.dac) == (8, logic.band_step)

    # The word filled during the change moves without a clear, since no bit of it was
    # decided after the reset, and from the first fresh word on every third cycle clears
    rows = slew(logic, 14, WORDS[4])
    assert [move for move, _ in rows] == [2] * 14
    assert [reset for _, reset in rows] == [0] + [1, 0, 0] * 4 + [1]


def circuit_slew(lose, count=12, error=-20e-12):
    """A wake at band 7, DAC 128 with words handed over as ldv_des4 does (Handover).

    The detector sees a constant error of error seconds, saturated, so its
    decisions are all 0 except while det_rst holds it, when they alternate. With
    lose, the decision just after each edge that raises det_rst is a reset
    decision. Returns (word in time order, DAC move, det_rst) for each word.
    """
    from model.detector import Detector
    from model.loop import Handover

    logic = woken(7, 128)
    detector = Detector(4e-12)
    handover = Handover(lose_at_reset=lose)
    handover.edge(logic.det_rst, detector)
    rows = []
    for _ in range(count):
        bits = [detector.step(error, reset=bool(logic.det_rst)) for _ in range(4)]
        word = handover.push(bits)
        before = logic.dac
        logic.step(word, 0, 0, 1)
        handover.edge(logic.det_rst, detector)
        rows.append(([word >> bit & 1 for bit in range(4)], logic.dac - before, logic.det_rst))
    return rows


def test_slew_repeats_its_move_on_the_words_around_each_clear():
    # Kept: the word taken with det_rst high holds two decisions from before the
    # clear and two reset ones (one one), and the word after it two reset and two
    # fresh ones (one one). Read, each would move a quarter code; in a slew both
    # repeat the move of the word that set det_rst.
    kept = circuit_slew(lose=False)
    assert [word for word, _, _ in kept[1:4]] == [[0, 0, 0, 0], [0, 0, 1, 0], [1, 0, 0, 0]]
    assert [move for _, move, _ in kept] == [-1] + [-2] * 11
    assert [reset for _, _, reset in kept] == [0, 1, 0] * 4

    # Lost: the second decision of the det_rst word is a reset decision too, which
    # makes it balanced, and the word after follows the detector's changed feedback.
    # The slew is the same.
    lost = circuit_slew(lose=True)
    assert [word for word, _, _ in lost[1:4]] == [[0, 0, 0, 0], [0, 1, 0, 1], [0, 1, 0, 0]]
    assert [row[1:] for row in lost] == [row[1:] for row in kept]


def test_word_taken_with_det_rst_high_holds_outside_a_slew():
    # A fine move onto the top clears the integrators. The word taken with det_rst
    # high then moves nothing even when saturated, and the word after it is read.
    logic = held_acquisition(band=7, code=254)
    assert moves(logic, [3, 3, 3, 3, 0, 0, 0]) == [0, 0, 0, 1, 0, -2, -2]

    # Balanced, the word taken with det_rst high counts no reversal, and neither do
    # the first two words after it
    logic = held_acquisition({5: 0xEE}, band=7, code=254)
    assert moves(logic, [3, 3, 3, 3]) == [0, 0, 0, 1] and logic.det_rst == 1
    counts = []
    for _ in range(5):
        logic.step(WORDS[2], 0, 0, 1)
        counts.append(logic.reversal_count)
    assert counts == [2, 2, 2, 3, 4]


def test_short_pattern_defers_to_the_detector():
    # In acquisition, words of three ones move up under a short-line pattern
    logic = held_acquisition(band=7)
    assert sum(moves(logic, [3] * 8, s6=0)) == 2
    assert logic.state == logic_model.ACQUIRE

    # In tracking, balanced words keep the gear under a short-line pattern
    logic = logic_model.Logic({0: 8, 1: 100, 7: 0xC7})
    for _ in range(60):
        logic.step(WORDS[2], 0, 0, 0)
    assert logic.state == logic_model.TRACK

    # Sixteen early bits in a row hand over to acquisition with a step down
    states = []
    for _ in range(6):
        logic.step(WORDS[0], 0, 0, 0)
        states.append(logic.state)
    assert states[:3] == [logic_model.TRACK] * 3 and logic.state == logic_model.ACQUIRE


SCRIPTS = {
    "upper band": ({0: 8, 1: 100, 5: 0x0E, 7: 0xC3},
                   [(2, 1)] * 40 + [(count, 1) for count in (3, 3, 3, 3, 2, 3, 1, 1, 1, 3, 4, 3, 0, 1, 1, 2)]
                   + [(3, 0)] * 3 + [(3, 1)] * 6 + [(1, 1), (3, 1), (4, 1), (1, 1), (1, 1), (0, 1)]),
    "lower band": ({0: 7, 1: 100, 5: 0x0E, 7: 0xC3},
                   [(2, 1)] * 40 + [(count, 1) for count in (3, 3, 3, 3, 2, 3, 1, 1, 1, 3, 4, 3, 0, 1, 1, 2)]
                   + [(3, 0)] * 6 + [(1, 0)] * 4 + [(0, 0)] * 3),
    "entry": ({0: 8, 1: 100, 5: 0x0E, 7: 0xC3},
              [(2, 1)] * 20 + [(count, 1) for count in (2, 1, 2, 1, 1, 3, 1, 1, 2, 2, 3, 3, 3, 1)]
              + [(2, 1)] * 4 + [(1, 1)] * 5 + [(0, 0), (2, 0)] * 3),
    "top end": ({0: 7, 1: 253, 7: 0xC3},
                [(2, 1)] * 12 + [(3, 1)] * 40 + [(4, 1)] * 3 + [(2, 1)] * 20),
    "bottom end": ({0: 7, 1: 2, 4: 4, 7: 0xC7},
                   [(2, 1)] * 12 + [(1, 1), (2, 1)] * 80 + [(1, 1)] * 40 + [(2, 1)] * 10
                   + [(2, 0)] * 40 + [(0, 0)] * 8),
}


@pytest.mark.parametrize("name", SCRIPTS)
def test_acquisition_rules_match_rtl(tmp_path, name):
    registers, sequence = SCRIPTS[name]
    logic = logic_model.Logic(registers)
    words, expected = [], []
    for count, s6 in sequence:
        logic.step(WORDS[count], 0, 0, s6)
        words.append(WORDS[count] | s6 << 6)
        expected.append(tuple(getattr(logic, name) for name in COMPARED))
    print(f"replaying {len(words)} scripted words ({name}) in Icarus")
    found = mismatches(expected, replay(tmp_path, words, registers))
    assert not found, "\n".join(found[:20])
    codes = {row[COMPARED.index("dac")] for row in expected}
    assert len(codes) > 3


# A stby column value for a stby pulse between two edges
PULSE = 2


def wake_script(code, after, pulse=False, band=7):
    """Lock at a band and DAC code in tracking, standby, a wake on word 93 and then the given words.

    Standby is stby held for 8 words, or with pulse a stby pulse, which never
    stops the line and so keeps a code near a DAC end where it was.
    """
    standby = [(2, 1, 0)] * 7 + [(2, 1, PULSE)] if pulse else [(2, 1, 1)] * 8
    return ({0: band, 1: code, 4: 4, 7: 0xC7},
            [(2, 1, 0)] * 80 + standby + [(2, 1, 0)] * 5 + [(count, 1, 0) for count in after])


def scripted(logic, dsm, s6, stby):
    """Step the model on one scripted word and return the replay's stimulus word."""
    if stby == PULSE:
        logic.standby_pulse()
    level = int(stby == 1)
    logic.step(dsm, 0, 0, s6, level)
    return dsm | s6 << 6 | level << 7 | int(stby == PULSE) << 20


# Scripted words with the cycle of the band change that each must give, or None
WAKE_SCRIPTS = {
    "bottom, start-up words": (wake_script(0, [0, 0, 1, 2, 0, 1, 2] + [2, 1] * 30, pulse=True), None),
    "bottom, saturated": (wake_script(0, [0] * 12, pulse=True), 93 + 10),
    "top, start-up words": (wake_script(255, [4, 4, 3, 2, 4, 3, 2] + [2, 3] * 30, pulse=True), None),
    "walk into the top": (({0: 7, 1: 245, 5: 0x0E, 7: 0xC3}, [(2, 1, 0)] * 30 + [(4, 1, 0)] * 20),
                          34 + 8),
    "top, broken run": (({0: 7, 1: 255, 5: 0x0E, 7: 0xC3},
                         [(2, 1, 0)] * 40 + [(4, 1, 0)] * 3 + [(3, 1, 0)] + [(4, 1, 0)] * 3
                         + [(2, 1, 0)] + [(4, 1, 0)] * 6 + [(2, 1, 0)] * 10), 40 + 3 + 1 + 3 + 1 + 3),
}


@pytest.mark.parametrize("name", WAKE_SCRIPTS)
def test_dac_end_confirmation_matches_rtl(tmp_path, name):
    (registers, sequence), change_at = WAKE_SCRIPTS[name]
    logic = logic_model.Logic(registers)
    words, expected = [], []
    for count, s6, stby in sequence:
        words.append(scripted(logic, WORDS[count], s6, stby))
        expected.append(tuple(getattr(logic, name) for name in COMPARED))
    print(f"replaying {len(words)} scripted words ({name}) in Icarus")
    found = mismatches(expected, replay(tmp_path, words, registers))
    assert not found, "\n".join(found[:20])

    # The band holds at the end until the run, or for good with lock at the end
    states = [row[COMPARED.index("state")] for row in expected]
    first_change = states.index(logic_model.CHANGE, 30) if logic_model.CHANGE in states[30:] else None
    assert first_change == change_at
    if change_at is None:
        assert logic.band == 7 and logic.dac == registers[1] and logic.lock


def replayed(tmp_path, registers, sequence, name):
    """The model's outputs on (dsm, s6, stby) words, checked against the RTL's."""
    logic = logic_model.Logic(registers)
    words, expected = [], []
    for dsm, s6, stby in sequence:
        words.append(scripted(logic, dsm, s6, stby))
        expected.append(tuple(getattr(logic, name) for name in COMPARED))
    print(f"replaying {len(words)} scripted words ({name}) in Icarus")
    found = mismatches(expected, replay(tmp_path, words, registers))
    assert not found, "\n".join(found[:20])
    return expected


def column(rows, name):
    return [row[COMPARED.index(name)] for row in rows]


def raw_wake_script(code, after, pulse=False, band=7):
    """wake_script with the words after the wake given as dsm words."""
    registers, sequence = wake_script(code, [], pulse, band)
    words = [(WORDS[count], s6, stby) for count, s6, stby in sequence]
    return registers, words + [(word, 1, 0) for word in after]


# Scripted words with the det_rst pattern or the band change that each must give
SLEW_SCRIPTS = {
    "wake, slew": raw_wake_script(128, [WORDS[0]] * 12 + [WORDS[2]] * 20),
    "wake, slew onto the bottom": raw_wake_script(9, [WORDS[0]] * 30, pulse=True),
    "preset, slew": ({0: 7, 1: 128, 5: 0x0E, 7: 0xC3},
                     [(WORDS[2], 1, 0)] * 30 + [(WORDS[0], 1, 0)] * 12),
    "band step, slew": ({0: 7, 1: 2, 5: 0x0E, 7: 0xC3},
                        [(WORDS[2], 1, 0)] * 30 + [(WORDS[0], 1, 0)] * 9 + [(WORDS[2], 1, 0)] * 6
                        + [(WORDS[4], 1, 0)] * 14),
    "top edge": ({0: 7, 1: 255, 7: 0xC7}, [(word, 1, 0) for word in density_words(0.742, 60)]),
    "bottom edge": ({0: 7, 1: 0, 7: 0xC7}, [(word, 1, 0) for word in density_words(0.258, 60)]),
    "top edge after four updates": ({0: 7, 1: 255, 7: 0xC7},
                                    [(word, 1, 0) for word in density_words(0.72, 48)
                                     + density_words(0.742, 80)]),
}


@pytest.mark.parametrize("name", SLEW_SCRIPTS)
def test_slew_clearing_and_window_edge_match_rtl(tmp_path, name):
    registers, sequence = SLEW_SCRIPTS[name]
    rows = replayed(tmp_path, registers, sequence, name)
    states, resets, bands = column(rows, "state"), column(rows, "det_rst"), column(rows, "band")
    # The wake comes on word 93, the first band change after the preset's on word 30 or later
    if name == "wake, slew":
        assert states[93] == logic_model.ACQUIRE
        assert resets[94:106] == [0, 1, 0] * 4 and column(rows, "dac")[104] == 128 - 2 * 11
    elif name == "wake, slew onto the bottom":
        assert column(rows, "dac")[98] == 0 and resets[94:100] == [0, 1, 0, 0, 1, 0]
        assert set(bands[93:]) == {7, 8}
    elif name == "preset, slew":
        assert set(resets[30:]) == {0} and column(rows, "dac")[-1] == 128 - 2 * 12
    elif name == "band step, slew":
        start = states.index(logic_model.ACQUIRE, states.index(logic_model.CHANGE, 30))
        assert bands[start] == 8 and resets[start + 2:start + 14] == [1, 0, 0] * 4
    elif name in ("top edge", "bottom edge"):
        assert states.index(logic_model.CHANGE, 30) == 33 and bands[-1] == (6 if "top" in name else 8)
    else:
        assert set(bands[30:]) == {7} and logic_model.CHANGE not in states[30:]
        assert column(rows, "lock")[-1] == 1


class RecordedLogic(logic_model.Logic):
    """The model logic, keeping each word it takes as a replay stimulus word and its outputs,
    and the ones of each word it takes in acquisition with det_rst high."""

    def __init__(self, registers):
        super().__init__(registers)
        self.words, self.rows, self.skipped = [], [], []

    def step(self, dsm, s2, s4, s6, stby=0):
        skipped = self.state == logic_model.ACQUIRE and self.det_rst
        self.skipped.append(bin(dsm).count("1") if skipped else None)
        super().step(dsm, s2, s4, s6, stby)
        self.words.append(dsm | s2 << 4 | s4 << 5 | s6 << 6 | int(bool(stby)) << 7)
        self.rows.append(tuple(getattr(self, name) for name in COMPARED))


def model_wake(lose, band=9, code=5, cycles=60):
    """The model loop on the tt parameters locked at a band and code, in standby over a 2% supply
    rise, and awake for cycles words. Returns the logic and the cycle of the wake."""
    from model import loop
    from model.figures import band_step_codes
    from model.line import Line
    from model.params import load

    params = load(ROOT / "tests" / "cases" / "model_params_tt.json")
    line = Line(params)
    registers = loop.preset_registers(band, code, True, band_step_codes(line))
    logic = RecordedLogic(registers)
    run = loop.Loop(params, line.delay(band, float(code)), registers, logic=logic)
    run.deserializer = loop.Handover(lose_at_reset=lose)
    while not logic.lock:
        assert run.cycle < 1000, "no lock before standby"
        run.step()
    for _ in range(8):
        run.step(stby=1)
    run.line_state.move(supply_change=0.02 * params.vdd)
    woke = run.cycle
    for _ in range(cycles):
        run.step()
    return logic, registers, woke


@pytest.mark.parametrize("lose", [False, True], ids=["kept", "lost"])
def test_model_loop_wake_with_clears_matches_rtl(tmp_path, lose):
    # The worst relock case at tt: standby moves band 9, DAC 5 to band 10, DAC 41, and
    # the wake slews down with clears of the integrators
    logic, registers, woke = model_wake(lose)
    print(f"replaying {len(logic.words)} words of the model loop's wake in Icarus")
    found = mismatches(logic.rows, replay(tmp_path, logic.words, registers))
    assert not found, "\n".join(found[:20])

    # At least two clears in acquisition after the wake, and with the decision kept
    # words of one or three ones taken with det_rst high
    after = logic.rows[woke:]
    clears = [index for index, row in enumerate(after)
              if row[COMPARED.index("state")] == logic_model.ACQUIRE and row[COMPARED.index("det_rst")]]
    skipped = [ones for ones in logic.skipped[woke:] if ones is not None]
    print(f"{len(clears)} clears, words of {skipped} ones taken with det_rst high")
    assert len(clears) >= 2 and len(skipped) == len(clears)
    assert (logic.band, logic.dac) != (10, 41)
    if not lose:
        assert {1, 3} & set(skipped)

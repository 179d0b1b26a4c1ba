# ------------------------------------------------------------------------------
# test_registers_model.py  Tests of the register model of llaclk_logic
# ------------------------------------------------------------------------------

import pathlib

import pytest

from llaclk import model, registers

CASES = pathlib.Path(__file__).resolve().parent / "cases"
US    = 1e-6
NS    = 1e-9

RESET_VALUES = {
    registers.ID:      0x11AC0100,
    registers.CTRL:    0x00001000,
    registers.CMD:     0,
    registers.STATUS:  0x00001000,
    registers.EVENTS:  0,
    registers.COUNT:   0,
    registers.COMPARE: 0,
}


class DeadLoop(model.Loop):
    """A loop whose VCO never runs, so clk_div never comes."""

    def next_divider_edge(self):
        return None


@pytest.fixture(scope="module")
def parameters():
    return model.Parameters.from_json(CASES / "logic_table_tt.json")


@pytest.fixture
def logic(parameters):
    return registers.Logic(parameters)


def state(logic):
    return logic.read(registers.STATUS) & registers.STATE_MASK


def enable(logic):
    logic.write(registers.CTRL, registers.CTRL_RESET | registers.CTRL_ENABLE)


# ------------------------------------------------------------------------------
# Reset values and access
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, value", sorted(RESET_VALUES.items()))
def test_reset_value(logic, offset, value):
    assert logic.read(offset) == value


def test_cmd_reads_zero(logic):
    enable(logic)
    logic.write(registers.CMD, registers.CMD_RELOCK)
    assert logic.read(registers.CMD) == 0
    logic.write(registers.CMD, 0xFFFFFFFF)
    assert logic.read(registers.CMD) == 0


@pytest.mark.parametrize("written, read", [(0xFFFFFFFF, 0x00001F07), (0x00001A06, 0x00001A06),
                                           (0x000003F8, 0x00000300), (0, 0)])
def test_ctrl_read_back(logic, written, read):
    logic.write(registers.CTRL, written)
    assert logic.read(registers.CTRL) == read


def test_read_only_registers_ignore_writes(logic):
    for offset in (registers.ID, registers.STATUS, registers.COUNT, registers.COMPARE):
        logic.write(offset, 0x5A5A5A5A)
        assert logic.read(offset) == RESET_VALUES[offset]


def test_address_low_bits_ignored(logic):
    logic.write(registers.CTRL + 3, 0x00000904)
    assert logic.read(registers.CTRL + 1) == 0x00000904


@pytest.mark.parametrize("offset", range(0x1C, 0x40, 4))
def test_unmapped_offset_raises(logic, offset):
    with pytest.raises(registers.BusError):
        logic.read(offset)
    with pytest.raises(registers.BusError):
        logic.write(offset + 2, 1)


@pytest.mark.parametrize("offset", [0x40, -4, 0x1000, "4", 4.0])
def test_offset_outside_address_raises(logic, offset):
    with pytest.raises(registers.RegisterError):
        logic.read(offset)


@pytest.mark.parametrize("value", [-1, 1 << 32, 1.0, None])
def test_write_value_outside_word_raises(logic, value):
    with pytest.raises(registers.RegisterError):
        logic.write(registers.CTRL, value)


def test_access_and_delay_times(logic):
    logic.read(registers.ID)
    assert logic.time == pytest.approx(40 * NS)
    logic.write(registers.EVENTS, 0)
    assert logic.time == pytest.approx(80 * NS)
    logic.delay_us(3)
    assert logic.time == pytest.approx(3.08 * US)
    with pytest.raises(registers.RegisterError):
        logic.delay_us(-1)


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def test_events_write_one_to_clear(logic):
    enable(logic)
    logic.delay_us(2)
    assert logic.read(registers.EVENTS) == registers.EVENT_SEARCH
    logic.write(registers.EVENTS, registers.EVENTS_MASK & ~registers.EVENT_SEARCH)
    assert logic.read(registers.EVENTS) == registers.EVENT_SEARCH
    logic.write(registers.EVENTS, registers.EVENT_SEARCH)
    assert logic.read(registers.EVENTS) == 0
    logic.delay_us(1)
    assert logic.read(registers.EVENTS) == 0


def test_enable_low_returns_to_reset_and_events_stay(logic):
    enable(logic)
    logic.delay_us(2)
    assert state(logic) == registers.SEARCH
    logic.write(registers.CTRL, registers.CTRL_RESET)
    logic.delay_us(1)
    status = logic.read(registers.STATUS)
    assert status & registers.STATE_MASK == registers.RESET
    assert status & registers.SEARCHES_MASK == 0
    assert logic.read(registers.EVENTS) == registers.EVENT_SEARCH


def test_enable_low_in_lock_holds_the_clock_side_in_reset(logic):
    enable(logic)
    logic.delay_us(30)
    assert logic.read(registers.STATUS) & registers.STATUS_LOCK
    logic.write(registers.EVENTS, registers.EVENTS_MASK)
    logic.write(registers.CTRL, registers.CTRL_RESET)
    assert logic.read(registers.STATUS) == registers.STATUS_RESET
    assert logic.read(registers.EVENTS) == registers.EVENT_UNLOCKED
    assert logic.loop.next_divider_edge() is None
    logic.delay_us(2)
    assert logic.read(registers.STATUS) == registers.STATUS_RESET
    assert logic.read(registers.COUNT) == 0

    # ENABLE again starts from RESET with a new search
    enable(logic)
    logic.delay_us(30)
    status = logic.read(registers.STATUS)
    assert status & registers.STATUS_LOCK
    assert status >> registers.SEARCHES_SHIFT == 1
    assert logic.read(registers.EVENTS) == (registers.EVENT_UNLOCKED | registers.EVENT_LOCKED
                                            | registers.EVENT_SEARCH)


def test_relock_ignored_while_disabled(logic):
    logic.write(registers.CMD, registers.CMD_RELOCK)
    logic.delay_us(2)
    assert logic.read(registers.STATUS) == registers.STATUS_RESET


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_status_shows_enable_after_the_handshake(logic):
    enable(logic)
    assert state(logic) == registers.RESET
    logic.write(registers.EVENTS, 0)
    assert state(logic) == registers.SETTLE


def test_settle_lasts_128_cycles(logic):
    # SETTLE ends 1.28 us after ENABLE, so half or twice that fails
    enable(logic)
    logic.delay_us(1)
    assert state(logic) == registers.SETTLE
    for _ in range(10):
        logic.read(registers.ID)
    status = logic.read(registers.STATUS)
    assert status & registers.STATE_MASK == registers.SEARCH
    assert status >> registers.SEARCHES_SHIFT == 1


def test_first_search_window_count(logic, parameters):
    # band 16 at the preset counts 256 times its frequency over 2.40 GHz
    enable(logic)
    logic.delay_us(4)
    expected = 256 * parameters.tuning.frequency(16, parameters.vmid) / 2.40e9
    count = logic.read(registers.COUNT)
    assert abs(count - expected) <= 1
    # a fast count keeps bit 4 and tries bit 3
    band = (logic.read(registers.STATUS) & registers.BAND_MASK) >> registers.BAND_SHIFT
    assert band == (24 if count > 256 else 8)


def test_no_reference_flags_loss_and_holds_search(parameters):
    logic = registers.Logic(parameters)
    logic.reference(False)
    enable(logic)
    logic.delay_us(10)
    status = logic.read(registers.STATUS)
    assert status & registers.STATUS_REF_LOST
    assert status & registers.STATE_MASK == registers.SEARCH
    assert logic.read(registers.COUNT) == 0


def test_dead_clock_flagged_after_20_us(parameters):
    logic = registers.Logic(parameters, loop=DeadLoop(parameters, 16, 0.0))
    enable(logic)
    logic.delay_us(19)
    assert not logic.read(registers.STATUS) & registers.STATUS_CLK_DEAD
    logic.delay_us(2)
    assert logic.read(registers.STATUS) == registers.STATUS_RESET | registers.STATUS_CLK_DEAD
    assert logic.read(registers.EVENTS) == registers.EVENT_CLK_DEAD


def test_relock_starts_a_new_search(logic):
    enable(logic)
    logic.delay_us(5)
    assert logic.read(registers.STATUS) >> registers.SEARCHES_SHIFT == 1
    logic.write(registers.EVENTS, registers.EVENTS_MASK)
    logic.write(registers.CMD, registers.CMD_RELOCK)
    logic.delay_us(1)
    assert logic.read(registers.STATUS) == (registers.SETTLE | 16 << registers.BAND_SHIFT
                                            | 1 << registers.SEARCHES_SHIFT)
    logic.delay_us(1)
    assert logic.read(registers.STATUS) >> registers.SEARCHES_SHIFT == 2
    assert logic.read(registers.EVENTS) == registers.EVENT_SEARCH

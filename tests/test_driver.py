"""The C driver against a register model of the controller"""

import ctypes
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

OK, CALIBRATION, TIMEOUT, BUS, REGISTER, RATIO, CODES, QUEUE = range(8)
LOCK, FAIL, BUSY, BUS_ERROR_SEEN = 1, 2, 4, 1 << 8
VALID = 1 << 18
PUMP_LOWEST = 5


def code_refused(word, lowest=PUMP_LOWEST):
    """The controller's CODEn rule: no bit above the valid bit, and a valid code's pump at least the map's lowest."""
    return word >> 19 != 0 or (word & VALID != 0 and (word >> 14) & 15 < lowest)


def signed(word):
    return word - (1 << 32) if word >= 1 << 31 else word


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    target = tmp_path_factory.mktemp("driver") / "libslotune_driver.so"
    print("driver: compiling with gcc")
    subprocess.run(["gcc", "-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC",
                    str(ROOT / "driver/slotune_driver.c"), str(ROOT / "driver/slotune_dpi.c"), "-o", str(target)],
                   check=True)
    return ctypes.CDLL(str(target))


class Controller:
    """Registers that answer one cycle after an access, with lock or failure after a set number of cycles.
    A command clears the sticky bus error, and error_after sets it again that many cycles later."""

    def __init__(self, lock_after=None, fail_after=None, code_valid=True, stale_lock=False, error_after=None):
        self.lock_after, self.fail_after, self.code_valid = lock_after, fail_after, code_valid
        self.error_after = error_after
        self.status = LOCK if stale_lock else 0
        self.codes = [0, 0, 0, 0]
        self.started = None
        self.cycle = 0
        self.rdata, self.error = 0, 0
        self.writes, self.accesses = [], []

    def edge(self, valid, write, addr, wdata):
        self.cycle += 1
        self.rdata, self.error = 0, 0

        # Run the sequence of the last command
        if self.started is not None:
            elapsed = self.cycle - self.started
            sticky = self.status & BUS_ERROR_SEEN
            if elapsed == 1:
                self.status = BUSY | sticky
            if self.lock_after is not None and elapsed == self.lock_after:
                self.status = LOCK | sticky
                self.codes[self.ratio] = (VALID if self.code_valid else 0) | 0x1234
            if self.fail_after is not None and elapsed == self.fail_after:
                self.status = FAIL | sticky
            if self.error_after is not None and elapsed == self.error_after:
                self.status |= BUS_ERROR_SEEN

        if not valid:
            return
        self.accesses.append((self.cycle, write, addr))
        if addr == 7 or (write and addr == 1) or (write and 2 <= addr <= 5 and code_refused(wdata)):
            self.error = 1
            self.status |= BUS_ERROR_SEEN
        elif write:
            self.writes.append((addr, wdata))
            if 2 <= addr <= 5:
                self.codes[addr - 2] = wdata
            if addr == 0 and wdata & 0x18:
                self.started, self.ratio = self.cycle, (wdata >> 1) & 3
                self.status &= ~BUS_ERROR_SEEN
        elif addr == 1:
            self.rdata = self.status
            self.status &= ~BUS_ERROR_SEEN
        elif 2 <= addr <= 5:
            self.rdata = self.codes[addr - 2]


def run(library, controller, cycles):
    """Step the driver and the controller together on each rising edge, both seeing the bus before it."""
    valid, write, addr, wdata = (ctypes.c_int() for _ in range(4))
    bus = (0, 0, 0, 0)
    markers = []
    for _ in range(cycles):
        library.slotune_dpi_clock(controller.rdata, controller.error, ctypes.byref(valid), ctypes.byref(write),
                                  ctypes.byref(addr), ctypes.byref(wdata))
        controller.edge(*bus)
        bus = (valid.value, write.value, addr.value, wdata.value & 0xffffffff)
        markers.append(library.slotune_dpi_marker())
        if library.slotune_dpi_done():
            break
    return markers


def start(library, timeout=None):
    library.slotune_dpi_reset()
    if timeout:
        library.slotune_dpi_set_timeout(timeout)


def test_cold_start_writes_ctrl_and_reads_codes(library):
    start(library)
    controller = Controller(lock_after=40)
    assert library.slotune_dpi_cold_start(16) == OK
    run(library, controller, 200)
    assert library.slotune_dpi_error() == OK and library.slotune_dpi_done()
    assert controller.writes == [(0, 0b01101)], "enable, ratio 2 and start"
    assert controller.accesses[-1][1:] == (0, 4), "CODE2 read last"
    assert library.slotune_dpi_code() == VALID | 0x1234
    cycles = [access[0] for access in controller.accesses]
    assert all(later - earlier == 2 for earlier, later in zip(cycles, cycles[1:])), "one access every 2 cycles"


def test_relock_reads_codes_then_writes_relock_bit(library):
    start(library)
    controller = Controller(lock_after=20)
    controller.codes[1] = VALID | 0x0abc
    assert library.slotune_dpi_relock(14) == OK
    run(library, controller, 200)
    assert library.slotune_dpi_error() == OK
    assert controller.accesses[0][1:] == (0, 3), "CODE1 read first"
    assert controller.accesses[1][1:] == (1, 0) and controller.accesses[1][0] == controller.accesses[0][0] + 2
    assert controller.writes == [(0, 0b10011)], "enable, ratio 1 and relock"


@pytest.mark.parametrize("code", [0, 0x3ffff])
def test_relock_to_codes_not_valid_writes_nothing(library, code):
    start(library)
    controller = Controller(lock_after=20)
    controller.codes[3] = code
    library.slotune_dpi_relock(18)
    library.slotune_dpi_cold_start(12)
    run(library, controller, 200)
    assert library.slotune_dpi_error() == CODES and library.slotune_dpi_done()
    assert [access[1:] for access in controller.accesses] == [(0, 5)], "one read of CODE3, nothing more"
    assert controller.writes == [], "no CTRL write, and the queued cold start dropped"
    assert library.slotune_dpi_code() == code


def test_stale_lock_is_not_taken(library):
    start(library)
    controller = Controller(lock_after=60, stale_lock=True)
    library.slotune_dpi_cold_start(12)
    run(library, controller, 300)
    assert library.slotune_dpi_error() == OK
    assert controller.cycle > 60, "the driver waited for the new lock"


def test_failure_gives_calibration_error(library):
    start(library)
    controller = Controller(fail_after=30)
    library.slotune_dpi_cold_start(18)
    run(library, controller, 200)
    assert library.slotune_dpi_error() == CALIBRATION and library.slotune_dpi_done()
    assert 30 < controller.cycle < 40


def test_no_lock_gives_timeout(library):
    start(library, timeout=100)
    controller = Controller()
    library.slotune_dpi_cold_start(16)
    run(library, controller, 1000)
    assert library.slotune_dpi_error() == TIMEOUT
    assert 100 <= controller.cycle <= 104


def test_bus_error_pulse(library):
    start(library)
    controller = Controller()
    library.slotune_dpi_read_raw(7)
    run(library, controller, 20)
    assert library.slotune_dpi_error() == BUS and controller.cycle == 3


def test_bus_error_after_the_command_in_status(library):
    start(library)
    controller = Controller(lock_after=30, error_after=10)
    library.slotune_dpi_cold_start(16)
    run(library, controller, 200)
    assert library.slotune_dpi_error() == BUS


def test_bus_error_before_the_command_is_cleared(library):
    start(library)
    controller = Controller(lock_after=30)
    controller.status = BUS_ERROR_SEEN
    library.slotune_dpi_cold_start(16)
    run(library, controller, 200)
    assert library.slotune_dpi_error() == OK


@pytest.mark.parametrize("call, code", [
    (lambda lib: lib.slotune_dpi_read(7), REGISTER),
    (lambda lib: lib.slotune_dpi_write(1, 0), REGISTER),
    (lambda lib: lib.slotune_dpi_write(9, 0), REGISTER),
    (lambda lib: lib.slotune_dpi_cold_start(15), RATIO),
    (lambda lib: lib.slotune_dpi_cold_start(20), RATIO),
    (lambda lib: lib.slotune_dpi_relock(10), RATIO),
])
def test_misuse_is_refused_without_access(library, call, code):
    start(library)
    controller = Controller()
    assert call(library) == code
    assert library.slotune_dpi_read(0) == code, "later calls return the first error"
    run(library, controller, 20)
    assert controller.accesses == [] and library.slotune_dpi_error() == code
    library.slotune_dpi_clear()
    assert library.slotune_dpi_error() == OK


def test_invalid_codes(library):
    start(library)
    controller = Controller(lock_after=30, code_valid=False)
    library.slotune_dpi_cold_start(16)
    run(library, controller, 200)
    assert library.slotune_dpi_error() == CODES


def test_full_queue(library):
    start(library)
    results = [library.slotune_dpi_wait(1) for _ in range(33)]
    assert results[:32] == [OK] * 32 and results[32] == QUEUE


def test_relock_scenario_raises_marker_at_the_relock_write(library):
    start(library)

    class Sequence(Controller):
        """Lock 30 cycles after every command."""

        def edge(self, valid, write, addr, wdata):
            if valid and write and addr == 0:
                self.status = 0
            super().edge(valid, write, addr, wdata)

    controller = Sequence(lock_after=30)
    assert library.slotune_dpi_scenario(2, 0, 0) == OK
    markers = run(library, controller, 1000)
    assert library.slotune_dpi_error() == OK and library.slotune_dpi_done()
    assert controller.writes == [(0, 0b01101), (0, 0b01011), (0, 0b10101)], "16, 14, relock 16"
    rise = markers.index(1)
    relock = [cycle for cycle, write, addr in controller.accesses if write][-1]
    check = [cycle for cycle, write, addr in controller.accesses if cycle < relock][-1]
    assert (check, 0, 4) in controller.accesses and check == relock - 2, "CODE2 read just before the relock"
    code1 = [cycle for cycle, write, addr in controller.accesses if not write and addr == 3][-1]
    assert relock == code1 + 2 + 32, "relock written 32 cycles after the N = 14 lock was read, the CODE2 read included"
    assert relock == rise + 2, "marker rises with the relock write, sampled on the next edge"
    assert markers[-1] == 1


def test_preset_relock_scenario_writes_codes_then_relocks(library):
    start(library)
    controller = Controller(lock_after=30)
    code = (7 << 14) | (36 << 8) | 49
    assert library.slotune_dpi_scenario(4, 2, code) == OK
    run(library, controller, 200)
    assert library.slotune_dpi_error() == OK
    assert controller.writes == [(4, VALID | code), (0, 0b10101)], "CODE2 with its valid bit, then relock 16"
    assert controller.accesses[0][0] == 5, "first access driven after the fourth edge"
    assert controller.accesses[1] == (7, 1, 0), "relock sampled on the seventh edge, with no read of CODE2"


def test_code_rule_of_the_model():
    assert not code_refused(VALID | (5 << 14) | 0x3048) and not code_refused((0 << 14) | 0x3048)
    assert code_refused(VALID | (4 << 14)) and code_refused(VALID) and code_refused((1 << 19) | VALID | (9 << 14))
    assert code_refused(1 << 31) and not code_refused(VALID | (15 << 14) | 0x3fff)


@pytest.mark.parametrize("word", [VALID | 0x3048, VALID | (4 << 14) | 0x3048, VALID | (9 << 14) | (1 << 19),
                                  (1 << 31) | (6 << 14)])
def test_refused_code_write_gives_bus_error(library, word):
    start(library)
    controller = Controller(lock_after=20)
    assert library.slotune_dpi_write(4, signed(word)) == OK
    library.slotune_dpi_read(0)
    run(library, controller, 40)
    assert library.slotune_dpi_error() == BUS and library.slotune_dpi_done()
    assert [access[1:] for access in controller.accesses] == [(1, 4)], "the CODE2 write, and the read dropped"
    assert controller.codes[2] == 0


@pytest.mark.parametrize("word", [VALID | (5 << 14) | 0x3048, 0x3048, VALID | (15 << 14) | 0x3fff])
def test_code_write_in_range_lands(library, word):
    start(library)
    controller = Controller()
    library.slotune_dpi_write(4, word)
    library.slotune_dpi_read(4)
    run(library, controller, 40)
    assert library.slotune_dpi_error() == OK
    assert controller.codes[2] == word and library.slotune_dpi_last_read() == word


def test_preset_relock_under_the_lowest_pump_writes_no_relock(library):
    start(library)
    controller = Controller(lock_after=20)
    assert library.slotune_dpi_preset_relock(16, (4 << 14) | (36 << 8) | 49) == OK
    run(library, controller, 100)
    assert library.slotune_dpi_error() == BUS and library.slotune_dpi_done()
    assert [access[1:] for access in controller.accesses] == [(1, 4)], "the refused CODE2 write, and no CTRL write"
    assert controller.writes == [] and controller.started is None


class Gears(Controller):
    """A relock whose STATUS shows the sequencer in acquisition, then settling, back in acquisition, then
    tracking, by the cycles since the command."""

    SCHEDULE = ((0, 8), (40, 9), (70, 8), (90, 9), (120, 10))

    def edge(self, valid, write, addr, wdata):
        super().edge(valid, write, addr, wdata)
        if self.started is not None:
            elapsed = self.cycle - self.started
            state = [state for begin, state in self.SCHEDULE if elapsed >= begin][-1]
            self.status = (self.status & ~0xF0) | (state << 4)
            if valid and not write and addr == 1:
                self.rdata = (self.rdata & ~0xF0) | (state << 4)


def gear_markers(library, scenario):
    start(library)
    controller = Gears(lock_after=200)
    assert library.slotune_dpi_scenario(scenario, 2, (7 << 14) | (36 << 8) | 49) == OK
    markers = run(library, controller, 400)
    command = [cycle for cycle, write, addr in controller.accesses if write and addr == 0][-1]
    return markers, command


def test_preset_relock_marker_shows_the_settling_and_tracking_gears(library):
    markers, command = gear_markers(library, 4)
    rises = [k for k in range(1, len(markers)) if markers[k] and not markers[k - 1]]
    falls = [k for k in range(1, len(markers)) if not markers[k] and markers[k - 1]]
    # STATUS is read every other cycle, and its word reaches the marker two or three cycles after it changes
    assert [rise - command for rise in rises] == [pytest.approx(40, abs=3), pytest.approx(90, abs=3)]
    assert [fall - command for fall in falls] == [pytest.approx(70, abs=3)]
    assert markers[-1] == 1, "tracking, then lock: the marker stays high"


def test_other_scenarios_keep_the_marker_low_whatever_the_gear(library):
    markers, _ = gear_markers(library, 1)
    assert set(markers) == {0}

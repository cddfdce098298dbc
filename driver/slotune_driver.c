/* Slotune bus-master driver */

#include <string.h>

#include "slotune_driver.h"

enum operation_kind {
    OPERATION_WRITE,
    OPERATION_READ,
    OPERATION_WAIT,
    OPERATION_MARK,
    OPERATION_COLD_START,
    OPERATION_RELOCK,
    OPERATION_PRESET_RELOCK
};

/* Access progress */
enum access_state {
    ACCESS_NONE,
    ACCESS_ISSUED,
    ACCESS_SAMPLED
};

/* Steps of a start or relock */
enum start_step {
    START_BEGIN,
    START_CHECKED,
    START_WRITTEN,
    START_POLL,
    START_CODE
};

/* A STATUS read that shows the command taken is awaited before fail is believed, but never for longer than this. */
#define ARM_POLLS 16

void slotune_init(slotune_driver *driver)
{
    memset(driver, 0, sizeof *driver);
    driver->timeout = SLOTUNE_TIMEOUT_CYCLES;
}

void slotune_clear(slotune_driver *driver)
{
    driver->error = SLOTUNE_OK;
}

int slotune_ratio_code(int n)
{
    if (n != 12 && n != 14 && n != 16 && n != 18)
        return -1;
    return (n - 12) / 2;
}

int slotune_idle(const slotune_driver *driver)
{
    return driver->count == 0 && driver->access == ACCESS_NONE;
}

/* Record the first error and drop what is queued */
static int fail(slotune_driver *driver, int error)
{
    if (driver->error == SLOTUNE_OK)
        driver->error = error;
    driver->count = 0;
    driver->step = 0;
    return error;
}

static int push_marked(slotune_driver *driver, int kind, unsigned addr, uint32_t value, int marks)
{
    struct slotune_operation *operation;

    if (driver->error != SLOTUNE_OK)
        return driver->error;
    if (driver->count == SLOTUNE_QUEUE_LENGTH)
        return fail(driver, SLOTUNE_ERR_QUEUE);
    operation = &driver->queue[(driver->head + driver->count) % SLOTUNE_QUEUE_LENGTH];
    operation->kind = kind;
    operation->addr = addr;
    operation->value = value;
    operation->marks = marks;
    driver->count++;
    return SLOTUNE_OK;
}

static int push(slotune_driver *driver, int kind, unsigned addr, uint32_t value)
{
    return push_marked(driver, kind, addr, value, 0);
}

static void pop(slotune_driver *driver)
{
    driver->head = (driver->head + 1) % SLOTUNE_QUEUE_LENGTH;
    driver->count--;
    driver->step = 0;
    driver->waited = 0;
}

int slotune_cold_start(slotune_driver *driver, int n)
{
    int code = slotune_ratio_code(n);

    if (code < 0)
        return fail(driver, SLOTUNE_ERR_RATIO);
    return push(driver, OPERATION_COLD_START, SLOTUNE_CODE0 + (unsigned)code, (uint32_t)code);
}

static int relock(slotune_driver *driver, int n, int kind, int marks)
{
    int code = slotune_ratio_code(n);

    if (code < 0)
        return fail(driver, SLOTUNE_ERR_RATIO);
    return push_marked(driver, kind, SLOTUNE_CODE0 + (unsigned)code, (uint32_t)code, marks);
}

int slotune_relock(slotune_driver *driver, int n)
{
    return relock(driver, n, OPERATION_RELOCK, 0);
}

/* The preset relock skips the read of CODEn, since it has just written the code with its valid bit. This
   keeps its CTRL write on the seventh reference edge, where the closed-loop runs expect it. */
int slotune_preset_relock(slotune_driver *driver, int n, uint32_t code)
{
    int ratio = slotune_ratio_code(n);

    if (ratio < 0)
        return fail(driver, SLOTUNE_ERR_RATIO);
    slotune_write(driver, SLOTUNE_CODE0 + (unsigned)ratio, (code & (SLOTUNE_CODE_VALID - 1u)) | SLOTUNE_CODE_VALID);
    return relock(driver, n, OPERATION_PRESET_RELOCK, 0);
}

int slotune_read(slotune_driver *driver, unsigned addr)
{
    if (addr >= SLOTUNE_REGISTERS)
        return fail(driver, SLOTUNE_ERR_REGISTER);
    return push(driver, OPERATION_READ, addr, 0);
}

int slotune_read_raw(slotune_driver *driver, unsigned addr)
{
    return push(driver, OPERATION_READ, addr & 7u, 0);
}

int slotune_write(slotune_driver *driver, unsigned addr, uint32_t value)
{
    if (addr >= SLOTUNE_REGISTERS || addr == SLOTUNE_STATUS)
        return fail(driver, SLOTUNE_ERR_REGISTER);
    return push(driver, OPERATION_WRITE, addr, value);
}

int slotune_write_raw(slotune_driver *driver, unsigned addr, uint32_t value)
{
    return push(driver, OPERATION_WRITE, addr & 7u, value);
}

int slotune_wait(slotune_driver *driver, long cycles)
{
    return push(driver, OPERATION_WAIT, 0, (uint32_t)(cycles < 0 ? 0 : cycles));
}

int slotune_mark(slotune_driver *driver, int level)
{
    return push(driver, OPERATION_MARK, 0, level ? 1u : 0u);
}

int slotune_scenario(slotune_driver *driver, int scenario, int ratio, uint32_t code)
{
    slotune_wait(driver, SLOTUNE_START_DELAY);
    switch (scenario) {
    case SLOTUNE_SCENARIO_IDLE:
        break;
    case SLOTUNE_SCENARIO_COLD_START:
        slotune_cold_start(driver, 12 + 2 * (ratio & 3));
        break;
    case SLOTUNE_SCENARIO_RELOCK:
        slotune_cold_start(driver, 16);
        slotune_cold_start(driver, 14);
        /* Count the relock's read of CODE2 in the 32 cycles in lock, so the relock write comes 32 cycles after lock */
        slotune_wait(driver, SLOTUNE_RELOCK_HOLD - SLOTUNE_ACCESS_CYCLES);
        relock(driver, 16, OPERATION_RELOCK, 1);
        break;
    case SLOTUNE_SCENARIO_BUS_CHECK:
        slotune_read_raw(driver, SLOTUNE_REGISTERS);
        break;
    case SLOTUNE_SCENARIO_PRESET_RELOCK:
        /* The marker shows the settling or tracking gear, which the transistor runs read for settling */
        driver->marker_follows_gear = 1;
        slotune_preset_relock(driver, 12 + 2 * (ratio & 3), code);
        break;
    default:
        return fail(driver, SLOTUNE_ERR_QUEUE);
    }
    return driver->error;
}

static void issue(slotune_driver *driver, slotune_bus_out *out, int write, unsigned addr, uint32_t value)
{
    out->valid = 1;
    out->write = write;
    out->addr = addr;
    out->wdata = write ? value : 0;
    driver->access = ACCESS_ISSUED;
    driver->access_write = write;
    driver->access_addr = addr;
}

/* Judge one STATUS word of a start or relock; returns 1 when the lock is good */
static int judge_status(slotune_driver *driver, uint32_t status)
{
    int lock = (status & SLOTUNE_STATUS_LOCK) != 0;
    int failed = (status & SLOTUNE_STATUS_FAIL) != 0;
    int busy = (status & SLOTUNE_STATUS_BUSY) != 0;

    driver->status = status;
    driver->polls++;
    if (driver->marker_follows_gear) {
        unsigned state = (status >> SLOTUNE_STATUS_STATE_SHIFT) & SLOTUNE_STATUS_STATE_MASK;
        driver->marker = state == SLOTUNE_STATE_SETTLE || state == SLOTUNE_STATE_TRACK;
    }
    if (status & SLOTUNE_STATUS_BUS_ERROR) {
        fail(driver, SLOTUNE_ERR_BUS);
        return 0;
    }
    if (busy || (!lock && !failed))
        driver->armed = 1;
    if (!lock)
        driver->unlocked_seen = 1;
    if (!driver->armed && driver->polls < ARM_POLLS)
        return 0;
    if (failed) {
        fail(driver, SLOTUNE_ERR_CALIBRATION);
        return 0;
    }
    return lock && driver->unlocked_seen;
}

/* Write the command of a start or relock */
static void command(slotune_driver *driver, const struct slotune_operation *operation, slotune_bus_out *out)
{
    uint32_t word = SLOTUNE_CTRL_ENABLE | (operation->value << SLOTUNE_CTRL_RATIO_SHIFT)
                    | (operation->kind == OPERATION_COLD_START ? SLOTUNE_CTRL_START : SLOTUNE_CTRL_RELOCK);

    driver->armed = 0;
    driver->unlocked_seen = 0;
    driver->polls = 0;
    driver->waited = 0;
    if (operation->marks)
        driver->marker = 1;
    issue(driver, out, 1, SLOTUNE_CTRL, word);
    driver->step = START_WRITTEN;
}

/* Run a start or relock; returns 1 when it has finished */
static int run_start(slotune_driver *driver, const struct slotune_operation *operation,
                     int have_data, uint32_t data, slotune_bus_out *out)
{
    switch (driver->step) {
    case START_BEGIN:
        /* Read the stored codes before a relock */
        if (operation->kind == OPERATION_RELOCK) {
            issue(driver, out, 0, operation->addr, 0);
            driver->step = START_CHECKED;
            return 0;
        }
        command(driver, operation, out);
        return 0;
    case START_CHECKED:
        /* Refuse a relock to codes that are not valid, with no write of CTRL */
        driver->code = data;
        if (!(data & SLOTUNE_CODE_VALID)) {
            fail(driver, SLOTUNE_ERR_CODES);
            return 1;
        }
        command(driver, operation, out);
        return 0;
    case START_WRITTEN:
        issue(driver, out, 0, SLOTUNE_STATUS, 0);
        driver->step = START_POLL;
        return 0;
    case START_POLL:
        if (have_data && judge_status(driver, data)) {
            issue(driver, out, 0, operation->addr, 0);
            driver->step = START_CODE;
            return 0;
        }
        if (driver->error != SLOTUNE_OK)
            return 1;
        if (driver->waited >= driver->timeout) {
            fail(driver, SLOTUNE_ERR_TIMEOUT);
            return 1;
        }
        issue(driver, out, 0, SLOTUNE_STATUS, 0);
        return 0;
    default:
        driver->code = data;
        if (!(data & SLOTUNE_CODE_VALID))
            fail(driver, SLOTUNE_ERR_CODES);
        return 1;
    }
}

/* Run queued operations until one waits for the bus or the clock */
static void run(slotune_driver *driver, int have_data, uint32_t data, slotune_bus_out *out)
{
    while (driver->count > 0 && driver->error == SLOTUNE_OK) {
        const struct slotune_operation *operation = &driver->queue[driver->head];

        switch (operation->kind) {
        case OPERATION_MARK:
            driver->marker = (int)operation->value;
            pop(driver);
            break;
        case OPERATION_WAIT:
            if (driver->waited < (long)operation->value)
                return;
            pop(driver);
            break;
        case OPERATION_WRITE:
        case OPERATION_READ:
            if (driver->step == 0) {
                issue(driver, out, operation->kind == OPERATION_WRITE, operation->addr, operation->value);
                driver->step = 1;
                return;
            }
            pop(driver);
            break;
        default:
            if (!run_start(driver, operation, have_data, data, out))
                return;
            if (driver->error == SLOTUNE_OK)
                pop(driver);
            break;
        }
        have_data = 0;
    }
}

void slotune_clock(slotune_driver *driver, const slotune_bus_in *in, slotune_bus_out *out)
{
    int have_data = 0;
    uint32_t data = 0;

    memset(out, 0, sizeof *out);
    driver->cycles++;
    if (driver->count > 0)
        driver->waited++;

    /* Hold the access for the edge that samples it */
    if (driver->access == ACCESS_ISSUED) {
        driver->access = ACCESS_SAMPLED;
        if (in->bus_error)
            fail(driver, SLOTUNE_ERR_BUS);
        return;
    }

    /* Collect the response */
    if (driver->access == ACCESS_SAMPLED) {
        driver->access = ACCESS_NONE;
        have_data = 1;
        data = in->rdata;
        if (!driver->access_write) {
            driver->last_rdata = data;
            driver->last_addr = driver->access_addr;
            driver->reads++;
        }
    }
    if (in->bus_error)
        fail(driver, SLOTUNE_ERR_BUS);

    run(driver, have_data, data, out);
}

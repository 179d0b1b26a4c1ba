// -----------------------------------------------------------------------------
// llaclk.c  Bring-up sequences of llaclk over a register bus
// -----------------------------------------------------------------------------

#include "llaclk.h"

// -----------------------------------------------------------------------------
// Bus access
// -----------------------------------------------------------------------------

static int bus_ready(const llaclk_bus *bus)
{
    return bus != NULL && bus->read != NULL && bus->write != NULL && bus->delay_us != NULL;
}

static uint32_t read_register(const llaclk_bus *bus, uint32_t offset)
{
    return bus->read(bus->context, offset);
}

static void write_register(const llaclk_bus *bus, uint32_t offset, uint32_t value)
{
    bus->write(bus->context, offset, value);
}

static void wait_us(const llaclk_bus *bus, llaclk_report *report, uint32_t microseconds)
{
    if (microseconds == 0u)
        return;
    bus->delay_us(bus->context, microseconds);
    report->elapsed_us += microseconds;
}

static void reference(const llaclk_bus *bus, int on)
{
    bus->reference(bus->context, on);
}

// -----------------------------------------------------------------------------
// Register words into the report
// -----------------------------------------------------------------------------

static uint32_t read_status(const llaclk_bus *bus, llaclk_report *report)
{
    uint32_t status = read_register(bus, LLACLK_STATUS);

    report->status_word = status;
    report->state       = status & LLACLK_STATUS_STATE_MASK;
    report->band        = (status & LLACLK_STATUS_BAND_MASK) >> LLACLK_STATUS_BAND_SHIFT;
    report->searches    = (status & LLACLK_STATUS_SEARCHES_MASK) >> LLACLK_STATUS_SEARCHES_SHIFT;
    return status;
}

static uint32_t read_events(const llaclk_bus *bus, llaclk_report *report)
{
    report->events_word = read_register(bus, LLACLK_EVENTS);
    return report->events_word;
}

static uint32_t read_ctrl(const llaclk_bus *bus, llaclk_report *report)
{
    report->ctrl_word = read_register(bus, LLACLK_CTRL);
    return report->ctrl_word;
}

static void write_ctrl(const llaclk_bus *bus, llaclk_report *report, uint32_t ctrl)
{
    write_register(bus, LLACLK_CTRL, ctrl);
    report->ctrl_word = ctrl;
}

static int id_matches(const llaclk_bus *bus, llaclk_report *report)
{
    report->id_word = read_register(bus, LLACLK_ID);
    return report->id_word == LLACLK_ID_VALUE;
}

static llaclk_status begin(const llaclk_bus *bus, int arguments_valid, llaclk_report *report)
{
    if (report == NULL)
        return LLACLK_ERR_ARGUMENT;
    *report = (llaclk_report){0};
    if (!bus_ready(bus) || !arguments_valid)
        return LLACLK_ERR_ARGUMENT;
    if (!id_matches(bus, report))
        return LLACLK_ERR_ID;
    return LLACLK_OK;
}

static void note_start(const llaclk_bus *bus, llaclk_report *report)
{
    read_status(bus, report);
    report->band_before     = report->band;
    report->searches_before = report->searches;
}

static int searched(const llaclk_report *report)
{
    return report->searches > report->searches_before
        || (report->events_word & LLACLK_EVENT_SEARCH) != 0u;
}

// -----------------------------------------------------------------------------
// Wait for lock
// -----------------------------------------------------------------------------

// Lock counts only with EVENTS.LOCKED set as well, and every caller clears
// EVENTS before it starts the lock. STATUS freezes when clk_div stops, so a
// LOCK bit from before the start is never taken for a new lock.
static llaclk_status wait_lock(const llaclk_bus *bus, uint32_t timeout_us,
                               llaclk_report *report)
{
    uint32_t waited = 0u;

    for (;;) {
        uint32_t status = read_status(bus, report);
        uint32_t events = read_events(bus, report);

        if (status & LLACLK_STATUS_CLK_DEAD)
            return LLACLK_ERR_CLOCK_DEAD;
        if (status & LLACLK_STATUS_CAL_FAIL)
            return LLACLK_ERR_CALIBRATION;
        if ((status & LLACLK_STATUS_LOCK) && (events & LLACLK_EVENT_LOCKED)) {
            report->lock_us = waited;
            report->count   = read_register(bus, LLACLK_COUNT) & LLACLK_COUNT_MASK;
            return LLACLK_OK;
        }
        if (waited >= timeout_us)
            return (status & LLACLK_STATUS_REF_LOST) ? LLACLK_ERR_NO_REFERENCE
                                                      : LLACLK_ERR_TIMEOUT;
        wait_us(bus, report, 1u);
        ++waited;
    }
}

// -----------------------------------------------------------------------------
// Power-up
// -----------------------------------------------------------------------------

llaclk_status llaclk_power_up(const llaclk_bus *bus, uint32_t timeout_us,
                              llaclk_report *report)
{
    llaclk_status result = begin(bus, 1, report);
    uint32_t ctrl;

    if (result != LLACLK_OK)
        return result;

    ctrl = read_ctrl(bus, report) & ~LLACLK_CTRL_OUT_EN;
    if (ctrl & LLACLK_CTRL_ENABLE) {
        ctrl &= ~LLACLK_CTRL_ENABLE;
        write_ctrl(bus, report, ctrl);
        wait_us(bus, report, 1u);
    }
    note_start(bus, report);

    write_register(bus, LLACLK_EVENTS, LLACLK_EVENTS_ALL);
    write_ctrl(bus, report, ctrl | LLACLK_CTRL_ENABLE);
    return wait_lock(bus, timeout_us, report);
}

// -----------------------------------------------------------------------------
// Band override
// -----------------------------------------------------------------------------

llaclk_status llaclk_band_override(const llaclk_bus *bus, uint32_t code,
                                   uint32_t timeout_us, llaclk_report *report)
{
    llaclk_status result = begin(bus, code < LLACLK_BANDS, report);

    if (result != LLACLK_OK)
        return result;
    if (!(read_ctrl(bus, report) & LLACLK_CTRL_ENABLE))
        return LLACLK_ERR_NOT_ENABLED;
    note_start(bus, report);

    write_register(bus, LLACLK_EVENTS, LLACLK_EVENTS_ALL);
    write_ctrl(bus, report, LLACLK_CTRL_ENABLE | LLACLK_CTRL_OVERRIDE
                            | (code << LLACLK_CTRL_CODE_SHIFT));
    write_register(bus, LLACLK_CMD, LLACLK_CMD_RELOCK);

    // The first poll waits a step, by which time the request has crossed
    // and STATUS shows the controller in SETTLE.
    wait_us(bus, report, 1u);
    result = wait_lock(bus, timeout_us, report);
    if (result != LLACLK_OK)
        return result;
    if (searched(report))
        return LLACLK_ERR_SEARCHED;
    if (report->band != code)
        return LLACLK_ERR_BAND_MOVED;
    return LLACLK_OK;
}

// -----------------------------------------------------------------------------
// Reference loss drill
// -----------------------------------------------------------------------------

llaclk_status llaclk_reference_loss_drill(const llaclk_bus *bus, uint32_t loss_us,
                                          uint32_t timeout_us, llaclk_report *report)
{
    uint32_t removed = 0u;
    int lost = 0;
    int held = 0;
    llaclk_status result = begin(bus, bus != NULL && bus->reference != NULL && loss_us != 0u,
                                 report);

    if (result != LLACLK_OK)
        return result;
    note_start(bus, report);
    if (report->status_word & LLACLK_STATUS_CLK_DEAD)
        return LLACLK_ERR_CLOCK_DEAD;
    if (!(report->status_word & LLACLK_STATUS_LOCK))
        return LLACLK_ERR_NOT_LOCKED;

    // Loss
    write_register(bus, LLACLK_EVENTS, LLACLK_EVENTS_ALL);
    reference(bus, 0);
    for (;;) {
        read_status(bus, report);
        if (read_events(bus, report) & LLACLK_EVENT_REF_LOST)
            lost = 1;
        if (report->state == LLACLK_STATE_HOLDOVER)
            held = 1;
        if ((lost && held) || removed >= loss_us)
            break;
        wait_us(bus, report, 1u);
        ++removed;
    }
    if (!(lost && held)) {
        reference(bus, 1);
        return LLACLK_ERR_LOSS_NOT_FLAGGED;
    }
    report->flagged_us = removed;

    // Return
    wait_us(bus, report, loss_us - removed);
    reference(bus, 1);
    result = wait_lock(bus, timeout_us, report);
    if (result != LLACLK_OK)
        return result;
    if (searched(report))
        return LLACLK_ERR_SEARCHED;
    if (report->band != report->band_before)
        return LLACLK_ERR_BAND_MOVED;
    return LLACLK_OK;
}

// -----------------------------------------------------------------------------
// Output enable
// -----------------------------------------------------------------------------

llaclk_status llaclk_output_enable(const llaclk_bus *bus, llaclk_report *report)
{
    llaclk_status result = begin(bus, 1, report);
    uint32_t ctrl;

    if (result != LLACLK_OK)
        return result;
    note_start(bus, report);
    read_events(bus, report);
    if (report->status_word & LLACLK_STATUS_CLK_DEAD)
        return LLACLK_ERR_CLOCK_DEAD;
    if (!(report->status_word & LLACLK_STATUS_LOCK))
        return LLACLK_ERR_NOT_LOCKED;

    ctrl = read_ctrl(bus, report);
    write_register(bus, LLACLK_CTRL, ctrl | LLACLK_CTRL_OUT_EN);
    if (!(read_ctrl(bus, report) & LLACLK_CTRL_OUT_EN))
        return LLACLK_ERR_READBACK;
    return LLACLK_OK;
}

// -----------------------------------------------------------------------------
// Names and sizes
// -----------------------------------------------------------------------------

const char *llaclk_status_name(llaclk_status status)
{
    switch (status) {
    case LLACLK_OK:                   return "LLACLK_OK";
    case LLACLK_ERR_ARGUMENT:         return "LLACLK_ERR_ARGUMENT";
    case LLACLK_ERR_ID:               return "LLACLK_ERR_ID";
    case LLACLK_ERR_NOT_ENABLED:      return "LLACLK_ERR_NOT_ENABLED";
    case LLACLK_ERR_TIMEOUT:          return "LLACLK_ERR_TIMEOUT";
    case LLACLK_ERR_NO_REFERENCE:     return "LLACLK_ERR_NO_REFERENCE";
    case LLACLK_ERR_CALIBRATION:      return "LLACLK_ERR_CALIBRATION";
    case LLACLK_ERR_CLOCK_DEAD:       return "LLACLK_ERR_CLOCK_DEAD";
    case LLACLK_ERR_NOT_LOCKED:       return "LLACLK_ERR_NOT_LOCKED";
    case LLACLK_ERR_BAND_MOVED:       return "LLACLK_ERR_BAND_MOVED";
    case LLACLK_ERR_LOSS_NOT_FLAGGED: return "LLACLK_ERR_LOSS_NOT_FLAGGED";
    case LLACLK_ERR_SEARCHED:         return "LLACLK_ERR_SEARCHED";
    case LLACLK_ERR_READBACK:         return "LLACLK_ERR_READBACK";
    }
    return NULL;
}

size_t llaclk_report_size(void)
{
    return sizeof(llaclk_report);
}

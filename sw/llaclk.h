// -----------------------------------------------------------------------------
// llaclk.h  Register map and bring-up sequences of llaclk
// -----------------------------------------------------------------------------

#ifndef LLACLK_H
#define LLACLK_H

#include <stddef.h>
#include <stdint.h>

// -----------------------------------------------------------------------------
// Register offsets
// -----------------------------------------------------------------------------

#define LLACLK_ID                   0x00u
#define LLACLK_CTRL                 0x04u
#define LLACLK_CMD                  0x08u
#define LLACLK_STATUS               0x0Cu
#define LLACLK_EVENTS               0x10u
#define LLACLK_COUNT                0x14u
#define LLACLK_COMPARE              0x18u

// -----------------------------------------------------------------------------
// Fields
// -----------------------------------------------------------------------------

// ID
#define LLACLK_ID_VALUE             0x11AC0100u
#define LLACLK_ID_PART_MASK         0xFFFF0000u
#define LLACLK_ID_PART_SHIFT        16u
#define LLACLK_ID_REVISION_MASK     0x0000FFFFu

// CTRL
#define LLACLK_CTRL_ENABLE          (1u << 0)
#define LLACLK_CTRL_OUT_EN          (1u << 1)
#define LLACLK_CTRL_OVERRIDE        (1u << 2)
#define LLACLK_CTRL_CODE_MASK       (0x1Fu << 8)
#define LLACLK_CTRL_CODE_SHIFT      8u
#define LLACLK_CTRL_RESET           0x00001000u

// CMD
#define LLACLK_CMD_RELOCK           (1u << 0)

// STATUS
#define LLACLK_STATUS_STATE_MASK    0x7u
#define LLACLK_STATUS_LOCK          (1u << 3)
#define LLACLK_STATUS_CAL_FAIL      (1u << 4)
#define LLACLK_STATUS_REF_LOST      (1u << 5)
#define LLACLK_STATUS_CLK_DEAD      (1u << 6)
#define LLACLK_STATUS_BAND_MASK     (0x1Fu << 8)
#define LLACLK_STATUS_BAND_SHIFT    8u
#define LLACLK_STATUS_SEARCHES_MASK (0xFu << 16)
#define LLACLK_STATUS_SEARCHES_SHIFT 16u
#define LLACLK_STATUS_RESET         0x00001000u

// EVENTS, write 1 to clear
#define LLACLK_EVENT_LOCKED         (1u << 0)
#define LLACLK_EVENT_UNLOCKED       (1u << 1)
#define LLACLK_EVENT_HOLDOVER       (1u << 2)
#define LLACLK_EVENT_REF_LOST       (1u << 3)
#define LLACLK_EVENT_CAL_FAIL       (1u << 4)
#define LLACLK_EVENT_CLK_DEAD       (1u << 5)
#define LLACLK_EVENT_SEARCH         (1u << 6)
#define LLACLK_EVENTS_ALL           0x7Fu

// COUNT and COMPARE
#define LLACLK_COUNT_MASK           0x3FFu
#define LLACLK_COMPARE_LOWER_MASK   0x3FFu
#define LLACLK_COMPARE_UPPER_MASK   (0x3FFu << 16)
#define LLACLK_COMPARE_UPPER_SHIFT  16u

#define LLACLK_BANDS                32u

// STATUS.STATE
typedef enum llaclk_state {
    LLACLK_STATE_RESET    = 0,
    LLACLK_STATE_SETTLE   = 1,
    LLACLK_STATE_SEARCH   = 2,
    LLACLK_STATE_ACQUIRE  = 3,
    LLACLK_STATE_LOCKED   = 4,
    LLACLK_STATE_HOLDOVER = 5
} llaclk_state;

// -----------------------------------------------------------------------------
// Bus
// -----------------------------------------------------------------------------

typedef struct llaclk_bus {
    uint32_t (*read)(void *context, uint32_t offset);
    void     (*write)(void *context, uint32_t offset, uint32_t value);
    void     (*delay_us)(void *context, uint32_t microseconds);
    void     (*reference)(void *context, int on);   /* board control of ref_in, used by the drill only */
    void      *context;
} llaclk_bus;

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------

typedef enum llaclk_status {
    LLACLK_OK = 0,
    LLACLK_ERR_ARGUMENT,            // null pointer, code or time out of range
    LLACLK_ERR_ID,                  // ID does not read 0x11AC0100
    LLACLK_ERR_NOT_ENABLED,         // CTRL.ENABLE is 0, so RELOCK would be ignored
    LLACLK_ERR_TIMEOUT,             // no lock within the time given
    LLACLK_ERR_NO_REFERENCE,        // no lock within the time given, REF_LOST set
    LLACLK_ERR_CALIBRATION,         // CAL_FAIL set
    LLACLK_ERR_CLOCK_DEAD,          // CLK_DEAD set
    LLACLK_ERR_NOT_LOCKED,          // LOCK clear where the sequence needs lock
    LLACLK_ERR_BAND_MOVED,          // locked on another band than the one required
    LLACLK_ERR_LOSS_NOT_FLAGGED,    // REF_LOST and HOLDOVER not seen within the loss
    LLACLK_ERR_SEARCHED,            // a band search ran where none may
    LLACLK_ERR_READBACK             // CTRL does not read back as written
} llaclk_status;

// Every word is the last one read, and 0 where the sequence read none. band,
// searches and state are the fields of status_word. Times count the
// sequence's own delay calls, not bus accesses.
typedef struct llaclk_report {
    uint32_t id_word;
    uint32_t ctrl_word;
    uint32_t status_word;
    uint32_t events_word;
    uint32_t count;             // COUNT once locked
    uint32_t state;
    uint32_t band;
    uint32_t searches;
    uint32_t band_before;       // band and SEARCHES when the sequence began
    uint32_t searches_before;
    uint32_t elapsed_us;        // whole sequence
    uint32_t flagged_us;        // reference removal to REF_LOST and HOLDOVER seen
    uint32_t lock_us;           // start of the last wait for lock to lock seen
} llaclk_report;

// -----------------------------------------------------------------------------
// Sequences
// -----------------------------------------------------------------------------

// Start from ENABLE low and poll once a microsecond until the loop locks.
// OVERRIDE and CODE are left as they are, and OUT_EN stays 0. A part already
// enabled is first disabled for 1 us, so the controller starts from RESET.
llaclk_status llaclk_power_up(const llaclk_bus *bus, uint32_t timeout_us,
                              llaclk_report *report);

// Relock on band code with no search. OUT_EN is cleared for the relock.
llaclk_status llaclk_band_override(const llaclk_bus *bus, uint32_t code,
                                   uint32_t timeout_us, llaclk_report *report);

// Remove the reference in lock for loss_us, then require a relock within
// timeout_us on the same band without a new search. The reference is always
// restored before the call returns.
llaclk_status llaclk_reference_loss_drill(const llaclk_bus *bus, uint32_t loss_us,
                                          uint32_t timeout_us, llaclk_report *report);

// Set OUT_EN, only in lock.
llaclk_status llaclk_output_enable(const llaclk_bus *bus, llaclk_report *report);

// Name of a status code, or NULL for a value outside the enum
const char *llaclk_status_name(llaclk_status status);

// sizeof(llaclk_report), for bindings from other languages
size_t llaclk_report_size(void);

#endif

/* mallard-clock bring-up driver (C99, freestanding apart from stdint and stddef) */
#ifndef MALLARD_H
#define MALLARD_H

#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register map */
#define MALLARD_REG_CTRL    0u
#define MALLARD_REG_RATIO   1u
#define MALLARD_REG_BAND    2u
#define MALLARD_REG_ICP     3u
#define MALLARD_REG_STATUS  4u
#define MALLARD_REG_STATE   5u
#define MALLARD_REG_COUNT   6u
#define MALLARD_REG_STATUS2 7u

#define MALLARD_CTRL_ENABLE (1u << 0)
#define MALLARD_CTRL_START  (1u << 1)
#define MALLARD_CTRL_MANUAL (1u << 2)
#define MALLARD_CTRL_HOLD   (1u << 3)
#define MALLARD_CTRL_CLEAR  (1u << 4)

#define MALLARD_STATUS_LOCKED        (1u << 0)   /* 0 from the live lor flag until the next lock */
#define MALLARD_STATUS_LOL           (1u << 1)
#define MALLARD_STATUS_LOR           (1u << 2)
#define MALLARD_STATUS_CAL_FAIL      (1u << 3)
#define MALLARD_STATUS_CAL_DONE      (1u << 4)
#define MALLARD_STATUS_BUSY          (1u << 5)
#define MALLARD_STATUS_RATIO_ERR     (1u << 6)
#define MALLARD_STATUS_RATIO_PENDING (1u << 7)

#define MALLARD_BAND_BAND_MASK   0x0fu
#define MALLARD_BAND_RANGE_MASK  0x30u
#define MALLARD_BAND_RANGE_SHIFT 4

#define MALLARD_STATUS2_VINT_RAIL    (1u << 0)
#define MALLARD_STATUS2_LOR          (1u << 1)
#define MALLARD_STATUS2_SEARCH_RETRY (1u << 2)

enum mallard_state {
    MALLARD_STATE_OFF = 0,
    MALLARD_STATE_BIAS = 1,
    MALLARD_STATE_PRESET = 2,
    MALLARD_STATE_SEARCH = 3,
    MALLARD_STATE_CLOSE = 4,
    MALLARD_STATE_ACQUIRE = 5,
    MALLARD_STATE_LOCKED = 6,
    MALLARD_STATE_CAL_FAIL = 7,
    MALLARD_STATE_HOLDOVER = 8
};

#define MALLARD_RATIO_MIN 10
#define MALLARD_RATIO_MAX 20

/* The ring's current range; the IP refuses range 3. */
enum mallard_range {
    MALLARD_RANGE_SLOW = 0,
    MALLARD_RANGE_NOMINAL = 1,
    MALLARD_RANGE_FAST = 2
};
#define MALLARD_BAND_MAX 15

/* Every call returns one of these; each wait that runs out has its own code. */
typedef enum mallard_error {
    MALLARD_OK = 0,
    MALLARD_ERR_ARGUMENT,          /* null device or platform, or a value that does not fit the register */
    MALLARD_ERR_BUS,               /* pslverr on a write the IP must accept */
    MALLARD_ERR_RATIO_INVALID,     /* the IP refused the ratio (pslverr and ratio_err) */
    MALLARD_ERR_RATIO_IGNORED,     /* an invalid ratio was not refused, or a refused one changed the ratio */
    MALLARD_ERR_OFF_TIMEOUT,       /* the sequencer did not reach OFF after enable was cleared */
    MALLARD_ERR_START_TIMEOUT,     /* the sequencer did not leave OFF after enable, or a start showed no search */
    MALLARD_ERR_CAL_FAIL,          /* the band search found no band for the ratio */
    MALLARD_ERR_LOCK_TIMEOUT,      /* no lock within the time-out */
    MALLARD_ERR_RATIO_TIMEOUT,     /* the pending ratio was not taken within the time-out */
    MALLARD_ERR_RATIO_MISMATCH,    /* the ratio in use is not the one written */
    MALLARD_ERR_LOR_TIMEOUT,       /* loss of reference was expected and not flagged in time */
    MALLARD_ERR_REF_TIMEOUT,       /* the reference did not come back within the time-out */
    MALLARD_ERR_RELOCK_TIMEOUT,    /* the reference came back but lock did not return in time */
    MALLARD_ERR_CLEAR,             /* sticky flags still set after a clear */
    MALLARD_ERR_RANGE_INVALID,     /* the IP refused the range (pslverr on BAND) and kept the pair in use */
    MALLARD_ERR_RANGE_IGNORED,     /* range 3 was not refused, or a refused write changed the pair in use */
    MALLARD_ERR_TUNING_MISMATCH    /* the range and band in use are not the ones written */
} mallard_error;

/*
 * Platform interface, supplied by the integrator. Register addresses are word offsets 0..7.
 * write returns 0 when the transfer completed and nonzero when the bus reported an error (pslverr).
 * delay_us waits at least the given number of microseconds.
 */
typedef struct mallard_platform {
    void *context;
    uint8_t (*read)(void *context, uint8_t address);
    int (*write)(void *context, uint8_t address, uint8_t value);
    void (*delay_us)(void *context, uint32_t microseconds);
} mallard_platform;

/* Time-outs in microseconds; mallard_init fills them with the defaults below. */
typedef struct mallard_timeouts {
    uint32_t off_us;
    uint32_t start_us;
    uint32_t lock_us;
    uint32_t ratio_us;
    uint32_t lor_us;
    uint32_t reference_us;
    uint32_t relock_us;
    uint32_t poll_us;
} mallard_timeouts;

/* The ring's range and band, as BAND holds them */
typedef struct mallard_tuning {
    uint8_t range;
    uint8_t band;
} mallard_tuning;

typedef struct mallard_device {
    const mallard_platform *platform;
    mallard_timeouts timeouts;
    uint8_t ctrl;                  /* enable, manual and hold as last written */
    uint8_t last_status;           /* STATUS at the end of the last wait */
    uint8_t last_state;            /* STATE at the end of the last wait */
} mallard_device;

/* Cold lock is about 15 us and the ACQUIRE time-out 20 us; two full searches fit in lock_us. */
#define MALLARD_DEFAULT_OFF_US        5u
#define MALLARD_DEFAULT_START_US      5u
#define MALLARD_DEFAULT_LOCK_US     100u
#define MALLARD_DEFAULT_RATIO_US     20u
#define MALLARD_DEFAULT_LOR_US        5u
#define MALLARD_DEFAULT_REFERENCE_US 1000u
#define MALLARD_DEFAULT_RELOCK_US   100u
#define MALLARD_DEFAULT_POLL_US       1u

mallard_error mallard_init(mallard_device *device, const mallard_platform *platform);

/* Enable off, wait for OFF, enable on, wait until the sequencer leaves OFF. */
mallard_error mallard_reset(mallard_device *device);

/* Writes RATIO. An invalid value is refused by the IP (MALLARD_ERR_RATIO_INVALID); ratio_err is left set. */
mallard_error mallard_set_ratio(mallard_device *device, unsigned ratio);

/* CTRL.start: a full band search from PRESET; returns once the sequencer shows it is busy. */
mallard_error mallard_start(mallard_device *device);

/* Waits for STATUS.locked; CAL_FAIL ends the wait at once. */
mallard_error mallard_wait_lock(mallard_device *device);

/* Valid ratio, wait until it is taken, wait for lock, check the ratio in use. */
mallard_error mallard_change_ratio(mallard_device *device, unsigned ratio);

/*
 * Waits until the sticky lor flag is seen. While the live flag (STATUS2.lor) is set the ring runs
 * open-loop and STATUS.locked must read 0, so a lock bit beside the live flag keeps the wait going.
 */
mallard_error mallard_wait_reference_loss(mallard_device *device);

/* After a loss of reference: waits for the live flag to clear and lock to return, then clears the flags. */
mallard_error mallard_recover_reference(mallard_device *device);

/* Reads BAND: the range and band in use. */
mallard_error mallard_read_tuning(mallard_device *device, mallard_tuning *tuning);

/*
 * Manual mode: writes the range and band, sets CTRL.manual, starts and waits for lock, then checks the
 * pair in use. Range 3 fits the field and is passed on: the IP refuses it (MALLARD_ERR_RANGE_INVALID).
 */
mallard_error mallard_set_manual(mallard_device *device, unsigned range, unsigned band);

/* Clears CTRL.manual, starts a full search and waits for lock. */
mallard_error mallard_set_automatic(mallard_device *device);

/* CTRL.clear: sticky lol, lor and ratio_err. */
mallard_error mallard_clear_flags(mallard_device *device);

/* Reset, ratio, start and lock in one call. */
mallard_error mallard_bringup(mallard_device *device, unsigned ratio);

const char *mallard_error_name(mallard_error error);

#ifdef __cplusplus
}
#endif

#endif

/* mallard-clock bring-up driver */
#include "mallard.h"

static uint8_t reg_read(const mallard_device *device, uint8_t address)
{
    return device->platform->read(device->platform->context, address);
}

static int reg_write(const mallard_device *device, uint8_t address, uint8_t value)
{
    return device->platform->write(device->platform->context, address, value);
}

static void poll_wait(const mallard_device *device)
{
    device->platform->delay_us(device->platform->context, device->timeouts.poll_us);
}

static int usable(const mallard_device *device)
{
    const mallard_platform *p;

    if (device == NULL || device->platform == NULL)
        return 0;
    p = device->platform;
    return p->read != NULL && p->write != NULL && p->delay_us != NULL && device->timeouts.poll_us > 0;
}

/* Polls of poll_us each within a time-out: every wait ends after a fixed number of reads. */
static uint32_t polls(const mallard_device *device, uint32_t timeout_us)
{
    uint32_t n = timeout_us / device->timeouts.poll_us;

    return n > 0 ? n : 1;
}

static void snapshot(mallard_device *device)
{
    device->last_status = reg_read(device, MALLARD_REG_STATUS);
    device->last_state = (uint8_t)(reg_read(device, MALLARD_REG_STATE) & 0x0f);
}

static mallard_error write_ctrl(mallard_device *device, uint8_t pulse_bits)
{
    if (reg_write(device, MALLARD_REG_CTRL, (uint8_t)(device->ctrl | pulse_bits)) != 0)
        return MALLARD_ERR_BUS;
    return MALLARD_OK;
}

mallard_error mallard_init(mallard_device *device, const mallard_platform *platform)
{
    if (device == NULL || platform == NULL)
        return MALLARD_ERR_ARGUMENT;

    device->platform = platform;
    device->timeouts.off_us = MALLARD_DEFAULT_OFF_US;
    device->timeouts.start_us = MALLARD_DEFAULT_START_US;
    device->timeouts.lock_us = MALLARD_DEFAULT_LOCK_US;
    device->timeouts.ratio_us = MALLARD_DEFAULT_RATIO_US;
    device->timeouts.lor_us = MALLARD_DEFAULT_LOR_US;
    device->timeouts.reference_us = MALLARD_DEFAULT_REFERENCE_US;
    device->timeouts.relock_us = MALLARD_DEFAULT_RELOCK_US;
    device->timeouts.poll_us = MALLARD_DEFAULT_POLL_US;
    device->ctrl = 0;
    device->last_status = 0;
    device->last_state = 0;
    return usable(device) ? MALLARD_OK : MALLARD_ERR_ARGUMENT;
}

mallard_error mallard_reset(mallard_device *device)
{
    mallard_error error;
    uint32_t i, n;

    if (!usable(device))
        return MALLARD_ERR_ARGUMENT;

    /* enable off */
    device->ctrl = 0;
    error = write_ctrl(device, 0);
    if (error != MALLARD_OK)
        return error;
    n = polls(device, device->timeouts.off_us);
    for (i = 0; i <= n; ++i) {
        snapshot(device);
        if (device->last_state == MALLARD_STATE_OFF)
            break;
        if (i == n)
            return MALLARD_ERR_OFF_TIMEOUT;
        poll_wait(device);
    }

    /* enable on */
    device->ctrl = MALLARD_CTRL_ENABLE;
    error = write_ctrl(device, 0);
    if (error != MALLARD_OK)
        return error;
    n = polls(device, device->timeouts.start_us);
    for (i = 0; i <= n; ++i) {
        snapshot(device);
        if (device->last_state != MALLARD_STATE_OFF)
            return MALLARD_OK;
        if (i < n)
            poll_wait(device);
    }
    return MALLARD_ERR_START_TIMEOUT;
}

mallard_error mallard_clear_flags(mallard_device *device)
{
    const uint8_t sticky = MALLARD_STATUS_LOL | MALLARD_STATUS_LOR | MALLARD_STATUS_RATIO_ERR;
    mallard_error error;
    uint32_t i;

    if (!usable(device))
        return MALLARD_ERR_ARGUMENT;
    error = write_ctrl(device, MALLARD_CTRL_CLEAR);
    if (error != MALLARD_OK)
        return error;

    /* The flags can take a few bus clocks to clear through the synchronisers. */
    for (i = 0; i < 4; ++i) {
        device->last_status = reg_read(device, MALLARD_REG_STATUS);
        if ((device->last_status & sticky) == 0)
            return MALLARD_OK;
    }
    return MALLARD_ERR_CLEAR;
}

mallard_error mallard_set_ratio(mallard_device *device, unsigned ratio)
{
    uint8_t before, after, error_before;
    int bus_error, refused;

    if (!usable(device) || ratio > 0xffu)
        return MALLARD_ERR_ARGUMENT;

    /*
     * The IP judges the value: the driver passes it on and reads the answer. ratio_err stays set
     * for the caller to see, so a flag left from an earlier refusal is not taken as a new one.
     */
    error_before = (uint8_t)(reg_read(device, MALLARD_REG_STATUS) & MALLARD_STATUS_RATIO_ERR);
    before = (uint8_t)(reg_read(device, MALLARD_REG_RATIO) & 0x1f);
    bus_error = reg_write(device, MALLARD_REG_RATIO, (uint8_t)ratio);
    device->last_status = reg_read(device, MALLARD_REG_STATUS);
    refused = bus_error != 0 || (error_before == 0 && (device->last_status & MALLARD_STATUS_RATIO_ERR) != 0);

    if (ratio >= MALLARD_RATIO_MIN && ratio <= MALLARD_RATIO_MAX)
        return refused ? MALLARD_ERR_BUS : MALLARD_OK;
    if (!refused)
        return MALLARD_ERR_RATIO_IGNORED;
    after = (uint8_t)(reg_read(device, MALLARD_REG_RATIO) & 0x1f);
    return after == before ? MALLARD_ERR_RATIO_INVALID : MALLARD_ERR_RATIO_IGNORED;
}

static int searching(const mallard_device *device)
{
    return (device->last_status & MALLARD_STATUS_BUSY) != 0 ||
           (device->last_state >= MALLARD_STATE_BIAS && device->last_state <= MALLARD_STATE_ACQUIRE);
}

mallard_error mallard_start(mallard_device *device)
{
    mallard_error error;
    uint32_t i, n;

    if (!usable(device))
        return MALLARD_ERR_ARGUMENT;
    error = write_ctrl(device, MALLARD_CTRL_START);
    if (error != MALLARD_OK)
        return error;

    /* Wait for the search to show, so that a lock from before the start is never taken for the new one. */
    n = polls(device, device->timeouts.start_us);
    for (i = 0; i <= n; ++i) {
        snapshot(device);
        if (searching(device))
            return MALLARD_OK;
        if (i < n)
            poll_wait(device);
    }
    return MALLARD_ERR_START_TIMEOUT;
}

mallard_error mallard_wait_lock(mallard_device *device)
{
    uint32_t i, n;

    if (!usable(device))
        return MALLARD_ERR_ARGUMENT;
    n = polls(device, device->timeouts.lock_us);
    for (i = 0; i <= n; ++i) {
        snapshot(device);
        if ((device->last_status & MALLARD_STATUS_CAL_FAIL) != 0 || device->last_state == MALLARD_STATE_CAL_FAIL)
            return MALLARD_ERR_CAL_FAIL;
        if ((device->last_status & MALLARD_STATUS_LOCKED) != 0 && device->last_state == MALLARD_STATE_LOCKED)
            return MALLARD_OK;
        if (i < n)
            poll_wait(device);
    }
    return MALLARD_ERR_LOCK_TIMEOUT;
}

mallard_error mallard_change_ratio(mallard_device *device, unsigned ratio)
{
    mallard_error error;
    uint32_t i, n;
    int taken = 0, left_lock = 0;

    if (!usable(device))
        return MALLARD_ERR_ARGUMENT;
    if (ratio < MALLARD_RATIO_MIN || ratio > MALLARD_RATIO_MAX)
        return MALLARD_ERR_ARGUMENT;
    error = mallard_set_ratio(device, ratio);
    if (error != MALLARD_OK)
        return error;

    /*
     * The ratio is taken on entry to PRESET and a full search follows. Lock is waited for only once
     * the old lock has been seen to go, so that a stale locked bit does not end the wait early.
     */
    n = polls(device, device->timeouts.ratio_us);
    for (i = 0; i <= n && !taken; ++i) {
        snapshot(device);
        if (device->last_state != MALLARD_STATE_LOCKED || (device->last_status & MALLARD_STATUS_LOCKED) == 0)
            left_lock = 1;
        taken = (device->last_status & MALLARD_STATUS_RATIO_PENDING) == 0 &&
                (reg_read(device, MALLARD_REG_RATIO) & 0x1f) == ratio;
        if (!taken && i < n)
            poll_wait(device);
    }
    if (!taken)
        return MALLARD_ERR_RATIO_TIMEOUT;

    n = polls(device, device->timeouts.lock_us);
    for (i = 0; i <= n; ++i) {
        snapshot(device);
        if ((device->last_status & MALLARD_STATUS_CAL_FAIL) != 0 || device->last_state == MALLARD_STATE_CAL_FAIL)
            return MALLARD_ERR_CAL_FAIL;
        if (device->last_state != MALLARD_STATE_LOCKED || (device->last_status & MALLARD_STATUS_LOCKED) == 0)
            left_lock = 1;
        else if (left_lock)
            break;
        if (i == n)
            return MALLARD_ERR_LOCK_TIMEOUT;
        poll_wait(device);
    }

    if ((reg_read(device, MALLARD_REG_RATIO) & 0x1f) != ratio)
        return MALLARD_ERR_RATIO_MISMATCH;
    return MALLARD_OK;
}

mallard_error mallard_wait_reference_loss(mallard_device *device)
{
    uint32_t i, n;
    int live;

    if (!usable(device))
        return MALLARD_ERR_ARGUMENT;
    n = polls(device, device->timeouts.lor_us);
    for (i = 0; i <= n; ++i) {
        device->last_status = reg_read(device, MALLARD_REG_STATUS);
        if ((device->last_status & MALLARD_STATUS_LOR) != 0) {
            live = (reg_read(device, MALLARD_REG_STATUS2) & MALLARD_STATUS2_LOR) != 0;
            if (!live || (device->last_status & MALLARD_STATUS_LOCKED) == 0)
                return MALLARD_OK;
        }
        if (i < n)
            poll_wait(device);
    }
    return MALLARD_ERR_LOR_TIMEOUT;
}

mallard_error mallard_recover_reference(mallard_device *device)
{
    mallard_error error;
    uint32_t i, n;
    int back = 0;

    if (!usable(device))
        return MALLARD_ERR_ARGUMENT;

    /* live flag */
    n = polls(device, device->timeouts.reference_us);
    for (i = 0; i <= n && !back; ++i) {
        back = (reg_read(device, MALLARD_REG_STATUS2) & MALLARD_STATUS2_LOR) == 0;
        if (!back && i < n)
            poll_wait(device);
    }
    if (!back)
        return MALLARD_ERR_REF_TIMEOUT;

    /* lock again */
    n = polls(device, device->timeouts.relock_us);
    for (i = 0; i <= n; ++i) {
        snapshot(device);
        if ((device->last_status & MALLARD_STATUS_CAL_FAIL) != 0 || device->last_state == MALLARD_STATE_CAL_FAIL)
            return MALLARD_ERR_CAL_FAIL;
        if ((device->last_status & MALLARD_STATUS_LOCKED) != 0 && device->last_state == MALLARD_STATE_LOCKED)
            break;
        if (i == n)
            return MALLARD_ERR_RELOCK_TIMEOUT;
        poll_wait(device);
    }

    error = mallard_clear_flags(device);
    return error;
}

mallard_error mallard_read_tuning(mallard_device *device, mallard_tuning *tuning)
{
    uint8_t value;

    if (!usable(device) || tuning == NULL)
        return MALLARD_ERR_ARGUMENT;
    value = reg_read(device, MALLARD_REG_BAND);
    tuning->range = (uint8_t)((value & MALLARD_BAND_RANGE_MASK) >> MALLARD_BAND_RANGE_SHIFT);
    tuning->band = (uint8_t)(value & MALLARD_BAND_BAND_MASK);
    return MALLARD_OK;
}

/* As with the ratio, the IP judges the range; the driver reads its answer. */
static mallard_error write_tuning(mallard_device *device, unsigned range, unsigned band)
{
    uint8_t before, after;
    int refused;

    before = reg_read(device, MALLARD_REG_BAND);
    refused = reg_write(device, MALLARD_REG_BAND, (uint8_t)((range << MALLARD_BAND_RANGE_SHIFT) | band)) != 0;
    if (range <= MALLARD_RANGE_FAST)
        return refused ? MALLARD_ERR_BUS : MALLARD_OK;
    if (!refused)
        return MALLARD_ERR_RANGE_IGNORED;
    after = reg_read(device, MALLARD_REG_BAND);
    return after == before ? MALLARD_ERR_RANGE_INVALID : MALLARD_ERR_RANGE_IGNORED;
}

mallard_error mallard_set_manual(mallard_device *device, unsigned range, unsigned band)
{
    mallard_error error;
    mallard_tuning in_use;

    if (!usable(device) || range > (MALLARD_BAND_RANGE_MASK >> MALLARD_BAND_RANGE_SHIFT) || band > MALLARD_BAND_MAX)
        return MALLARD_ERR_ARGUMENT;
    error = write_tuning(device, range, band);
    if (error != MALLARD_OK)
        return error;

    device->ctrl |= MALLARD_CTRL_MANUAL;
    error = mallard_start(device);
    if (error == MALLARD_OK)
        error = mallard_wait_lock(device);
    if (error != MALLARD_OK)
        return error;
    mallard_read_tuning(device, &in_use);
    if (in_use.range != range || in_use.band != band)
        return MALLARD_ERR_TUNING_MISMATCH;
    return MALLARD_OK;
}

mallard_error mallard_set_automatic(mallard_device *device)
{
    mallard_error error;

    if (!usable(device))
        return MALLARD_ERR_ARGUMENT;
    device->ctrl &= (uint8_t)~MALLARD_CTRL_MANUAL;
    error = mallard_start(device);
    if (error != MALLARD_OK)
        return error;
    return mallard_wait_lock(device);
}

mallard_error mallard_bringup(mallard_device *device, unsigned ratio)
{
    mallard_error error;

    error = mallard_reset(device);
    if (error != MALLARD_OK)
        return error;
    error = mallard_set_ratio(device, ratio);
    if (error != MALLARD_OK)
        return error;
    error = mallard_start(device);
    if (error != MALLARD_OK)
        return error;
    return mallard_wait_lock(device);
}

const char *mallard_error_name(mallard_error error)
{
    switch (error) {
    case MALLARD_OK: return "ok";
    case MALLARD_ERR_ARGUMENT: return "argument";
    case MALLARD_ERR_BUS: return "bus error";
    case MALLARD_ERR_RATIO_INVALID: return "ratio refused";
    case MALLARD_ERR_RATIO_IGNORED: return "invalid ratio not refused";
    case MALLARD_ERR_OFF_TIMEOUT: return "time-out waiting for OFF";
    case MALLARD_ERR_START_TIMEOUT: return "time-out waiting to leave OFF";
    case MALLARD_ERR_CAL_FAIL: return "calibration failed";
    case MALLARD_ERR_LOCK_TIMEOUT: return "time-out waiting for lock";
    case MALLARD_ERR_RATIO_TIMEOUT: return "time-out waiting for the ratio to be taken";
    case MALLARD_ERR_RATIO_MISMATCH: return "ratio in use differs from the one written";
    case MALLARD_ERR_LOR_TIMEOUT: return "time-out waiting for the loss-of-reference flag";
    case MALLARD_ERR_REF_TIMEOUT: return "time-out waiting for the reference to return";
    case MALLARD_ERR_RELOCK_TIMEOUT: return "time-out waiting for lock after the reference returned";
    case MALLARD_ERR_CLEAR: return "sticky flags did not clear";
    case MALLARD_ERR_RANGE_INVALID: return "range refused";
    case MALLARD_ERR_RANGE_IGNORED: return "range 3 not refused, or the pair in use moved";
    case MALLARD_ERR_TUNING_MISMATCH: return "range and band in use differ from those written";
    }
    return "unknown error";
}

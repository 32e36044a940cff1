#include "almquad.h"

#include <stddef.h>

#define POLL_US 1u
/* ERROR left after a retry, lock dropped after a mode write */
#define CHANGE_US 4u
#define TRIM_TRIES 4u
#define RETRIES 1u

/* BUS ACCESS */
static uint16_t read_register(struct almquad *pll, unsigned index)
{
    return pll->port.read(pll->port.context, index);
}

static void write_register(struct almquad *pll, unsigned index, uint16_t value)
{
    pll->port.write(pll->port.context, index, value);
}

static void delay(struct almquad *pll, unsigned microseconds)
{
    pll->port.delay_us(pll->port.context, microseconds);
}

static uint32_t now(struct almquad *pll)
{
    return pll->port.time_us(pll->port.context);
}

/* Each status bit has its own two-flop synchroniser, so a field read while it changes can mix its
 * old and new bits. Two equal reads in a row are taken as the value. */
static uint16_t read_stable(struct almquad *pll, unsigned index)
{
    uint16_t last = read_register(pll, index);
    unsigned reads;

    for (reads = 0; reads < 3u; reads++) {
        uint16_t value = read_register(pll, index);
        if (value == last)
            break;
        last = value;
    }
    return last;
}

static unsigned state_of(uint16_t status)
{
    return (status & ALMQUAD_STATUS_STATE_MASK) >> ALMQUAD_STATUS_STATE_SHIFT;
}

static int mode_of(unsigned ratio)
{
    switch (ratio) {
    case 8:
        return 0;
    case 10:
        return 1;
    case 12:
        return 2;
    default:
        return -1;
    }
}

/* STATUS CONDITIONS */
static int searched(uint16_t status)
{
    unsigned state = state_of(status);
    return state != ALMQUAD_STATE_SETTLE && state != ALMQUAD_STATE_SEARCH;
}

static int locked(uint16_t status)
{
    return (status & ALMQUAD_STATUS_LOCK) != 0;
}

/* ref_dead is sticky. It is cleared once, and the reference counts as dead only when the flag is
 * set again at the next poll, because ref_monitor holds it set for as long as the reference is
 * absent. A reference that has come back restarts the sequencer by itself. */
static int still_dead(struct almquad *pll)
{
    write_register(pll, ALMQUAD_STATUS, ALMQUAD_STATUS_REF_DEAD);
    delay(pll, POLL_US);
    return (read_stable(pll, ALMQUAD_STATUS) & ALMQUAD_STATUS_REF_DEAD) != 0;
}

/* Polls STATUS until the condition holds or lock_timeout_us has passed since start */
static int follow(struct almquad *pll, uint32_t start, int (*condition)(uint16_t status))
{
    for (;;) {
        uint16_t status = read_stable(pll, ALMQUAD_STATUS);

        if ((status & ALMQUAD_STATUS_REF_DEAD) != 0 && still_dead(pll))
            return ALMQUAD_ERR_REF_DEAD;
        if ((status & ALMQUAD_STATUS_CAL_ERROR) != 0 || state_of(status) == ALMQUAD_STATE_ERROR)
            return ALMQUAD_ERR_CALIBRATION;
        if (condition(status))
            return ALMQUAD_OK;
        if ((uint32_t)(now(pll) - start) >= pll->lock_timeout_us)
            return ALMQUAD_ERR_LOCK_TIMEOUT;
        delay(pll, POLL_US);
    }
}

/* RETRY
 * A write of CTRL with en set takes the sequencer from ERROR into a new band search, with no
 * reset. ERROR must be seen to end before STATUS is followed again, because the write reaches the
 * reference domain a few cycles later. */
static int retry(struct almquad *pll)
{
    unsigned waited;

    write_register(pll, ALMQUAD_CTRL, pll->ctrl);
    for (waited = 0; waited < CHANGE_US; waited += POLL_US) {
        delay(pll, POLL_US);
        if (state_of(read_stable(pll, ALMQUAD_STATUS)) != ALMQUAD_STATE_ERROR)
            return ALMQUAD_OK;
    }
    return ALMQUAD_ERR_CALIBRATION;
}

/* Band search and lock, with one retry after a calibration error */
static int calibrate(struct almquad *pll)
{
    int result;

    pll->retries = 0;
    for (;;) {
        uint32_t start = now(pll);

        result = follow(pll, start, searched);
        if (result == ALMQUAD_OK)
            result = follow(pll, start, locked);
        if (result != ALMQUAD_ERR_CALIBRATION || pll->retries >= RETRIES)
            break;
        pll->retries++;
        result = retry(pll);
        if (result != ALMQUAD_OK)
            break;
    }
    if (result == ALMQUAD_OK)
        result = almquad_trim_duty(pll, NULL);
    return result;
}

/* API */
void almquad_init(struct almquad *pll, const struct almquad_port *port)
{
    pll->port = *port;
    pll->ctrl = ALMQUAD_CTRL_EN | (2u << ALMQUAD_CTRL_MODE_SHIFT) | ALMQUAD_CTRL_DUTY_ENABLE;
    pll->retries = 0;
    pll->lock_timeout_us = ALMQUAD_LOCK_TIMEOUT_US;
}

/* The reference domain reads the configuration without synchronisers, so CTRL is written while
 * rst_n holds the logic in reset. */
int almquad_reset(struct almquad *pll, unsigned ratio)
{
    int mode = mode_of(ratio);

    if (mode < 0)
        return ALMQUAD_ERR_ARGUMENT;
    pll->port.reset(pll->port.context, 1);
    pll->ctrl = (uint16_t)(ALMQUAD_CTRL_EN | ((unsigned)mode << ALMQUAD_CTRL_MODE_SHIFT)
                           | ALMQUAD_CTRL_DUTY_ENABLE);
    write_register(pll, ALMQUAD_CTRL, pll->ctrl);
    return ALMQUAD_OK;
}

int almquad_enable(struct almquad *pll)
{
    pll->port.reset(pll->port.context, 0);
    return ALMQUAD_OK;
}

int almquad_band_search(struct almquad *pll)
{
    return follow(pll, now(pll), searched);
}

int almquad_wait_lock(struct almquad *pll)
{
    return follow(pll, now(pll), locked);
}

/* The sequencer declares lock only after the trim's search, so the trim is read once locked.
 * Tracking moves the three codes together, and the status synchronisers can catch them mid-move,
 * so the code is read until it is the mean of the two chop codes. */
int almquad_trim_duty(struct almquad *pll, struct almquad_status *status)
{
    struct almquad_status local;
    int result = almquad_wait_lock(pll);
    unsigned tries;

    if (result != ALMQUAD_OK)
        return result;
    if (status == NULL)
        status = &local;

    for (tries = 0; tries < TRIM_TRIES; tries++) {
        almquad_read_status(pll, status);
        if ((pll->ctrl & ALMQUAD_CTRL_DUTY_ENABLE) == 0
            || status->trim_code == (status->trim_chop0 + status->trim_chop1 + 1u) / 2u)
            break;
        delay(pll, POLL_US);
    }
    return status->duty_error ? ALMQUAD_ERR_DUTY : ALMQUAD_OK;
}

int almquad_read_status(struct almquad *pll, struct almquad_status *status)
{
    uint16_t word = read_stable(pll, ALMQUAD_STATUS);
    uint16_t trim = read_stable(pll, ALMQUAD_TRIM_STATUS);

    status->lock = (word & ALMQUAD_STATUS_LOCK) != 0;
    status->ref_dead = (word & ALMQUAD_STATUS_REF_DEAD) != 0;
    status->cal_error = (word & ALMQUAD_STATUS_CAL_ERROR) != 0;
    status->at_rail = (word & ALMQUAD_STATUS_AT_RAIL) != 0;
    status->duty_error = (word & ALMQUAD_STATUS_DUTY_ERROR) != 0;
    status->state = state_of(word);
    status->band = (word & ALMQUAD_STATUS_BAND_MASK) >> ALMQUAD_STATUS_BAND_SHIFT;
    status->int_code = read_stable(pll, ALMQUAD_INT_CODE) & 0x3FFu;
    status->trim_code = trim & ALMQUAD_TRIM_CODE_MASK;
    status->trim_chop0 = (trim >> ALMQUAD_TRIM_CHOP0_SHIFT) & ALMQUAD_TRIM_CODE_MASK;
    status->trim_chop1 = (trim >> ALMQUAD_TRIM_CHOP1_SHIFT) & ALMQUAD_TRIM_CODE_MASK;
    return ALMQUAD_OK;
}

int almquad_start(struct almquad *pll, unsigned ratio)
{
    int result = almquad_reset(pll, ratio);

    if (result != ALMQUAD_OK)
        return result;
    almquad_enable(pll);
    return calibrate(pll);
}

/* The sequencer synchronises mode and drops lock within eight reference cycles of the write, so
 * lock is first seen to fall, to avoid taking the old lock for the new one. */
int almquad_set_ratio(struct almquad *pll, unsigned ratio)
{
    int mode = mode_of(ratio);
    uint16_t ctrl;
    unsigned waited;

    if (mode < 0)
        return ALMQUAD_ERR_ARGUMENT;
    ctrl = (uint16_t)((pll->ctrl & ~ALMQUAD_CTRL_MODE_MASK) | ((unsigned)mode << ALMQUAD_CTRL_MODE_SHIFT));
    if (ctrl == pll->ctrl)
        return almquad_wait_lock(pll);

    pll->ctrl = ctrl;
    write_register(pll, ALMQUAD_CTRL, ctrl);
    for (waited = 0; waited < CHANGE_US; waited += POLL_US) {
        delay(pll, POLL_US);
        if (!locked(read_stable(pll, ALMQUAD_STATUS)))
            break;
    }
    return calibrate(pll);
}

const char *almquad_result_name(int result)
{
    switch (result) {
    case ALMQUAD_OK:
        return "ok";
    case ALMQUAD_ERR_REF_DEAD:
        return "ref_dead";
    case ALMQUAD_ERR_CALIBRATION:
        return "calibration";
    case ALMQUAD_ERR_LOCK_TIMEOUT:
        return "lock_timeout";
    case ALMQUAD_ERR_DUTY:
        return "duty";
    case ALMQUAD_ERR_ARGUMENT:
        return "argument";
    default:
        return "unknown";
    }
}

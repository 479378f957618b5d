/* ----------------------------------------------------------------------------
 * climb_fw.c  Bring-up routines of the climb-tile PLL
 * ---------------------------------------------------------------------------- */
#include "climb_fw.h"

#include <stdio.h>

#include "climb_hal.h"
#include "climb_regs.h"

static unsigned state_of(uint8_t status)
{
    return status & CLIMB_STATUS_STATE;
}

/* A refused NDIV sets cal_err and keeps N. STATUS is read before NDIV
 * because the refusal shows one cycle after the write. */
static climb_status write_ndiv(uint8_t n)
{
    uint8_t status;

    reg_write(CLIMB_NDIV, n);
    status = reg_read(CLIMB_STATUS);
    if (status & CLIMB_STATUS_CAL_ERR) {
        reg_write(CLIMB_STATUS, CLIMB_STATUS_CAL_ERR);
        return CLIMB_STATUS_OF(CLIMB_REFUSED, n);
    }
    if ((reg_read(CLIMB_NDIV) & CLIMB_NDIV_MASK) != n)
        return CLIMB_STATUS_OF(CLIMB_READBACK, CLIMB_NDIV);
    return CLIMB_OK;
}

/* Clear a cal_err left from before, so that the next one is this call's. */
static uint8_t entry_status(void)
{
    uint8_t status = reg_read(CLIMB_STATUS);

    if (status & CLIMB_STATUS_CAL_ERR)
        reg_write(CLIMB_STATUS, CLIMB_STATUS_CAL_ERR);
    return status;
}

/* ---------------------------------------------------------------- polls */

climb_status climb_wait_state(uint8_t state, uint32_t max_reads)
{
    uint8_t status = 0;
    uint32_t i;

    for (i = 0; i < max_reads; i++) {
        status = reg_read(CLIMB_STATUS);
        if (status & CLIMB_STATUS_CAL_ERR)
            return CLIMB_STATUS_OF(CLIMB_CAL_ERR, state_of(status));
        if (state_of(status) == state)
            return CLIMB_OK;
    }
    return CLIMB_STATUS_OF(CLIMB_TIMEOUT, state_of(status));
}

climb_status climb_wait_leave(uint8_t state, uint32_t max_reads)
{
    uint8_t status = 0;
    uint32_t i;

    for (i = 0; i < max_reads; i++) {
        status = reg_read(CLIMB_STATUS);
        if (status & CLIMB_STATUS_CAL_ERR)
            return CLIMB_STATUS_OF(CLIMB_CAL_ERR, state_of(status));
        if (state_of(status) != state)
            return CLIMB_OK;
    }
    return CLIMB_STATUS_OF(CLIMB_TIMEOUT, state_of(status));
}

climb_status climb_read_cal(struct climb_cal *cal)
{
    cal->band = reg_read(CLIMB_BAND) & CLIMB_BAND_MASK;
    cal->trim = reg_read(CLIMB_TRIM) & CLIMB_TRIM_MASK;
    cal->count_low = (uint16_t)(reg_read(CLIMB_CL_LO)
                                | (reg_read(CLIMB_CL_HI) & CLIMB_COUNT_HI_MASK) << 8);
    cal->count_high = (uint16_t)(reg_read(CLIMB_CH_LO)
                                 | (reg_read(CLIMB_CH_HI) & CLIMB_COUNT_HI_MASK) << 8);
    if (cal->count_high <= cal->count_low)
        return CLIMB_STATUS_OF(CLIMB_GAIN_ORDER, 0);
    return CLIMB_OK;
}

/* ---------------------------------------------------------------- routines */

/* From OFF: flags cleared, N written and checked, enable, LOCKED or cal_err.
 * K keeps its reset value. The loop is left as it stands on a failure. */
climb_status climb_power_up(uint8_t n)
{
    uint8_t status = reg_read(CLIMB_STATUS);
    climb_status s;

    if (state_of(status) != CLIMB_STATE_OFF)
        return CLIMB_STATUS_OF(CLIMB_NOT_READY, state_of(status));
    reg_write(CLIMB_STATUS, CLIMB_STATUS_FLAGS);

    s = write_ndiv(n);
    if (s != CLIMB_OK)
        return s;

    reg_write(CLIMB_CTRL, CLIMB_CTRL_ENABLE);
    if ((reg_read(CLIMB_CTRL) & CLIMB_CTRL_RW) != CLIMB_CTRL_ENABLE)
        return CLIMB_STATUS_OF(CLIMB_READBACK, CLIMB_CTRL);

    return climb_wait_state(CLIMB_STATE_LOCKED, CLIMB_POLL_POWER_UP);
}

/* From LOCKED: band search and gain counts again, then the new codes. */
climb_status climb_calibrate(struct climb_cal *cal)
{
    uint8_t status = entry_status();
    uint8_t ctrl;
    climb_status s;

    if (state_of(status) != CLIMB_STATE_LOCKED)
        return CLIMB_STATUS_OF(CLIMB_NOT_READY, state_of(status));

    ctrl = reg_read(CLIMB_CTRL) & CLIMB_CTRL_RW;
    reg_write(CLIMB_CTRL, ctrl | CLIMB_CTRL_RECAL | CLIMB_CTRL_GAIN);

    s = climb_wait_leave(CLIMB_STATE_LOCKED, CLIMB_POLL_LEAVE);
    if (s != CLIMB_OK)
        return s;
    s = climb_wait_state(CLIMB_STATE_LOCKED, CLIMB_POLL_CALIBRATE);
    if (s != CLIMB_OK)
        return s;
    return climb_read_cal(cal);
}

/* From LOCKED. A one-step N keeps band and trim; any other searches.
 * The state must be seen to leave LOCKED first: the read that follows the
 * write still shows the old lock. */
climb_status climb_set_freq(uint8_t n)
{
    uint8_t status = entry_status();
    climb_status s;

    if (state_of(status) != CLIMB_STATE_LOCKED)
        return CLIMB_STATUS_OF(CLIMB_NOT_READY, state_of(status));
    if ((reg_read(CLIMB_NDIV) & CLIMB_NDIV_MASK) == n)
        return CLIMB_OK;

    s = write_ndiv(n);
    if (s != CLIMB_OK)
        return s;

    s = climb_wait_leave(CLIMB_STATE_LOCKED, CLIMB_POLL_LEAVE);
    if (s != CLIMB_OK)
        return s;
    return climb_wait_state(CLIMB_STATE_LOCKED, CLIMB_POLL_CHANGE);
}

/* Band tracking in LOCKED, on or off; enable kept. */
climb_status climb_track(int on)
{
    uint8_t ctrl = reg_read(CLIMB_CTRL) & CLIMB_CTRL_RW;
    uint8_t want;

    if (!(ctrl & CLIMB_CTRL_ENABLE))
        return CLIMB_STATUS_OF(CLIMB_NOT_READY, state_of(reg_read(CLIMB_STATUS)));

    want = on ? (uint8_t)(ctrl | CLIMB_CTRL_TRACK) : (uint8_t)(ctrl & ~CLIMB_CTRL_TRACK);
    reg_write(CLIMB_CTRL, want);
    if ((reg_read(CLIMB_CTRL) & CLIMB_CTRL_RW) != want)
        return CLIMB_STATUS_OF(CLIMB_READBACK, CLIMB_CTRL);
    return CLIMB_OK;
}

/* STATUS and BAND in turn for a count of reads. The first flag ends the
 * watch, cleared so that it is reported once. */
climb_status climb_monitor(uint32_t reads, struct climb_watch *w)
{
    uint32_t i;

    for (i = 0; i < reads; i++) {
        uint8_t v;

        w->reads++;
        if (i & 1u) {
            v = reg_read(CLIMB_BAND) & CLIMB_BAND_MASK;
            if (!w->band_seen) {
                w->band_seen = 1;
                w->band_first = v;
            } else if (v != w->band_last) {
                w->band_changes++;
            }
            w->band_last = v;
            continue;
        }

        v = reg_read(CLIMB_STATUS);
        w->status_last = v;
        if (v & CLIMB_STATUS_CAL_ERR)
            return CLIMB_STATUS_OF(CLIMB_CAL_ERR, state_of(v));
        if (v & CLIMB_STATUS_OUT_OF_RANGE) {
            reg_write(CLIMB_STATUS, CLIMB_STATUS_OUT_OF_RANGE);
            return CLIMB_STATUS_OF(CLIMB_OUT_OF_RANGE, reg_read(CLIMB_BAND) & CLIMB_BAND_MASK);
        }
        if (v & CLIMB_STATUS_LOST) {
            reg_write(CLIMB_STATUS, CLIMB_STATUS_LOST);
            return CLIMB_STATUS_OF(CLIMB_LOST, reg_read(CLIMB_LOLCNT));
        }
    }
    return CLIMB_OK;
}

/* Flags left by the run are cleared with it: OFF sets none. */
climb_status climb_power_down(void)
{
    reg_write(CLIMB_CTRL, 0);
    reg_write(CLIMB_STATUS, CLIMB_STATUS_FLAGS);
    return climb_wait_state(CLIMB_STATE_OFF, CLIMB_POLL_LEAVE);
}

/* ---------------------------------------------------------------- names */

const char *climb_state_name(unsigned state)
{
    static const char *const names[8] = {
        "OFF", "BIAS", "VCO_ON", "SEARCH", "GAIN", "ACQUIRE", "LOCKED", "LOST"
    };

    return state < 8u ? names[state] : "?";
}

size_t climb_status_text(climb_status s, char *buf, size_t len)
{
    unsigned d = CLIMB_DETAIL(s);
    int k;

    switch (CLIMB_CAUSE(s)) {
    case CLIMB_OK:           k = snprintf(buf, len, "ok"); break;
    case CLIMB_TIMEOUT:      k = snprintf(buf, len, "timeout in %s", climb_state_name(d)); break;
    case CLIMB_CAL_ERR:      k = snprintf(buf, len, "cal_err in %s", climb_state_name(d)); break;
    case CLIMB_OUT_OF_RANGE: k = snprintf(buf, len, "out of range at band %u", d); break;
    case CLIMB_REFUSED:      k = snprintf(buf, len, "refused N %u", d); break;
    case CLIMB_LOST:         k = snprintf(buf, len, "lock lost (count %u)", d); break;
    case CLIMB_NOT_READY:    k = snprintf(buf, len, "not ready in %s", climb_state_name(d)); break;
    case CLIMB_READBACK:     k = snprintf(buf, len, "readback of 0x%x differs", d); break;
    case CLIMB_GAIN_ORDER:   k = snprintf(buf, len, "gain counts C_H <= C_L"); break;
    default:                 k = snprintf(buf, len, "unknown status 0x%lx", (unsigned long)s); break;
    }
    return k < 0 ? 0u : (size_t)k;
}

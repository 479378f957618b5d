/* ----------------------------------------------------------------------------
 * climb_fw.h  Bring-up routines of the climb-tile PLL
 * ---------------------------------------------------------------------------- */
#ifndef CLIMB_FW_H
#define CLIMB_FW_H

#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* sequencer, reference cycles */
#define CLIMB_CYCLES_BIAS      64u     /* BIAS_CYCLES */
#define CLIMB_CYCLES_VCO_ON    2048u   /* VCO_CYCLES */
#define CLIMB_CYCLES_SEARCH    217u    /* Vmid 16, five trials of 8 + 32, one */
#define CLIMB_CYCLES_GAIN      579u    /* VL and VH 16 + 256 each, trim, Vmid */
#define CLIMB_CYCLES_ACQUIRE   512u    /* ACQ_WINDOWS (8) of 64 to the time-out */
#define CLIMB_BANDS            32u

/* Poll bounds, in register reads. A read is one reference cycle, so each
 * bound is the sequencer's longest path in cycles, a quarter over for the
 * window exit's count (35 cycles), LOST's one cycle and the read's lag. */

/* the state moves at the edge after a write; the second read shows it */
#define CLIMB_POLL_LEAVE       4u
/* cold: BIAS, VCO_ON, SEARCH, GAIN, a failed ACQUIRE, SEARCH, ACQUIRE */
#define CLIMB_POLL_POWER_UP    ((CLIMB_CYCLES_BIAS + CLIMB_CYCLES_VCO_ON + CLIMB_CYCLES_GAIN \
                                 + 2u * (CLIMB_CYCLES_SEARCH + CLIMB_CYCLES_ACQUIRE)) * 5u / 4u)
/* recalibration: SEARCH, GAIN, a failed ACQUIRE, SEARCH, ACQUIRE */
#define CLIMB_POLL_CALIBRATE   ((CLIMB_CYCLES_GAIN + 2u * (CLIMB_CYCLES_SEARCH + CLIMB_CYCLES_ACQUIRE)) * 5u / 4u)
/* New N. A one-step write may step the band once an ACQUIRE, each step
 * restarting ACQUIRE's windows, across every band; then the failed exit's
 * SEARCH, ACQUIRE and retry. A search path is shorter. */
#define CLIMB_POLL_CHANGE      ((CLIMB_BANDS * CLIMB_CYCLES_ACQUIRE \
                                 + 2u * (CLIMB_CYCLES_SEARCH + CLIMB_CYCLES_ACQUIRE)) * 5u / 4u)

/* status: cause in bits 7:0, detail in bits 15:8 */
typedef uint32_t climb_status;

enum climb_cause {
    CLIMB_OK = 0,           /* done */
    CLIMB_TIMEOUT,          /* detail: state last read */
    CLIMB_CAL_ERR,          /* detail: state */
    CLIMB_OUT_OF_RANGE,     /* detail: band */
    CLIMB_REFUSED,          /* detail: N asked */
    CLIMB_LOST,             /* detail: loss-of-lock count */
    CLIMB_NOT_READY,        /* detail: state at entry */
    CLIMB_READBACK,         /* detail: address */
    CLIMB_GAIN_ORDER        /* C_H <= C_L */
};

#define CLIMB_STATUS_OF(cause, detail) \
    ((climb_status)(cause) | ((climb_status)((detail) & 0xffu) << 8))
#define CLIMB_CAUSE(s)         ((unsigned)((s) & 0xffu))
#define CLIMB_DETAIL(s)        ((unsigned)(((s) >> 8) & 0xffu))

/* calibration read back */
struct climb_cal {
    uint8_t  band;
    uint8_t  trim;
    uint16_t count_low;     /* C_L, feedback edges in 256 cycles at VL */
    uint16_t count_high;    /* C_H, at VH */
};

/* what a watch saw; zero it before the first call */
struct climb_watch {
    uint32_t reads;
    uint16_t band_changes;
    uint8_t  band_seen;
    uint8_t  band_first;
    uint8_t  band_last;
    uint8_t  status_last;
};

/* routines */
climb_status climb_power_up(uint8_t n);
climb_status climb_calibrate(struct climb_cal *cal);
climb_status climb_set_freq(uint8_t n);
climb_status climb_track(int on);
climb_status climb_monitor(uint32_t reads, struct climb_watch *w);
climb_status climb_power_down(void);

/* parts */
climb_status climb_wait_state(uint8_t state, uint32_t max_reads);
climb_status climb_wait_leave(uint8_t state, uint32_t max_reads);
climb_status climb_read_cal(struct climb_cal *cal);

/* names */
const char *climb_state_name(unsigned state);
size_t climb_status_text(climb_status s, char *buf, size_t len);

#ifdef __cplusplus
}
#endif

#endif

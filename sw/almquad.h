#ifndef ALMQUAD_H
#define ALMQUAD_H

#include <stdint.h>

/* REGISTERS (APB word index) */
#define ALMQUAD_CTRL          0x00u
#define ALMQUAD_BAND          0x01u
#define ALMQUAD_INT_PRESET    0x02u
#define ALMQUAD_KI            0x03u
#define ALMQUAD_TIMING        0x04u
#define ALMQUAD_TRIM          0x05u
#define ALMQUAD_LOCK_CFG      0x06u
#define ALMQUAD_STATUS        0x08u
#define ALMQUAD_INT_CODE      0x09u
#define ALMQUAD_TRIM_STATUS   0x0Au

/* CTRL FIELDS */
#define ALMQUAD_CTRL_EN             0x0001u
#define ALMQUAD_CTRL_MODE_SHIFT     1
#define ALMQUAD_CTRL_MODE_MASK      0x0006u
#define ALMQUAD_CTRL_SEARCH_BYPASS  0x0008u
#define ALMQUAD_CTRL_PRESET_ENABLE  0x0010u
#define ALMQUAD_CTRL_DUTY_ENABLE    0x0020u

/* STATUS FIELDS */
#define ALMQUAD_STATUS_LOCK         0x0001u
#define ALMQUAD_STATUS_REF_DEAD     0x0002u   /* write 1 to clear */
#define ALMQUAD_STATUS_CAL_ERROR    0x0004u
#define ALMQUAD_STATUS_AT_RAIL      0x0008u
#define ALMQUAD_STATUS_DUTY_ERROR   0x0010u
#define ALMQUAD_STATUS_STATE_SHIFT  5
#define ALMQUAD_STATUS_STATE_MASK   0x00E0u
#define ALMQUAD_STATUS_BAND_SHIFT   8
#define ALMQUAD_STATUS_BAND_MASK    0x1F00u

/* TRIM_STATUS FIELDS */
#define ALMQUAD_TRIM_CODE_MASK      0x001Fu
#define ALMQUAD_TRIM_CHOP0_SHIFT    5
#define ALMQUAD_TRIM_CHOP1_SHIFT    10

/* Sequencer state as STATUS shows it */
enum almquad_state {
    ALMQUAD_STATE_SETTLE = 0,
    ALMQUAD_STATE_SEARCH = 1,     /* band search or walk */
    ALMQUAD_STATE_ALIGN = 2,      /* divider load */
    ALMQUAD_STATE_PHASE = 3,
    ALMQUAD_STATE_ACQUIRE = 4,
    ALMQUAD_STATE_TRACK = 5,
    ALMQUAD_STATE_LOCKED = 6,
    ALMQUAD_STATE_ERROR = 7
};

/* RETURNED CODES */
enum almquad_result {
    ALMQUAD_OK = 0,
    ALMQUAD_ERR_REF_DEAD = 1,     /* ref_dead set and still set after a clear */
    ALMQUAD_ERR_CALIBRATION = 2,  /* cal_error again after one retry */
    ALMQUAD_ERR_LOCK_TIMEOUT = 3, /* no lock and no error within the time-out */
    ALMQUAD_ERR_DUTY = 4,         /* locked, but a chop code of the trim is at 0 or 31 */
    ALMQUAD_ERR_ARGUMENT = 5
};

/* PLATFORM HOOKS */
struct almquad_port {
    uint16_t (*read)(void *context, unsigned index);
    void (*write)(void *context, unsigned index, uint16_t value);
    void (*reset)(void *context, int asserted);     /* the logic's rst_n, low when asserted */
    void (*delay_us)(void *context, unsigned microseconds);
    uint32_t (*time_us)(void *context);             /* free-running microsecond count */
    void *context;
};

struct almquad {
    struct almquad_port port;
    uint16_t ctrl;                /* CTRL as last written */
    unsigned retries;             /* calibration retries in the last start or mode change */
    unsigned lock_timeout_us;     /* for each attempt */
};

struct almquad_status {
    int lock;
    int ref_dead;
    int cal_error;
    int at_rail;
    int duty_error;
    unsigned state;
    unsigned band;
    unsigned int_code;
    unsigned trim_code;
    unsigned trim_chop0;
    unsigned trim_chop1;
};

#define ALMQUAD_LOCK_TIMEOUT_US 40u

void almquad_init(struct almquad *pll, const struct almquad_port *port);

int almquad_reset(struct almquad *pll, unsigned ratio);
int almquad_enable(struct almquad *pll);
int almquad_band_search(struct almquad *pll);
int almquad_wait_lock(struct almquad *pll);
int almquad_trim_duty(struct almquad *pll, struct almquad_status *status);
int almquad_read_status(struct almquad *pll, struct almquad_status *status);

int almquad_start(struct almquad *pll, unsigned ratio);
int almquad_set_ratio(struct almquad *pll, unsigned ratio);

const char *almquad_result_name(int result);

#endif

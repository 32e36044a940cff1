#ifndef BRIDGE_H
#define BRIDGE_H

#include "almquad.h"

/* HARNESS REQUESTS, as numbered in the harness */
enum bridge_request {
    BRIDGE_READ = 1,
    BRIDGE_WRITE = 2,
    BRIDGE_RESET = 3,
    BRIDGE_DELAY = 4,             /* data in ns */
    BRIDGE_SET = 5,
    BRIDGE_GET = 6,
    BRIDGE_FINISH = 7
};

/* MODEL AND HARNESS ITEMS */
enum bridge_item {
    ITEM_F_POINT = 1,             /* Hz, ring at band 0 and mid-code */
    ITEM_K_F = 2,
    ITEM_DRIFT = 3,
    ITEM_DUTY_OFFSET = 4,
    ITEM_REFERENCE = 5,           /* REFERENCE_LOW, REFERENCE_HIGH or REFERENCE_RUNNING */
    ITEM_REF_DROP = 6,            /* every n-th rising edge left out, 0 for none */
    ITEM_RECOVERY_DRIFT = 7,      /* drift taken at the first rise of cal_error */
    ITEM_LOCK = 8,                /* the lock pin, read only */
    ITEM_MODEL_FAILURES = 9,      /* the model's assertion failures, read only */
    ITEM_RING_FREQ = 10,          /* Hz, read only */
    ITEM_ERRORS = 11              /* rises of cal_error, read only */
};

enum bridge_reference {
    REFERENCE_LOW = 0,
    REFERENCE_HIGH = 1,
    REFERENCE_RUNNING = 2
};

extern const struct almquad_port bridge_port;

void bridge_set(int item, double value);
double bridge_get(int item);
void bridge_delay_us(unsigned microseconds);
double bridge_now_us(void);
void bridge_finish(int exit_status);

/* the case program, run in its own thread */
int bringup_case(const char *name);

#endif

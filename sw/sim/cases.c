#include "bridge.h"

#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <string.h>

/* NOMINAL MODEL, as the logic bench sets it */
#define F_REF 50.0e6
#define RING_F0 300.0e6
#define BAND_BASE 12.0
#define K_F 0.86

/* Time-outs of the checks */
#define DEAD_LIMIT_US 5.0
#define TIMEOUT_SLACK_US 5.0
#define FREQUENCY_TOLERANCE 0.01

struct outcome {
    const char *name;
    int failures;
    int result;
    unsigned retries;
    double start_us;
    double end_us;
    struct almquad_status status;
    int lock_pin;
    int errors;
    char figures[160];
};

/* CHECKS */
static void check(struct outcome *run, int ok, const char *format, ...)
{
    va_list arguments;

    if (ok)
        return;
    run->failures++;
    printf("  %s: ", run->name);
    va_start(arguments, format);
    vprintf(format, arguments);
    va_end(arguments);
    printf("\n");
}

/* Ring at band 0 and mid-code that puts N x F_REF the given error away from the band's own
 * frequency, as the logic bench's end_point */
static double end_point(int band, unsigned ratio, double error)
{
    return ratio * F_REF * (1.0 + error) / pow((BAND_BASE + band) / BAND_BASE, K_F);
}

static void begin(struct outcome *run, const char *name)
{
    memset(run, 0, sizeof *run);
    run->name = name;
}

static void power_up(void)
{
    bridge_set(ITEM_REFERENCE, REFERENCE_RUNNING);
}

static int timed_start(struct outcome *run, struct almquad *pll, unsigned ratio)
{
    run->start_us = bridge_now_us();
    run->result = almquad_start(pll, ratio);
    run->end_us = bridge_now_us();
    run->retries = pll->retries;
    return run->result;
}

static void observe(struct outcome *run, struct almquad *pll)
{
    run->lock_pin = bridge_get(ITEM_LOCK) != 0.0;
    run->errors = (int)bridge_get(ITEM_ERRORS);
    almquad_read_status(pll, &run->status);
}

/* Each retry must have taken the sequencer out of ERROR, so every attempt ends in an error of its
 * own, apart from a successful last one. */
static void expect_result(struct outcome *run, int expected, unsigned retries)
{
    int errors = (int)retries + (expected == ALMQUAD_ERR_CALIBRATION);

    check(run, run->result == expected, "returned %s, expected %s", almquad_result_name(run->result),
          almquad_result_name(expected));
    check(run, run->retries == retries, "%u retries, expected %u", run->retries, retries);
    check(run, run->errors == errors, "cal_error rose %d times, expected %d", run->errors, errors);
}

static void expect_locked(struct outcome *run, unsigned ratio)
{
    double ring = bridge_get(ITEM_RING_FREQ);
    double error = ring / (ratio * F_REF) - 1.0;

    check(run, run->lock_pin, "lock pin low");
    check(run, run->status.lock, "STATUS lock low");
    check(run, run->status.state == ALMQUAD_STATE_LOCKED, "STATUS state %u", run->status.state);
    check(run, !run->status.cal_error && !run->status.ref_dead && !run->status.duty_error,
          "STATUS cal_error %d, ref_dead %d, duty_error %d", run->status.cal_error,
          run->status.ref_dead, run->status.duty_error);
    check(run, fabs(error) <= FREQUENCY_TOLERANCE, "ring %.2f MHz, %.2f%% off N x F_REF", ring * 1.0e-6,
          100.0 * error);
}

static void expect_unlocked(struct outcome *run)
{
    check(run, !run->lock_pin, "lock pin high");
    check(run, !run->status.lock, "STATUS lock high");
}

/* Case line, then the exit status */
static int finish(struct outcome *run)
{
    int model = (int)bridge_get(ITEM_MODEL_FAILURES);

    check(run, model == 0, "%d model assertion failures", model);
    printf("case %-18s %-4s result=%s retries=%u errors=%d time_us=%.2f lock=%d state=%u band=%u code=%u "
           "trim=%u/%u/%u model=%d %s\n",
           run->name, run->failures == 0 ? "pass" : "FAIL", almquad_result_name(run->result), run->retries,
           run->errors, run->end_us - run->start_us, run->lock_pin, run->status.state, run->status.band,
           run->status.int_code, run->status.trim_code, run->status.trim_chop0, run->status.trim_chop1,
           model, run->figures);
    return run->failures != 0;
}

/* NORMAL START */
static int normal_start(const char *name, unsigned ratio)
{
    struct outcome run;
    struct almquad pll;

    begin(&run, name);
    almquad_init(&pll, &bridge_port);
    power_up();
    timed_start(&run, &pll, ratio);
    observe(&run, &pll);
    expect_result(&run, ALMQUAD_OK, 0);
    expect_locked(&run, ratio);
    return finish(&run);
}

/* MODE CHANGE */
static int mode_change(const char *name, unsigned from, unsigned to)
{
    struct outcome run;
    struct almquad pll;
    double start_us;
    int result;

    begin(&run, name);
    almquad_init(&pll, &bridge_port);
    power_up();
    result = timed_start(&run, &pll, from);
    check(&run, result == ALMQUAD_OK, "start at N = %u returned %s", from, almquad_result_name(result));
    start_us = run.end_us - run.start_us;

    run.start_us = bridge_now_us();
    run.result = almquad_set_ratio(&pll, to);
    run.end_us = bridge_now_us();
    run.retries = pll.retries;
    observe(&run, &pll);
    expect_result(&run, ALMQUAD_OK, 0);
    expect_locked(&run, to);
    snprintf(run.figures, sizeof run.figures, "start_us=%.2f", start_us);
    return finish(&run);
}

/* REFERENCE DEAD FROM RESET */
static int dead_reference(const char *name, int level)
{
    struct outcome run;
    struct almquad pll;

    begin(&run, name);
    almquad_init(&pll, &bridge_port);
    bridge_set(ITEM_REFERENCE, level);
    timed_start(&run, &pll, 12);
    observe(&run, &pll);
    expect_result(&run, ALMQUAD_ERR_REF_DEAD, 0);
    expect_unlocked(&run);
    check(&run, run.status.ref_dead, "STATUS ref_dead low");
    check(&run, run.end_us - run.start_us <= DEAD_LIMIT_US, "returned after %.2f us",
          run.end_us - run.start_us);
    return finish(&run);
}

/* CALIBRATION THAT CANNOT SUCCEED */
static int calibration_error(const char *name, unsigned ratio, double f_point)
{
    struct outcome run;
    struct almquad pll;

    begin(&run, name);
    almquad_init(&pll, &bridge_port);
    bridge_set(ITEM_F_POINT, f_point);
    power_up();
    timed_start(&run, &pll, ratio);
    observe(&run, &pll);
    expect_result(&run, ALMQUAD_ERR_CALIBRATION, 1);
    expect_unlocked(&run);
    check(&run, run.status.cal_error && run.status.state == ALMQUAD_STATE_ERROR,
          "STATUS cal_error %d, state %u", run.status.cal_error, run.status.state);
    snprintf(run.figures, sizeof run.figures, "f_point_mhz=%.2f", f_point * 1.0e-6);
    return finish(&run);
}

/* FIRST ATTEMPT FAILS, RETRY LOCKS
 * The ring starts 12% slow beyond band 31 at N = 12, and drifts 10% faster as the first
 * calibration error is raised, so the retry finds it within reach. */
static int retry_recovers(const char *name)
{
    struct outcome run;
    struct almquad pll;

    begin(&run, name);
    almquad_init(&pll, &bridge_port);
    bridge_set(ITEM_F_POINT, end_point(31, 12, -0.12));
    bridge_set(ITEM_RECOVERY_DRIFT, 0.10);
    power_up();
    timed_start(&run, &pll, 12);
    observe(&run, &pll);
    expect_result(&run, ALMQUAD_OK, 1);
    expect_locked(&run, 12);
    return finish(&run);
}

/* LOCK TIME-OUT
 * The reference leaves out one rising edge in every 50. lock_detect takes each gap in tracking for
 * a cycle slip, two feedback edges in one sampled period, and the sequencer walks the band again,
 * so tracking never lasts the 64 clean cycles that lock needs. The gap is far shorter than the 16
 * feedback cycles that mark the reference dead, and the walks stay in bands 9 and 10, so neither
 * error is raised. */
static int lock_timeout(const char *name)
{
    struct outcome run;
    struct almquad pll;

    begin(&run, name);
    almquad_init(&pll, &bridge_port);
    bridge_set(ITEM_REF_DROP, 50);
    power_up();
    timed_start(&run, &pll, 10);
    observe(&run, &pll);
    expect_result(&run, ALMQUAD_ERR_LOCK_TIMEOUT, 0);
    expect_unlocked(&run);
    check(&run, !run.status.cal_error && !run.status.ref_dead, "STATUS cal_error %d, ref_dead %d",
          run.status.cal_error, run.status.ref_dead);
    check(&run, run.end_us - run.start_us >= pll.lock_timeout_us
                && run.end_us - run.start_us <= pll.lock_timeout_us + TIMEOUT_SLACK_US,
          "returned after %.2f us against a time-out of %u us", run.end_us - run.start_us,
          pll.lock_timeout_us);
    return finish(&run);
}

/* DUTY BEYOND THE TRIM RANGE
 * An output 9% above 50% duty, past the trim's reach of about 7%, leaves a chop code at 0. */
static int duty_out_of_range(const char *name)
{
    struct outcome run;
    struct almquad pll;

    begin(&run, name);
    almquad_init(&pll, &bridge_port);
    bridge_set(ITEM_DUTY_OFFSET, 0.09);
    power_up();
    timed_start(&run, &pll, 12);
    observe(&run, &pll);
    expect_result(&run, ALMQUAD_ERR_DUTY, 0);
    check(&run, run.lock_pin && run.status.lock, "lock pin %d, STATUS lock %d", run.lock_pin,
          run.status.lock);
    check(&run, run.status.duty_error, "STATUS duty_error low");
    check(&run, run.status.trim_chop0 == 0 || run.status.trim_chop1 == 0, "chop codes %u and %u",
          run.status.trim_chop0, run.status.trim_chop1);
    return finish(&run);
}

/* CASE LIST */
struct bringup_test {
    const char *name;
    int kind;
    unsigned from;
    unsigned to;
    const char *known_failure;    /* reason, for a case listed as a miss */
};

enum {
    NORMAL,
    MODE,
    DEAD_LOW,
    DEAD_HIGH,
    RING_SLOW,
    RING_FAST,
    BAND_31,
    BAND_0,
    BAND_31_NEAR,
    BAND_0_NEAR,
    RETRY,
    TIMEOUT,
    DUTY
};

static const struct bringup_test tests[] = {
    {"start_n8", NORMAL, 8, 8, NULL},
    {"start_n10", NORMAL, 10, 10, NULL},
    {"start_n12", NORMAL, 12, 12, NULL},
    {"mode_8_to_10", MODE, 8, 10, NULL},
    {"mode_8_to_12", MODE, 8, 12, NULL},
    {"mode_10_to_8", MODE, 10, 8, NULL},
    {"mode_10_to_12", MODE, 10, 12, NULL},
    {"mode_12_to_8", MODE, 12, 8, NULL},
    {"mode_12_to_10", MODE, 12, 10, NULL},
    {"dead_low", DEAD_LOW, 12, 12, NULL},
    {"dead_high", DEAD_HIGH, 12, 12, NULL},
    {"cal_ring_slow", RING_SLOW, 12, 12, NULL},
    {"cal_ring_fast", RING_FAST, 8, 8, NULL},
    {"cal_band31", BAND_31, 12, 12, NULL},
    {"cal_band0", BAND_0, 8, 8, NULL},
    {"cal_band31_near", BAND_31_NEAR, 12, 12, NULL},
    {"cal_band0_near", BAND_0_NEAR, 8, 8, NULL},
    {"retry_recovers", RETRY, 12, 12, NULL},
    {"lock_timeout", TIMEOUT, 10, 10, NULL},
    {"duty_error", DUTY, 12, 12, NULL},
};

#define TEST_COUNT (sizeof tests / sizeof tests[0])

static int run_test(const struct bringup_test *test)
{
    switch (test->kind) {
    case NORMAL:
        return normal_start(test->name, test->from);
    case MODE:
        return mode_change(test->name, test->from, test->to);
    case DEAD_LOW:
        return dead_reference(test->name, REFERENCE_LOW);
    case DEAD_HIGH:
        return dead_reference(test->name, REFERENCE_HIGH);
    case RING_SLOW:
        return calibration_error(test->name, test->from, 0.45 * RING_F0);
    case RING_FAST:
        return calibration_error(test->name, test->from, 1.6 * RING_F0);
    case BAND_31:
        return calibration_error(test->name, test->from, end_point(31, test->from, -0.12));
    case BAND_0:
        return calibration_error(test->name, test->from, end_point(0, test->from, 0.12));
    case BAND_31_NEAR:
        return calibration_error(test->name, test->from, end_point(31, test->from, -0.105));
    case BAND_0_NEAR:
        return calibration_error(test->name, test->from, end_point(0, test->from, 0.105));
    case RETRY:
        return retry_recovers(test->name);
    case TIMEOUT:
        return lock_timeout(test->name);
    case DUTY:
        return duty_out_of_range(test->name);
    default:
        return 2;
    }
}

/* "list" prints each case, a listed miss with its reason after a tab */
int bringup_case(const char *name)
{
    size_t index;

    for (index = 0; index < TEST_COUNT; index++) {
        if (strcmp(name, "list") == 0) {
            printf("%s", tests[index].name);
            if (tests[index].known_failure != NULL)
                printf("\t%s", tests[index].known_failure);
            printf("\n");
        } else if (strcmp(name, tests[index].name) == 0) {
            return run_test(&tests[index]);
        }
    }
    if (strcmp(name, "list") == 0)
        return 0;
    printf("no bring-up case %s\n", name);
    return 2;
}

#define _POSIX_C_SOURCE 200809L

#include "bridge.h"

#include <pthread.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <unistd.h>

/* The C program runs in a thread of its own and hands every bus access to the simulator through
 * one slot. The harness fetches a request on a pclk edge with an imported function, which blocks
 * until the program posts one, runs it in simulated time and completes it. Only the simulator
 * thread ever calls into Verilator, and the two threads take turns, so a run is deterministic.
 * The C code cannot call exported tasks instead, because Verilator's timing mode lets no time pass
 * inside a task called from C. */

struct slot {
    int posted;
    int done;
    int kind;
    int address;
    int data;
    double value;
    int result;
    double result_value;
    double now_us;
};

static pthread_mutex_t slot_mutex = PTHREAD_MUTEX_INITIALIZER;
static pthread_cond_t slot_changed = PTHREAD_COND_INITIALIZER;
static struct slot request;
static pthread_t program;
static char case_name[128];

/* PROGRAM SIDE */
static int transfer(int kind, int address, int data, double value, double *result_value)
{
    int result;

    pthread_mutex_lock(&slot_mutex);
    request.kind = kind;
    request.address = address;
    request.data = data;
    request.value = value;
    request.done = 0;
    request.posted = 1;
    pthread_cond_broadcast(&slot_changed);
    while (!request.done)
        pthread_cond_wait(&slot_changed, &slot_mutex);
    result = request.result;
    if (result_value != NULL)
        *result_value = request.result_value;
    pthread_mutex_unlock(&slot_mutex);
    return result;
}

static uint16_t port_read(void *context, unsigned index)
{
    (void)context;
    return (uint16_t)transfer(BRIDGE_READ, (int)index, 0, 0.0, NULL);
}

static void port_write(void *context, unsigned index, uint16_t value)
{
    (void)context;
    transfer(BRIDGE_WRITE, (int)index, value, 0.0, NULL);
}

static void port_reset(void *context, int asserted)
{
    (void)context;
    transfer(BRIDGE_RESET, 0, asserted != 0, 0.0, NULL);
}

static void port_delay_us(void *context, unsigned microseconds)
{
    (void)context;
    bridge_delay_us(microseconds);
}

static uint32_t port_time_us(void *context)
{
    (void)context;
    return (uint32_t)bridge_now_us();
}

const struct almquad_port bridge_port = {port_read, port_write, port_reset, port_delay_us, port_time_us, NULL};

void bridge_set(int item, double value)
{
    transfer(BRIDGE_SET, item, 0, value, NULL);
}

double bridge_get(int item)
{
    double value = 0.0;
    transfer(BRIDGE_GET, item, 0, 0.0, &value);
    return value;
}

void bridge_delay_us(unsigned microseconds)
{
    transfer(BRIDGE_DELAY, 0, (int)(microseconds * 1000u), 0.0, NULL);
}

double bridge_now_us(void)
{
    double now;

    pthread_mutex_lock(&slot_mutex);
    now = request.now_us;
    pthread_mutex_unlock(&slot_mutex);
    return now;
}

/* The harness ends the simulation, so this never returns */
void bridge_finish(int exit_status)
{
    fflush(stdout);
    transfer(BRIDGE_FINISH, 0, exit_status, 0.0, NULL);
    for (;;)
        pause();
}

static void *run_program(void *unused)
{
    (void)unused;
    bridge_finish(bringup_case(case_name));
    return NULL;
}

/* SIMULATOR SIDE, imported by the harness */
void bridge_start(const char *name)
{
    strncpy(case_name, name, sizeof case_name - 1);
    if (pthread_create(&program, NULL, run_program, NULL) != 0) {
        fprintf(stderr, "bridge: no thread for the C program\n");
        exit(2);
    }
}

int bridge_fetch(int *address, int *data, double *value)
{
    int kind;

    pthread_mutex_lock(&slot_mutex);
    while (!request.posted)
        pthread_cond_wait(&slot_changed, &slot_mutex);
    request.posted = 0;
    kind = request.kind;
    *address = request.address;
    *data = request.data;
    *value = request.value;
    pthread_mutex_unlock(&slot_mutex);
    return kind;
}

void bridge_complete(int result, double value, double now_us)
{
    pthread_mutex_lock(&slot_mutex);
    request.result = result;
    request.result_value = value;
    request.now_us = now_us;
    request.done = 1;
    pthread_cond_broadcast(&slot_changed);
    pthread_mutex_unlock(&slot_mutex);
}

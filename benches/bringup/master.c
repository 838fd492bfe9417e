/* ---------------------------------------------------------------------- */
/* master.c   C bring-up as a coroutine of the register master          */
/* ---------------------------------------------------------------------- */

/* The bring-up runs as ordinary blocking code on its own stack. Each bus
   call switches back to the master, which runs the transfer over as many
   PCLK cycles as it takes and switches in again with the read data. */

#define _XOPEN_SOURCE 700

#include <stdint.h>
#include <stdio.h>
#include <ucontext.h>

#include "pentaband_bringup.h"
#include "pentaband_bus.h"
#include "pentaband_regs.h"

/* Requests, as pentaband_master.sv numbers them */
enum { REQUEST_IDLE, REQUEST_READ, REQUEST_WRITE, REQUEST_MARK, REQUEST_END };

/* Limits in PCLK cycles. At PCLK 25 MHz, lock_cycles covers the logic's
   whole sequence with its 1200-cycle time-out at a 50 MHz reference. */
static const struct pentaband_limits limits = {
    .lock_cycles = 1024u,
    .loss_cycles = 256u,
    .poll_cycles = 8u,
    .gate_cycles = 16u,
};

static ucontext_t    master_context, program_context;
static unsigned char program_stack[128 * 1024];
static int           started, finished;
static int           request, request_address, request_value;
static uint8_t       read_value;
static unsigned      band_wanted;

int master_next(int read_data, int option, int *address, int *value);

/* ---------------------------------------------------------------------- */
/* Bus                                                                     */
/* ---------------------------------------------------------------------- */

static void ask(int kind, uint32_t address, uint32_t value)
{
    request         = kind;
    request_address = (int)address;
    request_value   = (int)value;
    swapcontext(&program_context, &master_context);
}

uint8_t pentaband_read8(uint32_t address)
{
    ask(REQUEST_READ, address, 0u);
    return read_value;
}

void pentaband_write8(uint32_t address, uint8_t value)
{
    ask(REQUEST_WRITE, address, value);
}

void pentaband_idle(uint32_t cycles)
{
    if (cycles != 0u)
        ask(REQUEST_IDLE, 0u, cycles);
}

/* ---------------------------------------------------------------------- */
/* Bring-up program                                                        */
/* ---------------------------------------------------------------------- */

static unsigned report(const char *step, unsigned errors, const struct pentaband_reading *reading)
{
    unsigned bit, failures = 0u;

    printf("bringup: %s errors=0x%02x status=0x%02x band=%u code=%u count=%u cycles=%lu\n", step, errors,
           reading->status, pentaband_band(reading->status), reading->code, reading->count,
           (unsigned long)reading->cycles);
    for (bit = 1u; bit < (1u << PENTABAND_ERRORS); bit <<= 1) {
        if (errors & bit) {
            printf("bringup: fail %s %s\n", step, pentaband_error_name(bit));
            failures++;
        }
    }
    fflush(stdout);
    return failures;
}

static void program(void)
{
    struct pentaband_reading reading = {0}, lost = {0}, back = {0};
    unsigned failures = 0u;

    failures += report("enable", pentaband_enable(&limits, &reading), &reading);
    failures += report("band", pentaband_set_band(band_wanted, &limits, &reading), &reading);

    /* the testbench stops REFCLK once watch is high */
    ask(REQUEST_MARK, 0u, 1u);
    failures += report("loss", pentaband_await_loss(&limits, &lost, &back), &back);
    printf("bringup: lost status=0x%02x cycles=%lu\n", lost.status, (unsigned long)lost.cycles);
    ask(REQUEST_MARK, 0u, 0u);

    printf("bringup: end failures=%u\n", failures);
    fflush(stdout);
    finished = 1;
    ask(REQUEST_END, 0u, failures);
}

/* ---------------------------------------------------------------------- */
/* DPI entry, once for every free bus cycle                                */
/* ---------------------------------------------------------------------- */

int master_next(int read_data, int option, int *address, int *value)
{
    read_value = (uint8_t)read_data;
    if (!started) {
        started     = 1;
        band_wanted = (unsigned)option & 7u;
        getcontext(&program_context);
        program_context.uc_stack.ss_sp   = program_stack;
        program_context.uc_stack.ss_size = sizeof program_stack;
        program_context.uc_link          = &master_context;
        makecontext(&program_context, program, 0);
    }
    if (!finished || request != REQUEST_END)
        swapcontext(&master_context, &program_context);
    *address = request_address;
    *value   = request_value;
    return request;
}

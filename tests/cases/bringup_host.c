/* ---------------------------------------------------------------------- */
/* bringup_host.c   Bring-up sequence against a scripted register file  */
/* ---------------------------------------------------------------------- */

#include <stdio.h>
#include <string.h>

#include "pentaband_bringup.h"
#include "pentaband_bus.h"
#include "pentaband_regs.h"

/* Script of one case, in STATUS reads */
struct script {
    int     lock_at;        /* LOCK from this read on, never if negative */
    int     fail_at;        /* CAL_FAIL from this read on */
    int     lost_from;      /* REFLOST over these reads */
    int     lost_to;
    int     band_after;     /* reads after a BAND write until STATUS.BAND follows */
    int     gate_stuck;     /* CTRL.CLK_EN cannot be cleared */
};

static struct script script;
static int           reads, band_written_at = -1;
static uint8_t       ctrl = PB_CTRL_RESET, band = PB_BAND_RESET, shown_band = 1;
static uint32_t      idled;
static char          trace[256];

static void note(const char *text)
{
    if (strlen(trace) + strlen(text) + 2 < sizeof trace) {
        strcat(trace, text);
        strcat(trace, ",");
    }
}

uint8_t pentaband_read8(uint32_t address)
{
    uint8_t status = 0;

    switch (address) {
    case PB_CTRL:
        return ctrl;
    case PB_BAND:
        return band;
    case PB_CODE:
        return 0x07;
    case PB_COUNT:
        return 32;
    case PB_STATUS:
        reads++;
        if (band_written_at >= 0 && reads - band_written_at >= script.band_after)
            shown_band = band & PB_BAND_BAND;
        if (band_written_at >= 0 && reads - band_written_at < script.band_after + 2)
            status = 0;
        else if (script.lock_at >= 0 && reads >= script.lock_at)
            status |= PB_STATUS_LOCK;
        if (script.fail_at >= 0 && reads >= script.fail_at)
            status |= PB_STATUS_CAL_FAIL;
        if (reads >= script.lost_from && reads <= script.lost_to)
            status = (uint8_t)((status & ~PB_STATUS_LOCK) | PB_STATUS_REFLOST);
        return (uint8_t)(status | shown_band);
    default:
        return 0;
    }
}

void pentaband_write8(uint32_t address, uint8_t value)
{
    char text[32];

    snprintf(text, sizeof text, "w%02x=%02x", (unsigned)address, value);
    note(text);
    if (address == PB_CTRL)
        ctrl = script.gate_stuck ? (uint8_t)(value | PB_CTRL_CLK_EN) : value;
    if (address == PB_BAND) {
        band = value;
        band_written_at = reads;
    }
}

void pentaband_idle(uint32_t cycles)
{
    idled += cycles;
}

static const struct pentaband_limits limits = {100u, 50u, 8u, 16u};

static void start(struct script given)
{
    script = given;
    reads = 0;
    band_written_at = -1;
    ctrl = PB_CTRL_RESET;
    band = PB_BAND_RESET;
    shown_band = 1;
    idled = 0;
    trace[0] = '\0';
}

static void show(const char *name, unsigned errors, const struct pentaband_reading *reading)
{
    printf("%s errors=0x%02x status=0x%02x cycles=%lu reads=%d idled=%lu writes=%s\n", name, errors,
           reading->status, (unsigned long)reading->cycles, reads, (unsigned long)idled, trace);
}

int main(void)
{
    struct pentaband_reading reading, lost, back;
    struct script none = {-1, -1, -1, -2, 0, 0};
    struct script item;

    item = none;
    item.lock_at = 4;
    start(item);
    show("lock", pentaband_enable(&limits, &reading), &reading);

    start(none);
    show("timeout", pentaband_enable(&limits, &reading), &reading);

    item = none;
    item.fail_at = 3;
    start(item);
    show("calfail", pentaband_enable(&limits, &reading), &reading);

    item = none;
    item.lock_at = 1;
    item.band_after = 2;
    start(item);
    show("band", pentaband_set_band(4u, &limits, &reading), &reading);

    item.gate_stuck = 1;
    start(item);
    show("gate", pentaband_set_band(4u, &limits, &reading), &reading);

    item = none;
    item.lock_at = 1;
    item.lost_from = 3;
    item.lost_to = 5;
    start(item);
    show("loss", pentaband_await_loss(&limits, &lost, &back), &back);

    item = none;
    item.lock_at = 1;
    start(item);
    show("noloss", pentaband_await_loss(&limits, &lost, &back), &lost);
    return 0;
}

/* ---------------------------------------------------------------------- */
/* pentaband_bringup.c   Enable, band change and loss watch               */
/* ---------------------------------------------------------------------- */

#include "pentaband_bringup.h"
#include "pentaband_bus.h"
#include "pentaband_regs.h"

/* An APB read costs its setup and access cycles and one to return. */
#define READ_CYCLES 3u

/* ---------------------------------------------------------------------- */
/* STATUS polling                                                          */
/* ---------------------------------------------------------------------- */

/* Polls STATUS until (STATUS & mask) == want or a stop bit is set. Returns
   1 on either, 0 once limit bus cycles have gone. */
static int wait_status(uint8_t mask, uint8_t want, uint8_t stop, uint32_t limit,
                       const struct pentaband_limits *limits, struct pentaband_reading *reading)
{
    uint32_t spent = 0;

    for (;;) {
        reading->status = pentaband_read8(PB_STATUS);
        spent += READ_CYCLES;
        if ((reading->status & mask) == want || (reading->status & stop) != 0u) {
            reading->cycles = spent;
            return 1;
        }
        if (spent >= limit) {
            reading->cycles = spent;
            return 0;
        }
        pentaband_idle(limits->poll_cycles);
        spent += limits->poll_cycles;
    }
}

static void read_codes(struct pentaband_reading *reading)
{
    reading->code  = (uint8_t)((pentaband_read8(PB_CODE) & PB_CODE_VC) >> PB_CODE_VC_SHIFT);
    reading->count = (uint8_t)((pentaband_read8(PB_COUNT) & PB_COUNT_COUNT) >> PB_COUNT_COUNT_SHIFT);
}

/* LOCK or CAL_FAIL, then CODE and COUNT; cycles add to those already waited */
static unsigned settle(const struct pentaband_limits *limits, struct pentaband_reading *reading)
{
    uint32_t waited = reading->cycles;
    unsigned errors = 0u;

    if (!wait_status(PB_STATUS_LOCK, PB_STATUS_LOCK, PB_STATUS_CAL_FAIL, limits->lock_cycles, limits, reading))
        errors |= PENTABAND_LOCK_TIMEOUT;
    reading->cycles += waited;
    read_codes(reading);

    if (reading->status & PB_STATUS_CAL_FAIL)
        errors |= PENTABAND_CAL_FAIL;
    if (reading->status & PB_STATUS_REFLOST)
        errors |= PENTABAND_REFLOST;
    return errors;
}

unsigned pentaband_band(uint8_t status)
{
    return (unsigned)((status & PB_STATUS_BAND) >> PB_STATUS_BAND_SHIFT);
}

/* ---------------------------------------------------------------------- */
/* Sequence                                                                */
/* ---------------------------------------------------------------------- */

unsigned pentaband_enable(const struct pentaband_limits *limits, struct pentaband_reading *reading)
{
    pentaband_write8(PB_CTRL, PB_CTRL_EN | PB_CTRL_CLK_EN | PB_CTRL_SEARCH_EN);
    reading->cycles = 0u;
    return settle(limits, reading);
}

unsigned pentaband_set_band(unsigned band, const struct pentaband_limits *limits,
                            struct pentaband_reading *reading)
{
    uint8_t  control, field;
    unsigned errors;

    /* The gate closes before the band units switch, so the change cannot
       reach CLK as a runt. */
    control = pentaband_read8(PB_CTRL);
    pentaband_write8(PB_CTRL, (uint8_t)(control & ~PB_CTRL_CLK_EN));
    if (pentaband_read8(PB_CTRL) & PB_CTRL_CLK_EN) {
        reading->status = pentaband_read8(PB_STATUS);
        reading->cycles = 0u;
        read_codes(reading);
        return PENTABAND_GATE_OPEN;
    }
    pentaband_idle(limits->gate_cycles);

    /* band change and relock */
    field = (uint8_t)((band << PB_BAND_BAND_SHIFT) & PB_BAND_BAND);
    pentaband_write8(PB_BAND, (uint8_t)(PB_BAND_OVERRIDE | field));
    if (!wait_status(PB_STATUS_BAND, field, PB_STATUS_CAL_FAIL, limits->lock_cycles, limits, reading)) {
        read_codes(reading);
        return PENTABAND_LOCK_TIMEOUT | PENTABAND_WRONG_BAND;
    }
    errors = settle(limits, reading);
    if ((reading->status & PB_STATUS_BAND) != field)
        errors |= PENTABAND_WRONG_BAND;

    pentaband_write8(PB_CTRL, (uint8_t)(control | PB_CTRL_CLK_EN));
    return errors;
}

unsigned pentaband_await_loss(const struct pentaband_limits *limits, struct pentaband_reading *lost,
                              struct pentaband_reading *back)
{
    if (!wait_status(PB_STATUS_REFLOST, PB_STATUS_REFLOST, 0u, limits->loss_cycles, limits, lost)) {
        *back = *lost;
        read_codes(back);
        return PENTABAND_LOSS_UNSEEN;
    }

    /* REFCLK back, then LOCK again in the held band */
    if (!wait_status(PB_STATUS_REFLOST, 0u, 0u, limits->lock_cycles, limits, back)) {
        read_codes(back);
        return PENTABAND_LOCK_TIMEOUT | PENTABAND_REFLOST;
    }
    return settle(limits, back);
}

const char *pentaband_error_name(unsigned bit)
{
    switch (bit) {
    case PENTABAND_LOCK_TIMEOUT: return "lock_timeout";
    case PENTABAND_CAL_FAIL:     return "cal_fail";
    case PENTABAND_REFLOST:      return "reflost";
    case PENTABAND_GATE_OPEN:    return "gate_open";
    case PENTABAND_WRONG_BAND:   return "wrong_band";
    case PENTABAND_LOSS_UNSEEN:  return "loss_unseen";
    default:                     return "unknown";
    }
}

/* ---------------------------------------------------------------------- */
/* pentaband_bringup.h   Bring-up sequence of the Pentaband PLL           */
/* ---------------------------------------------------------------------- */

#ifndef PENTABAND_BRINGUP_H
#define PENTABAND_BRINGUP_H

#include <stdint.h>

/* Every limit counts bus clock (PCLK) cycles. */
struct pentaband_limits {
    uint32_t lock_cycles;   /* EN or band change to LOCK */
    uint32_t loss_cycles;   /* watch for REFLOST */
    uint32_t poll_cycles;   /* idle between STATUS reads */
    uint32_t gate_cycles;   /* CLK_EN cleared to band write */
};

struct pentaband_reading {
    uint8_t  status;
    uint8_t  code;
    uint8_t  count;
    uint32_t cycles;        /* waited, bus cycles */
};

/* Error bits */
#define PENTABAND_LOCK_TIMEOUT  0x01u
#define PENTABAND_CAL_FAIL      0x02u
#define PENTABAND_REFLOST       0x04u
#define PENTABAND_GATE_OPEN     0x08u
#define PENTABAND_WRONG_BAND    0x10u
#define PENTABAND_LOSS_UNSEEN   0x20u
#define PENTABAND_ERRORS        6

unsigned    pentaband_enable(const struct pentaband_limits *limits, struct pentaband_reading *reading);
unsigned    pentaband_set_band(unsigned band, const struct pentaband_limits *limits,
                               struct pentaband_reading *reading);
unsigned    pentaband_await_loss(const struct pentaband_limits *limits, struct pentaband_reading *lost,
                                 struct pentaband_reading *back);
unsigned    pentaband_band(uint8_t status);
const char *pentaband_error_name(unsigned bit);

#endif

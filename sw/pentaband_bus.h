/* ---------------------------------------------------------------------- */
/* pentaband_bus.h   Register access that each platform provides          */
/* ---------------------------------------------------------------------- */

#ifndef PENTABAND_BUS_H
#define PENTABAND_BUS_H

#include <stdint.h>

/* Addresses are the word addresses of pentaband_regs.h. */
uint8_t pentaband_read8(uint32_t address);
void    pentaband_write8(uint32_t address, uint8_t value);

/* Bus clock cycles without a transfer */
void    pentaband_idle(uint32_t cycles);

#endif

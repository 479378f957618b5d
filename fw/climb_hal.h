/* ----------------------------------------------------------------------------
 * climb_hal.h  Register port of climb_ctrl, mapped by the product
 * ---------------------------------------------------------------------------- */
#ifndef CLIMB_HAL_H
#define CLIMB_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* One access on the port takes one reference cycle. A read returns the
 * register as it stood at the edge that sampled the address. */
uint8_t reg_read(uint8_t addr);
void reg_write(uint8_t addr, uint8_t data);

#ifdef __cplusplus
}
#endif

#endif

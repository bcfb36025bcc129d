#ifndef LADCLK_BRINGUP_H
#define LADCLK_BRINGUP_H

#include "ladclk_driver.h"

#ifdef __cplusplus
extern "C" {
#endif

#define LADCLK_SHIP_NDIV 16u
#define LADCLK_CHANGED_NDIV 18u
#define LADCLK_TARGET_COUNT 32
/* half the widest band step (1.16) is 2.6 counts */
#define LADCLK_COUNT_SPAN 3
#define LADCLK_REFERENCE_POLLS 1000u
#define LADCLK_DISABLED_READS 8u

int ladclk_bringup(struct ladclk *pll);

#ifdef __cplusplus
}
#endif

#endif

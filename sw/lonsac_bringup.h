/* Lonsac bring-up */
#ifndef LONSAC_BRINGUP_H
#define LONSAC_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* bus access, provided by the platform */
void apb_write(uint32_t addr, uint32_t data);
uint32_t apb_read(uint32_t addr);

/* results of lonsac_bringup: 0, a STATUS error code (1 to 5), or one of these */
#define BRINGUP_TIMEOUT     8
#define BRINGUP_NOT_LOCKED  9
#define BRINGUP_BAD_WORD    10

struct lonsac_status {
    uint32_t status;
    unsigned band;
    unsigned icp;
    unsigned polls;
};

int lonsac_bringup(unsigned n_int, uint32_t frac, unsigned trim_target, unsigned max_polls,
                   struct lonsac_status *result);
void lonsac_disable(void);

/* nonzero when lock has slipped or vtune has neared a rail since the last call, so that a
   recalibration (lonsac_bringup again, which sets start) is due at a convenient time; clears both
   bits */
int lonsac_recalibration_due(void);

#ifdef __cplusplus
}
#endif

#endif

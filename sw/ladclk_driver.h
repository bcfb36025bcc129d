#ifndef LADCLK_DRIVER_H
#define LADCLK_DRIVER_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register map */
#define LADCLK_CTRL 0x00u
#define LADCLK_DIVN 0x04u
#define LADCLK_STATUS 0x08u
#define LADCLK_BAND 0x0Cu
#define LADCLK_ICP 0x10u
#define LADCLK_COUNT 0x14u

#define LADCLK_CTRL_EN 0x0001u
#define LADCLK_CTRL_START 0x0002u
#define LADCLK_CTRL_AUTO_RELOCK 0x0004u
#define LADCLK_CTRL_MANUAL 0x0008u

#define LADCLK_STATUS_LOCK 0x0001u
#define LADCLK_STATUS_LOL 0x0002u
#define LADCLK_STATUS_REFLOST 0x0004u
#define LADCLK_STATUS_CALFAIL 0x0008u
#define LADCLK_STATUS_BUSY 0x0010u
#define LADCLK_STATUS_STATE_SHIFT 8
#define LADCLK_STATUS_STATE_MASK 0x0700u

enum ladclk_state {
    LADCLK_OFF = 0,
    LADCLK_BIAS = 1,
    LADCLK_SEARCH = 2,
    LADCLK_CLOSE = 3,
    LADCLK_WAIT_LOCK = 4,
    LADCLK_LOCKED = 5,
    LADCLK_CALFAIL = 6
};

#define LADCLK_NDIV_MIN 12u
#define LADCLK_NDIV_MAX 18u

/* A STATUS read takes two CKREF cycles and a poll waits LADCLK_POLL_GAP more, so
   160 polls cover 640 cycles, beyond BIAS, a four-step search and the WAIT_LOCK time-out. */
#define LADCLK_POLL_GAP 2u
#define LADCLK_LOCK_POLLS 160u

enum ladclk_result {
    LADCLK_OK = 0,
    LADCLK_TIMEOUT = 1,
    LADCLK_REFUSED = 2,
    LADCLK_CALFAIL_SEEN = 3
};

/* read and write return 0, 1 for PSLVERR and 2 when PREADY never came. idle waits whole
   CKREF cycles, and now_us serves the report alone. */
struct ladclk_bus {
    int (*read)(void *context, unsigned address, uint16_t *value);
    int (*write)(void *context, unsigned address, uint16_t value);
    void (*idle)(void *context, unsigned cycles);
    double (*now_us)(void *context);
    void *context;
};

struct ladclk {
    const struct ladclk_bus *bus;
    uint16_t status;
    unsigned reads;
};

void ladclk_init(struct ladclk *pll, const struct ladclk_bus *bus);
int ladclk_read(struct ladclk *pll, unsigned address, uint16_t *value);
int ladclk_write(struct ladclk *pll, unsigned address, uint16_t value);
int ladclk_read_status(struct ladclk *pll, uint16_t *status);
int ladclk_enable(struct ladclk *pll);
int ladclk_disable(struct ladclk *pll);
int ladclk_start(struct ladclk *pll);
int ladclk_set_ratio(struct ladclk *pll, unsigned ndiv);
int ladclk_wait_state(struct ladclk *pll, unsigned lowest, unsigned polls);
int ladclk_wait_lock(struct ladclk *pll, unsigned polls);
int ladclk_wait_status(struct ladclk *pll, uint16_t mask, unsigned polls);
int ladclk_clear_flags(struct ladclk *pll, uint16_t flags);
unsigned ladclk_state_of(uint16_t status);
const char *ladclk_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif

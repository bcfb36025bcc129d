#include "ladclk_driver.h"

void ladclk_init(struct ladclk *pll, const struct ladclk_bus *bus)
{
    pll->bus = bus;
    pll->status = 0;
    pll->reads = 0;
}

static int bus_result(int response)
{
    if (response == 0)
        return LADCLK_OK;
    return response == 1 ? LADCLK_REFUSED : LADCLK_TIMEOUT;
}

int ladclk_read(struct ladclk *pll, unsigned address, uint16_t *value)
{
    return bus_result(pll->bus->read(pll->bus->context, address, value));
}

int ladclk_write(struct ladclk *pll, unsigned address, uint16_t value)
{
    return bus_result(pll->bus->write(pll->bus->context, address, value));
}

unsigned ladclk_state_of(uint16_t status)
{
    return (status & LADCLK_STATUS_STATE_MASK) >> LADCLK_STATUS_STATE_SHIFT;
}

int ladclk_read_status(struct ladclk *pll, uint16_t *status)
{
    uint16_t value = 0;
    int result = ladclk_read(pll, LADCLK_STATUS, &value);

    pll->reads++;
    if (result == LADCLK_OK)
        pll->status = value;
    if (status)
        *status = value;
    return result;
}

static int update_ctrl(struct ladclk *pll, uint16_t set, uint16_t clear)
{
    uint16_t ctrl = 0;
    int result = ladclk_read(pll, LADCLK_CTRL, &ctrl);

    if (result != LADCLK_OK)
        return result;
    return ladclk_write(pll, LADCLK_CTRL, (uint16_t)((ctrl & ~clear) | set));
}

int ladclk_enable(struct ladclk *pll)
{
    return update_ctrl(pll, LADCLK_CTRL_EN | LADCLK_CTRL_AUTO_RELOCK, 0);
}

int ladclk_disable(struct ladclk *pll)
{
    return update_ctrl(pll, 0, LADCLK_CTRL_EN);
}

int ladclk_start(struct ladclk *pll)
{
    return update_ctrl(pll, LADCLK_CTRL_START, 0);
}

/* the block itself refuses a ratio outside 12 to 18, so the value is passed on unchecked */
int ladclk_set_ratio(struct ladclk *pll, unsigned ndiv)
{
    return ladclk_write(pll, LADCLK_DIVN, (uint16_t)ndiv);
}

int ladclk_clear_flags(struct ladclk *pll, uint16_t flags)
{
    return ladclk_write(pll, LADCLK_STATUS, (uint16_t)(flags & (LADCLK_STATUS_LOL | LADCLK_STATUS_REFLOST)));
}

int ladclk_wait_state(struct ladclk *pll, unsigned lowest, unsigned polls)
{
    unsigned poll;

    for (poll = 0; poll < polls; poll++) {
        uint16_t status;
        int result = ladclk_read_status(pll, &status);

        if (result != LADCLK_OK)
            return result;
        if (ladclk_state_of(status) == LADCLK_CALFAIL || (status & LADCLK_STATUS_CALFAIL))
            return LADCLK_CALFAIL_SEEN;
        if (ladclk_state_of(status) >= lowest)
            return LADCLK_OK;
        pll->bus->idle(pll->bus->context, LADCLK_POLL_GAP);
    }
    return LADCLK_TIMEOUT;
}

int ladclk_wait_lock(struct ladclk *pll, unsigned polls)
{
    unsigned poll;

    for (poll = 0; poll < polls; poll++) {
        uint16_t status;
        int result = ladclk_read_status(pll, &status);

        if (result != LADCLK_OK)
            return result;
        if (status & LADCLK_STATUS_LOCK)
            return LADCLK_OK;
        if (status & LADCLK_STATUS_CALFAIL)
            return LADCLK_CALFAIL_SEEN;
        pll->bus->idle(pll->bus->context, LADCLK_POLL_GAP);
    }
    return LADCLK_TIMEOUT;
}

int ladclk_wait_status(struct ladclk *pll, uint16_t mask, unsigned polls)
{
    unsigned poll;

    for (poll = 0; poll < polls; poll++) {
        uint16_t status;
        int result = ladclk_read_status(pll, &status);

        if (result != LADCLK_OK)
            return result;
        if (status & mask)
            return LADCLK_OK;
        pll->bus->idle(pll->bus->context, LADCLK_POLL_GAP);
    }
    return LADCLK_TIMEOUT;
}

const char *ladclk_result_name(int result)
{
    switch (result) {
    case LADCLK_OK:
        return "ok";
    case LADCLK_TIMEOUT:
        return "timeout";
    case LADCLK_REFUSED:
        return "refused";
    case LADCLK_CALFAIL_SEEN:
        return "calfail";
    default:
        return "unknown";
    }
}

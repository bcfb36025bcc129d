#include <stdio.h>
#include <stdlib.h>

#include "ladclk_bringup.h"

struct step {
    const char *name;
    double start_us;
};

static double now_us(struct ladclk *pll)
{
    return pll->bus->now_us(pll->bus->context);
}

static struct step begin(struct ladclk *pll, const char *name)
{
    struct step step;

    step.name = name;
    step.start_us = now_us(pll);
    return step;
}

/* The report goes out one flushed line a step, so that a run cut short still shows
   the steps that finished. */
static int finish(struct ladclk *pll, struct step step, int passed, int result, const char *detail)
{
    printf("bringup: %s %s %.4f %.4f result=%s%s%s\n", step.name, passed ? "pass" : "fail", step.start_us,
           now_us(pll), ladclk_result_name(result), detail[0] ? " " : "", detail);
    fflush(stdout);
    return passed ? 0 : 1;
}

static int power_up(struct ladclk *pll)
{
    struct step step = begin(pll, "power_up");
    int result = ladclk_set_ratio(pll, LADCLK_SHIP_NDIV);
    char detail[64];

    if (result == LADCLK_OK)
        result = ladclk_enable(pll);
    if (result == LADCLK_OK)
        result = ladclk_wait_state(pll, LADCLK_SEARCH, LADCLK_LOCK_POLLS);
    snprintf(detail, sizeof detail, "state=%u", ladclk_state_of(pll->status));
    return finish(pll, step, result == LADCLK_OK, result, detail);
}

/* the code and count are read after CALFAIL too, for the report */
static int read_search(struct ladclk *pll, int result, uint16_t *band, uint16_t *count)
{
    int answer = ladclk_read(pll, LADCLK_BAND, band);

    if (answer == LADCLK_OK)
        answer = ladclk_read(pll, LADCLK_COUNT, count);
    return answer == LADCLK_OK ? result : answer;
}

static int band_search(struct ladclk *pll, uint16_t *band, uint16_t *count)
{
    struct step step = begin(pll, "band_search");
    int result = ladclk_wait_state(pll, LADCLK_WAIT_LOCK, LADCLK_LOCK_POLLS);
    char detail[64];
    int passed;

    *band = 0xFFFFu;
    *count = 0xFFFFu;
    if (result == LADCLK_OK || result == LADCLK_CALFAIL_SEEN)
        result = read_search(pll, result, band, count);
    passed = result == LADCLK_OK && *band <= 7 && abs((int)*count - LADCLK_TARGET_COUNT) <= LADCLK_COUNT_SPAN;
    snprintf(detail, sizeof detail, "band=%u count=%u", *band, *count);
    return finish(pll, step, passed, result, detail);
}

static int lock(struct ladclk *pll)
{
    struct step step = begin(pll, "lock");
    int result = ladclk_wait_lock(pll, LADCLK_LOCK_POLLS);
    uint16_t icp = 0xFFFFu;
    char detail[64];

    if (result == LADCLK_OK)
        result = ladclk_read(pll, LADCLK_ICP, &icp);
    snprintf(detail, sizeof detail, "state=%u icp=%u", ladclk_state_of(pll->status), icp);
    return finish(pll, step, result == LADCLK_OK && ladclk_state_of(pll->status) == LADCLK_LOCKED, result,
                  detail);
}

/* START searches again from lock, and the repeated search must find the power-up's code
   within one count, although C1 started from ground at power-up */
static int repeat_search(struct ladclk *pll, uint16_t band, uint16_t count)
{
    struct step step = begin(pll, "repeat_search");
    int result = ladclk_start(pll);
    uint16_t again_band = 0xFFFFu, again_count = 0xFFFFu;
    char detail[64];

    if (result == LADCLK_OK)
        result = ladclk_wait_state(pll, LADCLK_WAIT_LOCK, LADCLK_LOCK_POLLS);
    if (result == LADCLK_OK || result == LADCLK_CALFAIL_SEEN)
        result = read_search(pll, result, &again_band, &again_count);
    if (result == LADCLK_OK)
        result = ladclk_wait_lock(pll, LADCLK_LOCK_POLLS);
    snprintf(detail, sizeof detail, "band=%u count=%u", again_band, again_count);
    return finish(pll, step,
                  result == LADCLK_OK && again_band == band && abs((int)again_count - (int)count) <= 1, result,
                  detail);
}

/* both ratios must come back refused, with DIVN, BAND, ICP and the lock as they were */
static int refused_writes(struct ladclk *pll)
{
    static const unsigned ratios[] = {11u, 19u};
    static const unsigned addresses[] = {LADCLK_DIVN, LADCLK_BAND, LADCLK_ICP};
    struct step step = begin(pll, "refused_writes");
    uint16_t before[3], after[3], status = 0;
    int result = LADCLK_OK, refused = 0, kept = 1;
    unsigned index;
    char detail[64];

    for (index = 0; index < 3 && result == LADCLK_OK; index++)
        result = ladclk_read(pll, addresses[index], &before[index]);

    for (index = 0; index < 2 && result == LADCLK_OK; index++) {
        int answer = ladclk_set_ratio(pll, ratios[index]);

        if (answer == LADCLK_REFUSED)
            refused++;
        else if (answer != LADCLK_OK)
            result = answer;
    }

    for (index = 0; index < 3 && result == LADCLK_OK; index++) {
        result = ladclk_read(pll, addresses[index], &after[index]);
        kept = kept && result == LADCLK_OK && after[index] == before[index];
    }
    if (result == LADCLK_OK)
        result = ladclk_read_status(pll, &status);

    snprintf(detail, sizeof detail, "refused=%d kept=%d lock=%u", refused, kept && result == LADCLK_OK,
             status & LADCLK_STATUS_LOCK);
    return finish(pll, step,
                  result == LADCLK_OK && refused == 2 && kept && after[0] == LADCLK_SHIP_NDIV &&
                      (status & LADCLK_STATUS_LOCK),
                  result == LADCLK_OK && refused == 2 ? LADCLK_REFUSED : result, detail);
}

/* LOCK must fall on the accepted write before the loop locks at the new ratio */
static int change_ratio(struct ladclk *pll)
{
    struct step step = begin(pll, "change_n");
    int result = ladclk_set_ratio(pll, LADCLK_CHANGED_NDIV);
    uint16_t divn = 0, status = LADCLK_STATUS_LOCK;
    char detail[64];

    if (result == LADCLK_OK)
        result = ladclk_read(pll, LADCLK_DIVN, &divn);
    if (result == LADCLK_OK)
        result = ladclk_read_status(pll, &status);
    if (result == LADCLK_OK && !(status & LADCLK_STATUS_LOCK))
        result = ladclk_wait_lock(pll, LADCLK_LOCK_POLLS);
    snprintf(detail, sizeof detail, "divn=%u dropped=%u", divn, !(status & LADCLK_STATUS_LOCK));
    return finish(pll, step,
                  result == LADCLK_OK && divn == LADCLK_CHANGED_NDIV && !(status & LADCLK_STATUS_LOCK) &&
                      (pll->status & LADCLK_STATUS_LOCK),
                  result, detail);
}

/* The testbench stops CKREF while this step polls, and the bus stops with it. REFLOST
   must be set with LOCK low, the loop must lock again, and REFLOST must clear. */
static int reference_loss(struct ladclk *pll)
{
    struct step step = begin(pll, "reference_loss");
    int result = ladclk_wait_status(pll, LADCLK_STATUS_REFLOST, LADCLK_REFERENCE_POLLS);
    uint16_t seen = pll->status, cleared = LADCLK_STATUS_REFLOST;
    char detail[64];

    if (result == LADCLK_OK)
        result = ladclk_wait_lock(pll, LADCLK_LOCK_POLLS);
    if (result == LADCLK_OK)
        result = ladclk_clear_flags(pll, LADCLK_STATUS_REFLOST | LADCLK_STATUS_LOL);
    if (result == LADCLK_OK)
        result = ladclk_read_status(pll, &cleared);
    snprintf(detail, sizeof detail, "reflost=%u lock_at_loss=%u", (seen & LADCLK_STATUS_REFLOST) >> 2,
             seen & LADCLK_STATUS_LOCK);
    return finish(pll, step,
                  result == LADCLK_OK && (seen & LADCLK_STATUS_REFLOST) && !(seen & LADCLK_STATUS_LOCK) &&
                      !(cleared & (LADCLK_STATUS_REFLOST | LADCLK_STATUS_LOL)) && (cleared & LADCLK_STATUS_LOCK),
                  result, detail);
}

/* Every read from the disable until the new lock must give LOCK low, and the new lock
   must follow a read that shows the sequencer busy, so that a stale lock cannot pass. */
static int disable_enable(struct ladclk *pll)
{
    struct step step = begin(pll, "disable_enable");
    int result = ladclk_disable(pll);
    unsigned index, stale = 0, busy = 0, locked = 0, off = 0;
    char detail[64];

    for (index = 0; index < LADCLK_DISABLED_READS && result == LADCLK_OK; index++) {
        uint16_t status;

        result = ladclk_read_status(pll, &status);
        stale += (status & LADCLK_STATUS_LOCK) != 0;
        off += ladclk_state_of(status) == LADCLK_OFF;
    }
    if (result == LADCLK_OK)
        result = ladclk_enable(pll);

    for (index = 0; index < LADCLK_LOCK_POLLS && result == LADCLK_OK && !locked; index++) {
        uint16_t status;

        result = ladclk_read_status(pll, &status);
        if (result != LADCLK_OK)
            break;
        if (status & LADCLK_STATUS_CALFAIL) {
            result = LADCLK_CALFAIL_SEEN;
            break;
        }
        if (status & LADCLK_STATUS_LOCK) {
            locked = 1;
            stale += !busy || ladclk_state_of(status) != LADCLK_LOCKED;
        } else {
            busy += (status & LADCLK_STATUS_BUSY) != 0;
            pll->bus->idle(pll->bus->context, LADCLK_POLL_GAP);
        }
    }
    if (result == LADCLK_OK && !locked)
        result = LADCLK_TIMEOUT;

    snprintf(detail, sizeof detail, "off=%u busy=%u stale=%u", off, busy, stale);
    return finish(pll, step, result == LADCLK_OK && locked && !stale && off == LADCLK_DISABLED_READS, result,
                  detail);
}

int ladclk_bringup(struct ladclk *pll)
{
    uint16_t band, count;
    int failures = 0;

    failures += power_up(pll);
    failures += band_search(pll, &band, &count);
    failures += lock(pll);
    failures += repeat_search(pll, band, count);
    failures += refused_writes(pll);
    failures += change_ratio(pll);
    failures += reference_loss(pll);
    failures += disable_enable(pll);

    printf("bringup: end failures=%d reads=%u\n", failures, pll->reads);
    fflush(stdout);
    return failures;
}

#include "bloquad_bringup.h"

#include <stddef.h>

void bloquad_default_settings(struct bloquad_settings *settings)
{
    settings->icp_code = 4;
    settings->count_tolerance = 1;
    settings->pwin_limit = 1;
    settings->lock_windows = 4;
    settings->long_final = 1;
    settings->reach = 9;
    settings->settle = 16;
    settings->relock = 1;
    /* a STATUS read takes three logic cycles, so 2000 polls cover about 96 us */
    settings->max_polls = 2000;
}

static int code_from_status(uint16_t status)
{
    if (status & BLOQUAD_STATUS_FAULT) {
        switch (BLOQUAD_STATUS_CAUSE(status)) {
        case BLOQUAD_CAUSE_FAST:
            return BLOQUAD_NO_BAND_FAST;
        case BLOQUAD_CAUSE_SLOW:
            return BLOQUAD_NO_BAND_SLOW;
        case BLOQUAD_CAUSE_ORDER:
            return BLOQUAD_ORDER_REVERSED;
        default:
            return BLOQUAD_UNKNOWN_FAULT;
        }
    }
    if (status & BLOQUAD_STATUS_LOCK)
        return BLOQUAD_LOCKED;
    return BLOQUAD_TIMEOUT;
}

int bloquad_wait_lock(bloquad_read_fn read, void *context, uint32_t max_polls,
                      struct bloquad_result *result)
{
    uint16_t status = 0;
    uint32_t polls = 0;
    int code;

    if (read == NULL || result == NULL || max_polls == 0)
        return BLOQUAD_BAD_SETTINGS;

    while (polls < max_polls) {
        status = read(context, BLOQUAD_STATUS);
        polls++;
        if (status & (BLOQUAD_STATUS_LOCK | BLOQUAD_STATUS_FAULT))
            break;
    }

    code = code_from_status(status);
    result->status = status;
    result->band = (uint8_t)(read(context, BLOQUAD_BAND) & 0x7u);
    result->count = (uint16_t)(read(context, BLOQUAD_COUNT) & 0xFFFu);
    result->polls = polls;
    return code;
}

int bloquad_bring_up(bloquad_read_fn read, bloquad_write_fn write, void *context,
                     const struct bloquad_settings *settings, struct bloquad_result *result)
{
    uint16_t lock_cfg;
    uint16_t search_cfg;
    uint16_t ctrl;
    unsigned band;

    if (read == NULL || write == NULL || settings == NULL || result == NULL)
        return BLOQUAD_BAD_SETTINGS;
    if (settings->icp_code > 15 || settings->count_tolerance > 15 || settings->pwin_limit > 15 ||
        settings->reach > 15 || settings->long_final > 1 || settings->max_polls == 0)
        return BLOQUAD_BAD_SETTINGS;

    /* pump current, one code for every band */
    for (band = 0; band < 8; band++)
        write(context, (uint8_t)BLOQUAD_ICP(band), settings->icp_code);

    /* thresholds */
    lock_cfg = (uint16_t)(settings->count_tolerance | (settings->pwin_limit << 4) |
                          (settings->lock_windows << 8));
    search_cfg = (uint16_t)(settings->long_final | (settings->reach << 4) | (settings->settle << 8));
    write(context, BLOQUAD_LOCK_CFG, lock_cfg);
    write(context, BLOQUAD_SEARCH_CFG, search_cfg);

    /* read back once, because a bus that drops writes would otherwise show up as a lock timeout */
    if (read(context, BLOQUAD_LOCK_CFG) != lock_cfg || read(context, BLOQUAD_SEARCH_CFG) != search_cfg ||
        (read(context, (uint8_t)BLOQUAD_ICP(7)) & 0xFu) != settings->icp_code)
        return BLOQUAD_READBACK;

    /* clear the sticky loss of lock and start */
    write(context, BLOQUAD_STATUS, BLOQUAD_STATUS_LOST);
    ctrl = BLOQUAD_CTRL_START;
    if (settings->relock)
        ctrl |= BLOQUAD_CTRL_RELOCK;
    write(context, BLOQUAD_CTRL, ctrl);

    return bloquad_wait_lock(read, context, settings->max_polls, result);
}

const char *bloquad_code_name(int code)
{
    switch (code) {
    case BLOQUAD_LOCKED:
        return "locked";
    case BLOQUAD_NO_BAND_FAST:
        return "no band reaches down to the target";
    case BLOQUAD_NO_BAND_SLOW:
        return "no band reaches up to the target";
    case BLOQUAD_ORDER_REVERSED:
        return "quadrature order stays reversed";
    case BLOQUAD_TIMEOUT:
        return "no lock within the poll limit";
    case BLOQUAD_BAD_SETTINGS:
        return "bad settings";
    case BLOQUAD_READBACK:
        return "register read-back mismatch";
    case BLOQUAD_UNKNOWN_FAULT:
        return "fault with no cause";
    default:
        return "unknown code";
    }
}

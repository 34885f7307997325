#include "bloquad_bringup.h"

#include <stddef.h>

/* sequencer waits and windows, in logic cycles */
#define BIAS_CYCLES 63u
#define START_CYCLES 32u
#define RESTART_CYCLES 7u
#define REVERSED_STARTS 3u
#define SHORT_WINDOW 128u
#define LONG_WINDOW 256u
#define LOCK_WINDOW 16u
#define ACQUIRE_SPARE_WINDOWS 8u
#define SEARCHES 2u
#define CYCLES_PER_POLL 2u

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
}

uint32_t bloquad_lock_polls(uint16_t lock_cfg, uint16_t search_cfg)
{
    uint32_t lock_windows = (uint32_t)(lock_cfg >> 8) & 0xFFu;
    uint32_t settle = (uint32_t)(search_cfg >> 8) & 0xFFu;
    uint32_t final_window = (search_cfg & 1u) ? LONG_WINDOW : SHORT_WINDOW;
    uint32_t start;
    uint32_t search;
    uint32_t acquire;

    /* each count settles for settle + 1 cycles and decides in one more */
    start = BIAS_CYCLES + REVERSED_STARTS * START_CYCLES + (REVERSED_STARTS - 1u) * RESTART_CYCLES;
    search = 2u * (settle + 2u + SHORT_WINDOW) + 2u * (settle + 2u + final_window);
    acquire = (2u * lock_windows + ACQUIRE_SPARE_WINDOWS) * LOCK_WINDOW;

    /* an acquisition that times out searches once more, and a poll takes at least two cycles */
    return (start + SEARCHES * (search + acquire)) / CYCLES_PER_POLL + 1u;
}

static int code_from_status(uint16_t status)
{
    if (status & BLOQUAD_STATUS_FAULT) {
        if (status & BLOQUAD_STATUS_TIMED_OUT)
            return BLOQUAD_NO_LOCK;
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

int bloquad_wait_lock(bloquad_read_fn read, void *context, struct bloquad_result *result)
{
    uint16_t status = 0;
    uint16_t lock_cfg;
    uint16_t search_cfg;
    uint32_t polls = 0;
    uint32_t max_polls;
    int code;

    if (read == NULL || result == NULL)
        return BLOQUAD_BAD_SETTINGS;
    result->status = 0;
    result->band = 0;
    result->count = 0;
    result->polls = 0;

    /* a bus with no bloquad behind it often reads all ones, which would otherwise poll to the limit
       and look like a loop that failed */
    lock_cfg = read(context, BLOQUAD_LOCK_CFG);
    search_cfg = read(context, BLOQUAD_SEARCH_CFG);
    if (search_cfg & BLOQUAD_SEARCH_CFG_ZERO)
        return BLOQUAD_DEAD_BUS;
    max_polls = bloquad_lock_polls(lock_cfg, search_cfg);

    while (polls < max_polls) {
        status = read(context, BLOQUAD_STATUS);
        polls++;
        if (status & BLOQUAD_STATUS_ZERO) {
            result->status = status;
            result->polls = polls;
            return BLOQUAD_DEAD_BUS;
        }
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
    uint16_t lock_cfg_read;
    uint16_t search_cfg_read;
    uint16_t icp_read;
    unsigned band;

    if (read == NULL || write == NULL || settings == NULL || result == NULL)
        return BLOQUAD_BAD_SETTINGS;
    if (settings->icp_code > 15 || settings->count_tolerance > 15 || settings->pwin_limit > 15 ||
        settings->reach > 15 || settings->long_final > 1 ||
        settings->count_tolerance < BLOQUAD_TOLERANCE_MIN || settings->lock_windows < BLOQUAD_LOCK_WINDOWS_MIN)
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
    lock_cfg_read = read(context, BLOQUAD_LOCK_CFG);
    search_cfg_read = read(context, BLOQUAD_SEARCH_CFG);
    icp_read = read(context, (uint8_t)BLOQUAD_ICP(7));
    if ((search_cfg_read & BLOQUAD_SEARCH_CFG_ZERO) || (icp_read & BLOQUAD_ICP_ZERO))
        return BLOQUAD_DEAD_BUS;
    if (lock_cfg_read != lock_cfg || search_cfg_read != search_cfg || icp_read != settings->icp_code)
        return BLOQUAD_READBACK;

    /* clear the sticky loss of lock and start */
    write(context, BLOQUAD_STATUS, BLOQUAD_STATUS_LOST);
    ctrl = BLOQUAD_CTRL_START;
    if (settings->relock)
        ctrl |= BLOQUAD_CTRL_RELOCK;
    write(context, BLOQUAD_CTRL, ctrl);

    return bloquad_wait_lock(read, context, result);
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
    case BLOQUAD_NO_LOCK:
        return "no lock within the acquisition time";
    case BLOQUAD_BAD_SETTINGS:
        return "bad settings";
    case BLOQUAD_READBACK:
        return "register read-back mismatch";
    case BLOQUAD_UNKNOWN_FAULT:
        return "fault with no cause";
    case BLOQUAD_DEAD_BUS:
        return "bits that always read 0 read 1, no bloquad on the bus";
    default:
        return "unknown code";
    }
}

#ifndef BLOQUAD_BRINGUP_H
#define BLOQUAD_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register addresses */
#define BLOQUAD_CTRL       0x00u
#define BLOQUAD_STATUS     0x02u
#define BLOQUAD_BAND       0x04u
#define BLOQUAD_LOCK_CFG   0x06u
#define BLOQUAD_SEARCH_CFG 0x08u
#define BLOQUAD_COUNT      0x0Au
#define BLOQUAD_PWIN       0x0Cu
#define BLOQUAD_ICP(band)  (0x10u + 2u * (band))

/* CTRL */
#define BLOQUAD_CTRL_START  0x0001u
#define BLOQUAD_CTRL_RELOCK 0x0002u
#define BLOQUAD_CTRL_MANUAL 0x0004u

/* STATUS */
#define BLOQUAD_STATUS_STATE(value) ((value) & 0xFu)
#define BLOQUAD_STATUS_LOCK         0x0010u
#define BLOQUAD_STATUS_LOST         0x0020u
#define BLOQUAD_STATUS_FAULT        0x0040u
#define BLOQUAD_STATUS_CAUSE(value) (((value) >> 7) & 0x3u)
#define BLOQUAD_STATUS_SEARCHED     0x0200u
#define BLOQUAD_STATUS_ORDER        0x0400u
#define BLOQUAD_STATUS_TIMED_OUT    0x0800u

/* bits that always read 0 */
#define BLOQUAD_STATUS_ZERO     0xF008u
#define BLOQUAD_SEARCH_CFG_ZERO 0x000Eu
#define BLOQUAD_ICP_ZERO        0xFFF0u

#define BLOQUAD_CAUSE_FAST  1u
#define BLOQUAD_CAUSE_SLOW  2u
#define BLOQUAD_CAUSE_ORDER 3u

/* smallest legal LOCK_CFG fields, which the registers also enforce */
#define BLOQUAD_TOLERANCE_MIN    1u
#define BLOQUAD_LOCK_WINDOWS_MIN 1u

enum bloquad_code {
    BLOQUAD_LOCKED = 0,
    BLOQUAD_NO_BAND_FAST = 1,
    BLOQUAD_NO_BAND_SLOW = 2,
    BLOQUAD_ORDER_REVERSED = 3,
    BLOQUAD_TIMEOUT = 4,
    BLOQUAD_BAD_SETTINGS = 5,
    BLOQUAD_READBACK = 6,
    BLOQUAD_UNKNOWN_FAULT = 7,
    BLOQUAD_NO_LOCK = 8,
    BLOQUAD_DEAD_BUS = 9
};

typedef uint16_t (*bloquad_read_fn)(void *context, uint8_t address);
typedef void (*bloquad_write_fn)(void *context, uint8_t address, uint16_t value);

struct bloquad_settings {
    uint8_t icp_code;
    uint8_t count_tolerance;
    uint8_t pwin_limit;
    uint8_t lock_windows;
    uint8_t long_final;
    uint8_t reach;
    uint8_t settle;
    uint8_t relock;
};

struct bloquad_result {
    uint16_t status;
    uint8_t band;
    uint16_t count;
    uint32_t polls;
};

void bloquad_default_settings(struct bloquad_settings *settings);
int bloquad_bring_up(bloquad_read_fn read, bloquad_write_fn write, void *context,
                     const struct bloquad_settings *settings, struct bloquad_result *result);
uint32_t bloquad_lock_polls(uint16_t lock_cfg, uint16_t search_cfg);
int bloquad_wait_lock(bloquad_read_fn read, void *context, struct bloquad_result *result);
const char *bloquad_code_name(int code);

#ifdef __cplusplus
}
#endif

#endif

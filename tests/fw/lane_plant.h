/* ----------------------------------------------------------------------------
 * lane_plant.h            Register and far-end plant for training tests
 * ------------------------------------------------------------------------- */

#ifndef LANE_PLANT_H
#define LANE_PLANT_H

#include <stdint.h>

#include "pam4.h"

#define PLANT_CURSORS  32u

enum plant_mode {
    PLANT_NORMAL,
    PLANT_FROZEN,
    PLANT_GARBLED,
    PLANT_NO_REPORT,
    PLANT_DEAD
};

/* cursor[0] is h[-1] */
struct plant_config {
    double          cursor[PLANT_CURSORS];
    unsigned        cursor_count;
    double          v0_v;
    double          compression;
    enum plant_mode mode;
};

struct plant_eyes {
    double eye_v[3];
    double rlm;
};

void     plant_init(const struct plant_config *config);
void     plant_means(const uint8_t codes[PAM4_ENTRIES], double level_v[PAM4_ENTRIES],
                     unsigned count[PAM4_ENTRIES]);
void     plant_eyes(const uint8_t codes[PAM4_ENTRIES], struct plant_eyes *eyes);
void     plant_live(uint8_t codes[PAM4_ENTRIES]);
unsigned plant_bad_accesses(void);

#endif

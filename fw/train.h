/* ----------------------------------------------------------------------------
 * train.h                 Table training over the lane registers
 * ------------------------------------------------------------------------- */

#ifndef TRAIN_H
#define TRAIN_H

#include "lut.h"

#ifdef __cplusplus
extern "C" {
#endif

enum train_status {
    TRAIN_OK,
    TRAIN_TIMEOUT,
    TRAIN_NO_RESPONSE,
    TRAIN_NO_REPORT,
    TRAIN_FIT_FAILED,
    TRAIN_NOT_LIVE
};

/* one report window */
struct train_step {
    unsigned iteration;
    unsigned words;
    double   rlm;
    double   worst_eye_v;
    double   isi_v;
};

struct train_result {
    enum train_status status;
    unsigned          iterations;
    unsigned          best_window;
    struct train_step steps[64];
    int               coeffs_live;
    struct lut_coeffs coeffs;
};

/*
 * A start table equal to the reset table is taken to be live already, as it
 * is out of reset. Any other start table is loaded and committed first.
 * steps[0] to steps[iterations - 1] hold the windows measured.
 *
 * On success the last table stays live. On any failure or time-out the table
 * of the window with the largest worst eye (best_window, or the start table
 * when no window was measured) is written back and committed. coeffs is set,
 * and coeffs_live is 1, only once LIVE reads back the codes of that table.
 * A successful run whose LIVE reads back other codes returns TRAIN_NOT_LIVE.
 */
enum train_status train_run(const struct lut_coeffs *start, struct train_result *result);
const char       *train_status_name(enum train_status status);

#ifdef __cplusplus
}
#endif

#endif

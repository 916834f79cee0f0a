/* ----------------------------------------------------------------------------
 * fit.h                   Eye measure and table update from reports
 * ------------------------------------------------------------------------- */

#ifndef FIT_H
#define FIT_H

#include "../lut.h"

#ifdef __cplusplus
extern "C" {
#endif

#define FIT_EYES  3u

enum fit_status {
    FIT_OK = 0,
    FIT_NOT_FINITE,
    FIT_EMPTY_LEVEL,
    FIT_SINGULAR,
    FIT_NO_GAIN
};

struct fit_eyes {
    double eye_v[FIT_EYES];
    double mean_eye_v;
    double worst_eye_v;
    double rlm;
    double isi_v;
};

enum fit_status fit_measure(const double level_v[PAM4_ENTRIES],
                            const unsigned count[PAM4_ENTRIES], struct fit_eyes *eyes);
enum fit_status fit_update(struct lut_coeffs *coeffs, const double level_v[PAM4_ENTRIES],
                           const unsigned count[PAM4_ENTRIES], double damping);

#ifdef __cplusplus
}
#endif

#endif

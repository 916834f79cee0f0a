/* ----------------------------------------------------------------------------
 * lut.h                   Polynomial look-up table builder
 * ------------------------------------------------------------------------- */

#ifndef LUT_H
#define LUT_H

#include <stdint.h>

#include "pam4.h"

#ifdef __cplusplus
extern "C" {
#endif

#define LUT_CODE_MAX  127
#define LUT_CODE_MID  63

enum lut_tap { LUT_PRE, LUT_MAIN, LUT_POST, LUT_TAPS };

/* E = sum a_i S_i + sum b_ijk S_i |S_j|^k + sum e_jk |S_j|^k + e0, k = 1, 2 */
struct lut_coeffs {
    double linear[LUT_TAPS];
    double cross[LUT_TAPS][LUT_TAPS][2];
    double even[LUT_TAPS][2];
    double constant;
    double full_scale;
};

enum lut_status {
    LUT_OK = 0,
    LUT_ZERO_SCALE,
    LUT_NOT_FINITE
};

void            lut_clear(struct lut_coeffs *coeffs);
void            lut_reset_coeffs(struct lut_coeffs *coeffs);
double          lut_value(const struct lut_coeffs *coeffs, unsigned address);
enum lut_status lut_build(const struct lut_coeffs *coeffs, uint8_t codes[PAM4_ENTRIES]);
void            lut_reset_table(uint8_t codes[PAM4_ENTRIES]);
enum lut_status lut_fit_main(struct lut_coeffs *coeffs, const double level[PAM4_LEVELS]);
const char     *lut_tap_name(enum lut_tap tap);

#ifdef __cplusplus
}
#endif

#endif

/* ----------------------------------------------------------------------------
 * lut.c                   Polynomial look-up table builder
 * ------------------------------------------------------------------------- */

#include <math.h>
#include <string.h>

#include "lut.h"

static const char *const tap_names[LUT_TAPS] = { "pre", "main", "post" };

const char *lut_tap_name(enum lut_tap tap)
{
    return tap < LUT_TAPS ? tap_names[tap] : "";
}

void lut_clear(struct lut_coeffs *coeffs)
{
    memset(coeffs, 0, sizeof *coeffs);
}

/* plain PAM4 */
void lut_reset_coeffs(struct lut_coeffs *coeffs)
{
    lut_clear(coeffs);
    coeffs->linear[LUT_MAIN] = 1.0;
}

/* ============================================================================
 * Polynomial
 * ========================================================================= */

double lut_value(const struct lut_coeffs *coeffs, unsigned address)
{
    double level[LUT_TAPS];
    double value = coeffs->constant;

    level[LUT_PRE]  = pam4_level(address >> 4);
    level[LUT_MAIN] = pam4_level(address >> 2);
    level[LUT_POST] = pam4_level(address);

    for (unsigned i = 0; i < LUT_TAPS; i++)
        value += coeffs->linear[i] * level[i];

    for (unsigned j = 0; j < LUT_TAPS; j++) {
        double magnitude = fabs(level[j]);
        double power[2]  = { magnitude, magnitude * magnitude };

        for (unsigned k = 0; k < 2; k++) {
            value += coeffs->even[j][k] * power[k];
            for (unsigned i = 0; i < LUT_TAPS; i++)
                value += coeffs->cross[i][j][k] * level[i] * power[k];
        }
    }
    return value;
}

/* ============================================================================
 * Table
 * ========================================================================= */

enum lut_status lut_build(const struct lut_coeffs *coeffs, uint8_t codes[PAM4_ENTRIES])
{
    double value[PAM4_ENTRIES];
    double scale = coeffs->full_scale;

    if (!isfinite(scale) || scale < 0.0)
        return LUT_NOT_FINITE;

    double largest = 0.0;
    for (unsigned address = 0; address < PAM4_ENTRIES; address++) {
        value[address] = lut_value(coeffs, address);
        if (!isfinite(value[address]))
            return LUT_NOT_FINITE;
        if (fabs(value[address]) > largest)
            largest = fabs(value[address]);
    }

    if (largest == 0.0)
        return LUT_ZERO_SCALE;
    if (scale == 0.0)
        scale = largest;

    /* half-way values round up, so a zero entry becomes code 64 */
    for (unsigned address = 0; address < PAM4_ENTRIES; address++) {
        double code = floor(63.5 + 63.5 * value[address] / scale + 0.5);

        if (code < 0.0)
            code = 0.0;
        if (code > LUT_CODE_MAX)
            code = LUT_CODE_MAX;
        codes[address] = (uint8_t)code;
    }
    return LUT_OK;
}

void lut_reset_table(uint8_t codes[PAM4_ENTRIES])
{
    struct lut_coeffs coeffs;

    lut_reset_coeffs(&coeffs);
    (void)lut_build(&coeffs, codes);
}

/* ============================================================================
 * Main-level fit
 * ========================================================================= */

/*
 * Four mean levels by level index fix exactly four main-symbol terms.
 * The odd half goes to a_main and b_main_main_2 (S^3), the even half to
 * e0 and e_main_2 (S^2). The other main-symbol terms are cleared so the
 * fit owns the main column; pre and post terms are left alone.
 */
enum lut_status lut_fit_main(struct lut_coeffs *coeffs, const double level[PAM4_LEVELS])
{
    for (unsigned index = 0; index < PAM4_LEVELS; index++)
        if (!isfinite(level[index]))
            return LUT_NOT_FINITE;

    double odd_outer  = 0.5 * (level[3] - level[0]);
    double odd_inner  = 0.5 * (level[2] - level[1]);
    double even_outer = 0.5 * (level[3] + level[0]);
    double even_inner = 0.5 * (level[2] + level[1]);

    /* a + b = odd_outer, a/3 + b/27 = odd_inner */
    double cubic  = 9.0 * (odd_outer - 3.0 * odd_inner) / 8.0;
    double linear = odd_outer - cubic;

    /* e0 + e2 = even_outer, e0 + e2/9 = even_inner */
    double square   = 9.0 * (even_outer - even_inner) / 8.0;
    double constant = even_outer - square;

    coeffs->linear[LUT_MAIN]             = linear;
    coeffs->cross[LUT_MAIN][LUT_MAIN][0] = 0.0;
    coeffs->cross[LUT_MAIN][LUT_MAIN][1] = cubic;
    coeffs->even[LUT_MAIN][0]            = 0.0;
    coeffs->even[LUT_MAIN][1]            = square;
    coeffs->constant                     = constant;
    return LUT_OK;
}

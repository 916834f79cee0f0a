/* ----------------------------------------------------------------------------
 * fit.c                   Eye measure and table update from reports
 * ------------------------------------------------------------------------- */

#include <math.h>

#include "fit.h"
#include "../pam4.h"

#define FIT_TERMS      10u
#define PIVOT_SMALLEST 1e-9

enum term_kind { TERM_LINEAR, TERM_CROSS, TERM_EVEN, TERM_CONSTANT };

/* S_tap, S_tap S_square^2, S_square^2 or 1, named as in coefficient files */
struct fit_term {
    enum term_kind kind;
    enum lut_tap   tap;
    enum lut_tap   square;
};

static const struct fit_term terms[FIT_TERMS] = {
    { TERM_LINEAR,   LUT_PRE,  LUT_PRE  },      /* a_pre */
    { TERM_LINEAR,   LUT_MAIN, LUT_MAIN },      /* a_main */
    { TERM_LINEAR,   LUT_POST, LUT_POST },      /* a_post */
    { TERM_CROSS,    LUT_MAIN, LUT_MAIN },      /* b_main_main_2 */
    { TERM_EVEN,     LUT_MAIN, LUT_MAIN },      /* e_main_2 */
    { TERM_CONSTANT, LUT_MAIN, LUT_MAIN },      /* e0 */
    { TERM_EVEN,     LUT_PRE,  LUT_PRE  },      /* e_pre_2 */
    { TERM_EVEN,     LUT_POST, LUT_POST },      /* e_post_2 */
    { TERM_CROSS,    LUT_PRE,  LUT_MAIN },      /* b_pre_main_2 */
    { TERM_CROSS,    LUT_POST, LUT_MAIN },      /* b_post_main_2 */
};

struct level_stats {
    double   low_v[PAM4_LEVELS];
    double   high_v[PAM4_LEVELS];
    double   mean_v[PAM4_LEVELS];
    unsigned patterns[PAM4_LEVELS];
};

static unsigned main_index(unsigned address)
{
    return pam4_level_index(address >> 2);
}

/* ============================================================================
 * Levels and eyes
 * ========================================================================= */

static enum fit_status level_stats(const double level_v[PAM4_ENTRIES],
                                   const unsigned count[PAM4_ENTRIES],
                                   struct level_stats *stats)
{
    for (unsigned index = 0; index < PAM4_LEVELS; index++) {
        stats->low_v[index]    = INFINITY;
        stats->high_v[index]   = -INFINITY;
        stats->mean_v[index]   = 0.0;
        stats->patterns[index] = 0;
    }

    for (unsigned address = 0; address < PAM4_ENTRIES; address++) {
        if (count[address] == 0)
            continue;
        if (!isfinite(level_v[address]))
            return FIT_NOT_FINITE;

        unsigned index = main_index(address);
        stats->low_v[index]   = fmin(stats->low_v[index], level_v[address]);
        stats->high_v[index]  = fmax(stats->high_v[index], level_v[address]);
        stats->mean_v[index] += level_v[address];
        stats->patterns[index]++;
    }

    for (unsigned index = 0; index < PAM4_LEVELS; index++) {
        if (stats->patterns[index] == 0)
            return FIT_EMPTY_LEVEL;
        stats->mean_v[index] /= stats->patterns[index];
    }
    return FIT_OK;
}

/*
 * An eye runs from the highest pattern mean of the lower level to the lowest
 * of the upper one. The mismatch ratio is the smallest eye over the mean of
 * the three, and reads 0 while the eyes are closed on average.
 */
enum fit_status fit_measure(const double level_v[PAM4_ENTRIES],
                            const unsigned count[PAM4_ENTRIES], struct fit_eyes *eyes)
{
    struct level_stats stats;
    enum fit_status    status = level_stats(level_v, count, &stats);

    if (status != FIT_OK)
        return status;

    eyes->mean_eye_v  = 0.0;
    eyes->worst_eye_v = INFINITY;
    for (unsigned eye = 0; eye < FIT_EYES; eye++) {
        eyes->eye_v[eye]   = stats.low_v[eye + 1] - stats.high_v[eye];
        eyes->mean_eye_v  += eyes->eye_v[eye] / FIT_EYES;
        eyes->worst_eye_v  = fmin(eyes->worst_eye_v, eyes->eye_v[eye]);
    }
    eyes->rlm = eyes->mean_eye_v > 0.0 ? eyes->worst_eye_v / eyes->mean_eye_v : 0.0;

    eyes->isi_v = 0.0;
    for (unsigned index = 0; index < PAM4_LEVELS; index++)
        eyes->isi_v = fmax(eyes->isi_v, stats.high_v[index] - stats.low_v[index]);
    return FIT_OK;
}

/* ============================================================================
 * Polynomial terms
 * ========================================================================= */

static double term_value(const struct fit_term *term, unsigned address)
{
    double level[LUT_TAPS];

    level[LUT_PRE]  = pam4_level(address >> 4);
    level[LUT_MAIN] = pam4_level(address >> 2);
    level[LUT_POST] = pam4_level(address);

    double square = level[term->square] * level[term->square];

    switch (term->kind) {
    case TERM_LINEAR:
        return level[term->tap];
    case TERM_CROSS:
        return level[term->tap] * square;
    case TERM_EVEN:
        return square;
    case TERM_CONSTANT:
    default:
        return 1.0;
    }
}

static double *term_coeff(struct lut_coeffs *coeffs, const struct fit_term *term)
{
    switch (term->kind) {
    case TERM_LINEAR:
        return &coeffs->linear[term->tap];
    case TERM_CROSS:
        return &coeffs->cross[term->tap][term->square][1];
    case TERM_EVEN:
        return &coeffs->even[term->square][1];
    case TERM_CONSTANT:
    default:
        return &coeffs->constant;
    }
}

static void scale_coeffs(struct lut_coeffs *coeffs, double factor)
{
    for (unsigned i = 0; i < LUT_TAPS; i++) {
        coeffs->linear[i] *= factor;
        for (unsigned j = 0; j < LUT_TAPS; j++)
            for (unsigned k = 0; k < 2; k++)
                coeffs->cross[i][j][k] *= factor;
        for (unsigned k = 0; k < 2; k++)
            coeffs->even[i][k] *= factor;
    }
    coeffs->constant *= factor;
}

/* largest |E| over the table, as lut_build takes it for a zero full_scale */
static double largest_value(const struct lut_coeffs *coeffs)
{
    double largest = 0.0;

    for (unsigned address = 0; address < PAM4_ENTRIES; address++)
        largest = fmax(largest, fabs(lut_value(coeffs, address)));
    return largest;
}

/* ============================================================================
 * Least squares
 * ========================================================================= */

/* normal equations by Gaussian elimination with partial pivoting */
static enum fit_status solve(double matrix[FIT_TERMS][FIT_TERMS], double vector[FIT_TERMS],
                             double solution[FIT_TERMS])
{
    double largest = 0.0;

    for (unsigned row = 0; row < FIT_TERMS; row++)
        largest = fmax(largest, fabs(matrix[row][row]));
    if (!(largest > 0.0))
        return FIT_SINGULAR;

    for (unsigned column = 0; column < FIT_TERMS; column++) {
        unsigned pivot = column;
        for (unsigned row = column + 1; row < FIT_TERMS; row++)
            if (fabs(matrix[row][column]) > fabs(matrix[pivot][column]))
                pivot = row;
        if (fabs(matrix[pivot][column]) < PIVOT_SMALLEST * largest)
            return FIT_SINGULAR;

        for (unsigned k = 0; k < FIT_TERMS; k++) {
            double swap       = matrix[column][k];
            matrix[column][k] = matrix[pivot][k];
            matrix[pivot][k]  = swap;
        }
        double swap    = vector[column];
        vector[column] = vector[pivot];
        vector[pivot]  = swap;

        for (unsigned row = column + 1; row < FIT_TERMS; row++) {
            double factor = matrix[row][column] / matrix[column][column];
            for (unsigned k = column; k < FIT_TERMS; k++)
                matrix[row][k] -= factor * matrix[column][k];
            vector[row] -= factor * vector[column];
        }
    }

    for (unsigned column = FIT_TERMS; column-- > 0;) {
        double sum = vector[column];
        for (unsigned k = column + 1; k < FIT_TERMS; k++)
            sum -= matrix[column][k] * solution[k];
        solution[column] = sum / matrix[column][column];
    }
    return FIT_OK;
}

static enum fit_status fit_error(const double level_v[PAM4_ENTRIES],
                                 const unsigned count[PAM4_ENTRIES],
                                 const double target_v[PAM4_LEVELS], double error[FIT_TERMS])
{
    double matrix[FIT_TERMS][FIT_TERMS] = { { 0.0 } };
    double vector[FIT_TERMS]            = { 0.0 };

    for (unsigned address = 0; address < PAM4_ENTRIES; address++) {
        if (count[address] == 0)
            continue;

        double value[FIT_TERMS];
        for (unsigned j = 0; j < FIT_TERMS; j++)
            value[j] = term_value(&terms[j], address);

        double residual = level_v[address] - target_v[main_index(address)];
        for (unsigned j = 0; j < FIT_TERMS; j++) {
            vector[j] += value[j] * residual;
            for (unsigned k = 0; k < FIT_TERMS; k++)
                matrix[j][k] += value[j] * value[k];
        }
    }
    return solve(matrix, vector, error);
}

/* ============================================================================
 * Update
 * ========================================================================= */

/*
 * Inner-level targets that make the three eyes equal. With equal spreads
 * they are A (-1, -1/3, 1/3, 1) about the outer levels' mid-point, where A
 * is half the distance between the measured outer levels. The spread that
 * three symbols cannot remove (the cursor tail, the compressed top level)
 * moves them so that the extremes, not the means, are spaced evenly.
 */
static void level_targets(const struct level_stats *stats, double target_v[PAM4_LEVELS])
{
    double upper_v[PAM4_LEVELS];
    double lower_v[PAM4_LEVELS];
    double spread_v = 0.0;

    for (unsigned index = 0; index < PAM4_LEVELS; index++) {
        upper_v[index] = stats->high_v[index] - stats->mean_v[index];
        lower_v[index] = stats->mean_v[index] - stats->low_v[index];
    }
    for (unsigned eye = 0; eye < FIT_EYES; eye++)
        spread_v += upper_v[eye] + lower_v[eye + 1];

    double eye_v = (stats->mean_v[3] - stats->mean_v[0] - spread_v) / FIT_EYES;

    target_v[0] = stats->mean_v[0];
    for (unsigned index = 1; index < PAM4_LEVELS - 1; index++)
        target_v[index] = target_v[index - 1] + upper_v[index - 1] + eye_v + lower_v[index];
    target_v[3] = stats->mean_v[3];
}

/*
 * Damped Newton step on the table terms. The coefficients are first scaled
 * so that the largest entry is 1, which makes E the drive as a fraction of
 * full swing. A table term moves the same term of the far-end means by the
 * main gain G (main cursor through the compression, volts per unit of E),
 * and the neighbouring cursors only couple it weakly into other terms, so
 * the Jacobian is taken as G I:
 *
 *     t <- t - damping e / G,   e = least-squares terms of (y - target)
 *
 * G is measured as the outer levels' distance over the table's. The damping
 * covers the neighbour coupling and the top level's lower gain. The result
 * is scaled again to a largest entry of 1 with full_scale 1, so that the
 * codes keep the range 0 to 127.
 */
enum fit_status fit_update(struct lut_coeffs *coeffs, const double level_v[PAM4_ENTRIES],
                           const unsigned count[PAM4_ENTRIES], double damping)
{
    struct level_stats stats;
    enum fit_status    status = level_stats(level_v, count, &stats);

    if (status != FIT_OK)
        return status;

    /* table drive */
    double scale = coeffs->full_scale > 0.0 ? coeffs->full_scale : largest_value(coeffs);
    if (!isfinite(scale) || !(scale > 0.0))
        return FIT_NOT_FINITE;

    struct lut_coeffs next = *coeffs;
    scale_coeffs(&next, 1.0 / scale);

    double   drive[PAM4_LEVELS]    = { 0.0 };
    unsigned patterns[PAM4_LEVELS] = { 0 };
    for (unsigned address = 0; address < PAM4_ENTRIES; address++) {
        if (count[address] == 0)
            continue;
        drive[main_index(address)] += lut_value(&next, address);
        patterns[main_index(address)]++;
    }

    /* main gain */
    double drive_span = drive[3] / patterns[3] - drive[0] / patterns[0];
    double gain       = (stats.mean_v[3] - stats.mean_v[0]) / drive_span;
    if (!isfinite(gain))
        return FIT_NOT_FINITE;
    if (!(gain > 0.0))
        return FIT_NO_GAIN;

    /* error terms */
    double target_v[PAM4_LEVELS];
    double error[FIT_TERMS];

    level_targets(&stats, target_v);
    status = fit_error(level_v, count, target_v, error);
    if (status != FIT_OK)
        return status;

    /* step and full swing */
    for (unsigned j = 0; j < FIT_TERMS; j++)
        *term_coeff(&next, &terms[j]) -= damping * error[j] / gain;

    double largest = largest_value(&next);
    if (!isfinite(largest))
        return FIT_NOT_FINITE;
    if (!(largest > 0.0))
        return FIT_NO_GAIN;
    scale_coeffs(&next, 1.0 / largest);
    next.full_scale = 1.0;

    *coeffs = next;
    return FIT_OK;
}

/* ----------------------------------------------------------------------------
 * coeff_file.c            Coefficient file reader
 * ------------------------------------------------------------------------- */

#include <errno.h>
#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "coeff_file.h"

#define LINE_LENGTH  256
#define NAME_LENGTH  32
#define MAX_NAMES    (LUT_TAPS + LUT_TAPS * LUT_TAPS * 2 + LUT_TAPS * 2 + 2)

/* ============================================================================
 * Name table
 * ========================================================================= */

struct coeff_name {
    char    name[NAME_LENGTH];
    double *target;
};

static unsigned list_names(struct lut_coeffs *coeffs, struct coeff_name names[MAX_NAMES])
{
    unsigned count = 0;

    for (unsigned i = 0; i < LUT_TAPS; i++) {
        snprintf(names[count].name, NAME_LENGTH, "a_%s", lut_tap_name(i));
        names[count++].target = &coeffs->linear[i];
    }

    for (unsigned i = 0; i < LUT_TAPS; i++)
        for (unsigned j = 0; j < LUT_TAPS; j++)
            for (unsigned k = 0; k < 2; k++) {
                snprintf(names[count].name, NAME_LENGTH, "b_%s_%s_%u",
                         lut_tap_name(i), lut_tap_name(j), k + 1);
                names[count++].target = &coeffs->cross[i][j][k];
            }

    for (unsigned j = 0; j < LUT_TAPS; j++)
        for (unsigned k = 0; k < 2; k++) {
            snprintf(names[count].name, NAME_LENGTH, "e_%s_%u", lut_tap_name(j), k + 1);
            names[count++].target = &coeffs->even[j][k];
        }

    snprintf(names[count].name, NAME_LENGTH, "e0");
    names[count++].target = &coeffs->constant;
    snprintf(names[count].name, NAME_LENGTH, "full_scale");
    names[count++].target = &coeffs->full_scale;
    return count;
}

/* ============================================================================
 * Reader
 * ========================================================================= */

static int fail(char *error, size_t error_size, const char *path, unsigned line,
                const char *reason)
{
    if (error && error_size)
        snprintf(error, error_size, "%s:%u: %s", path, line, reason);
    return -1;
}

/*
 * Every name is optional and defaults to zero, but a file must set at
 * least one term, and a name may appear only once.
 */
int coeff_file_read(const char *path, struct lut_coeffs *coeffs,
                    char *error, size_t error_size)
{
    struct coeff_name names[MAX_NAMES];
    int               seen[MAX_NAMES] = { 0 };
    char              buffer[LINE_LENGTH];
    unsigned          line     = 0;
    unsigned          assigned = 0;

    lut_clear(coeffs);
    unsigned count = list_names(coeffs, names);

    FILE *file = fopen(path, "r");
    if (!file)
        return fail(error, error_size, path, 0, strerror(errno));

    while (fgets(buffer, sizeof buffer, file)) {
        line++;

        if (!strchr(buffer, '\n') && !feof(file)) {
            fclose(file);
            return fail(error, error_size, path, line, "line too long");
        }

        char *comment = strchr(buffer, '#');
        if (comment)
            *comment = '\0';

        char *name = strtok(buffer, " \t\r\n");
        if (!name)
            continue;
        char *text  = strtok(NULL, " \t\r\n");
        char *extra = strtok(NULL, " \t\r\n");
        if (!text || extra) {
            fclose(file);
            return fail(error, error_size, path, line, "expected 'name value'");
        }

        unsigned index = 0;
        while (index < count && strcmp(names[index].name, name) != 0)
            index++;
        if (index == count) {
            fclose(file);
            return fail(error, error_size, path, line, "unknown coefficient name");
        }
        if (seen[index]) {
            fclose(file);
            return fail(error, error_size, path, line, "coefficient given twice");
        }

        char  *end;
        double value = strtod(text, &end);
        if (end == text || *end != '\0' || !isfinite(value)) {
            fclose(file);
            return fail(error, error_size, path, line, "bad number");
        }
        if (names[index].target == &coeffs->full_scale && value <= 0.0) {
            fclose(file);
            return fail(error, error_size, path, line, "full_scale must be positive");
        }

        *names[index].target = value;
        seen[index] = 1;
        assigned++;
    }

    int read_error = ferror(file);
    fclose(file);
    if (read_error)
        return fail(error, error_size, path, line, "read error");
    if (assigned == 0)
        return fail(error, error_size, path, line, "no coefficients");
    return 0;
}

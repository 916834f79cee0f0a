/* ----------------------------------------------------------------------------
 * coeff_file.h            Coefficient file reader
 * ------------------------------------------------------------------------- */

#ifndef COEFF_FILE_H
#define COEFF_FILE_H

#include <stddef.h>

#include "lut.h"

int coeff_file_read(const char *path, struct lut_coeffs *coeffs,
                    char *error, size_t error_size);

#endif

/* ----------------------------------------------------------------------------
 * lut_check.c             Unit driver for the table builder library
 * ------------------------------------------------------------------------- */

#include <inttypes.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "lut.h"
#include "pam4.h"
#include "prbs7.h"
#include "segments.h"

static int print_prbs(long count)
{
    struct prbs7 generator;

    prbs7_init(&generator);
    for (long n = 0; n < count; n++)
        putchar('0' + (int)prbs7_next_bit(&generator));
    putchar('\n');

    prbs7_init(&generator);
    uint32_t word = prbs7_next_word(&generator);
    printf("word %08" PRIx32 "\n", word);
    for (unsigned index = 0; index < 16; index++)
        printf("%u%c", prbs7_word_symbol(word, index), index == 15 ? '\n' : ' ');
    return 0;
}

static int print_gray(void)
{
    for (unsigned symbol = 0; symbol < 4; symbol++)
        printf("%u %u %.6f %u\n", symbol, pam4_level_index(symbol), pam4_level(symbol),
               pam4_symbol(pam4_level_index(symbol)));
    return 0;
}

static int print_codes(const uint8_t codes[PAM4_ENTRIES])
{
    for (unsigned address = 0; address < PAM4_ENTRIES; address++)
        printf("%u%c", codes[address], address == PAM4_ENTRIES - 1 ? '\n' : ' ');
    return 0;
}

static int print_reset(void)
{
    uint8_t codes[PAM4_ENTRIES];

    lut_reset_table(codes);
    return print_codes(codes);
}

static int print_taps(char **values)
{
    struct lut_coeffs coeffs;
    uint8_t           codes[PAM4_ENTRIES];

    lut_clear(&coeffs);
    for (unsigned tap = 0; tap < LUT_TAPS; tap++)
        coeffs.linear[tap] = strtod(values[tap], NULL);
    if (lut_build(&coeffs, codes) != LUT_OK)
        return 1;
    return print_codes(codes);
}

static int print_fit(char **values)
{
    struct lut_coeffs coeffs;
    uint8_t           codes[PAM4_ENTRIES];
    double            level[PAM4_LEVELS];

    lut_clear(&coeffs);
    for (unsigned index = 0; index < PAM4_LEVELS; index++)
        level[index] = strtod(values[index], NULL);
    if (lut_fit_main(&coeffs, level) != LUT_OK || lut_build(&coeffs, codes) != LUT_OK)
        return 1;

    printf("a_main %.17g\n", coeffs.linear[LUT_MAIN]);
    printf("b_main_main_2 %.17g\n", coeffs.cross[LUT_MAIN][LUT_MAIN][1]);
    printf("e_main_2 %.17g\n", coeffs.even[LUT_MAIN][1]);
    printf("e0 %.17g\n", coeffs.constant);
    printf("codes ");
    return print_codes(codes);
}

static int print_segments(int count, char **values)
{
    uint8_t codes[SEG_CYCLE_SYMBOLS] = { 0 };

    if (count == 1) {
        printf("%02x\n", seg_split((unsigned)atoi(values[0])));
        return 0;
    }
    for (int j = 0; j < count && j < (int)SEG_CYCLE_SYMBOLS; j++)
        codes[j] = (uint8_t)atoi(values[j]);
    printf("%016" PRIx64 "\n", seg_pack(codes));
    return 0;
}

int main(int argc, char **argv)
{
    if (argc < 2)
        return 2;

    const char *command = argv[1];
    if (strcmp(command, "prbs") == 0 && argc == 3)
        return print_prbs(atol(argv[2]));
    if (strcmp(command, "gray") == 0)
        return print_gray();
    if (strcmp(command, "reset") == 0)
        return print_reset();
    if (strcmp(command, "taps") == 0 && argc == 5)
        return print_taps(argv + 2);
    if (strcmp(command, "fit") == 0 && argc == 6)
        return print_fit(argv + 2);
    if (strcmp(command, "split") == 0 && argc == 3)
        return print_segments(1, argv + 2);
    if (strcmp(command, "pack") == 0 && argc == 10)
        return print_segments(8, argv + 2);
    return 2;
}

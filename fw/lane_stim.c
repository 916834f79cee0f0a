/* ----------------------------------------------------------------------------
 * lane_stim.c             Lane testbench stimulus writer
 * ------------------------------------------------------------------------- */

#include <errno.h>
#include <inttypes.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "coeff_file.h"
#include "lut.h"
#include "pam4.h"
#include "prbs7.h"
#include "segments.h"

#define MIN_SYMBOLS    168L
#define MAX_SYMBOLS    (1L << 20)
#define MAX_LEAD_IN    (1L << 20)
#define PATH_LENGTH    1024

struct options {
    const char *coeff_path;
    int         reset_table;
    long        symbols;
    long        lead_in;
    const char *out_dir;
};

static void usage(FILE *stream)
{
    fprintf(stream,
            "usage: lane_stim (--coeffs FILE | --reset-table) [--symbols N] [--lead-in CYCLES] [--out DIR]\n"
            "  --coeffs FILE      build the table from a coefficient file\n"
            "  --reset-table      use the reset table (plain PAM4)\n"
            "  --symbols N        PRBS symbols, a multiple of 8, at least %ld (default %ld)\n"
            "  --lead-in CYCLES   250 MHz cycles of mid code before the PRBS (default 8)\n"
            "  --out DIR          output folder for seg.hex, sent.txt, table.txt (default .)\n",
            MIN_SYMBOLS, MIN_SYMBOLS);
}

/* ============================================================================
 * Arguments
 * ========================================================================= */

static int parse_count(const char *text, long limit, long *value)
{
    char *end;

    errno = 0;
    long parsed = strtol(text, &end, 10);
    if (errno || end == text || *end != '\0' || parsed < 0 || parsed > limit)
        return -1;
    *value = parsed;
    return 0;
}

static int parse_options(int argc, char **argv, struct options *options)
{
    options->coeff_path  = NULL;
    options->reset_table = 0;
    options->symbols     = MIN_SYMBOLS;
    options->lead_in     = 8;
    options->out_dir     = ".";

    for (int index = 1; index < argc; index++) {
        const char *flag  = argv[index];
        const char *value = index + 1 < argc ? argv[index + 1] : NULL;

        if (strcmp(flag, "--reset-table") == 0) {
            options->reset_table = 1;
            continue;
        }
        if (strcmp(flag, "--help") == 0) {
            usage(stdout);
            exit(0);
        }
        if (!value) {
            fprintf(stderr, "lane_stim: %s needs a value\n", flag);
            return -1;
        }

        if (strcmp(flag, "--coeffs") == 0) {
            options->coeff_path = value;
        } else if (strcmp(flag, "--symbols") == 0) {
            if (parse_count(value, MAX_SYMBOLS, &options->symbols)) {
                fprintf(stderr, "lane_stim: bad symbol count '%s'\n", value);
                return -1;
            }
        } else if (strcmp(flag, "--lead-in") == 0) {
            if (parse_count(value, MAX_LEAD_IN, &options->lead_in)) {
                fprintf(stderr, "lane_stim: bad lead-in '%s'\n", value);
                return -1;
            }
        } else if (strcmp(flag, "--out") == 0) {
            options->out_dir = value;
        } else {
            fprintf(stderr, "lane_stim: unknown option '%s'\n", flag);
            return -1;
        }
        index++;
    }

    if (!options->coeff_path == !options->reset_table) {
        fprintf(stderr, "lane_stim: give exactly one of --coeffs and --reset-table\n");
        return -1;
    }
    if (options->symbols < MIN_SYMBOLS || options->symbols % SEG_CYCLE_SYMBOLS) {
        fprintf(stderr, "lane_stim: symbols must be a multiple of 8, at least %ld\n",
                MIN_SYMBOLS);
        return -1;
    }
    return 0;
}

/* ============================================================================
 * Output files
 * ========================================================================= */

static FILE *open_output(const char *dir, const char *name)
{
    char path[PATH_LENGTH];

    if (snprintf(path, sizeof path, "%s/%s", dir, name) >= (int)sizeof path) {
        fprintf(stderr, "lane_stim: output path too long\n");
        return NULL;
    }
    FILE *file = fopen(path, "w");
    if (!file)
        fprintf(stderr, "lane_stim: %s: %s\n", path, strerror(errno));
    return file;
}

static int close_output(FILE *file, const char *name)
{
    int failed = ferror(file);

    if (fclose(file) || failed) {
        fprintf(stderr, "lane_stim: write error on %s\n", name);
        return -1;
    }
    return 0;
}

static int write_table(const char *dir, const uint8_t codes[PAM4_ENTRIES],
                       const char *source)
{
    FILE *file = open_output(dir, "table.txt");
    if (!file)
        return -1;

    fprintf(file, "# look-up table from %s\n", source);
    fprintf(file, "# line n after this header is address n = {pre, main, post}\n");
    for (unsigned address = 0; address < PAM4_ENTRIES; address++)
        fprintf(file, "%u\n", codes[address]);
    return close_output(file, "table.txt");
}

/* ============================================================================
 * Stimulus
 * ========================================================================= */

/*
 * The first PRBS symbol takes symbol value 00 as its post symbol because
 * the lead-in mid code is no symbol. One extra symbol is generated for the
 * pre symbol of the last one.
 */
static int write_stimulus(const struct options *options, const uint8_t codes[PAM4_ENTRIES])
{
    long      count   = options->symbols;
    unsigned *symbols = malloc((size_t)(count + 1) * sizeof *symbols);
    if (!symbols) {
        fprintf(stderr, "lane_stim: out of memory\n");
        return -1;
    }

    struct prbs7 generator;
    prbs7_init(&generator);
    for (long n = 0; n <= count; n += 16) {
        uint32_t word = prbs7_next_word(&generator);

        for (long index = 0; index < 16 && n + index <= count; index++)
            symbols[n + index] = prbs7_word_symbol(word, (unsigned)index);
    }

    FILE *seg  = open_output(options->out_dir, "seg.hex");
    FILE *sent = seg ? open_output(options->out_dir, "sent.txt") : NULL;
    if (!sent) {
        if (seg)
            fclose(seg);
        free(symbols);
        return -1;
    }

    /* lead-in at the mid code */
    uint8_t cycle_codes[SEG_CYCLE_SYMBOLS];
    memset(cycle_codes, LUT_CODE_MID, sizeof cycle_codes);
    uint64_t mid_word = seg_pack(cycle_codes);
    for (long cycle = 0; cycle < options->lead_in; cycle++)
        fprintf(seg, "%016" PRIx64 "\n", mid_word);

    /* PRBS symbols */
    fprintf(sent, "# level index (0 to 3) of each PRBS symbol, first sent first\n");
    fprintf(sent, "# symbols %ld, after %ld lead-in cycles of code %d\n",
            count, options->lead_in, LUT_CODE_MID);

    for (long n = 0; n < count; n += SEG_CYCLE_SYMBOLS) {
        for (unsigned j = 0; j < SEG_CYCLE_SYMBOLS; j++) {
            long     index = n + j;
            unsigned post  = index > 0 ? symbols[index - 1] : 0u;
            unsigned address = pam4_address(symbols[index + 1], symbols[index], post);

            cycle_codes[j] = codes[address];
            fprintf(sent, "%u\n", pam4_level_index(symbols[index]));
        }
        fprintf(seg, "%016" PRIx64 "\n", seg_pack(cycle_codes));
    }

    free(symbols);
    int status = close_output(seg, "seg.hex");
    if (close_output(sent, "sent.txt"))
        status = -1;
    return status;
}

/* ============================================================================
 * Main
 * ========================================================================= */

int main(int argc, char **argv)
{
    struct options    options;
    struct lut_coeffs coeffs;
    uint8_t           codes[PAM4_ENTRIES];
    char              error[512];

    if (parse_options(argc, argv, &options)) {
        usage(stderr);
        return 2;
    }

    if (options.reset_table) {
        lut_reset_coeffs(&coeffs);
    } else if (coeff_file_read(options.coeff_path, &coeffs, error, sizeof error)) {
        fprintf(stderr, "lane_stim: %s\n", error);
        return 1;
    }

    enum lut_status status = lut_build(&coeffs, codes);
    if (status != LUT_OK) {
        fprintf(stderr, "lane_stim: %s\n",
                status == LUT_ZERO_SCALE ? "polynomial is zero at every address"
                                         : "polynomial value is not finite");
        return 1;
    }

    const char *source = options.reset_table ? "the reset coefficients" : options.coeff_path;
    if (write_table(options.out_dir, codes, source) || write_stimulus(&options, codes))
        return 1;
    return 0;
}

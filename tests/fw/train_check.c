/* ----------------------------------------------------------------------------
 * train_check.c           Training runs against the lane plant
 * ------------------------------------------------------------------------- */

#include <errno.h>
#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "coeff_file.h"
#include "lane_io.h"
#include "lane_plant.h"
#include "lane_regs.h"
#include "lut.h"
#include "train.h"

#define V0_V              0.580
#define RLM_TARGET        0.97
#define LINE_LENGTH       256
#define EXTRA_LOSS_DB     2.0
#define EXTRA_ISI_FACTOR  1.25
#define BUDGET_WATCHDOG   6000u

struct check_case {
    const char       *name;
    enum plant_mode   mode;
    int               extra_loss;
    enum train_status expected;
};

static const struct check_case cases[] = {
    { "loss8",     PLANT_NORMAL,    0, TRAIN_OK          },
    { "loss10",    PLANT_NORMAL,    1, TRAIN_OK          },
    { "frozen",    PLANT_FROZEN,    0, TRAIN_TIMEOUT     },
    { "garbled",   PLANT_GARBLED,   0, TRAIN_FIT_FAILED  },
    { "no_report", PLANT_NO_REPORT, 0, TRAIN_NO_REPORT   },
    { "dead",      PLANT_DEAD,      0, TRAIN_NO_RESPONSE },
};

/* ============================================================================
 * Cursor file
 * ========================================================================= */

/* 'index value' lines from h[-1] on, without gaps, '#' comments */
static int read_cursors(const char *path, struct plant_config *config)
{
    char     buffer[LINE_LENGTH];
    unsigned line = 0;

    FILE *file = fopen(path, "r");
    if (!file) {
        fprintf(stderr, "train_check: %s: %s\n", path, strerror(errno));
        return -1;
    }

    config->cursor_count = 0;
    while (fgets(buffer, sizeof buffer, file)) {
        line++;
        char *comment = strchr(buffer, '#');
        if (comment)
            *comment = '\0';

        char *index_text = strtok(buffer, " \t\r\n");
        if (!index_text)
            continue;
        char *value_text = strtok(NULL, " \t\r\n");
        char *extra      = strtok(NULL, " \t\r\n");

        char  *index_end;
        char  *value_end = NULL;
        long   index     = strtol(index_text, &index_end, 10);
        double value     = value_text ? strtod(value_text, &value_end) : NAN;

        if (!value_text || extra || *index_end != '\0' || *value_end != '\0' || !isfinite(value)
            || index != (long)config->cursor_count - 1 || config->cursor_count == PLANT_CURSORS) {
            fprintf(stderr, "train_check: %s:%u: expected 'index value' in order from -1\n",
                    path, line);
            fclose(file);
            return -1;
        }
        config->cursor[config->cursor_count++] = value;
    }
    fclose(file);

    if (config->cursor_count < 3 || !(config->cursor[1] > 0.0)) {
        fprintf(stderr, "train_check: %s: needs h[-1], h[0] > 0 and h[1]\n", path);
        return -1;
    }
    return 0;
}

/*
 * Two more dB of loss: the main cursor and V0 lose 2 dB, and every other
 * cursor grows by a quarter, as the skin-effect tail does with length.
 */
static void add_loss(struct plant_config *config)
{
    double main_factor = pow(10.0, -EXTRA_LOSS_DB / 20.0);

    for (unsigned index = 0; index < config->cursor_count; index++)
        config->cursor[index] *= index == 1 ? main_factor : EXTRA_ISI_FACTOR;
    config->v0_v *= main_factor;
}

/* ============================================================================
 * Run
 * ========================================================================= */

static void print_codes(const char *name, const uint8_t codes[PAM4_ENTRIES])
{
    printf("%s =", name);
    for (unsigned address = 0; address < PAM4_ENTRIES; address++)
        printf(" %u", codes[address]);
    printf("\n");
}

static int run(const struct check_case *check, const char *cursor_path, double compression,
               const char *start_path)
{
    struct plant_config config;
    struct lut_coeffs   start;
    char                error[LINE_LENGTH];

    memset(&config, 0, sizeof config);
    if (read_cursors(cursor_path, &config))
        return 1;
    config.v0_v        = V0_V;
    config.compression = compression;
    config.mode        = check->mode;
    if (check->extra_loss)
        add_loss(&config);
    plant_init(&config);

    /* the frozen report must run into the watchdog before the window limit */
    if (check->mode == PLANT_FROZEN)
        lane_write(LANE_WATCHDOG, BUDGET_WATCHDOG);

    lut_reset_coeffs(&start);
    if (start_path && coeff_file_read(start_path, &start, error, sizeof error)) {
        fprintf(stderr, "train_check: %s\n", error);
        return 1;
    }

    struct train_result result;
    enum train_status   status = train_run(&start, &result);

    printf("case = %s\n", check->name);
    printf("compression = %.2f\n", compression);
    printf("v0_v = %.4f\n", config.v0_v);
    printf("status = %s\n", train_status_name(status));
    printf("windows = %u\n", result.iterations);
    for (unsigned window = 0; window < result.iterations; window++) {
        const struct train_step *step = &result.steps[window];
        printf("step %u words %u rlm %.4f worst_eye_mv %.1f isi_mv %.1f\n", step->iteration,
               step->words, step->rlm, 1e3 * step->worst_eye_v, 1e3 * step->isi_v);
    }

    /* lane side */
    uint8_t           live[PAM4_ENTRIES];
    uint8_t           built[PAM4_ENTRIES];
    struct plant_eyes eyes;
    uint32_t          lane_status = lane_read(LANE_STATUS);

    plant_live(live);
    plant_eyes(live, &eyes);
    int built_ok = lut_build(&result.coeffs, built) == LUT_OK;

    printf("words = %u\n", lane_read(LANE_WORDS));
    printf("trained = %u\n", (lane_status & LANE_STATUS_TRAINED_MASK) ? 1u : 0u);
    printf("timeout = %u\n", (lane_status & LANE_STATUS_TIMEOUT_MASK) ? 1u : 0u);
    printf("state = %u\n", (lane_status & LANE_STATUS_STATE_MASK) >> LANE_STATUS_STATE_LOW);
    printf("failed = %u\n", (lane_status & LANE_STATUS_FAILED_MASK) ? 1u : 0u);
    printf("best_window = %u\n", result.best_window);
    printf("coeffs_live = %d\n", result.coeffs_live);
    printf("live_rlm = %.4f\n", eyes.rlm);
    printf("live_eyes_mv = %.1f %.1f %.1f\n", 1e3 * eyes.eye_v[0], 1e3 * eyes.eye_v[1],
           1e3 * eyes.eye_v[2]);
    printf("live_is_result = %d\n", built_ok && memcmp(built, live, sizeof live) == 0);
    printf("bad_accesses = %u\n", plant_bad_accesses());
    print_codes("live", live);

    /* a trained lane must also meet the ratio on the plant's own eyes */
    int pass = status == check->expected && plant_bad_accesses() == 0
               && (status != TRAIN_OK || eyes.rlm >= RLM_TARGET);
    printf("result = %s\n", pass ? "pass" : "fail");
    return pass ? 0 : 1;
}

int main(int argc, char **argv)
{
    if (argc < 3 || argc > 5) {
        fprintf(stderr, "usage: train_check CASE CURSOR_FILE [COMPRESSION [START_COEFFS]]\n");
        return 2;
    }

    double compression = 0.2;
    if (argc >= 4) {
        char *end;
        compression = strtod(argv[3], &end);
        if (*end != '\0' || !(compression >= 0.0 && compression < 0.5)) {
            fprintf(stderr, "train_check: bad compression '%s'\n", argv[3]);
            return 2;
        }
    }

    for (unsigned index = 0; index < sizeof cases / sizeof cases[0]; index++)
        if (strcmp(argv[1], cases[index].name) == 0)
            return run(&cases[index], argv[2], compression, argc == 5 ? argv[4] : NULL);

    fprintf(stderr, "train_check: unknown case '%s'\n", argv[1]);
    return 2;
}

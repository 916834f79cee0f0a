/* ----------------------------------------------------------------------------
 * train.c                 Table training over the lane registers
 * ------------------------------------------------------------------------- */

#include <stdint.h>
#include <string.h>

#include "fit.h"
#include "../lane_io.h"
#include "../lane_regs.h"
#include "../train.h"

/* targets, ISI as a fraction of the mean eye */
#define TRAIN_RLM_TARGET    0.97
#define TRAIN_ISI_RATIO     0.20

#define TRAIN_DAMPING       0.8
#define TRAIN_WINDOW_LIMIT  40u
#define TRAIN_SETTLE_WORDS  2u
#define TRAIN_POLL_LIMIT    256u
#define TRAIN_POLL_WORDS    4u

#define CTRL_RUN  (LANE_CTRL_ENABLE_MASK | LANE_CTRL_PRBS_SELECT_MASK)

static const char *const status_names[] = {
    "TRAIN_OK", "TRAIN_TIMEOUT", "TRAIN_NO_RESPONSE", "TRAIN_NO_REPORT", "TRAIN_FIT_FAILED"
};

const char *train_status_name(enum train_status status)
{
    return (unsigned)status < sizeof status_names / sizeof status_names[0]
           ? status_names[status] : "";
}

/* ============================================================================
 * Lane steps
 * ========================================================================= */

/* the run bits are levels, so every pulse carries them */
static void ctrl_pulse(uint32_t pulse)
{
    lane_write(LANE_CTRL, CTRL_RUN | pulse);
}

static enum train_status wait_window(unsigned window_words)
{
    lane_wait_words(window_words);

    for (unsigned poll = 0; poll < TRAIN_POLL_LIMIT; poll++) {
        uint32_t status = lane_read(LANE_STATUS);

        if (status & LANE_STATUS_TIMEOUT_MASK)
            return TRAIN_TIMEOUT;
        if (status & LANE_STATUS_WINDOW_DONE_MASK)
            return TRAIN_OK;
        lane_wait_words(TRAIN_POLL_WORDS);
    }
    return TRAIN_NO_RESPONSE;
}

static enum train_status load_table(const struct lut_coeffs *coeffs, uint8_t codes[PAM4_ENTRIES])
{
    if (lut_build(coeffs, codes) != LUT_OK)
        return TRAIN_FIT_FAILED;

    for (unsigned address = 0; address < PAM4_ENTRIES; address++)
        lane_write(LANE_TABLE(address), codes[address] & LANE_TABLE_CODE_MASK);
    ctrl_pulse(LANE_CTRL_COMMIT_MASK);
    return TRAIN_OK;
}

static int is_reset_table(const uint8_t codes[PAM4_ENTRIES])
{
    uint8_t reset[PAM4_ENTRIES];

    lut_reset_table(reset);
    return memcmp(codes, reset, sizeof reset) == 0;
}

static int same_levels(const struct lane_report *report, const struct lane_report *previous)
{
    for (unsigned address = 0; address < PAM4_ENTRIES; address++)
        if (report->level_v[address] != previous->level_v[address]
            || report->count[address] != previous->count[address])
            return 0;
    return 1;
}

/* the sequencer already sits in TIMEOUT, any other failure leaves it idle */
static enum train_status finish(struct train_result *result, enum train_status status)
{
    if (status != TRAIN_OK && status != TRAIN_TIMEOUT)
        ctrl_pulse(LANE_CTRL_ABORT_MASK);
    result->status = status;
    return status;
}

/* ============================================================================
 * Training
 * ========================================================================= */

enum train_status train_run(const struct lut_coeffs *start, struct train_result *result)
{
    struct lane_report report;
    struct lane_report fitted;
    uint8_t            codes[PAM4_ENTRIES];
    uint8_t            fitted_codes[PAM4_ENTRIES];
    struct lut_coeffs  coeffs  = *start;
    int                updated = 0;
    enum train_status  status;

    memset(result, 0, sizeof *result);
    result->coeffs = coeffs;

    /* PRBS on, start table */
    lane_write(LANE_CTRL, CTRL_RUN);
    if (lut_build(&coeffs, codes) != LUT_OK)
        return finish(result, TRAIN_FIT_FAILED);
    if (!is_reset_table(codes)) {
        ctrl_pulse(LANE_CTRL_ABORT_MASK);
        status = load_table(&coeffs, codes);
        if (status != TRAIN_OK)
            return finish(result, status);
    }

    unsigned window_words = lane_read(LANE_WINDOW);
    ctrl_pulse(LANE_CTRL_TRAIN_START_MASK);

    for (unsigned window = 0;; window++) {
        /*
         * Start the report two words into the window, so that it holds
         * neither the old table nor the channel's memory of it.
         */
        lane_wait_words(TRAIN_SETTLE_WORDS);
        lane_report_start();

        status = wait_window(window_words);
        if (status != TRAIN_OK)
            return finish(result, status);

        /* measure */
        struct train_step *step = &result->steps[window];
        struct fit_eyes    eyes;

        step->iteration = window;
        step->words     = lane_read(LANE_WORDS);
        if (lane_report_read(&report) != 0)
            return finish(result, TRAIN_NO_REPORT);
        if (fit_measure(report.level_v, report.count, &eyes) != FIT_OK)
            return finish(result, TRAIN_FIT_FAILED);

        step->rlm          = eyes.rlm;
        step->worst_eye_v  = eyes.worst_eye_v;
        step->isi_v        = eyes.isi_v;
        result->iterations = window + 1;

        /* targets met */
        if (eyes.rlm >= TRAIN_RLM_TARGET && eyes.isi_v <= TRAIN_ISI_RATIO * eyes.mean_eye_v) {
            ctrl_pulse(LANE_CTRL_TRAIN_DONE_MASK);
            if (lane_read(LANE_STATUS) & LANE_STATUS_TIMEOUT_MASK)
                return finish(result, TRAIN_TIMEOUT);
            return finish(result, TRAIN_OK);
        }
        if (result->iterations >= TRAIN_WINDOW_LIMIT)
            return finish(result, TRAIN_FIT_FAILED);

        /*
         * A report that stays the same while the table changed is stale.
         * Commit the same table again for a fresh window instead of fitting,
         * so that a stuck far end cannot walk the table away.
         */
        if (updated && memcmp(codes, fitted_codes, sizeof codes) != 0
            && same_levels(&report, &fitted)) {
            ctrl_pulse(LANE_CTRL_COMMIT_MASK);
            continue;
        }

        /* next table */
        fitted = report;
        memcpy(fitted_codes, codes, sizeof codes);
        updated = 1;

        if (fit_update(&coeffs, report.level_v, report.count, TRAIN_DAMPING) != FIT_OK)
            return finish(result, TRAIN_FIT_FAILED);
        status = load_table(&coeffs, codes);
        if (status != TRAIN_OK)
            return finish(result, status);
        result->coeffs = coeffs;
    }
}

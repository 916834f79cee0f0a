/* ----------------------------------------------------------------------------
 * lane_plant.c            Register and far-end plant for training tests
 * ------------------------------------------------------------------------- */

#include <math.h>
#include <string.h>

#include "lane_io.h"
#include "lane_plant.h"
#include "lane_regs.h"
#include "lut.h"
#include "prbs7.h"

#define VDD_V           1.8
#define TOP_EYE_FACTOR  8.444
#define CODE_MAX        127.0
#define GARBLED_ADDRESS 21u

enum plant_state { STATE_IDLE, STATE_WINDOW, STATE_FIT, STATE_DONE, STATE_TIMEOUT };

static struct plant {
    struct plant_config config;
    uint8_t             symbols[PRBS7_PERIOD];

    /* registers */
    uint32_t enable;
    uint32_t prbs_select;
    uint32_t window;
    uint32_t step_timeout;
    uint32_t watchdog;
    uint32_t words;
    uint32_t prbs_errors;
    uint8_t  shadow[PAM4_ENTRIES];
    uint8_t  live[PAM4_ENTRIES];

    /* sequencer */
    enum plant_state state;
    int              busy;
    int              window_done;
    int              trained;
    int              timeout;
    int              failed;
    int              commit_pending;
    uint32_t         window_count;
    uint32_t         step_count;
    uint32_t         watchdog_count;

    /* report */
    int                report_started;
    uint32_t           report_words;
    int                frozen_held;
    struct lane_report frozen;

    unsigned bad_accesses;
} plant;

/* ============================================================================
 * Far end
 * ========================================================================= */

static double compress(double x_v)
{
    double v0_v   = plant.config.v0_v;
    double k      = plant.config.compression / (TOP_EYE_FACTOR * v0_v * v0_v);
    double over_v = x_v + v0_v > 0.0 ? x_v + v0_v : 0.0;

    return x_v - k * over_v * over_v * over_v;
}

static unsigned address_at(long n)
{
    long period = PRBS7_PERIOD;

    return pam4_address(plant.symbols[(n + 1 + period) % period], plant.symbols[n % period],
                        plant.symbols[(n - 1 + period) % period]);
}

/*
 * One PRBS7Q period repeated for ever: every 6-bit window of the sequence
 * appears in it, so these are the exact means of any whole number of
 * periods, and close to those of a long window.
 */
void plant_means(const uint8_t codes[PAM4_ENTRIES], double level_v[PAM4_ENTRIES],
                 unsigned count[PAM4_ENTRIES])
{
    double drive_v[PRBS7_PERIOD];
    long   period = PRBS7_PERIOD;

    for (long n = 0; n < period; n++)
        drive_v[n] = VDD_V * (2.0 * codes[address_at(n)] - CODE_MAX) / CODE_MAX;

    memset(count, 0, PAM4_ENTRIES * sizeof count[0]);
    for (unsigned address = 0; address < PAM4_ENTRIES; address++)
        level_v[address] = 0.0;

    for (long n = 0; n < period; n++) {
        double x_v = 0.0;

        for (unsigned index = 0; index < plant.config.cursor_count; index++) {
            long m = (long)index - 1;
            x_v += plant.config.cursor[index] * drive_v[((n - m) % period + period) % period];
        }

        unsigned address = address_at(n);
        level_v[address] += compress(x_v);
        count[address]++;
    }

    for (unsigned address = 0; address < PAM4_ENTRIES; address++)
        if (count[address])
            level_v[address] /= count[address];
}

void plant_eyes(const uint8_t codes[PAM4_ENTRIES], struct plant_eyes *eyes)
{
    double   level_v[PAM4_ENTRIES];
    unsigned count[PAM4_ENTRIES];
    double   low_v[PAM4_LEVELS];
    double   high_v[PAM4_LEVELS];

    plant_means(codes, level_v, count);
    for (unsigned index = 0; index < PAM4_LEVELS; index++) {
        low_v[index]  = HUGE_VAL;
        high_v[index] = -HUGE_VAL;
    }
    for (unsigned address = 0; address < PAM4_ENTRIES; address++) {
        unsigned index = pam4_level_index(address >> 2);
        if (level_v[address] < low_v[index])
            low_v[index] = level_v[address];
        if (level_v[address] > high_v[index])
            high_v[index] = level_v[address];
    }

    double smallest_v = HUGE_VAL;
    double sum_v      = 0.0;
    for (unsigned eye = 0; eye < 3; eye++) {
        eyes->eye_v[eye] = low_v[eye + 1] - high_v[eye];
        sum_v += eyes->eye_v[eye];
        if (eyes->eye_v[eye] < smallest_v)
            smallest_v = eyes->eye_v[eye];
    }
    eyes->rlm = sum_v > 0.0 ? 3.0 * smallest_v / sum_v : 0.0;
}

/* ============================================================================
 * Sequencer
 * ========================================================================= */

static void raise_timeout(void)
{
    plant.state   = STATE_TIMEOUT;
    plant.timeout = 1;
    plant.busy    = 0;
}

static void tick(void)
{
    if (plant.words < UINT32_MAX)
        plant.words++;
    if (plant.watchdog_count < UINT32_MAX)
        plant.watchdog_count++;

    /* commit at the word boundary, window counted from the first new word */
    if (plant.commit_pending) {
        memcpy(plant.live, plant.shadow, sizeof plant.live);
        plant.commit_pending = 0;
        if (plant.state == STATE_FIT) {
            plant.state        = STATE_WINDOW;
            plant.window_count = 0;
            plant.window_done  = 0;
        }
    }

    switch (plant.state) {
    case STATE_WINDOW:
        if (++plant.window_count >= plant.window) {
            plant.state       = STATE_FIT;
            plant.window_done = 1;
            plant.step_count  = 0;
        }
        break;
    case STATE_FIT:
        if (++plant.step_count >= plant.step_timeout)
            raise_timeout();
        break;
    default:
        break;
    }

    if (plant.busy && plant.watchdog_count >= plant.watchdog)
        raise_timeout();
}

static void write_ctrl(uint32_t value)
{
    plant.enable      = value & LANE_CTRL_ENABLE_MASK;
    plant.prbs_select = value & LANE_CTRL_PRBS_SELECT_MASK;

    if (value & LANE_CTRL_TRAIN_START_MASK) {
        plant.state          = STATE_WINDOW;
        plant.busy           = 1;
        plant.timeout        = 0;
        plant.trained        = 0;
        plant.failed         = 0;
        plant.window_done    = 0;
        plant.window_count   = 0;
        plant.watchdog_count = 0;
    }
    if ((value & LANE_CTRL_COMMIT_MASK) && plant.state != STATE_TIMEOUT)
        plant.commit_pending = 1;
    if ((value & LANE_CTRL_TRAIN_DONE_MASK) && plant.state == STATE_FIT) {
        plant.state   = STATE_DONE;
        plant.trained = 1;
        plant.busy    = 0;
    }
    if (value & LANE_CTRL_ABORT_MASK) {
        if (plant.busy)
            plant.failed = 1;
        plant.state = STATE_IDLE;
        plant.busy  = 0;
    }
}

static uint32_t status_word(void)
{
    return (uint32_t)plant.busy << LANE_STATUS_BUSY_LOW
         | (uint32_t)plant.window_done << LANE_STATUS_WINDOW_DONE_LOW
         | (uint32_t)plant.trained << LANE_STATUS_TRAINED_LOW
         | (uint32_t)plant.timeout << LANE_STATUS_TIMEOUT_LOW
         | (uint32_t)plant.state << LANE_STATUS_STATE_LOW
         | (uint32_t)plant.failed << LANE_STATUS_FAILED_LOW;
}

/* ============================================================================
 * Set-up and observation
 * ========================================================================= */

void plant_init(const struct plant_config *config)
{
    struct prbs7 generator;

    memset(&plant, 0, sizeof plant);
    plant.config       = *config;
    plant.window       = LANE_WINDOW_DEFAULT;
    plant.step_timeout = LANE_STEP_TIMEOUT_DEFAULT;
    plant.watchdog     = LANE_WATCHDOG_DEFAULT;
    plant.state        = STATE_IDLE;

    prbs7_init(&generator);
    for (unsigned n = 0; n < PRBS7_PERIOD; n++) {
        unsigned low = prbs7_next_bit(&generator);
        plant.symbols[n] = (uint8_t)(low | prbs7_next_bit(&generator) << 1);
    }

    lut_reset_table(plant.live);
    memcpy(plant.shadow, plant.live, sizeof plant.shadow);
}

void plant_live(uint8_t codes[PAM4_ENTRIES])
{
    memcpy(codes, plant.live, sizeof plant.live);
}

unsigned plant_bad_accesses(void)
{
    return plant.bad_accesses;
}

/* ============================================================================
 * lane_io.h
 * ========================================================================= */

/* an APB transfer takes a setup and an access cycle, one word each */
uint32_t lane_read(uint32_t offset)
{
    uint32_t value = 0;

    tick();
    if (plant.config.mode == PLANT_DEAD) {
        tick();
        return 0;
    }

    if (offset >= LANE_TABLE_BASE && offset < LANE_TABLE(PAM4_ENTRIES) && offset % 4 == 0)
        value = plant.shadow[(offset - LANE_TABLE_BASE) / 4];
    else if (offset >= LANE_LIVE_BASE && offset < LANE_LIVE(PAM4_ENTRIES) && offset % 4 == 0)
        value = plant.live[(offset - LANE_LIVE_BASE) / 4];
    else if (offset == LANE_CTRL)
        value = plant.enable | plant.prbs_select;
    else if (offset == LANE_STATUS)
        value = status_word();
    else if (offset == LANE_WINDOW)
        value = plant.window;
    else if (offset == LANE_STEP_TIMEOUT)
        value = plant.step_timeout;
    else if (offset == LANE_WATCHDOG)
        value = plant.watchdog;
    else if (offset == LANE_WORDS)
        value = plant.words;
    else if (offset == LANE_PRBS_ERRORS)
        value = plant.prbs_errors;
    else
        plant.bad_accesses++;

    tick();
    return value;
}

void lane_write(uint32_t offset, uint32_t value)
{
    tick();
    if (plant.config.mode == PLANT_DEAD) {
        tick();
        return;
    }

    if (offset >= LANE_TABLE_BASE && offset < LANE_TABLE(PAM4_ENTRIES) && offset % 4 == 0)
        plant.shadow[(offset - LANE_TABLE_BASE) / 4] = (uint8_t)(value & LANE_TABLE_CODE_MASK);
    else if (offset == LANE_CTRL)
        write_ctrl(value);
    else if (offset == LANE_WINDOW)
        plant.window = value;
    else if (offset == LANE_STEP_TIMEOUT)
        plant.step_timeout = value;
    else if (offset == LANE_WATCHDOG)
        plant.watchdog = value;
    else if (offset == LANE_PRBS_ERRORS)
        plant.prbs_errors = 0;
    else
        plant.bad_accesses++;

    tick();
}

void lane_wait_words(unsigned words)
{
    for (unsigned word = 0; word < words; word++)
        tick();
}

void lane_report_start(void)
{
    plant.report_started = 1;
    plant.report_words   = plant.words;
}

/* early and late samples equal the sampling instant, the plant has no timing */
int lane_report_read(struct lane_report *report)
{
    if (plant.config.mode == PLANT_NO_REPORT || plant.config.mode == PLANT_DEAD)
        return 1;
    if (!plant.report_started || plant.words == plant.report_words)
        return 1;

    if (plant.config.mode == PLANT_FROZEN && plant.frozen_held) {
        *report = plant.frozen;
        return 0;
    }

    unsigned periods = (plant.words - plant.report_words) * 16u / PRBS7_PERIOD;
    if (periods == 0)
        periods = 1;

    plant_means(plant.live, report->level_v, report->count);
    for (unsigned address = 0; address < PAM4_ENTRIES; address++) {
        report->early_v[address] = report->level_v[address];
        report->late_v[address]  = report->level_v[address];
        report->count[address]  *= periods;
    }
    if (plant.config.mode == PLANT_GARBLED)
        report->level_v[GARBLED_ADDRESS] = NAN;

    if (plant.config.mode == PLANT_FROZEN) {
        plant.frozen      = *report;
        plant.frozen_held = 1;
    }
    plant.report_started = 0;
    return 0;
}

/* ----------------------------------------------------------------------------
 * lane_io.h               Lane access provided by the testbench
 * ------------------------------------------------------------------------- */

#ifndef LANE_IO_H
#define LANE_IO_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* far-end level report, indexed by table address {pre, main, post} of the sent symbols */
struct lane_report {
    double   level_v[64];   /* mean y at the sampling instant */
    double   early_v[64];   /* 0.2 UI before it */
    double   late_v[64];    /* 0.2 UI after it */
    unsigned count[64];     /* symbols averaged */
};

/* registers */
uint32_t lane_read(uint32_t offset);
void     lane_write(uint32_t offset, uint32_t value);
void     lane_wait_words(unsigned words);

/* management interface of the far end, 0 on success */
int      lane_report_read(struct lane_report *report);
void     lane_report_start(void);

#ifdef __cplusplus
}
#endif

#endif

/* ----------------------------------------------------------------------------
 * lane_regs.h             lane_logic register map
 * ------------------------------------------------------------------------- */

#ifndef LANE_REGS_H
#define LANE_REGS_H

/* ============================================================================
 * Offsets
 * ========================================================================= */

#define LANE_CTRL                       (0x000)
#define LANE_STATUS                     (0x004)
#define LANE_WINDOW                     (0x008)
#define LANE_STEP_TIMEOUT               (0x00C)
#define LANE_WATCHDOG                   (0x010)
#define LANE_WORDS                      (0x014)
#define LANE_PRBS_ERRORS                (0x018)
#define LANE_TABLE_BASE                 (0x100)
#define LANE_LIVE_BASE                  (0x200)
#define LANE_ENTRY_STRIDE               (0x004)
#define LANE_TABLE(address)             (LANE_TABLE_BASE + LANE_ENTRY_STRIDE * (address))
#define LANE_LIVE(address)              (LANE_LIVE_BASE + LANE_ENTRY_STRIDE * (address))

/* ============================================================================
 * CTRL (bits 2 to 5 are write-1 pulses and read 0)
 * ========================================================================= */

#define LANE_CTRL_ENABLE_LOW            (0)
#define LANE_CTRL_ENABLE_MASK           (0x00000001)
#define LANE_CTRL_PRBS_SELECT_LOW       (1)
#define LANE_CTRL_PRBS_SELECT_MASK      (0x00000002)
#define LANE_CTRL_TRAIN_START_LOW       (2)
#define LANE_CTRL_TRAIN_START_MASK      (0x00000004)
#define LANE_CTRL_COMMIT_LOW            (3)
#define LANE_CTRL_COMMIT_MASK           (0x00000008)
#define LANE_CTRL_TRAIN_DONE_LOW        (4)
#define LANE_CTRL_TRAIN_DONE_MASK       (0x00000010)
#define LANE_CTRL_ABORT_LOW             (5)
#define LANE_CTRL_ABORT_MASK            (0x00000020)

/* ============================================================================
 * STATUS
 * ========================================================================= */

#define LANE_STATUS_BUSY_LOW            (0)
#define LANE_STATUS_BUSY_MASK           (0x00000001)
#define LANE_STATUS_WINDOW_DONE_LOW     (1)
#define LANE_STATUS_WINDOW_DONE_MASK    (0x00000002)
#define LANE_STATUS_TRAINED_LOW         (2)
#define LANE_STATUS_TRAINED_MASK        (0x00000004)
#define LANE_STATUS_TIMEOUT_LOW         (3)
#define LANE_STATUS_TIMEOUT_MASK        (0x00000008)
#define LANE_STATUS_STATE_LOW           (4)
#define LANE_STATUS_STATE_MASK          (0x000000F0)
#define LANE_STATUS_FAILED_LOW          (8)
#define LANE_STATUS_FAILED_MASK         (0x00000100)
#define LANE_STATUS_LOCKED_LOW          (9)
#define LANE_STATUS_LOCKED_MASK         (0x00000200)
#define LANE_STATUS_SYNC_LOST_LOW       (10)
#define LANE_STATUS_SYNC_LOST_MASK      (0x00000400)

#define LANE_STATE_IDLE                 (0)
#define LANE_STATE_WINDOW               (1)
#define LANE_STATE_FIT                  (2)
#define LANE_STATE_DONE                 (3)
#define LANE_STATE_TIMEOUT              (4)

/* ============================================================================
 * Counts, table entries and reset values
 * ========================================================================= */

#define LANE_TABLE_CODE_LOW             (0)
#define LANE_TABLE_CODE_MASK            (0x0000007F)

#define LANE_WINDOW_DEFAULT             (256)
#define LANE_STEP_TIMEOUT_DEFAULT       (4096)
#define LANE_WATCHDOG_DEFAULT           (125000)

#endif

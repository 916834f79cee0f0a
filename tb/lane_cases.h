// ----------------------------------------------------------------------------
// lane_cases.h            Logic cases and training of the lane model
// ----------------------------------------------------------------------------

#ifndef LANE_CASES_H
#define LANE_CASES_H

#include <string>

#include "lane_bench.h"

extern "C" {
#include "train.h"
}

// failed checks of one case, printed as they happen
class Verdict {
public:
    explicit Verdict(const char *case_name) : name(case_name) {}
    bool check(bool condition, const char *format, ...);
    bool passed() const { return failures == 0; }

private:
    const char *name;
    unsigned    failures = 0;
};

struct Training {
    enum train_status   status;
    struct train_result result;
    bool                trained;
    uint64_t            cycles;
};

struct LogicCase {
    const char *name;
    bool (*run)(LaneBench &bench, Verdict &verdict);
};

extern const LogicCase LOGIC_CASES[];
extern const unsigned  LOGIC_CASE_COUNT;

Training train_from_reset(LaneBench &bench);

#endif

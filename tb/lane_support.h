// ----------------------------------------------------------------------------
// lane_support.h          PRBS, tables, SEG and report helpers
// ----------------------------------------------------------------------------

#ifndef LANE_SUPPORT_H
#define LANE_SUPPORT_H

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "lane_bench.h"

extern "C" {
#include "lut.h"
#include "pam4.h"
#include "prbs7.h"
#include "segments.h"
}

constexpr uint8_t CODE_MID = LUT_CODE_MID;

// eyes of the report means, by main level
struct ReportEyes {
    double eye_v[3];
    double worst_v;
    double rlm;
};

// plusargs
std::string plusarg(const char *name);
bool        plusarg_number(const char *name, double *value);

// results
void figure(const std::string &name, double value);
void figure(const std::string &name, const std::string &value);

// symbols and codes
std::vector<unsigned> prbs_symbols(size_t count);
unsigned              symbol_address(const std::vector<unsigned> &symbols, size_t index);
Table                 reset_table();
bool                  build_table(const struct lut_coeffs &coeffs, Table *table);
uint64_t              seg_word(const uint8_t codes[SEG_CYCLE_SYMBOLS]);
uint64_t              mid_seg();
std::array<uint8_t, 8> seg_codes(uint64_t seg);
std::vector<uint64_t>  prbs_seg_words(const Table &table, size_t symbols);

// report
ReportEyes report_eyes(const struct lane_report &report);
bool       measure_report(LaneBench &bench, struct lane_report *report);

#endif

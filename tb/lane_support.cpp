// ----------------------------------------------------------------------------
// lane_support.cpp        PRBS, tables, SEG and report helpers
// ----------------------------------------------------------------------------

#include "lane_support.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "verilated.h"

#include "lane_regs.h"

// ============================================================================
// Plusargs and results
// ============================================================================

std::string plusarg(const char *name)
{
    std::string prefix = std::string("+") + name + "=";
    std::string match  = Verilated::threadContextp()->commandArgsPlusMatch(prefix.c_str() + 1);

    if (match.compare(0, prefix.size(), prefix) != 0)
        return "";
    return match.substr(prefix.size());
}

bool plusarg_number(const char *name, double *value)
{
    std::string text = plusarg(name);
    char       *end  = nullptr;

    if (text.empty())
        return false;
    *value = std::strtod(text.c_str(), &end);
    if (*end != '\0' || !std::isfinite(*value))
        fatal("+%s=%s is not a number", name, text.c_str());
    return true;
}

void figure(const std::string &name, double value)
{
    std::printf("%s = %.9g\n", name.c_str(), value);
    std::fflush(stdout);
}

void figure(const std::string &name, const std::string &value)
{
    std::printf("%s = %s\n", name.c_str(), value.c_str());
    std::fflush(stdout);
}

// ============================================================================
// Symbols, tables and SEG
// ============================================================================

// PRBS7Q from the seed, symbol 0 first
std::vector<unsigned> prbs_symbols(size_t count)
{
    std::vector<unsigned> symbols;
    struct prbs7          generator;

    prbs7_init(&generator);
    while (symbols.size() < count) {
        uint32_t word = prbs7_next_word(&generator);

        for (unsigned index = 0; index < 16 && symbols.size() < count; index++)
            symbols.push_back(prbs7_word_symbol(word, index));
    }
    return symbols;
}

// the first symbol after the mid code takes 00 as its post symbol
unsigned symbol_address(const std::vector<unsigned> &symbols, size_t index)
{
    unsigned post = index > 0 ? symbols[index - 1] : 0u;

    return pam4_address(symbols[index + 1], symbols[index], post);
}

Table reset_table()
{
    Table table;

    lut_reset_table(table.data());
    return table;
}

bool build_table(const struct lut_coeffs &coeffs, Table *table)
{
    return lut_build(&coeffs, table->data()) == LUT_OK;
}

uint64_t seg_word(const uint8_t codes[SEG_CYCLE_SYMBOLS])
{
    return seg_pack(codes);
}

uint64_t mid_seg()
{
    uint8_t codes[SEG_CYCLE_SYMBOLS];

    std::fill(codes, codes + SEG_CYCLE_SYMBOLS, CODE_MID);
    return seg_pack(codes);
}

// inverse of seg_pack: thermometer count on T0..T2, binary on B0..B4
std::array<uint8_t, 8> seg_codes(uint64_t seg)
{
    std::array<uint8_t, 8> codes;

    for (unsigned symbol = 0; symbol < SEG_CYCLE_SYMBOLS; symbol++) {
        unsigned stream = symbol % 4;
        unsigned half   = symbol / 4;
        unsigned code   = 0;

        for (unsigned segment = 0; segment < SEG_COUNT; segment++) {
            unsigned bit = (seg >> (8 * segment + 2 * stream + half)) & 1u;

            if (segment < 5)
                code |= bit << segment;
            else
                code += bit << 5;
        }
        codes[symbol] = static_cast<uint8_t>(code);
    }
    return codes;
}

// SEG words of PRBS symbols 0 .. symbols - 1 through a table
std::vector<uint64_t> prbs_seg_words(const Table &table, size_t symbols)
{
    std::vector<unsigned> stream = prbs_symbols(symbols + 1);
    std::vector<uint64_t> words;
    uint8_t               codes[SEG_CYCLE_SYMBOLS];

    for (size_t first = 0; first + SEG_CYCLE_SYMBOLS <= symbols; first += SEG_CYCLE_SYMBOLS) {
        for (unsigned symbol = 0; symbol < SEG_CYCLE_SYMBOLS; symbol++)
            codes[symbol] = table[symbol_address(stream, first + symbol)];
        words.push_back(seg_pack(codes));
    }
    return words;
}

// ============================================================================
// Report
// ============================================================================

// Eye i lies between the lowest mean of level i + 1 and the highest of
// level i, over the sixteen pre and post symbols of each main level.
ReportEyes report_eyes(const struct lane_report &report)
{
    ReportEyes eyes;
    double     lowest[PAM4_LEVELS];
    double     highest[PAM4_LEVELS];
    double     sum = 0.0;

    std::fill(lowest, lowest + PAM4_LEVELS, 1e9);
    std::fill(highest, highest + PAM4_LEVELS, -1e9);
    for (unsigned address = 0; address < PAM4_ENTRIES; address++) {
        unsigned level = pam4_level_index(address >> 2);

        lowest[level]  = std::min(lowest[level], report.level_v[address]);
        highest[level] = std::max(highest[level], report.level_v[address]);
    }
    eyes.worst_v = 1e9;
    for (unsigned eye = 0; eye < 3; eye++) {
        eyes.eye_v[eye] = lowest[eye + 1] - highest[eye];
        eyes.worst_v    = std::min(eyes.worst_v, eyes.eye_v[eye]);
        sum += eyes.eye_v[eye];
    }
    eyes.rlm = sum != 0.0 ? eyes.worst_v / std::fabs(sum / 3.0) : 0.0;
    return eyes;
}

// one report over a default window of the running table
bool measure_report(LaneBench &bench, struct lane_report *report)
{
    bench.report_start();
    bench.run_words(LANE_WINDOW_DEFAULT);
    return bench.report_read(report) == 0;
}

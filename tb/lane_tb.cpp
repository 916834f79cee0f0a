// ----------------------------------------------------------------------------
// lane_tb.cpp             Verilator top for the lane model benches
// ----------------------------------------------------------------------------

#include <cinttypes>
#include <cstdio>
#include <cstring>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vlane_model.h"
#include "Vlane_model__Dpi.h"
#include "svdpi.h"
#include "verilated.h"

#include "lane_bench.h"
#include "lane_cases.h"
#include "lane_regs.h"
#include "lane_support.h"

namespace {

constexpr size_t   DUMP_SYMBOLS   = 168;
constexpr unsigned LEAD_IN_CYCLES = 2;
constexpr unsigned HOLD_CYCLES    = 6;
constexpr unsigned FLUSH_CYCLES   = 16;
constexpr unsigned WAVE_POINTS    = 512;
constexpr unsigned IDLE_WORDS     = 8;
constexpr unsigned ENABLE_WORDS   = 24;
constexpr double   SETTLE_S       = 200e-9;

constexpr uint32_t CTRL_RUN       = LANE_CTRL_ENABLE_MASK | LANE_CTRL_PRBS_SELECT_MASK;

std::string required(const char *name)
{
    std::string value = plusarg(name);

    if (value.empty())
        fatal("give +%s=FILE", name);
    return value;
}

FILE *open_output(const std::string &path)
{
    FILE *file = std::fopen(path.c_str(), "w");

    if (!file)
        fatal("cannot write %s", path.c_str());
    return file;
}

void close_output(FILE *file, const std::string &path)
{
    bool failed = std::ferror(file);

    if (std::fclose(file) != 0 || failed)
        fatal("write error on %s", path.c_str());
}

// ============================================================================
// Training trace
// ============================================================================

void write_trace(const std::string &path, const struct train_result &result)
{
    FILE *file = open_output(path);

    std::fprintf(file, "iteration words rlm worst_eye_v isi_v\n");
    for (unsigned index = 0; index < result.iterations && index < 64; index++) {
        const struct train_step &step = result.steps[index];

        std::fprintf(file, "%u %u %.6f %.6f %.6f\n", step.iteration, step.words, step.rlm,
                     step.worst_eye_v, step.isi_v);
    }
    close_output(file, path);
}

// ============================================================================
// Link dump
// ============================================================================

// The PRBS is restarted from its seed behind the mid code, and the SEG words
// from two mid-code cycles before the first PRBS cycle are kept. They are
// found by matching the codes that the live table gives the PRBS symbols.
std::vector<uint64_t> link_seg_words(LaneBench &bench)
{
    bench.write(LANE_CTRL, 0);
    bench.run_words(IDLE_WORDS);
    Table live = bench.read_table(LANE_LIVE_BASE);

    bench.start_log();
    bench.write(LANE_CTRL, CTRL_RUN);
    bench.run_words(ENABLE_WORDS);
    bench.stop_log();

    const std::vector<Launch> &log      = bench.launches();
    std::vector<uint64_t>      expected = prbs_seg_words(live, DUMP_SYMBOLS);
    uint64_t                   mid      = mid_seg();

    for (size_t first = LEAD_IN_CYCLES; first + expected.size() <= log.size(); first++) {
        bool match = true;

        for (size_t cycle = first - LEAD_IN_CYCLES; cycle < first; cycle++)
            match = match && log[cycle].seg == mid;
        for (size_t index = 0; index < expected.size() && match; index++)
            match = log[first + index].seg == expected[index];
        if (!match)
            continue;

        std::vector<uint64_t> words;
        for (size_t cycle = first - LEAD_IN_CYCLES; cycle < first + expected.size(); cycle++)
            words.push_back(log[cycle].seg);
        return words;
    }
    fatal("no SEG cycles after the enable match the PRBS through the live table");
}

void write_link_files(const std::vector<uint64_t> &words, const std::string &seg_path,
                      const std::string &sent_path)
{
    FILE *seg = open_output(seg_path);
    for (uint64_t word : words)
        std::fprintf(seg, "%016" PRIx64 "\n", word);
    close_output(seg, seg_path);

    // same form as lane_stim's sent.txt
    FILE                 *sent    = open_output(sent_path);
    std::vector<unsigned> symbols = prbs_symbols(DUMP_SYMBOLS);
    std::fprintf(sent, "# level index (0 to 3) of each PRBS symbol, first sent first\n");
    std::fprintf(sent, "# symbols %zu, after %u lead-in cycles of code %d\n", DUMP_SYMBOLS,
                 LEAD_IN_CYCLES, LUT_CODE_MID);
    for (unsigned symbol : symbols)
        std::fprintf(sent, "%u\n", pam4_level_index(symbol));
    close_output(sent, sent_path);
}

// The model replays the words from rest at the mid code. One more mid-code
// word goes first, so that the table starts half a cycle before the CLK250
// edge of lead-in word 0 with CLK250 low, as in the transistor lane.
void write_link_wave(LaneBench &bench, const std::vector<uint64_t> &words, const std::string &path)
{
    double cycle_s = 8.0 * bench.ui_s();

    bench.replay({mid_seg()});
    bench.restart_analog();

    std::vector<uint64_t> played = {mid_seg()};
    played.insert(played.end(), words.begin(), words.end());
    bench.replay(played);
    double origin_s = bench.last_rise_s();
    double start_s  = origin_s + 0.5 * cycle_s;
    double end_s    = origin_s + (played.size() + HOLD_CYCLES) * cycle_s;

    if (!bench.wave_open(path, start_s, end_s))
        fatal("cannot write %s", path.c_str());
    bench.run_launches(played.size() + HOLD_CYCLES + FLUSH_CYCLES);
    int rows     = bench.wave_close();
    int expected = static_cast<int>((played.size() + HOLD_CYCLES - 0.5) * WAVE_POINTS + 0.5);
    bench.stop_replay();

    if (rows != expected)
        fatal("%s holds %d rows, %d expected", path.c_str(), rows, expected);
    figure("wave_rows", rows);
}

// ============================================================================
// Modes
// ============================================================================

int train_mode(LaneBench &bench)
{
    std::string trace_path = required("trace");
    std::string seg_path   = required("seg");
    std::string sent_path  = required("sent");
    std::string wave_path  = required("wave");

    Training training = train_from_reset(bench);
    figure("training_cycles", static_cast<double>(training.cycles));
    figure("trained", training.trained ? 1 : 0);
    figure("iterations", training.result.iterations);
    figure("train_status", train_status_name(training.status));
    if (training.result.iterations > 0) {
        const struct train_step &last = training.result.steps[training.result.iterations - 1];

        figure("train_rlm", last.rlm);
        figure("train_eye_mv", last.worst_eye_v * 1e3);
        figure("train_isi_mv", last.isi_v * 1e3);
    }
    write_trace(trace_path, training.result);

    std::vector<uint64_t> words = link_seg_words(bench);
    write_link_files(words, seg_path, sent_path);
    write_link_wave(bench, words, wave_path);

    svSetScope(svGetScopeFromName("TOP.lane_model.far_end"));
    figure("sampling_delay_ns", far_end_sampling_delay() * 1e9);
    return 0;
}

// the link dump of the reset table, with no training
int untrained_mode(LaneBench &bench)
{
    std::string seg_path  = required("seg");
    std::string sent_path = required("sent");
    std::string wave_path = required("wave");

    bench.reset();
    std::vector<uint64_t> words = link_seg_words(bench);
    write_link_files(words, seg_path, sent_path);
    write_link_wave(bench, words, wave_path);
    return 0;
}

// settled levels of one code, for the model's own tests
int levels_mode(LaneBench &bench)
{
    double code_value = 0.0;
    double txp_v      = 0.0;
    double txn_v      = 0.0;
    double x_v        = 0.0;
    double y_v        = 0.0;

    if (!plusarg_number("code", &code_value) || code_value < 0 || code_value > LUT_CODE_MAX)
        fatal("levels needs +code=N, 0 to 127");
    int code = static_cast<int>(code_value);

    svSetScope(svGetScopeFromName("TOP.lane_model.legs"));
    leg_code_levels(code, &txp_v, &txn_v);
    figure("txp_v", txp_v);
    figure("txn_v", txn_v);
    figure("open_circuit_v", txp_v - txn_v);

    uint8_t codes[SEG_CYCLE_SYMBOLS];
    std::memset(codes, code, sizeof codes);
    bench.reset();
    bench.replay({mid_seg()});
    bench.restart_analog();
    bench.run_launches(FLUSH_CYCLES);
    bench.last_sample(&x_v, &y_v);
    figure("x_rest_v", x_v);

    bench.replay({seg_word(codes)});
    bench.run_launches(static_cast<unsigned>(SETTLE_S / (8.0 * bench.ui_s())) + FLUSH_CYCLES);
    bench.last_sample(&x_v, &y_v);
    figure("x_settled_v", x_v);
    figure("y_settled_v", y_v);

    svSetScope(svGetScopeFromName("TOP.lane_model.far_end"));
    figure("sampling_delay_ns", far_end_sampling_delay() * 1e9);
    return 0;
}

int compress_mode()
{
    double x_v = 0.0;

    if (!plusarg_number("x", &x_v))
        fatal("compress needs +x=VOLTS");
    svSetScope(svGetScopeFromName("TOP.lane_model.far_end"));
    figure("y_v", far_end_compress(x_v));
    return 0;
}

int logic_mode(LaneBench &bench, const std::string &names)
{
    std::stringstream list(names);
    std::string       name;
    unsigned          cases    = 0;
    unsigned          failures = 0;

    while (std::getline(list, name, ',')) {
        const LogicCase *found = nullptr;

        for (unsigned index = 0; index < LOGIC_CASE_COUNT; index++)
            if (name == LOGIC_CASES[index].name)
                found = &LOGIC_CASES[index];
        if (!found)
            fatal("no case %s", name.c_str());

        Verdict verdict(found->name);
        bool    passed = found->run(bench, verdict) && verdict.passed();
        figure(std::string("case ") + found->name, passed ? "pass" : "fail");
        cases++;
        failures += passed ? 0 : 1;
    }
    figure("cases", cases);
    figure("failures", failures);
    return 0;
}

}  // namespace

int main(int argc, char **argv)
{
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);

    std::string mode = plusarg("case");
    if (mode.empty())
        fatal("give +case=NAME (train, untrained, levels, compress or logic cases separated by commas)");

    LaneBench bench(context.get());
    set_bench(&bench);

    int status;
    if (mode == "train")
        status = train_mode(bench);
    else if (mode == "untrained")
        status = untrained_mode(bench);
    else if (mode == "levels")
        status = levels_mode(bench);
    else if (mode == "compress")
        status = compress_mode();
    else
        status = logic_mode(bench, mode);

    set_bench(nullptr);
    return status;
}

#include "training.hpp"

#include <algorithm>
#include <cmath>

#include "prbs.hpp"

namespace plux {

int signed_field(uint32_t value, int bits) {
    int field = static_cast<int>(value & ((1u << bits) - 1));
    return field >= (1 << (bits - 1)) ? field - (1 << bits) : field;
}

std::string flag_names(uint32_t flags) {
    static const char* names[] = {"cal_fail_data_even", "cal_fail_data_odd", "cal_fail_error_even",
                                  "cal_fail_error_odd", "lms_timeout", "lms_range", "nbr_align_fail", "timeout"};
    std::string text;
    for (int bit = 0; bit < 8; ++bit)
        if (flags & (1u << bit)) text += (text.empty() ? "" : ",") + std::string(names[bit]);
    static const char* states[] = {"RESET", "CAL", "SCAN", "ALIGN", "ADAPT", "RESCAN"};
    for (int bit = 8; bit < 14; ++bit)
        if (flags & (1u << bit)) text += (text.empty() ? "" : ",") + std::string("timeout_") + states[bit - 8];
    return text.empty() ? "none" : text;
}

TrainingResult train(const TrainingSetup& setup) {
    HarnessSetup harness_setup;
    harness_setup.lanes = 3;
    harness_setup.lane_phase = setup.lane_phase;
    harness_setup.seed = setup.seed;
    ReceiverSetup receiver;
    receiver.parameters = setup.parameters;
    receiver.word_phase = setup.word_phase;
    receiver.neighbour_skew_ps = setup.neighbour_skew_ps;
    harness_setup.receivers.push_back(receiver);
    Harness harness(harness_setup);

    Host host(harness, 0);
    host.start_phase = setup.start_phase;
    host.rescan_fixed = setup.rescan_fixed;
    host.rescan_move = setup.rescan_move;
    host.configuration = setup.configuration;
    host.control = setup.control;

    TrainingResult result;
    int last_state = -1;
    while (harness.words() < setup.word_limit) {
        harness.run_word();
        if (setup.on_word) setup.on_word(harness, harness.words());
        int state = harness.state(0);
        if (setup.trace_every > 0 && (state != last_state || harness.words() % setup.trace_every == 0))
            result.trace.push_back({harness.words(), state, harness.codes(0)});
        last_state = state;
        if (state == align_state) {
            result.align_phase = harness.codes(0).clock_delay;
            result.align_data_phase = static_cast<int>(harness.read(0, reg::data_phase) & 0x3f);
        }
        if (state == setup.stop_state) break;
        if (host.step()) break;
    }

    // levels for MISSION from the trained eye
    result.finished = host.done();
    if (result.finished) {
        auto levels = error_levels(setup.parameters, harness.codes(0));
        harness.write(0, reg::levels, static_cast<uint32_t>(levels[0]) | (static_cast<uint32_t>(levels[1]) << 8));
        for (int word = 0; word < 4; ++word) harness.run_word();
    }

    result.words = harness.words();
    result.final_state = harness.state(0);
    result.flags = harness.read(0, reg::flags);
    result.codes = harness.codes(0);
    uint32_t phase = harness.read(0, reg::data_phase);
    result.data_phase = static_cast<int>(phase & 0x3f);
    result.quarter = static_cast<int>((phase >> 8) & 0x1f);
    result.commits = host.commits();
    result.restarts = host.restarts();
    uint32_t offsets = harness.read(0, reg::nbr_offset);
    result.offset_a = signed_field(offsets, 5);
    result.offset_b = signed_field(offsets >> 8, 5);
    Codes at_phase = result.codes;
    at_phase.clock_delay = result.align_phase >= 0 ? result.align_phase : result.data_phase;
    result.align_a = harness.read(0, reg::align_a);
    result.align_b = harness.read(0, reg::align_b);
    result.true_offset_a = harness.true_offset(0, 0, at_phase, result.align_data_phase);
    result.true_offset_b = harness.true_offset(0, 1, at_phase, result.align_data_phase);
    result.committed = host.committed_phases();
    result.interrupted_sweeps = host.interrupted_sweeps();
    return result;
}

std::array<int, 2> error_levels(const Parameters& parameters, const Codes& codes) {
    Link link(parameters, 1);
    link.set_codes(codes);
    Prbs victim_source(7), a_source(9), b_source(11);
    const long count = 2032;
    long main = link.main_cursor();
    long total = link.newest_bit_needed(count + main) + 1;
    BitHistory victim(total), a(total), b(total);
    std::vector<int> sent;
    for (long m = 0; m < total; ++m) {
        int bit = victim_source.next();
        sent.push_back(bit);
        victim.push(bit), a.push(a_source.next()), b.push(b_source.next());
    }
    std::array<int, 2> levels{};
    for (int parity = 0; parity < 2; ++parity) {
        double ones = 0, zeros = 0;
        long one_count = 0, zero_count = 0;
        for (long n = 64; n < count; ++n) {
            if (((n + main) & 1) != parity) continue;
            double value = link.summing_node(n + main, victim, a, b);
            if (sent[n]) ones += value, ++one_count;
            else zeros += value, ++zero_count;
        }
        double half = one_count && zero_count ? 0.5 * (ones / one_count - zeros / zero_count) : 0;
        levels[parity] = std::clamp(static_cast<int>(std::lround(half / parameters.level_step_mv)), 0, 127);
    }
    return levels;
}

double prbs_eye_height(const Parameters& parameters, const Codes& codes, long bits) {
    Prbs victim_source(7), a_source(9), b_source(11);
    EyeBits eye;
    for (long m = 0; m < bits; ++m) {
        eye.victim.push_back(victim_source.next());
        eye.a.push_back(a_source.next());
        eye.b.push_back(b_source.next());
    }
    eye.first = 64;
    eye.count = bits - 128;
    Link link(parameters, 1);
    link.set_codes(codes);
    return eye_height_mv(link, eye);
}

}  // namespace plux

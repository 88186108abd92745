#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "prbs.hpp"
#include "training.hpp"

using namespace plux;

namespace {

struct Outcome {
    bool pass = false;
    std::string detail;
};

struct Tally {
    int cases = 0, failures = 0, calibration_flagged = 0, range_flagged = 0;
    std::vector<std::string> failed;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

bool exists(const std::string& path) { return std::ifstream(path).good(); }

// Characterised files take the place of the synthetic ones as soon as they exist.
std::string corner_file(const std::string& corner, bool& synthetic) {
    std::string characterised = "tests/cases/model_" + corner + ".params";
    synthetic = !exists(characterised);
    return synthetic ? "tests/cases/model_synthetic_" + corner + ".params" : characterised;
}

std::string taps_text(const Codes& codes) {
    return format("taps %d %d %d %d %d %d, clock %d", codes.tap[0], codes.tap[1], codes.tap[2], codes.tap[3],
                  codes.tap[4], codes.tap[5], codes.clock_delay);
}

int circular_distance(int first, int second, int ui) {
    int distance = ((first - second) % ui + ui) % ui;
    return std::min(distance, ui - distance);
}

double zero_tap_opening(const Parameters& parameters, Codes codes) {
    codes.tap = {};
    return vertical_opening(parameters, codes).opening_mv;
}

// Open codes of the model's own eye, neighbours quiet and taps zero, and their centre folded onto one UI.
int model_eye_centre(const Parameters& parameters, int quarter, bool& touches_end) {
    const int ui = 4 * quarter;
    std::vector<int> raw(delay_codes, 1);
    for (int code = 0; code < delay_codes; ++code) {
        Codes codes;
        codes.clock_delay = code;
        Link link(parameters, 1);
        link.set_codes(codes);
        Prbs source(7);
        EyeBits bits;
        for (int m = 0; m < 600; ++m) bits.victim.push_back(source.next()), bits.a.push_back(0), bits.b.push_back(0);
        bits.first = 64;
        bits.count = 500;
        if (eye_height_mv(link, bits) < 8.0) raw[code] = 0;
    }
    touches_end = (raw.front() || raw.back()) && std::count(raw.begin(), raw.end(), 0) > 0;
    std::vector<std::pair<int, bool>> points;
    for (int code = 0; code < delay_codes; ++code) points.push_back({code, raw[code] == 1});
    int centre = circular_centre(points, ui, 0);
    return centre < 0 ? -1 : centre % ui;
}

// worse of the two neighbours' cuts of peak crosstalk, against the taps at zero
double worst_reduction_db(const Parameters& parameters, const Codes& codes) {
    Codes flat = codes;
    flat.tap = {};
    double worst = INFINITY;
    for (int line = 0; line < lines; ++line)
        worst = std::min(worst, 20 * std::log10(crosstalk_peak_mv(parameters, flat, line) /
                                                crosstalk_peak_mv(parameters, codes, line)));
    return worst;
}

// CASES
Outcome nominal(const std::string& corner) {
    bool synthetic = false;
    std::string path = corner_file(corner, synthetic);
    TrainingSetup setup;
    setup.parameters = read_parameters(path);
    TrainingResult result = train(setup);
    double opening = vertical_opening(setup.parameters, result.codes).opening_mv;
    double untrained = zero_tap_opening(setup.parameters, result.codes);
    bool offsets = result.offset_a == result.true_offset_a && result.offset_b == result.true_offset_b;
    Outcome outcome;
    outcome.pass = result.finished && result.flags == 0 && offsets && opening >= untrained;
    outcome.detail = format("%s%s, %s, flags %s, offsets %d %d (true %d %d), %s, opening %.1f mV (zero taps %.1f mV)",
                            path.c_str(), synthetic ? " (synthetic)" : "", state_name(result.final_state),
                            flag_names(result.flags).c_str(), result.offset_a, result.offset_b, result.true_offset_a,
                            result.true_offset_b, taps_text(result.codes).c_str(), opening, untrained);
    return outcome;
}

Outcome calibration_beyond_trim(Tally& tally) {
    TrainingSetup setup;
    setup.parameters = read_parameters("tests/cases/logic_offset_beyond_trim.params");
    TrainingResult result = train(setup);
    bool flagged = result.flags & 0x2;  // data odd
    if (flagged) ++tally.calibration_flagged;
    Outcome outcome;
    outcome.pass = flagged && result.finished;
    outcome.detail = format("data odd offset %.0f mV against a trim range of %.1f to %.1f mV, %s, flags %s, trim %d",
                            setup.parameters.slicer_offset_mv[1], -32 * setup.parameters.trim_step_mv,
                            31 * setup.parameters.trim_step_mv, state_name(result.final_state),
                            flag_names(result.flags).c_str(), result.codes.trim[1]);
    return outcome;
}

Outcome range_timeout(Tally& tally) {
    TrainingSetup setup;
    setup.parameters = read_parameters("tests/cases/logic_strong_coupling.params");
    TrainingResult result = train(setup);
    bool flagged = (result.flags & flag::lms_range) && (result.flags & flag::lms_timeout);
    if (flagged) ++tally.range_flagged;
    Outcome outcome;
    outcome.pass = flagged && result.finished;
    outcome.detail = format("coupling twelve times nominal, %s, flags %s, %s", state_name(result.final_state),
                            flag_names(result.flags).c_str(), taps_text(result.codes).c_str());
    return outcome;
}

// Each divider start phase of the neighbours, and of the receiver's own word, run up to ADAPT.
Outcome alignment(bool distinct) {
    bool synthetic = false;
    Parameters parameters = read_parameters(corner_file("tt", synthetic));
    Outcome outcome{true, ""};
    int misses = 0;
    for (int phase = 0; phase < 8; ++phase) {
        TrainingSetup setup;
        setup.parameters = parameters;
        setup.lane_phase = {phase, 0, distinct ? (phase + 3) % 8 : phase};
        setup.word_phase = (2 * phase) % 8;
        setup.stop_state = adapt_state;
        TrainingResult result = train(setup);
        bool good = result.final_state == adapt_state && result.offset_a == result.true_offset_a &&
                    result.offset_b == result.true_offset_b && !(result.flags & flag::nbr_align_fail);
        if (!good) ++misses;
        outcome.detail += format("%sphase %d: %d %d (true %d %d)%s", phase ? ", " : "", phase, result.offset_a,
                                 result.offset_b, result.true_offset_a, result.true_offset_b,
                                 result.flags & flag::nbr_align_fail ? " flagged" : "");
    }
    outcome.pass = misses == 0;
    outcome.detail = format("%d of 8 phases wrong: ", misses) + outcome.detail;
    return outcome;
}

Outcome circular_phase(const std::string& path) {
    TrainingSetup setup;
    setup.parameters = read_parameters(path);
    const int quarter = quarter_codes(setup.parameters), ui = 4 * quarter;
    bool near_end = false;
    int expected = model_eye_centre(setup.parameters, quarter, near_end);
    TrainingResult result = train(setup);
    int first = result.committed.empty() ? -1 : result.committed.front();
    int distance = first < 0 || expected < 0 ? ui : circular_distance(first, expected, ui);
    bool timeouts = result.flags & (flag::timeout | 0x3f00);
    Outcome outcome;
    outcome.pass = result.finished && distance <= 2 && near_end && !timeouts;
    outcome.detail = format("%s, eye centre at phase %d of %d%s, first commit %d (off by %d), %s, flags %s, %s",
                            path.c_str(), expected, ui, near_end ? " with the eye across an end of the range" : "",
                            first, distance, state_name(result.final_state),
                            flag_names(result.flags).c_str(), taps_text(result.codes).c_str());
    return outcome;
}

// Clock-delay writes in the scan states leave ADAPT alone. A commit that moves the phase restarts it once.
Outcome scan_writes(bool moved) {
    bool synthetic = false;
    TrainingSetup setup;
    setup.parameters = read_parameters(corner_file("tt", synthetic));
    setup.rescan_fixed = true;
    setup.rescan_move = moved ? 3 : 0;
    TrainingResult result = train(setup);
    Outcome outcome;
    if (moved)
        outcome.pass = result.finished && result.restarts == 1 && result.interrupted_sweeps == 0 && result.commits == 3;
    else
        outcome.pass = result.finished && result.restarts == 0 && result.interrupted_sweeps == 0 && result.commits == 2;
    outcome.detail = format("rescan commit moved by %d codes, %s, ADAPT restarts %d, commits %d, sweeps cut short %d",
                            setup.rescan_move, state_name(result.final_state), result.restarts, result.commits,
                            result.interrupted_sweeps);
    return outcome;
}

Outcome half_ui_start() {
    bool synthetic = false;
    TrainingSetup centre;
    centre.parameters = read_parameters(corner_file("tt", synthetic));
    const int quarter = quarter_codes(centre.parameters), ui = 4 * quarter;
    TrainingResult reference = train(centre);
    int start = reference.data_phase + 2 * quarter;
    if (start >= delay_codes) start -= ui;
    centre.start_phase = reference.data_phase;
    TrainingResult at_centre = train(centre);
    TrainingSetup away = centre;
    away.start_phase = start;
    TrainingResult result = train(away);

    bool close = circular_distance(result.codes.clock_delay, at_centre.codes.clock_delay, ui) <= 1;
    for (int tap = 0; tap < taps; ++tap) close = close && std::abs(result.codes.tap[tap] - at_centre.codes.tap[tap]) <= 1;
    Outcome outcome;
    outcome.pass = close && result.finished && at_centre.finished;
    outcome.detail = format("start %d against %d: %s against %s", start, reference.data_phase,
                            taps_text(result.codes).c_str(), taps_text(at_centre.codes).c_str());
    return outcome;
}

// A narrow crosstalk pulse: adapting at the data phase alone leaves the peak, the stepped phases take it out.
Outcome narrow_fext() {
    TrainingSetup setup;
    setup.parameters = read_parameters("tests/cases/logic_narrow_fext.params");
    TrainingResult stepped = train(setup);
    TrainingSetup single = setup;
    single.configuration.push_back({reg::adapt_cfg, 0x00402011});  // one phase, otherwise the reset values
    TrainingResult data_phase = train(single);
    double stepped_db = worst_reduction_db(setup.parameters, stepped.codes);
    double single_db = worst_reduction_db(setup.parameters, data_phase.codes);
    Outcome outcome;
    outcome.pass = stepped.finished && data_phase.finished && single_db < 10 && stepped_db >= 10;
    outcome.detail = format("peak crosstalk reduction, worse neighbour: %.1f dB stepped (%s), %.1f dB at the data "
                            "phase alone (%s)",
                            stepped_db, taps_text(stepped.codes).c_str(), single_db, taps_text(data_phase.codes).c_str());
    return outcome;
}

Outcome neighbour_skew() {
    bool synthetic = false;
    TrainingSetup setup;
    setup.parameters = read_parameters(corner_file("tt", synthetic));
    setup.neighbour_skew_ps = setup.parameters.ui_ps / 2;
    TrainingResult result = train(setup);
    Opening opening = vertical_opening(setup.parameters, result.codes, 0.02, setup.neighbour_skew_ps);
    Codes flat = result.codes;
    flat.tap = {};
    double untrained = vertical_opening(setup.parameters, flat, 0.02, setup.neighbour_skew_ps).opening_mv;
    Outcome outcome;
    outcome.pass = result.finished;
    outcome.detail = format("outcome recorded: %s, flags %s, %s, opening %.1f mV (zero taps %.1f mV)",
                            state_name(result.final_state), flag_names(result.flags).c_str(),
                            taps_text(result.codes).c_str(), opening.opening_mv, untrained);
    return outcome;
}

// Two adjacent slices on four lanes. Slice 0 receives lane 1 and slice 1 lane 2. Every grant waits until both
// have left CAL, because CAL needs its own transmitter at mid level and takes no grant.
Outcome two_slices() {
    bool synthetic = false;
    Parameters parameters = read_parameters(corner_file("tt", synthetic));
    HarnessSetup setup;
    setup.lanes = 4;
    setup.lane_phase = {0, 0, 0, 0};
    ReceiverSetup first, second;
    first.parameters = second.parameters = parameters;
    first.victim_lane = 1, first.lane_a = 0, first.lane_b = 2;
    second.victim_lane = 2, second.lane_a = 1, second.lane_b = 3;
    setup.receivers = {first, second};
    Harness harness(setup);
    Host hosts[2] = {Host(harness, 0), Host(harness, 1)};

    int stage = 0, violations = 0, previous_state[2] = {-1, -1};
    bool previous_grant[2] = {false, false};
    std::string first_conflict;
    bool previous_conflict[2] = {false, false};
    int align_phase[2] = {-1, -1}, align_data_phase[2] = {-1, -1};
    const long limit = 6000000;
    while (harness.words() < limit && !(hosts[0].done() && hosts[1].done())) {
        int states[2] = {harness.state(0), harness.state(1)};
        bool past_cal = states[0] >= scan_state && states[1] >= scan_state;
        if (stage == 0 && past_cal) stage = 1;
        if (stage == 1 && states[0] == rescan_state) stage = 2;
        if (stage == 2 && states[1] == rescan_state) stage = 3;
        bool grants[2] = {stage == 1, stage == 2};
        if (stage == 3) {
            // rescan together, and a slice that restarts ADAPT trains alone until it is back in RESCAN
            bool adapting[2] = {states[0] == align_state || states[0] == adapt_state,
                                states[1] == align_state || states[1] == adapt_state};
            grants[0] = !adapting[1] || adapting[0];
            grants[1] = !adapting[0];
        }

        // a slice in MISSION sends its payload, so it gives its transmitter up to a neighbour still training
        for (int receiver = 0; receiver < 2; ++receiver)
            if (states[receiver] == mission_state) grants[receiver] = false;
        for (int receiver = 0; receiver < 2; ++receiver)
            if (states[receiver] == align_state) {
                align_phase[receiver] = harness.codes(receiver).clock_delay;
                align_data_phase[receiver] = static_cast<int>(harness.read(receiver, reg::data_phase) & 0x3f);
            }
        harness.set_grant(0, grants[0]);
        harness.set_grant(1, grants[1]);
        harness.run_word();

        // a granted slice that stays in a measuring state must see the patterns it asked for
        auto patterns = harness.lane_patterns();
        for (int receiver = 0; receiver < 2; ++receiver) {
            int state = harness.state(receiver);
            bool steady = state == previous_state[receiver] && grants[receiver] == previous_grant[receiver];
            previous_state[receiver] = state, previous_grant[receiver] = grants[receiver];
            if (!steady || !grants[receiver] || state < scan_state || state > rescan_state) continue;
            int victim = receiver + 1;
            bool conflict = patterns[victim] != harness.requested_pattern(receiver, 0) ||
                            patterns[victim - 1] != harness.requested_pattern(receiver, 1) ||
                            patterns[victim + 1] != harness.requested_pattern(receiver, 2);
            // the schedule answers a state change one word later, so only a conflict that lasts is counted
            if (conflict && previous_conflict[receiver] && violations++ == 0)
                first_conflict = format(" (first at word %ld, slice %d in %s, stage %d)", harness.words(), receiver,
                                        state_name(state), stage);
            previous_conflict[receiver] = conflict;
        }
        for (auto& host : hosts) host.step();
    }

    Outcome outcome{true, ""};
    TrainingSetup single;
    single.parameters = parameters;
    single.lane_phase = {0, 0, 0};
    TrainingResult alone = train(single);
    for (int receiver = 0; receiver < 2; ++receiver) {
        uint32_t flags = harness.read(receiver, reg::flags);
        Codes codes = harness.codes(receiver);
        bool timeouts = flags & (flag::timeout | 0x3f00);
        uint32_t offsets = harness.read(receiver, reg::nbr_offset);
        Codes at_phase = codes;
        if (align_phase[receiver] < 0) throw std::runtime_error("slice " + std::to_string(receiver) + " never ran ALIGN");
        at_phase.clock_delay = align_phase[receiver];
        bool close = true;
        for (int tap = 0; tap < taps; ++tap) close = close && std::abs(codes.tap[tap] - alone.codes.tap[tap]) <= 1;
        int found[2] = {signed_field(offsets, 5), signed_field(offsets >> 8, 5)};
        int truth[2] = {harness.true_offset(receiver, 0, at_phase, align_data_phase[receiver]),
                        harness.true_offset(receiver, 1, at_phase, align_data_phase[receiver])};
        outcome.pass = outcome.pass && hosts[receiver].done() && !timeouts && close && found[0] == truth[0] &&
                       found[1] == truth[1];
        outcome.detail += format("slice %d %s, flags %s, offsets %d %d (true %d %d), %s; ", receiver,
                                 state_name(harness.state(receiver)), flag_names(flags).c_str(), found[0], found[1],
                                 truth[0], truth[1], taps_text(codes).c_str());
    }
    outcome.pass = outcome.pass && violations == 0;
    outcome.detail += format("pattern conflicts %d%s; one slice alone: %s", violations, first_conflict.c_str(),
                             taps_text(alone.codes).c_str());
    return outcome;
}

// MISSION margin counts on constant lines, so every sample of a window is a one or a zero and the count is known.
// The even level starts at +dLev and the odd one at -dLev, and three windows give each slicer one window of its
// first sign fewer than of the other, so counts taken at the wrong sign cannot match.
struct MarginCounts {
    uint32_t margin[2], ones[2], zero_margin[2], zeros[2];
};

Outcome margin_windows() {
    bool synthetic = false;
    Parameters parameters = read_parameters(corner_file("tt", synthetic));
    HarnessSetup setup;
    setup.lane_phase = {0, 0, 0};
    ReceiverSetup receiver;
    receiver.parameters = parameters;
    setup.receivers = {receiver};
    Harness harness(setup);
    Host host(harness, 0);
    while (harness.words() < 30000000 && !host.done()) {
        harness.run_word();
        host.step();
    }
    if (harness.state(0) != mission_state) throw std::runtime_error("training did not reach MISSION");

    const uint32_t window = 64, settle = (harness.read(0, reg::scan_cfg) >> 16) & 0xff;
    harness.write(0, reg::margin_cfg, window);

    // settled summing node of a constant victim with quiet neighbours, and the error threshold at a level
    const Codes trained = harness.codes(0);
    auto settled = [&](int bit, int parity) {
        Link link(parameters, 1);
        link.set_codes(trained);
        BitHistory victim(4096), quiet(4096);
        for (int m = 0; m < 2048; ++m) victim.push(bit), quiet.push(0);
        return link.summing_node(1000 + parity, victim, quiet, quiet);
    };
    auto threshold = [&](int level, int parity) {
        Link link(parameters, 1);
        Codes codes = trained;
        codes.level[parity] = level;
        link.set_codes(codes);
        return link.error_threshold_mv(parity);
    };

    // a level that puts every sample of the line inside the margin, and one that puts none there
    auto level_for = [&](int bit, bool inside) {
        for (int code = inside ? 0 : 127; inside ? code <= 127 : code >= 0; code += inside ? 1 : -1) {
            bool clear = true;
            for (int parity = 0; parity < 2; ++parity) {
                double value = settled(bit, parity);
                double edge = threshold(bit ? code : -code, parity);
                double gap = bit ? edge - value : value - edge;
                clear = clear && (inside ? gap >= 15 : gap <= -15);
            }
            if (clear) return code;
        }
        throw std::runtime_error("no level code clears the settled line by 15 mV");
    };

    Outcome outcome{true, ""};
    for (int bit = 0; bit < 2; ++bit) {
        harness.set_payload(1, bit ? 0xffffffffu : 0u);
        for (bool inside : {true, false}) {
            int code = level_for(bit, inside);
            harness.write(0, reg::levels, static_cast<uint32_t>(code) | (static_cast<uint32_t>(code) << 8) | 0x8000u);
            harness.write(0, reg::margin_even, 0);
            while (harness.writes_pending(0)) harness.run_word();
            for (uint32_t word = 0; word < 3 * (settle + 1 + window) + settle / 2; ++word) harness.run_word();

            MarginCounts found{{harness.read(0, reg::margin_even), harness.read(0, reg::margin_odd)},
                               {harness.read(0, reg::ones_even), harness.read(0, reg::ones_odd)},
                               {harness.read(0, reg::zero_margin_even), harness.read(0, reg::zero_margin_odd)},
                               {harness.read(0, reg::zeros_even), harness.read(0, reg::zeros_odd)}};
            // even: +, -, +; odd: -, +, -; four samples a slicer a word
            const uint32_t positive[2] = {8 * window, 4 * window}, negative[2] = {4 * window, 8 * window};
            bool match = true;
            for (int parity = 0; parity < 2; ++parity) {
                uint32_t ones = bit ? positive[parity] : 0, zeros = bit ? 0 : negative[parity];
                match = match && found.ones[parity] == ones && found.zeros[parity] == zeros &&
                        found.margin[parity] == (inside && bit ? ones : 0) &&
                        found.zero_margin[parity] == (inside && !bit ? zeros : 0);
            }
            outcome.pass = outcome.pass && match;
            outcome.detail += format("%s%s at dLev code %d: events on ones %u %u of %u %u, on zeros %u %u of %u %u%s",
                                     outcome.detail.empty() ? "" : "; ", bit ? "ones" : "zeros", code,
                                     found.margin[0], found.margin[1], found.ones[0], found.ones[1],
                                     found.zero_margin[0], found.zero_margin[1], found.zeros[0], found.zeros[1],
                                     match ? "" : " (wrong)");
        }
    }
    outcome.detail += format("; window %u words after %u settling", window, settle + 1);
    return outcome;
}

void run_case(Tally& tally, const std::string& name, const std::function<Outcome()>& action) {
    Outcome outcome;
    try {
        outcome = action();
    } catch (const std::exception& error) {
        outcome = {false, std::string("error: ") + error.what()};
    }
    ++tally.cases;
    if (!outcome.pass) ++tally.failures, tally.failed.push_back(name);
    std::printf("case %s %s: %s\n", name.c_str(), outcome.pass ? "pass" : "FAIL", outcome.detail.c_str());
    std::fflush(stdout);
}

// ADAPT with the neighbour offsets forced through NBR_OFFSET, at the offset ALIGN finds and one bit either side.
void offset_study() {
    for (const char* corner : {"tt", "ss_hot", "ss_cold", "ff_cold"}) {
        bool synthetic = false;
        std::string path = corner_file(corner, synthetic);
        TrainingSetup found;
        found.parameters = read_parameters(path);
        TrainingResult own = train(found);
        for (int shift = -1; shift <= 1; ++shift) {
            TrainingSetup forced = found;
            forced.control = 1 | (1u << 5);
            uint32_t a = static_cast<uint32_t>(own.true_offset_a + shift) & 31;
            uint32_t b = static_cast<uint32_t>(own.true_offset_b + shift) & 31;
            forced.configuration.push_back({reg::nbr_offset, a | (b << 8)});
            TrainingResult result = train(forced);
            std::printf("study %s offsets %d %d (true %d %d): flags %s, %s, opening %.1f mV (zero taps %.1f mV)\n",
                        corner, own.true_offset_a + shift, own.true_offset_b + shift, result.true_offset_a,
                        result.true_offset_b, flag_names(result.flags).c_str(), taps_text(result.codes).c_str(),
                        vertical_opening(found.parameters, result.codes).opening_mv,
                        zero_tap_opening(found.parameters, result.codes));
        }
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc == 2 && std::string(argv[1]) == "--study") {
        try {
            offset_study();
        } catch (const std::exception& error) {
            std::fprintf(stderr, "logic_bench: %s\n", error.what());
            return 1;
        }
        return 0;
    }
    if (argc != 1) {
        std::fprintf(stderr, "usage: logic_bench [--study]\n");
        return 2;
    }
    Tally tally;
    for (const char* corner : {"tt", "ss_hot", "ss_cold", "ff_cold"})
        run_case(tally, std::string("nominal_") + corner, [&] { return nominal(corner); });
    run_case(tally, "calibration_beyond_trim", [&] { return calibration_beyond_trim(tally); });
    run_case(tally, "range_timeout", [&] { return range_timeout(tally); });
    run_case(tally, "alignment_equal_phases", [] { return alignment(false); });
    run_case(tally, "alignment_distinct_phases", [] { return alignment(true); });
    run_case(tally, "circular_phase_low", [] { return circular_phase("tests/cases/logic_phase_low.params"); });
    run_case(tally, "circular_phase_high", [] { return circular_phase("tests/cases/logic_phase_high.params"); });
    run_case(tally, "scan_writes_keep_adapt", [] { return scan_writes(false); });
    run_case(tally, "moved_commit_restarts_adapt", [] { return scan_writes(true); });
    run_case(tally, "two_slices_parity_schedule", two_slices);
    run_case(tally, "half_ui_start", half_ui_start);
    run_case(tally, "neighbour_skew_half_ui", neighbour_skew);
    run_case(tally, "narrow_fext_phases", narrow_fext);
    run_case(tally, "margin_windows_both_signs", margin_windows);

    std::printf("failed:%s\n", tally.failed.empty() ? " none" : "");
    for (const auto& name : tally.failed) std::printf("  %s\n", name.c_str());
    std::printf("cases = %d\n", tally.cases);
    std::printf("failures = %d\n", tally.failures);
    std::printf("calibration_fail_flagged = %d\n", tally.calibration_flagged);
    std::printf("range_timeout_flagged = %d\n", tally.range_flagged);
    return 0;
}

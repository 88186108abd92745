#include <algorithm>
#include <cmath>
#include <cstdio>
#include <dirent.h>
#include <functional>
#include <string>
#include <vector>

#include "link.hpp"
#include "params.hpp"
#include "prbs.hpp"

using namespace plux;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool condition, const std::string& detail = "") {
    if (condition) ++passed;
    else ++failed;
    std::printf("%s %s%s%s\n", condition ? "pass" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

void near(const std::string& name, double value, double expected, double tolerance) {
    char detail[160];
    std::snprintf(detail, sizeof detail, "%.5g, expected %.5g within %.3g", value, expected, tolerance);
    check(name, std::isfinite(value) && std::abs(value - expected) <= tolerance, detail);
}

bool throws(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// HAND-BUILT CHANNELS
// A 1 ps grid over 1 ns. Sampling at code 0 falls at 100 ps, one UI is 62.5 ps.
constexpr double ui = 62.5;
constexpr double sample_time = 100;

Parameters quiet_channel() {
    Parameters parameters;
    parameters.corner = "hand";
    parameters.ui_ps = ui;
    parameters.grid_ps = 1;
    parameters.origin_ps = 0;
    parameters.points = 1001;
    auto empty = Response{0, 1, std::vector<double>(1001, 0.0)};
    parameters.victim = empty;
    parameters.fext = {empty, empty};
    for (int tap = 0; tap < taps; ++tap) {
        parameters.tap[tap] = empty;
        parameters.victim_tap[tap] = empty;
        for (int code = -31; code <= 31; ++code) parameters.tap_weight[tap][code + 31] = 0.01 * code;
    }
    parameters.zero_level_mv = -50;
    for (int code = 0; code < delay_codes; ++code) parameters.sample_ps[code] = sample_time + code;
    parameters.trim_step_mv = 2;
    parameters.level_step_mv = 2.5;
    parameters.level_step_negative_mv = 2.0;
    return parameters;
}

// level in mV held over one UI that contains sample_time + k UI
void add_cursor(Response& response, int k, double level_mv) {
    double centre = sample_time + k * ui;
    for (size_t i = 0; i < response.volts.size(); ++i) {
        double time = response.origin_ps + i * response.grid_ps;
        if (time >= centre - ui / 2 && time < centre + ui / 2) response.volts[i] += level_mv / 1e3;
    }
}

// level in mV at sample_time + k UI with a constant slope in mV/ps across that UI
void add_sloped_cursor(Response& response, int k, double level_mv, double slope) {
    double centre = sample_time + k * ui;
    for (size_t i = 0; i < response.volts.size(); ++i) {
        double time = response.origin_ps + i * response.grid_ps;
        if (time >= centre - ui / 2 && time < centre + ui / 2)
            response.volts[i] += (level_mv + slope * (time - centre)) / 1e3;
    }
}

EyeBits bits_of(const std::string& victim, const std::string& a, const std::string& b, long first, long count) {
    return parse_eye_bits("v " + victim + "\na " + a + "\nb " + b + "\ncompare " + std::to_string(first) + " " +
                              std::to_string(count) + "\n",
                          "inline");
}

std::vector<std::string> cases_named(const std::string& prefix) {
    std::vector<std::string> names;
    if (DIR* folder = opendir("tests/cases")) {
        while (dirent* entry = readdir(folder)) {
            std::string name = entry->d_name;
            if (name.rfind(prefix, 0) == 0) names.push_back("tests/cases/" + name);
        }
        closedir(folder);
    }
    return names;
}

// PARAMETER FILES
void test_parameter_files() {
    Parameters good;
    bool read = !throws([&] { good = read_parameters("tests/cases/model_small_good.params"); });
    check("parameters: small valid file is read", read);
    if (read) {
        check("parameters: corner", good.corner == "tt");
        near("parameters: points", good.points, 40, 0);
        near("parameters: grid", good.grid_ps, 10, 0);
        check("parameters: response length", good.victim.volts.size() == 40 && good.victim_tap[5].volts.size() == 40);
        near("parameters: weight of tap 3 at code -31", good.weight(3, -31), 0.0145 * -31 * (1 - 0.002 * 31), 1e-6);
        near("parameters: weight of tap 3 at code 10", good.weight(3, 10), 0.0145 * 10 * (1 - 0.002 * 10), 1e-6);
        near("parameters: clock code 63", good.sample_ps[63], 330 + 1.33 * 63 * 1.063, 1e-3);
        near("parameters: error odd offset", good.slicer_offset_mv[3], -2, 0);
    }

    auto broken = cases_named("model_bad_");
    check("parameters: broken cases present", broken.size() >= 13, std::to_string(broken.size()) + " files");
    for (const auto& path : broken) check("parameters: refused " + path, throws([&] { read_parameters(path); }));
    check("parameters: refused missing file", throws([] { read_parameters("tests/cases/model_no_such_file.params"); }));
    for (const auto& path : cases_named("model_synthetic_"))
        check("parameters: read " + path, !throws([&] { read_parameters(path); }));
}

// CODES FILES
void test_codes() {
    Codes codes;
    bool read = !throws([&] { codes = read_codes("tests/cases/model_codes_good.param"); });
    check("codes: codes file read", read);
    if (read) {
        check("codes: taps", codes.tap[0] == 8 && codes.tap[1] == -6 && codes.tap[2] == -2 && codes.tap[5] == -2);
        check("codes: clock and levels", codes.clock_delay == 42 && codes.level[0] == 13 && codes.level[1] == 13);
    }

    Codes written;
    written.tap = {-31, 31, 0, 5, -5, 1};
    written.trim = {-32, 31, -1, 0};
    written.level = {-127, 127};
    written.clock_delay = 63;
    Codes back;
    bool round = !throws([&] { back = parse_codes(format_codes(written, "generated by the test"), "inline"); });
    check("codes: written codes read back unchanged", round && back == written);

    const std::string all = ".param tap0=0 tap1=0 tap2=0 tap3=0 tap4=0 tap5=0\n"
                            ".param trim_data_even=0 trim_data_odd=0 trim_error_even=0 trim_error_odd=0\n"
                            ".param level_even=0 level_odd=0\n";
    check("codes: complete set read", !throws([&] { parse_codes(all + ".param clock_delay=0\n", "inline"); }));
    check("codes: missing clock_delay refused", throws([&] { parse_codes(all, "inline"); }));
    check("codes: tap 32 refused", throws([&] { parse_codes(all + ".param clock_delay=0 tap7=1\n", "inline"); }));
    check("codes: clock 64 refused", throws([&] { parse_codes(all + ".param clock_delay=64\n", "inline"); }));
    check("codes: level -127 read", !throws([&] {
        std::string text = all + ".param clock_delay=1\n";
        text.replace(text.find("level_odd=0"), 11, "level_odd=-127");
        parse_codes(text, "inline");
    }));
    check("codes: level -128 refused", throws([&] {
        std::string text = all + ".param clock_delay=1\n";
        text.replace(text.find("level_odd=0"), 11, "level_odd=-128");
        parse_codes(text, "inline");
    }));
    check("codes: trim -33 refused", throws([&] {
        std::string text = all + ".param clock_delay=1\n";
        text.replace(text.find("trim_data_odd=0"), 15, "trim_data_odd=-33");
        parse_codes(text, "inline");
    }));
    check("codes: repeated code refused", throws([&] { parse_codes(all + ".param clock_delay=1 tap0=1\n", "inline"); }));
    check("codes: garbled value refused", throws([&] { parse_codes(all + ".param clock_delay=1x\n", "inline"); }));
    check("codes: missing file refused", throws([] { read_codes("tests/cases/model_no_such.param"); }));
}

// BITS FILES
void test_bits_files() {
    check("bits: good file", !throws([] { bits_of("0101", "0011", "1100", 1, 3); }));
    check("bits: unequal lengths refused", throws([] { bits_of("0101", "001", "1100", 0, 2); }));
    check("bits: bad character refused", throws([] { bits_of("0121", "0011", "1100", 0, 2); }));
    check("bits: window beyond the bits refused", throws([] { bits_of("0101", "0011", "1100", 2, 3); }));
    check("bits: missing compare refused", throws([] { parse_eye_bits("v 01\na 01\nb 01\n", "inline"); }));
    check("bits: missing neighbour refused", throws([] { parse_eye_bits("v 01\na 01\ncompare 0 2\n", "inline"); }));
    check("bits: missing file refused", throws([] { read_eye_bits("tests/cases/model_no_such.bits"); }));
}

// EYE HEIGHT BY HAND
void test_eye_height() {
    // main cursor 100 mV on a zero level of -50 mV, post-cursor +20 mV
    Parameters parameters = quiet_channel();
    add_cursor(parameters.victim, 0, 100);
    add_cursor(parameters.victim, 1, 20);
    Link link(parameters, 1);
    check("eye: main cursor at k = 0", link.main_cursor() == 0);
    near("eye: main and post-cursor", eye_height_mv(link, bits_of("0110100", "0000000", "0000000", 1, 6)), 80, 1e-9);

    // the lowest one early or late in the window
    near("eye: worst one first", eye_height_mv(link, bits_of("0101110", "0000000", "0000000", 1, 5)), 80, 1e-9);
    near("eye: worst one last", eye_height_mv(link, bits_of("0111010", "0000000", "0000000", 1, 5)), 80, 1e-9);

    // neighbour A's FEXT of +12 mV against its tap 1 of 100 mV a unit weight (weight 0.01 a code)
    Parameters coupled = quiet_channel();
    add_cursor(coupled.victim, 0, 100);
    add_cursor(coupled.fext[0], 0, 12);
    add_cursor(coupled.tap[1], 0, 100);
    Link victim_link(coupled, 1);
    auto eye_at = [&](int code) {
        Codes codes;
        codes.tap[1] = code;
        victim_link.set_codes(codes);
        return eye_height_mv(victim_link, bits_of("01010011", "00110101", "00000000", 1, 7));
    };
    near("eye: FEXT with tap 1 at 0", eye_at(0), 88, 1e-9);
    near("eye: FEXT with tap 1 at -12", eye_at(-12), 100, 1e-9);
    near("eye: FEXT with tap 1 at +12", eye_at(12), 76, 1e-9);

    // the victim's own FEXT onto line B through tap 4 (50 mV a unit weight), code 10 adds +5 mV to the main cursor
    Parameters own = quiet_channel();
    add_cursor(own.victim, 0, 100);
    add_cursor(own.victim_tap[4], 0, 50);
    Link own_link(own, 1);
    Codes codes;
    codes.tap[4] = 10;
    own_link.set_codes(codes);
    near("eye: victim FEXT through tap 4 at +10", eye_height_mv(own_link, bits_of("0101", "0000", "0000", 0, 4)), 105, 1e-9);
    codes.tap[4] = -10;
    own_link.set_codes(codes);
    near("eye: victim FEXT through tap 4 at -10", eye_height_mv(own_link, bits_of("0101", "0000", "0000", 0, 4)), 95, 1e-9);

    // a tap's own DC while its line sends zeros
    own.tap_zero_mv[2] = 3;
    Link zero_link(own, 1);
    Codes tap2;
    tap2.tap[2] = -20;
    zero_link.set_codes(tap2);
    BitHistory quiet(64), none(64), other(64);
    for (int i = 0; i < 40; ++i) quiet.push(0), none.push(0), other.push(0);
    near("eye: zero level with tap 2 DC", zero_link.summing_node(30, quiet, none, other), -50 - 0.2 * 3, 1e-9);
}

// SLICERS
void test_slicers() {
    Parameters parameters = quiet_channel();
    add_cursor(parameters.victim, 0, 105);  // a one sits at +55 mV, a zero at -50 mV
    parameters.slicer_offset_mv = {10, -10, 20, -20};
    Link link(parameters, 3);
    BitHistory one(64), zero(64), none(64);
    for (int i = 0; i < 40; ++i) one.push(i == 30 || i == 31 ? 1 : 0), zero.push(0), none.push(0);

    Codes codes;
    codes.level = {18, 10};  // 45 and 25 mV
    link.set_codes(codes);
    auto even = link.decide(30, one, none, none), odd = link.decide(31, one, none, none);
    check("slicers: even error at 45 + 20 mV above 55 mV is low", even.data && !even.error);
    check("slicers: odd error at 25 - 20 mV below 55 mV is high", odd.data && odd.error);

    // the negative step is 2.0 mV against 2.5 mV up, so a swapped step or a lost sign moves a decision
    codes.level = {-36, -16};  // -72 + 20 and -32 - 20 mV
    link.set_codes(codes);
    auto low_even = link.decide(30, zero, none, none), low_odd = link.decide(31, zero, none, none);
    check("slicers: even error at -72 + 20 mV under a zero at -50 mV is high", !low_even.data && low_even.error);
    check("slicers: odd error at -32 - 20 mV under a zero at -50 mV is high", !low_odd.data && low_odd.error);
    codes.level = {-34, -14};  // -68 + 20 and -28 - 20 mV
    link.set_codes(codes);
    low_even = link.decide(30, zero, none, none), low_odd = link.decide(31, zero, none, none);
    check("slicers: even error at -68 + 20 mV over a zero at -50 mV is low", !low_even.error);
    check("slicers: odd error at -28 - 20 mV over a zero at -50 mV is low", !low_odd.error);
    codes.level = {0, 0};

    codes.trim = {23, 0, 0, 0};  // threshold 10 + 46 = 56 mV
    link.set_codes(codes);
    check("slicers: trim +23 lifts the even threshold over the one", !link.decide(30, one, none, none).data);
    codes.trim = {22, 0, 0, 0};  // 54 mV
    link.set_codes(codes);
    check("slicers: trim +22 leaves it under", link.decide(30, one, none, none).data);
    codes.trim = {0, -21, 0, 0};  // odd threshold -10 - 42 = -52 mV
    link.set_codes(codes);
    check("slicers: trim -21 takes the odd threshold under a zero", link.decide(31, zero, none, none).data);
    codes.trim = {0, -20, 0, 0};
    link.set_codes(codes);
    check("slicers: trim -20 does not", !link.decide(31, zero, none, none).data);
}

// STATISTICAL OPENING
void test_opening() {
    near("tail: Q(0)", gaussian_tail(0), 0.5, 1e-15);
    near("tail: Q(7.034) / 1e-12", gaussian_tail(7.034) / 1e-12, 1.0035, 0.001);
    near("tail: Q(-7.034)", gaussian_tail(-7.034), 1, 2e-12);
    near("tail: Q(3.719) / 1e-4", gaussian_tail(3.719) / 1e-4, 1.0, 0.001);

    const double q = 7.0345;  // Q(q) = 1e-12
    Parameters single = quiet_channel();
    add_cursor(single.victim, 0, 100);
    single.noise_mv_rms = 1;
    Opening lone = vertical_opening(single, Codes{});
    near("opening: single pulse, 1 mV noise", lone.opening_mv, 100 - 2 * q, 0.01);
    near("opening: single pulse, one contour", lone.one_contour_mv[0], 50 - q, 0.01);
    near("opening: single pulse, zero contour", lone.zero_contour_mv[0], -50 + q, 0.01);
    single.noise_mv_rms = 2;
    near("opening: single pulse, 2 mV noise", vertical_opening(single, Codes{}).opening_mv, 100 - 4 * q, 0.02);

    // a post-cursor moves each contour its own way; half the ones sit low, so the one contour is at Q = 2e-12
    const double q2 = 6.93718;
    Parameters post = quiet_channel();
    add_cursor(post.victim, 0, 100);
    add_cursor(post.victim, 1, 20);
    post.noise_mv_rms = 1;
    Opening positive = vertical_opening(post, Codes{});
    near("opening: post-cursor +20, one contour", positive.one_contour_mv[0], 50 - q2, 0.02);
    near("opening: post-cursor +20, zero contour", positive.zero_contour_mv[0], -30 + q2, 0.02);
    Parameters negative_post = quiet_channel();
    add_cursor(negative_post.victim, 0, 100);
    add_cursor(negative_post.victim, 1, -20);
    negative_post.noise_mv_rms = 1;
    Opening negative = vertical_opening(negative_post, Codes{});
    near("opening: post-cursor -20, one contour", negative.one_contour_mv[0], 30 - q2, 0.02);
    near("opening: post-cursor -20, zero contour", negative.zero_contour_mv[0], -50 + q2, 0.02);

    // twelve post-cursors of +1 mV: sum over the binomial counts of Q((50 + j - v) / 1 mV) = 1e-12 gives 44.2323
    Parameters binomial = quiet_channel();
    add_cursor(binomial.victim, 0, 100);
    for (int k = 1; k <= 12; ++k) add_cursor(binomial.victim, k, 1);
    binomial.noise_mv_rms = 1;
    Opening sum = vertical_opening(binomial, Codes{});
    near("opening: twelve 1 mV cursors, one contour", sum.one_contour_mv[0], 44.2323, 0.02);
    near("opening: twelve 1 mV cursors, zero contour", sum.zero_contour_mv[0], -32.2323, 0.02);

    // jitter through a slope of +1.6 mV/ps under the one, 0.02 UI rms: sigma of the one sqrt(1 + 2^2) mV
    Parameters sloped = quiet_channel();
    add_sloped_cursor(sloped.victim, 0, 100, 1.6);
    sloped.noise_mv_rms = 1;
    sloped.jitter_ui_rms = 0.02;
    Opening jittered = vertical_opening(sloped, Codes{});
    near("opening: jitter on the one's slope, one contour", jittered.one_contour_mv[0], 50 - q * std::sqrt(5.0), 0.05);
    near("opening: jitter on the one's slope, zero contour", jittered.zero_contour_mv[0], -50 + q, 0.02);
    sloped.jitter_ui_rms = 0.04;
    near("opening: doubled jitter", vertical_opening(sloped, Codes{}).one_contour_mv[0], 50 - q * std::sqrt(17.0), 0.1);

    // the worse phase is taken, odd worse and then even worse; the odd slicer samples 62.5 ps later in the UI
    for (int order = 0; order < 2; ++order) {
        Parameters phases = quiet_channel();
        phases.noise_mv_rms = 1;
        phases.odd_skew_ps = 20;
        double even_level = order ? 80 : 100, odd_level = order ? 100 : 80;
        for (size_t i = 0; i < phases.victim.volts.size(); ++i) {
            double time = i * 1.0;
            if (time >= sample_time - 10 && time < sample_time + 10) phases.victim.volts[i] = even_level / 1e3;
            if (time >= sample_time + 10 && time < sample_time + 30) phases.victim.volts[i] = odd_level / 1e3;
        }
        Opening worst = vertical_opening(phases, Codes{});
        std::string name = order ? "opening: even phase worse" : "opening: odd phase worse";
        near(name, worst.opening_mv, 80 - 2 * q, 0.02);
        near(name + ", better phase", worst.phase_mv[order ? 1 : 0], 100 - 2 * q, 0.02);
    }
}

// SCAN CENTRE
void test_circular_centre() {
    auto sweep = [](int from, int to, const std::vector<int>& open_codes) {
        std::vector<std::pair<int, bool>> points;
        for (int code = from; code <= to; ++code)
            points.push_back({code, std::find(open_codes.begin(), open_codes.end(), code) != open_codes.end()});
        return points;
    };
    // a UI of 10 codes
    check("centre: open 3 to 7, nearest 31 is 35", circular_centre(sweep(0, 9, {3, 4, 5, 6, 7}), 10, 31) == 35);
    check("centre: open 3 to 7, nearest 0 is 5", circular_centre(sweep(0, 9, {3, 4, 5, 6, 7}), 10, 0) == 5);
    check("centre: run across the ends joins (8, 9, 0, 1, 2 around 0)",
          circular_centre(sweep(0, 19, {0, 1, 2, 8, 9, 10, 11, 12, 18, 19}), 10, 3) == 0);
    check("centre: run across the ends, nearest 58 is 60",
          circular_centre(sweep(0, 19, {0, 1, 2, 8, 9, 10, 11, 12, 18, 19}), 10, 58) == 60);
    check("centre: longer run first", circular_centre(sweep(0, 9, {1, 2, 3, 4, 5, 7, 8}), 10, 0) == 3);
    check("centre: longer run second", circular_centre(sweep(0, 9, {1, 2, 4, 5, 6, 7, 8}), 10, 0) == 6);
    check("centre: one closed code closes its phase",
          circular_centre(sweep(0, 19, {2, 3, 4, 5, 6, 7, 12, 13, 14, 16, 17}), 10, 0) == 3);
    check("centre: nothing open", circular_centre(sweep(0, 9, {}), 10, 7) == -1);
    check("centre: everything open keeps the reference",
          circular_centre(sweep(0, 9, {0, 1, 2, 3, 4, 5, 6, 7, 8, 9}), 10, 7) == 7);
    check("centre: a phase never measured counts as closed", circular_centre(sweep(2, 6, {2, 3, 4, 5, 6}), 10, 0) == 4);
}

// CROSSTALK PEAK
// triangle of a given height at sample_time + k UI, one UI either side, so a bit sequence joins up exactly
void add_triangle(Response& response, int k, double height_mv) {
    double centre = sample_time + k * ui;
    for (size_t i = 0; i < response.volts.size(); ++i) {
        double distance = std::abs(response.origin_ps + i * response.grid_ps - centre);
        if (distance < ui) response.volts[i] += height_mv * (1 - distance / ui) / 1e3;
    }
}

void test_crosstalk_peak() {
    // PRBS-7 has 64 ones in 127, so the peak about the mean of a 10 mV pulse train is 10 * 64 / 127
    Parameters parameters = quiet_channel();
    add_triangle(parameters.fext[0], 0, 10);
    add_triangle(parameters.tap[0], 0, 100);
    add_triangle(parameters.fext[1], 0, -4);
    const double expected = 10.0 * 64 / 127;
    near("crosstalk: lone 10 mV pulse", crosstalk_peak_mv(parameters, Codes{}, 0), expected, 0.01);
    Codes half;
    half.tap[0] = -5;
    near("crosstalk: tap 0 at -5 halves it", crosstalk_peak_mv(parameters, half, 0), expected / 2, 0.01);
    half.tap[0] = 5;
    near("crosstalk: tap 0 at +5 adds half", crosstalk_peak_mv(parameters, half, 0), expected * 1.5, 0.01);
    near("crosstalk: line B on its own", crosstalk_peak_mv(parameters, half, 1), 4.0 * 64 / 127, 0.01);
    check("crosstalk: no third line", throws([&] { crosstalk_peak_mv(parameters, half, 2); }));
}

// PRBS
void test_prbs() {
    for (int order : {7, 9, 11}) {
        Prbs source(order);
        long period = (1L << order) - 1, ones = 0;
        std::vector<int> first;
        for (long i = 0; i < period; ++i) {
            int bit = source.next();
            ones += bit;
            if (i < 32) first.push_back(bit);
        }
        bool repeats = true;
        for (int i = 0; i < 32; ++i) repeats = repeats && source.next() == first[i];
        check("prbs: order " + std::to_string(order) + " has period 2^n - 1 and 2^(n-1) ones",
              repeats && ones == (1L << (order - 1)));
    }
}

}  // namespace

int main() {
    test_parameter_files();
    test_codes();
    test_bits_files();
    test_eye_height();
    test_slicers();
    test_opening();
    test_circular_centre();
    test_crosstalk_peak();
    test_prbs();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}

#pragma once

#include <array>
#include <random>
#include <string>
#include <vector>

#include "params.hpp"

namespace plux {

// CODES
struct Codes {
    std::array<int, taps> tap{};   // sign and magnitude, -31..31
    std::array<int, 4> trim{};     // data even, data odd, error even, error odd, -32..31
    std::array<int, 2> level{};    // even, odd, -127..127, negative for -dLev
    int clock_delay = 0;           // 0..63

    bool operator==(const Codes& other) const;
    bool operator!=(const Codes& other) const { return !(*this == other); }
};

Codes read_codes(const std::string& path);
Codes parse_codes(const std::string& text, const std::string& source);
std::string format_codes(const Codes& codes, const std::string& comment);

// SAMPLED RESPONSES
// Values in mV of every line's bit at offsets k = s - m from the sample s, for one sampling phase.
struct Cursors {
    int first = 0;                                      // k of element 0
    double base_mv = 0;                                 // zero level and the taps' own DC
    std::vector<double> victim;                         // p + sum w v
    std::array<std::vector<double>, lines> neighbour;   // x + sum w q
    std::vector<double> victim_slope;                   // mV/ps
    std::array<std::vector<double>, lines> neighbour_slope;

    int last() const { return first + static_cast<int>(victim.size()) - 1; }
    int main_cursor() const;                            // k of the largest victim value
};

// skew_ps delays the neighbours' bits against the victim's
Cursors sample_cursors(const Parameters& parameters, const Codes& codes, double tau_ps, double skew_ps = 0);

// BITS
// Line levels are 0 or 1 for data and 0.5 for the mid level.
class BitHistory {
public:
    explicit BitHistory(size_t capacity = 1024) : levels_(capacity, 0.0) {}
    void set(long index, double level);
    double get(long index) const;  // zero before the first bit
    long next() const { return next_; }
    void push(double level) { set(next_, level); }

private:
    std::vector<double> levels_;
    long next_ = 0;
};

// LINK
class Link {
public:
    Link(const Parameters& parameters, unsigned seed);

    void set_codes(const Codes& codes);
    void set_neighbour_skew(double skew_ps);
    const Codes& codes() const { return codes_; }
    const Parameters& parameters() const { return parameters_; }

    double tau_ps(int parity) const;
    const Cursors& cursors(int parity) const { return cursors_[parity]; }
    int main_cursor() const { return cursors_[0].main_cursor(); }
    long newest_bit_needed(long sample) const;  // latest line bit that sample s depends on

    // summing node at sample s, noiseless, in mV
    double summing_node(long sample, const BitHistory& victim, const BitHistory& a, const BitHistory& b,
                        double jitter_ps = 0) const;

    // slicer decisions with the assumed noise and jitter drawn per sample
    struct Decision {
        bool data;
        bool error;
    };
    Decision decide(long sample, const BitHistory& victim, const BitHistory& a, const BitHistory& b);

    double data_threshold_mv(int parity) const;
    double error_threshold_mv(int parity) const;

private:
    Parameters parameters_;
    Codes codes_;
    double skew_ps_ = 0;
    std::array<Cursors, 2> cursors_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// EYE
// Lowest sampled one minus highest sampled zero over the compared bits, at the summing node.
struct EyeBits {
    std::vector<int> victim, a, b;
    long first = 0, count = 0;
};

EyeBits read_eye_bits(const std::string& path);
EyeBits parse_eye_bits(const std::string& text, const std::string& source);
double eye_height_mv(const Link& link, const EyeBits& bits);

// STATISTICAL OPENING
struct Opening {
    double opening_mv;     // worse of the two phases
    std::array<double, 2> phase_mv;
    std::array<double, 2> one_contour_mv, zero_contour_mv;
};

double gaussian_tail(double x);  // Q(x)
constexpr double target_ber = 1e-12;

// Opening of one phase at the target rate: ISI from independent equiprobable bits, Gaussian noise and
// Gaussian jitter through the slopes of the responses.
Opening vertical_opening(const Parameters& parameters, const Codes& codes, double bin_mv = 0.02, double skew_ps = 0);
void opening_of_phase(const Cursors& cursors, double noise_mv, double jitter_ps, double bin_mv,
                      double& one_contour_mv, double& zero_contour_mv);

// SCAN AND CROSSTALK
// Codes one UI apart sample the same point of the eye, so a scan is folded onto ui_codes phases. A phase is open
// only if every code measured there is. Returns the code nearest reference at the centre of the longest open run,
// reference when every phase is open, and -1 when none is.
int circular_centre(const std::vector<std::pair<int, bool>>& points, int ui_codes, int reference);

// Peak of one neighbour's crosstalk, mean removed, over one period of PRBS-7 on that neighbour.
double crosstalk_peak_mv(const Parameters& parameters, const Codes& codes, int line);

}  // namespace plux

#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace plux {

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A response sampled on the shared grid, zero outside it.
struct Response {
    double origin_ps = 0;
    double grid_ps = 1;
    std::vector<double> volts;

    double at(double time_ps) const;
    double slope(double time_ps) const;  // V/ps
    double start_ps() const { return origin_ps; }
    double end_ps() const { return origin_ps + grid_ps * (volts.size() - 1); }
};

constexpr int lines = 2;          // neighbour A and B
constexpr int taps_per_line = 3;  // -0.5, 0, +0.5 UI
constexpr int taps = lines * taps_per_line;
constexpr int max_tap_code = 31;
constexpr int delay_codes = 64;

struct Parameters {
    std::string corner;
    double ui_ps = 0;
    double grid_ps = 0;
    double origin_ps = 0;
    int points = 0;

    Response victim;                          // p
    std::array<Response, lines> fext;         // x
    std::array<Response, taps> tap;           // q
    std::array<Response, taps> victim_tap;    // v

    double zero_level_mv = 0;
    std::array<double, taps> tap_zero_mv{};
    std::array<std::array<double, 2 * max_tap_code + 1>, taps> tap_weight{};
    std::array<double, delay_codes> sample_ps{};
    double odd_skew_ps = 0;
    double trim_step_mv = 0;
    double level_step_mv = 0;
    double level_step_negative_mv = 0;  // magnitude of a step with the sign set
    std::array<double, 4> slicer_offset_mv{};  // data even, data odd, error even, error odd
    double noise_mv_rms = 0;
    double jitter_ui_rms = 0;

    double weight(int tap_index, int code) const;
};

Parameters read_parameters(const std::string& path);
Parameters parse_parameters(const std::string& text, const std::string& source);

extern const std::array<const char*, taps> tap_names;  // a0 a1 a2 b0 b1 b2

}  // namespace plux

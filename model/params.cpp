#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace plux {

const std::array<const char*, taps> tap_names = {"a0", "a1", "a2", "b0", "b1", "b2"};

// RESPONSE LOOK-UP
double Response::at(double time_ps) const {
    if (volts.empty()) return 0;
    double position = (time_ps - origin_ps) / grid_ps;
    if (position < 0 || position > volts.size() - 1) return 0;
    auto index = static_cast<size_t>(position);
    if (index >= volts.size() - 1) return volts.back();
    double fraction = position - index;
    return volts[index] + fraction * (volts[index + 1] - volts[index]);
}

double Response::slope(double time_ps) const {
    double half = grid_ps / 2;
    return (at(time_ps + half) - at(time_ps - half)) / grid_ps;
}

double Parameters::weight(int tap_index, int code) const {
    if (tap_index < 0 || tap_index >= taps || code < -max_tap_code || code > max_tap_code)
        throw std::out_of_range("tap " + std::to_string(tap_index) + " code " + std::to_string(code));
    return tap_weight[tap_index][code + max_tap_code];
}

// PARSING
namespace {

struct Record {
    int line;
    std::vector<double> values;
    std::vector<std::string> words;
};

double to_number(const std::string& word, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || errno == ERANGE)
        throw ParameterError(where + ": '" + word + "' is not a number");
    if (!std::isfinite(value)) throw ParameterError(where + ": '" + word + "' is not finite");
    return value;
}

std::vector<std::string> response_names() {
    std::vector<std::string> names = {"victim", "fext_a", "fext_b"};
    for (auto tap : tap_names) names.push_back(std::string("tap_") + tap);
    for (auto tap : tap_names) names.push_back(std::string("victim_tap_") + tap);
    return names;
}

// Fixed value counts of every record but the responses (checked against points).
std::map<std::string, int> record_sizes() {
    std::map<std::string, int> sizes = {
        {"plux-model", 1}, {"corner", -1}, {"ui_ps", 1}, {"grid_ps", 1}, {"origin_ps", 1},
        {"points", 1}, {"zero_level_mv", 1}, {"tap_zero_mv", taps}, {"sample_ps", delay_codes},
        {"odd_skew_ps", 1}, {"trim_step_mv", 1}, {"level_step_mv", 1}, {"level_step_negative_mv", 1},
        {"slicer_offset_mv", 4},
        {"noise_mv_rms", 1}, {"jitter_ui_rms", 1},
    };
    for (int tap = 0; tap < taps; ++tap) sizes["tap_weight " + std::to_string(tap)] = 2 * max_tap_code + 1;
    for (const auto& name : response_names()) sizes["response " + name] = 0;
    return sizes;
}

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& source) {
    const auto sizes = record_sizes();
    std::map<std::string, Record> records;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    bool first = true;

    while (std::getline(stream, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        std::string where = source + ":" + std::to_string(number);

        std::string key = words[0];
        size_t first_value = 1;
        if (key == "response" || key == "tap_weight") {
            if (words.size() < 2) throw ParameterError(where + ": " + key + " has no name");
            key += " " + words[1];
            first_value = 2;
        }
        auto size = sizes.find(key);
        if (size == sizes.end()) throw ParameterError(where + ": unknown record '" + key + "'");
        if (first && key != "plux-model") throw ParameterError(where + ": the first record must be plux-model");
        first = false;
        if (records.count(key)) throw ParameterError(where + ": record '" + key + "' appears twice");

        Record record{number, {}, {words.begin() + first_value, words.end()}};
        if (size->second == -1) {
            if (record.words.size() != 1) throw ParameterError(where + ": " + key + " needs one name");
        } else {
            for (const auto& word : record.words) record.values.push_back(to_number(word, where));
            if (size->second > 0 && static_cast<int>(record.values.size()) != size->second)
                throw ParameterError(where + ": " + key + " has " + std::to_string(record.values.size()) +
                                     " values, " + std::to_string(size->second) + " expected");
        }
        records[key] = record;
    }

    for (const auto& [key, size] : sizes)
        if (!records.count(key)) throw ParameterError(source + ": record '" + key + "' is missing");

    auto scalar = [&](const std::string& key) { return records.at(key).values[0]; };
    auto positive = [&](const std::string& key) {
        double value = scalar(key);
        if (value <= 0) throw ParameterError(source + ": " + key + " must be positive");
        return value;
    };
    auto non_negative = [&](const std::string& key) {
        double value = scalar(key);
        if (value < 0) throw ParameterError(source + ": " + key + " must not be negative");
        return value;
    };

    if (scalar("plux-model") != 1) throw ParameterError(source + ": format version must be 1");

    Parameters parameters;
    parameters.corner = records.at("corner").words[0];
    parameters.ui_ps = positive("ui_ps");
    parameters.grid_ps = positive("grid_ps");
    parameters.origin_ps = scalar("origin_ps");
    double points = scalar("points");
    if (points < 2 || points != std::floor(points))
        throw ParameterError(source + ": points must be a whole number of at least 2");
    parameters.points = static_cast<int>(points);

    // RESPONSES
    auto response = [&](const std::string& name) {
        const auto& record = records.at("response " + name);
        if (static_cast<int>(record.values.size()) != parameters.points)
            throw ParameterError(source + ":" + std::to_string(record.line) + ": response " + name + " has " +
                                 std::to_string(record.values.size()) + " points, " +
                                 std::to_string(parameters.points) + " expected");
        return Response{parameters.origin_ps, parameters.grid_ps, record.values};
    };
    parameters.victim = response("victim");
    parameters.fext[0] = response("fext_a");
    parameters.fext[1] = response("fext_b");
    for (int tap = 0; tap < taps; ++tap) {
        parameters.tap[tap] = response(std::string("tap_") + tap_names[tap]);
        parameters.victim_tap[tap] = response(std::string("victim_tap_") + tap_names[tap]);
    }

    // SCALARS AND TABLES
    parameters.zero_level_mv = scalar("zero_level_mv");
    for (int tap = 0; tap < taps; ++tap) {
        parameters.tap_zero_mv[tap] = records.at("tap_zero_mv").values[tap];
        const auto& weights = records.at("tap_weight " + std::to_string(tap)).values;
        std::copy(weights.begin(), weights.end(), parameters.tap_weight[tap].begin());
    }
    const auto& sample = records.at("sample_ps").values;
    std::copy(sample.begin(), sample.end(), parameters.sample_ps.begin());
    parameters.odd_skew_ps = scalar("odd_skew_ps");
    parameters.trim_step_mv = positive("trim_step_mv");
    parameters.level_step_mv = positive("level_step_mv");
    parameters.level_step_negative_mv = positive("level_step_negative_mv");
    const auto& offsets = records.at("slicer_offset_mv").values;
    std::copy(offsets.begin(), offsets.end(), parameters.slicer_offset_mv.begin());
    parameters.noise_mv_rms = non_negative("noise_mv_rms");
    parameters.jitter_ui_rms = non_negative("jitter_ui_rms");
    return parameters;
}

Parameters read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ParameterError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str(), path);
}

}  // namespace plux

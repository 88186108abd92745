#include "link.hpp"

#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace plux {

// CODES
bool Codes::operator==(const Codes& other) const {
    return tap == other.tap && trim == other.trim && level == other.level && clock_delay == other.clock_delay;
}

namespace {

struct CodeField {
    const char* name;
    int minimum, maximum;
    int Codes::*scalar;
    int index;  // into tap, trim or level when scalar is null
    char group;
};

const std::vector<CodeField>& code_fields() {
    static const std::vector<CodeField> fields = {
        {"tap0", -31, 31, nullptr, 0, 't'}, {"tap1", -31, 31, nullptr, 1, 't'},
        {"tap2", -31, 31, nullptr, 2, 't'}, {"tap3", -31, 31, nullptr, 3, 't'},
        {"tap4", -31, 31, nullptr, 4, 't'}, {"tap5", -31, 31, nullptr, 5, 't'},
        {"trim_data_even", -32, 31, nullptr, 0, 'r'}, {"trim_data_odd", -32, 31, nullptr, 1, 'r'},
        {"trim_error_even", -32, 31, nullptr, 2, 'r'}, {"trim_error_odd", -32, 31, nullptr, 3, 'r'},
        {"level_even", -127, 127, nullptr, 0, 'l'}, {"level_odd", -127, 127, nullptr, 1, 'l'},
        {"clock_delay", 0, 63, &Codes::clock_delay, 0, 'c'},
    };
    return fields;
}

int& code_of(Codes& codes, const CodeField& field) {
    switch (field.group) {
        case 't': return codes.tap[field.index];
        case 'r': return codes.trim[field.index];
        case 'l': return codes.level[field.index];
        default: return codes.*field.scalar;
    }
}

}  // namespace

Codes parse_codes(const std::string& text, const std::string& source) {
    Codes codes;
    std::map<std::string, int> seen;
    std::istringstream stream(text);
    std::string line;
    int number = 0;

    while (std::getline(stream, line)) {
        ++number;
        std::istringstream words(line);
        std::string word;
        if (!(words >> word) || word[0] == '*') continue;
        std::string where = source + ":" + std::to_string(number);
        if (word != ".param") throw std::runtime_error(where + ": expected .param");

        for (std::string assignment; words >> assignment;) {
            auto equals = assignment.find('=');
            if (equals == std::string::npos) throw std::runtime_error(where + ": '" + assignment + "' has no value");
            std::string name = assignment.substr(0, equals), value = assignment.substr(equals + 1);
            auto field = std::find_if(code_fields().begin(), code_fields().end(),
                                      [&](const CodeField& f) { return name == f.name; });
            if (field == code_fields().end()) throw std::runtime_error(where + ": unknown code '" + name + "'");
            if (seen.count(name)) throw std::runtime_error(where + ": code '" + name + "' given twice");

            char* end = nullptr;
            long number_value = std::strtol(value.c_str(), &end, 10);
            if (value.empty() || *end != '\0') throw std::runtime_error(where + ": '" + value + "' is not a whole number");
            if (number_value < field->minimum || number_value > field->maximum)
                throw std::runtime_error(where + ": " + name + " = " + value + " is out of range");
            code_of(codes, *field) = static_cast<int>(number_value);
            seen[name] = number;
        }
    }
    for (const auto& field : code_fields())
        if (!seen.count(field.name)) throw std::runtime_error(source + ": code '" + field.name + "' is missing");
    return codes;
}

Codes read_codes(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_codes(text.str(), path);
}

std::string format_codes(const Codes& codes, const std::string& comment) {
    Codes copy = codes;
    auto value = [&](int index) {
        const auto& field = code_fields()[index];
        return std::string(field.name) + "=" + std::to_string(code_of(copy, field));
    };
    std::ostringstream text;
    text << "* " << comment << "\n";
    text << ".param " << value(0) << " " << value(1) << " " << value(2) << " " << value(3) << " " << value(4) << " "
         << value(5) << "\n";
    text << ".param " << value(6) << " " << value(7) << " " << value(8) << " " << value(9) << "\n";
    text << ".param " << value(10) << " " << value(11) << "\n";
    text << ".param " << value(12) << "\n";
    return text.str();
}

// SAMPLED RESPONSES
int Cursors::main_cursor() const {
    auto peak = std::max_element(victim.begin(), victim.end());
    return first + static_cast<int>(peak - victim.begin());
}

Cursors sample_cursors(const Parameters& parameters, const Codes& codes, double tau_ps, double skew_ps) {
    const double ui = parameters.ui_ps;
    std::array<double, taps> weight;
    for (int tap = 0; tap < taps; ++tap) weight[tap] = parameters.weight(tap, codes.tap[tap]);

    auto victim_at = [&](double time, bool slope) {
        auto value = [&](const Response& response) { return slope ? response.slope(time) : response.at(time); };
        double sum = value(parameters.victim);
        for (int tap = 0; tap < taps; ++tap) sum += weight[tap] * value(parameters.victim_tap[tap]);
        return 1e3 * sum;
    };
    auto neighbour_at = [&](int line, double time, bool slope) {
        time -= skew_ps;
        auto value = [&](const Response& response) { return slope ? response.slope(time) : response.at(time); };
        double sum = value(parameters.fext[line]);
        for (int i = 0; i < taps_per_line; ++i) {
            int tap = line * taps_per_line + i;
            sum += weight[tap] * value(parameters.tap[tap]);
        }
        return 1e3 * sum;
    };

    Cursors cursors;
    cursors.base_mv = parameters.zero_level_mv;
    for (int tap = 0; tap < taps; ++tap) cursors.base_mv += weight[tap] * parameters.tap_zero_mv[tap];

    // every k whose instant falls on the grid, one guard point either side for the slopes
    double start = parameters.victim.start_ps() - parameters.grid_ps + std::min(0.0, skew_ps);
    double end = parameters.victim.end_ps() + parameters.grid_ps + std::max(0.0, skew_ps);
    int first = static_cast<int>(std::ceil((start - tau_ps) / ui));
    int last = static_cast<int>(std::floor((end - tau_ps) / ui));
    std::vector<int> kept;
    for (int k = first; k <= last; ++k) {
        double time = k * ui + tau_ps;
        bool any = std::abs(victim_at(time, false)) > 1e-9 || std::abs(victim_at(time, true)) > 1e-9;
        for (int line = 0; line < lines; ++line)
            any = any || std::abs(neighbour_at(line, time, false)) > 1e-9 || std::abs(neighbour_at(line, time, true)) > 1e-9;
        if (any) kept.push_back(k);
    }
    if (kept.empty()) kept.push_back(0);
    cursors.first = kept.front();

    for (int k = kept.front(); k <= kept.back(); ++k) {
        double time = k * ui + tau_ps;
        cursors.victim.push_back(victim_at(time, false));
        cursors.victim_slope.push_back(victim_at(time, true));
        for (int line = 0; line < lines; ++line) {
            cursors.neighbour[line].push_back(neighbour_at(line, time, false));
            cursors.neighbour_slope[line].push_back(neighbour_at(line, time, true));
        }
    }
    return cursors;
}

// BITS
void BitHistory::set(long index, double level) {
    if (index != next_) throw std::logic_error("bits must be sent in order");
    levels_[index % levels_.size()] = level;
    ++next_;
}

double BitHistory::get(long index) const {
    if (index < 0) return 0;
    if (index >= next_) throw std::logic_error("bit " + std::to_string(index) + " is not sent yet");
    if (index < next_ - static_cast<long>(levels_.size()))
        throw std::logic_error("bit " + std::to_string(index) + " has left the history");
    return levels_[index % levels_.size()];
}

// LINK
Link::Link(const Parameters& parameters, unsigned seed) : parameters_(parameters), random_(seed) {
    set_codes(Codes{});
}

double Link::tau_ps(int parity) const {
    double tau = parameters_.sample_ps[codes_.clock_delay];
    return parity ? tau + parameters_.odd_skew_ps : tau;
}

void Link::set_codes(const Codes& codes) {
    bool timing = codes.tap != codes_.tap || codes.clock_delay != codes_.clock_delay || cursors_[0].victim.empty();
    codes_ = codes;
    if (timing)
        for (int parity = 0; parity < 2; ++parity)
            cursors_[parity] = sample_cursors(parameters_, codes_, tau_ps(parity), skew_ps_);
}

void Link::set_neighbour_skew(double skew_ps) {
    skew_ps_ = skew_ps;
    for (int parity = 0; parity < 2; ++parity)
        cursors_[parity] = sample_cursors(parameters_, codes_, tau_ps(parity), skew_ps_);
}

long Link::newest_bit_needed(long sample) const {
    return sample - std::min(cursors_[0].first, cursors_[1].first);
}

double Link::summing_node(long sample, const BitHistory& victim, const BitHistory& a, const BitHistory& b,
                          double jitter_ps) const {
    const Cursors& cursors = cursors_[sample & 1];
    const BitHistory* neighbours[lines] = {&a, &b};
    double value = cursors.base_mv;
    for (size_t i = 0; i < cursors.victim.size(); ++i) {
        long bit = sample - (cursors.first + static_cast<long>(i));
        double level = victim.get(bit);
        if (level != 0) value += level * (cursors.victim[i] + jitter_ps * cursors.victim_slope[i]);
        for (int line = 0; line < lines; ++line) {
            double aggressor = neighbours[line]->get(bit);
            if (aggressor != 0)
                value += aggressor * (cursors.neighbour[line][i] + jitter_ps * cursors.neighbour_slope[line][i]);
        }
    }
    return value;
}

double Link::data_threshold_mv(int parity) const {
    return parameters_.slicer_offset_mv[parity] + parameters_.trim_step_mv * codes_.trim[parity];
}

double Link::error_threshold_mv(int parity) const {
    int level = codes_.level[parity];
    double step = level < 0 ? parameters_.level_step_negative_mv : parameters_.level_step_mv;
    return parameters_.slicer_offset_mv[2 + parity] + parameters_.trim_step_mv * codes_.trim[2 + parity] +
           step * level;
}

Link::Decision Link::decide(long sample, const BitHistory& victim, const BitHistory& a, const BitHistory& b) {
    int parity = sample & 1;
    double jitter = parameters_.jitter_ui_rms * parameters_.ui_ps * normal_(random_);
    double value = summing_node(sample, victim, a, b, jitter);
    double noise = parameters_.noise_mv_rms;
    bool data = value + noise * normal_(random_) > data_threshold_mv(parity);
    bool error = value + noise * normal_(random_) > error_threshold_mv(parity);
    return {data, error};
}

// EYE
EyeBits parse_eye_bits(const std::string& text, const std::string& source) {
    EyeBits bits;
    bool have[3] = {false, false, false}, compare = false;
    std::istringstream stream(text);
    std::string line;
    int number = 0;

    while (std::getline(stream, line)) {
        ++number;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#') continue;
        std::string where = source + ":" + std::to_string(number);

        if (key == "v" || key == "a" || key == "b") {
            int index = key == "v" ? 0 : key == "a" ? 1 : 2;
            std::vector<int>& target = index == 0 ? bits.victim : index == 1 ? bits.a : bits.b;
            std::string string, extra;
            if (have[index]) throw std::runtime_error(where + ": line '" + key + "' given twice");
            if (!(words >> string) || (words >> extra)) throw std::runtime_error(where + ": one bit string expected");
            for (char bit : string) {
                if (bit != '0' && bit != '1') throw std::runtime_error(where + ": '" + bit + "' is not a bit");
                target.push_back(bit - '0');
            }
            have[index] = true;
        } else if (key == "compare") {
            std::string extra;
            if (compare) throw std::runtime_error(where + ": compare given twice");
            if (!(words >> bits.first >> bits.count) || (words >> extra))
                throw std::runtime_error(where + ": compare FIRST COUNT expected");
            compare = true;
        } else {
            throw std::runtime_error(where + ": unknown line '" + key + "'");
        }
    }
    if (!have[0] || !have[1] || !have[2] || !compare)
        throw std::runtime_error(source + ": lines v, a, b and compare are all needed");
    if (bits.a.size() != bits.victim.size() || bits.b.size() != bits.victim.size())
        throw std::runtime_error(source + ": the three bit strings differ in length");
    if (bits.first < 0 || bits.count < 2 || bits.first + bits.count > static_cast<long>(bits.victim.size()))
        throw std::runtime_error(source + ": compare window lies outside the bits");
    return bits;
}

EyeBits read_eye_bits(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_eye_bits(text.str(), path);
}

double eye_height_mv(const Link& link, const EyeBits& bits) {
    // lines sit low before and after the strings
    long length = static_cast<long>(bits.victim.size());
    long main = link.main_cursor();
    long needed = link.newest_bit_needed(bits.first + bits.count - 1 + main) + 1;
    long total = std::max(length, needed);
    BitHistory victim(total), a(total), b(total);
    for (long m = 0; m < total; ++m) {
        victim.push(m < length ? bits.victim[m] : 0);
        a.push(m < length ? bits.a[m] : 0);
        b.push(m < length ? bits.b[m] : 0);
    }

    double lowest_one = INFINITY, highest_zero = -INFINITY;
    for (long n = bits.first; n < bits.first + bits.count; ++n) {
        double value = link.summing_node(n + main, victim, a, b);
        if (bits.victim[n]) lowest_one = std::min(lowest_one, value);
        else highest_zero = std::max(highest_zero, value);
    }
    if (!std::isfinite(lowest_one) || !std::isfinite(highest_zero))
        throw std::runtime_error("an eye needs both ones and zeros in the compared bits");
    return lowest_one - highest_zero;
}

// STATISTICAL OPENING
double gaussian_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

namespace {

struct Mass {
    double value_mv;
    double probability;
};

// Distribution of a sum of independent equiprobable 0/1 bits times their cursors, on a grid of bin_mv.
std::vector<Mass> isi_distribution(const std::vector<double>& cursors, double offset_mv, double bin_mv) {
    double low = 0, high = 0;
    for (double cursor : cursors) (cursor < 0 ? low : high) += cursor;
    long margin = static_cast<long>(cursors.size()) + 2;
    long origin = static_cast<long>(std::ceil(-low / bin_mv)) + margin;
    long size = origin + static_cast<long>(std::ceil(high / bin_mv)) + margin + 1;
    std::vector<double> histogram(size, 0.0), next(size);
    histogram[origin] = 1;

    for (double cursor : cursors) {
        long shift = std::lround(cursor / bin_mv);
        if (shift == 0) continue;
        for (long i = 0; i < size; ++i) {
            long from = i - shift;
            next[i] = 0.5 * histogram[i] + (from >= 0 && from < size ? 0.5 * histogram[from] : 0.0);
        }
        histogram.swap(next);
    }

    std::vector<Mass> masses;
    for (long i = 0; i < size; ++i)
        if (histogram[i] > 0) masses.push_back({offset_mv + (i - origin) * bin_mv, histogram[i]});
    return masses;
}

// Probability below (or above) a threshold of a sorted mixture of masses, each blurred by Gaussian noise.
class BlurredMixture {
public:
    BlurredMixture(std::vector<Mass> masses, double noise_mv) : masses_(std::move(masses)), noise_(noise_mv) {
        std::sort(masses_.begin(), masses_.end(), [](const Mass& x, const Mass& y) { return x.value_mv < y.value_mv; });
        below_.assign(masses_.size() + 1, 0.0);
        for (size_t i = 0; i < masses_.size(); ++i) below_[i + 1] = below_[i] + masses_[i].probability;
        above_.assign(masses_.size() + 1, 0.0);
        for (size_t i = masses_.size(); i-- > 0;) above_[i] = above_[i + 1] + masses_[i].probability;
    }

    double lowest() const { return masses_.front().value_mv; }
    double highest() const { return masses_.back().value_mv; }

    double probability_below(double threshold) const {
        auto [start, stop] = window(threshold);
        double sum = below_[start];
        for (size_t i = start; i < stop; ++i)
            sum += masses_[i].probability * blur(threshold - masses_[i].value_mv);
        return sum;
    }

    double probability_above(double threshold) const {
        auto [start, stop] = window(threshold);
        double sum = above_[stop];
        for (size_t i = start; i < stop; ++i)
            sum += masses_[i].probability * blur(masses_[i].value_mv - threshold);
        return sum;
    }

private:
    static constexpr double reach = 12;  // noise sigmas beyond which a mass counts as wholly on one side

    // probability that noise moves a mass by more than distance, towards the threshold
    double blur(double distance) const {
        if (noise_ <= 0) return distance > 0 ? 1.0 : 0.0;
        return gaussian_tail(-distance / noise_);
    }

    std::pair<size_t, size_t> window(double threshold) const {
        double span = reach * noise_;
        auto start = std::lower_bound(masses_.begin(), masses_.end(), threshold - span,
                                      [](const Mass& mass, double value) { return mass.value_mv < value; });
        auto stop = std::upper_bound(masses_.begin(), masses_.end(), threshold + span,
                                     [](double value, const Mass& mass) { return value < mass.value_mv; });
        return {static_cast<size_t>(start - masses_.begin()), static_cast<size_t>(stop - masses_.begin())};
    }

    std::vector<Mass> masses_;
    double noise_;
    std::vector<double> below_, above_;
};

// threshold where a monotonic probability crosses the target rate
template <typename Probability>
double crossing(Probability probability, double low, double high, bool rising) {
    for (int step = 0; step < 100; ++step) {
        double middle = 0.5 * (low + high);
        bool beyond = probability(middle) > target_ber;
        if (beyond == rising) high = middle;
        else low = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

void opening_of_phase(const Cursors& cursors, double noise_mv, double jitter_ps, double bin_mv,
                      double& one_contour_mv, double& zero_contour_mv) {
    const int main = cursors.main_cursor() - cursors.first;

    // jitter nodes, an eighth of a sigma apart out to eight sigma
    std::vector<std::pair<double, double>> nodes;
    if (jitter_ps > 0) {
        double total = 0;
        for (int i = -64; i <= 64; ++i) {
            double u = i / 8.0, weight = std::exp(-0.5 * u * u);
            nodes.push_back({u * jitter_ps, weight});
            total += weight;
        }
        for (auto& node : nodes) node.second /= total;
    } else {
        nodes.push_back({0.0, 1.0});
    }

    std::vector<Mass> ones, zeros;
    for (const auto& [shift_ps, weight] : nodes) {
        std::vector<double> isi;
        for (size_t i = 0; i < cursors.victim.size(); ++i) {
            if (static_cast<int>(i) != main) isi.push_back(cursors.victim[i] + shift_ps * cursors.victim_slope[i]);
            for (int line = 0; line < lines; ++line)
                isi.push_back(cursors.neighbour[line][i] + shift_ps * cursors.neighbour_slope[line][i]);
        }
        double main_mv = cursors.victim[main] + shift_ps * cursors.victim_slope[main];
        for (const auto& mass : isi_distribution(isi, cursors.base_mv, bin_mv)) {
            zeros.push_back({mass.value_mv, mass.probability * weight});
            ones.push_back({mass.value_mv + main_mv, mass.probability * weight});
        }
    }

    BlurredMixture one_mixture(std::move(ones), noise_mv), zero_mixture(std::move(zeros), noise_mv);
    double reach = 20 * noise_mv + 1;
    one_contour_mv = crossing([&](double v) { return one_mixture.probability_below(v); },
                              one_mixture.lowest() - reach, one_mixture.highest() + reach, true);
    zero_contour_mv = crossing([&](double v) { return zero_mixture.probability_above(v); },
                               zero_mixture.lowest() - reach, zero_mixture.highest() + reach, false);
}

Opening vertical_opening(const Parameters& parameters, const Codes& codes, double bin_mv, double skew_ps) {
    Opening opening{};
    double jitter_ps = parameters.jitter_ui_rms * parameters.ui_ps;
    for (int parity = 0; parity < 2; ++parity) {
        double tau = parameters.sample_ps[codes.clock_delay] + (parity ? parameters.odd_skew_ps : 0.0);
        Cursors cursors = sample_cursors(parameters, codes, tau, skew_ps);
        opening_of_phase(cursors, parameters.noise_mv_rms, jitter_ps, bin_mv, opening.one_contour_mv[parity],
                         opening.zero_contour_mv[parity]);
        opening.phase_mv[parity] = opening.one_contour_mv[parity] - opening.zero_contour_mv[parity];
    }
    opening.opening_mv = std::min(opening.phase_mv[0], opening.phase_mv[1]);
    return opening;
}

// SCAN AND CROSSTALK
int circular_centre(const std::vector<std::pair<int, bool>>& points, int ui_codes, int reference) {
    if (ui_codes < 1) throw std::invalid_argument("a UI of no codes");
    std::vector<int> open(ui_codes, -1);  // -1 not measured, 0 closed, 1 open
    for (const auto& [code, is_open] : points) {
        int phase = ((code % ui_codes) + ui_codes) % ui_codes;
        if (!is_open) open[phase] = 0;
        else if (open[phase] != 0) open[phase] = 1;
    }
    if (std::all_of(open.begin(), open.end(), [](int value) { return value == 1; })) return reference;

    int best_start = -1, best_length = 0;
    for (int start = 0; start < ui_codes; ++start) {
        if (open[start] != 1 || open[(start + ui_codes - 1) % ui_codes] == 1) continue;
        int length = 0;
        while (length < ui_codes && open[(start + length) % ui_codes] == 1) ++length;
        if (length > best_length) best_length = length, best_start = start;
    }
    if (best_start < 0) return -1;

    int centre = (best_start + (best_length - 1) / 2) % ui_codes;
    int chosen = centre, distance = -1;
    for (int code = centre; code < delay_codes; code += ui_codes)
        if (distance < 0 || std::abs(code - reference) < distance) distance = std::abs(code - reference), chosen = code;
    return chosen;
}

double crosstalk_peak_mv(const Parameters& parameters, const Codes& codes, int line) {
    if (line < 0 || line >= lines) throw std::out_of_range("no neighbour line " + std::to_string(line));
    std::array<double, taps_per_line> weight;
    for (int i = 0; i < taps_per_line; ++i)
        weight[i] = parameters.weight(line * taps_per_line + i, codes.tap[line * taps_per_line + i]);
    Prbs source(7);
    std::vector<int> bits;
    for (int m = 0; m < 3 * 127; ++m) bits.push_back(source.next());

    // the middle period, so both neighbours of it are sent
    const double ui = parameters.ui_ps;
    const double span = parameters.victim.end_ps() - parameters.victim.start_ps();
    std::vector<double> values;
    for (double time = 127 * ui + parameters.origin_ps; time < 254 * ui + parameters.origin_ps;
         time += parameters.grid_ps) {
        double value = 0;
        int first = std::max(0, static_cast<int>(std::floor((time - parameters.origin_ps - span) / ui)));
        int last = std::min(static_cast<int>(bits.size()) - 1,
                            static_cast<int>(std::ceil((time - parameters.origin_ps) / ui)));
        for (int m = first; m <= last; ++m) {
            if (!bits[m]) continue;
            double local = time - m * ui;
            value += parameters.fext[line].at(local);
            for (int i = 0; i < taps_per_line; ++i) value += weight[i] * parameters.tap[line * taps_per_line + i].at(local);
        }
        values.push_back(1e3 * value);
    }
    double mean = 0;
    for (double value : values) mean += value / values.size();
    double peak = 0;
    for (double value : values) peak = std::max(peak, std::abs(value - mean));
    return peak;
}

}  // namespace plux

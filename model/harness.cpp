#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "Vrx_ctrl.h"
#include "Vtx_ctrl_p0.h"
#include "Vtx_ctrl_p42.h"
#include "Vtx_ctrl_p84.h"
#include "verilated.h"

namespace plux {

const char* state_name(int state) {
    static const char* names[] = {"RESET", "CAL", "SCAN", "ALIGN", "ADAPT", "RESCAN", "MISSION", "UNKNOWN"};
    return names[std::clamp(state, 0, 7)];
}

int quarter_codes(const Parameters& parameters) {
    double step = (parameters.sample_ps[delay_codes - 1] - parameters.sample_ps[0]) / (delay_codes - 1);
    if (!(step > 0)) throw std::runtime_error("the clock delay does not rise with its code");
    return std::clamp(static_cast<int>(std::lround(parameters.ui_ps / 4 / step)), 1, 16);
}

// TRANSMITTERS
// One Verilated class for each PRBS-7 start, behind one interface.
struct Transmitter {
    virtual ~Transmitter() = default;
    virtual void eval() = 0;
    virtual void final() = 0;
    virtual void drive(int clk, int clk2g, int reset_n, int pattern) = 0;
    virtual void set_payload(uint32_t word) = 0;
    virtual uint8_t data() const = 0;
    virtual bool mid() const = 0;
};

template <class Model>
struct VerilatedTransmitter : Transmitter {
    Model model;
    VerilatedTransmitter(VerilatedContext* context, const char* name) : model(context, name) { model.payload = 0; }
    void eval() override { model.eval(); }
    void final() override { model.final(); }
    void drive(int clk, int clk2g, int reset_n, int pattern) override {
        model.clk = clk, model.clk2g = clk2g, model.rst_n = reset_n, model.pattern = pattern;
    }
    void set_payload(uint32_t word) override { model.payload = word; }
    uint8_t data() const override { return model.tx_data; }
    bool mid() const override { return model.mid; }
};

std::unique_ptr<Transmitter> make_transmitter(VerilatedContext* context, int lane) {
    std::string name = "tx" + std::to_string(lane);
    switch (lane % 3) {
        case 0: return std::make_unique<VerilatedTransmitter<Vtx_ctrl_p0>>(context, name.c_str());
        case 1: return std::make_unique<VerilatedTransmitter<Vtx_ctrl_p42>>(context, name.c_str());
        default: return std::make_unique<VerilatedTransmitter<Vtx_ctrl_p84>>(context, name.c_str());
    }
}

// LANES AND RECEIVERS
struct Harness::Lane {
    std::unique_ptr<Transmitter> tx;
    int clk = 0, clk2g = 0, reset_n = 0, pattern = quiet_pattern;
    void apply() { tx->drive(clk, clk2g, reset_n, pattern); }
    BitHistory bits{8192};
    int phase = 0;
    std::deque<uint8_t> bytes;  // newest first
};

struct Harness::Receiver {
    std::unique_ptr<Vrx_ctrl> rx;
    ReceiverSetup setup;
    Link link;
    bool grant = true;
    std::deque<std::pair<uint8_t, uint32_t>> writes;
    bool writing = false;
    uint8_t data = 0, errors = 0, neighbour_a = 0, neighbour_b = 0;
    long lag = 0;

    Receiver(const ReceiverSetup& receiver_setup, unsigned seed)
        : setup(receiver_setup), link(receiver_setup.parameters, seed) {}
};

Harness::Harness(const HarnessSetup& setup) : context_(std::make_unique<VerilatedContext>()) {
    if (setup.receivers.empty()) throw std::invalid_argument("a harness needs a receiver");
    for (int lane = 0; lane < setup.lanes; ++lane) {
        auto entry = std::make_unique<Lane>();
        entry->tx = make_transmitter(context_.get(), lane);
        entry->phase = lane < static_cast<int>(setup.lane_phase.size()) ? setup.lane_phase[lane] : 0;
        if (entry->phase < 0 || entry->phase > 7) throw std::invalid_argument("a lane phase is 0 to 7 bits");
        for (int bit = 0; bit < entry->phase; ++bit) entry->bits.push(0);
        lanes_.push_back(std::move(entry));
    }

    // the receive lag covers the earliest cursor at every clock code, so every bit a sample needs is sent
    int first = 0;
    for (size_t index = 0; index < setup.receivers.size(); ++index) {
        const auto& receiver = setup.receivers[index];
        for (int lane : {receiver.victim_lane, receiver.lane_a, receiver.lane_b})
            if (lane < 0 || lane >= setup.lanes) throw std::invalid_argument("a receiver names a missing lane");
        if (receiver.word_phase % 2 || receiver.word_phase < 0 || receiver.word_phase > 6)
            throw std::invalid_argument("a word phase is 0, 2, 4 or 6 bits");
        const Parameters& parameters = receiver.parameters;
        double latest = *std::max_element(parameters.sample_ps.begin(), parameters.sample_ps.end()) +
                        std::abs(parameters.odd_skew_ps) + std::abs(receiver.neighbour_skew_ps);
        first = std::min(first, static_cast<int>(std::floor((parameters.origin_ps - parameters.grid_ps - latest) /
                                                            parameters.ui_ps)) - 1);
        receivers_.push_back(std::make_unique<Receiver>(receiver, setup.seed * 7919u + static_cast<unsigned>(index)));
        receivers_.back()->rx = std::make_unique<Vrx_ctrl>(context_.get(), ("rx" + std::to_string(index)).c_str());
        receivers_.back()->link.set_neighbour_skew(receiver.neighbour_skew_ps);
    }
    receive_lag_ = 8 * static_cast<int>(std::ceil((8.0 - first) / 8.0));

    // neighbour words arrive with the offset of the strongest crosstalk edge a few bits inside the window
    Codes middle;
    middle.clock_delay = 32;
    receivers_[0]->link.set_codes(middle);
    const Cursors& cursors = receivers_[0]->link.cursors(0);
    int edge = cursors.main_cursor();
    neighbour_delay_ = static_cast<int>(std::ceil((receive_lag_ + edge) / 8.0));
    for (auto& receiver : receivers_) {
        receiver->lag = receive_lag_ + receiver->setup.word_phase;
        receiver->link.set_codes(Codes{});
    }

    // reset, released between clk edges
    for (auto& lane : lanes_) lane->reset_n = 0, lane->apply();
    for (auto& receiver : receivers_) {
        auto& rx = *receiver->rx;
        rx.rst_n = 0, rx.clk = 0, rx.clk2g = 0, rx.grant = 1, rx.reg_we = 0, rx.reg_addr = 0, rx.reg_wdata = 0;
        rx.rx_data = 0, rx.rx_err = 0, rx.nbr_a_data = 0, rx.nbr_b_data = 0;
    }
    evaluate_all();
    for (int cycle = 0; cycle < 8; ++cycle) this->cycle();
    for (auto& lane : lanes_) lane->reset_n = 1, lane->apply();
    for (auto& receiver : receivers_) receiver->rx->rst_n = 1;
    evaluate_all();
}

Harness::~Harness() {
    for (auto& receiver : receivers_) receiver->rx->final();
    for (auto& lane : lanes_) lane->tx->final();
    receivers_.clear();
    lanes_.clear();
}

void Harness::evaluate_all() {
    for (auto& lane : lanes_) lane->tx->eval();
    for (auto& receiver : receivers_) receiver->rx->eval();
}

// PATTERNS
// A granted receiver sets its own transmitter and asks its neighbours' transmitters for what it needs. A receiver
// without the grant keeps its own transmitter only while no granted neighbour asks for it.
std::vector<int> Harness::lane_patterns() {
    std::vector<int> patterns(lanes_.size(), quiet_pattern);
    for (size_t lane = 0; lane < lanes_.size(); ++lane) {
        const Receiver* own = nullptr;
        int asked = -1, asked_ungranted = -1;
        for (const auto& receiver : receivers_) {
            if (receiver->setup.victim_lane == static_cast<int>(lane)) own = receiver.get();
            int request = -1;
            if (receiver->setup.lane_a == static_cast<int>(lane)) request = receiver->rx->nbr_a_pattern;
            if (receiver->setup.lane_b == static_cast<int>(lane)) request = receiver->rx->nbr_b_pattern;
            if (request >= 0 && receiver->grant && asked < 0) asked = request;
            if (request >= 0 && asked_ungranted < 0) asked_ungranted = request;
        }
        if (own && own->grant) patterns[lane] = own->rx->tx_pattern;
        else if (asked >= 0) patterns[lane] = asked;
        else if (own) patterns[lane] = own->rx->tx_pattern;
        else if (asked_ungranted >= 0) patterns[lane] = asked_ungranted;
    }
    return patterns;
}

// ONE CLK2G CYCLE
void Harness::cycle() {
    const int position = static_cast<int>(cycles_ % 4);
    const int clk = position < 2 ? 1 : 0;

    auto patterns = lane_patterns();
    for (size_t lane = 0; lane < lanes_.size(); ++lane) lanes_[lane]->pattern = patterns[lane];
    for (auto& receiver : receivers_) {
        auto& rx = *receiver->rx;
        rx.rx_data = receiver->data;
        rx.rx_err = receiver->errors;
        rx.nbr_a_data = receiver->neighbour_a;
        rx.nbr_b_data = receiver->neighbour_b;
        rx.grant = receiver->grant;
        receiver->writing = false;
        if (position == 0 && !receiver->writes.empty()) {
            rx.reg_we = 1;
            rx.reg_addr = receiver->writes.front().first;
            rx.reg_wdata = receiver->writes.front().second;
            receiver->writes.pop_front();
            receiver->writing = true;
        }
    }

    // rising clk2g, with clk on every fourth
    for (auto& lane : lanes_) lane->clk2g = 1, lane->clk = clk, lane->apply();
    for (auto& receiver : receivers_) receiver->rx->clk2g = 1, receiver->rx->clk = clk;
    evaluate_all();
    for (auto& receiver : receivers_)
        if (receiver->writing) receiver->rx->reg_we = 0;

    drive_transmitters();
    prepare_receiver_inputs();

    for (auto& lane : lanes_) lane->clk2g = 0, lane->apply();
    for (auto& receiver : receivers_) receiver->rx->clk2g = 0;
    evaluate_all();
    ++cycles_;
}

void Harness::drive_transmitters() {
    for (auto& lane : lanes_) {
        uint8_t byte = lane->tx->data();
        bool mid = lane->tx->mid();
        for (int bit = 0; bit < 8; ++bit) lane->bits.push(mid ? 0.5 : ((byte >> bit) & 1));
        lane->bytes.push_front(byte);
        if (lane->bytes.size() > 16) lane->bytes.pop_back();
    }
}

void Harness::prepare_receiver_inputs() {
    for (auto& receiver : receivers_) {
        receiver->link.set_codes(codes(static_cast<int>(&receiver - &receivers_[0])));
        const BitHistory& victim = lanes_[receiver->setup.victim_lane]->bits;
        const BitHistory& a = lanes_[receiver->setup.lane_a]->bits;
        const BitHistory& b = lanes_[receiver->setup.lane_b]->bits;

        // samples for the next rising edge
        long first_sample = 8 * (cycles_ + 1) - receiver->lag;
        uint8_t data = 0, errors = 0;
        for (int bit = 0; bit < 8; ++bit) {
            long sample = first_sample + bit;
            if (sample < 0) continue;
            auto decision = receiver->link.decide(sample, victim, a, b);
            if (decision.data) data |= 1u << bit;
            if (bit == 6 && decision.error) errors |= 1u;
            if (bit == 7 && decision.error) errors |= 2u;
        }
        receiver->data = data;
        receiver->errors = errors;

        auto delayed = [&](int lane) -> uint8_t {
            const auto& bytes = lanes_[lane]->bytes;
            size_t age = static_cast<size_t>(neighbour_delay_ - 1);
            return age < bytes.size() ? bytes[age] : 0;
        };
        receiver->neighbour_a = delayed(receiver->setup.lane_a);
        receiver->neighbour_b = delayed(receiver->setup.lane_b);
    }
}

void Harness::run_word() {
    for (int cycle = 0; cycle < 4; ++cycle) this->cycle();
    ++words_;
}

// REGISTER PORT
uint32_t Harness::read(int receiver, uint8_t address) {
    auto& rx = *receivers_.at(receiver)->rx;
    rx.reg_addr = address;
    rx.eval();
    return rx.reg_rdata;
}

void Harness::write(int receiver, uint8_t address, uint32_t data) {
    receivers_.at(receiver)->writes.push_back({address, data});
}

bool Harness::writes_pending(int receiver) const { return !receivers_.at(receiver)->writes.empty(); }

void Harness::set_grant(int receiver, bool grant) { receivers_.at(receiver)->grant = grant; }

void Harness::set_payload(int lane, uint32_t word) { lanes_.at(lane)->tx->set_payload(word); }

int Harness::state(int receiver) { return receivers_.at(receiver)->rx->state; }

int Harness::requested_pattern(int receiver, int line) {
    const auto& rx = *receivers_.at(receiver)->rx;
    return line == 0 ? rx.tx_pattern : line == 1 ? rx.nbr_a_pattern : rx.nbr_b_pattern;
}

Link& Harness::link(int receiver) { return receivers_.at(receiver)->link; }

Codes Harness::codes(int receiver) {
    const auto& rx = *receivers_.at(receiver)->rx;
    Codes codes;
    uint64_t taps = rx.tap_code;
    for (int tap = 0; tap < plux::taps; ++tap) {
        int field = static_cast<int>((taps >> (6 * tap)) & 0x3f);
        codes.tap[tap] = (field & 0x20) ? -(field & 0x1f) : (field & 0x1f);
    }
    uint32_t trims = rx.trim_code;
    for (int slicer = 0; slicer < 4; ++slicer) {
        int field = static_cast<int>((trims >> (6 * slicer)) & 0x3f);
        codes.trim[slicer] = field >= 32 ? field - 64 : field;
    }
    uint32_t levels = rx.level_code;
    for (int parity = 0; parity < 2; ++parity) {
        int field = static_cast<int>((levels >> (8 * parity)) & 0xff);
        codes.level[parity] = (field & 0x80) ? -(field & 0x7f) : (field & 0x7f);
    }
    codes.clock_delay = rx.clock_delay;
    return codes;
}

// TRUE NEIGHBOUR OFFSET
// The error sign correlates with a[m+1] - a[m] as X(k-1) - X(k), with k = s - m, so the offset is where the
// sampled crosstalk steps most.
int Harness::true_offset(int receiver, int line, const Codes& codes, int data_phase) const {
    const auto& entry = *receivers_.at(receiver);
    Codes quiet = codes;
    quiet.tap = {};
    double tau = entry.setup.parameters.sample_ps[quiet.clock_delay];
    Cursors cursors = sample_cursors(entry.setup.parameters, quiet, tau, entry.setup.neighbour_skew_ps);
    const auto& crosstalk = cursors.neighbour[line];
    int best = cursors.first + 1;
    double largest = -1;
    for (size_t i = 1; i < crosstalk.size(); ++i) {
        double step = std::abs(crosstalk[i - 1] - crosstalk[i]);
        if (step > largest) largest = step, best = cursors.first + static_cast<int>(i);
    }
    int lane = line == 0 ? entry.setup.lane_a : entry.setup.lane_b;
    int neighbour_lag = 8 * neighbour_delay_ - lanes_[lane]->phase;
    int relabel = 0;
    if (data_phase >= 0) {
        int half_ui = 2 * quarter_codes(entry.setup.parameters);
        if (codes.clock_delay < data_phase - half_ui) relabel = 1;
        if (codes.clock_delay > data_phase + half_ui) relabel = -1;
    }
    return neighbour_lag - static_cast<int>(entry.lag) - best + relabel;
}

// HOST
Host::Host(Harness& harness, int receiver, const HostSettings& settings)
    : harness_(harness), receiver_(receiver), settings_(settings),
      quarter_(quarter_codes(harness.link(receiver).parameters())) {}

void Host::begin_sweep(bool whole) {
    sweep_codes_.clear();
    scan_.clear();
    sweep_index_ = 0;
    const int ui = 4 * quarter_;
    if (whole) {
        for (int code = 0; code < delay_codes; ++code) sweep_codes_.push_back(code);
        return;
    }
    for (int move = -2 * quarter_; move < 2 * quarter_; ++move) {
        int code = data_phase_ + move;
        if (code < 0) code += ui;
        if (code >= delay_codes) code -= ui;
        if (code >= 0 && code < delay_codes) sweep_codes_.push_back(code);
    }
}

int Host::choose_centre() const {
    std::vector<std::pair<int, bool>> points;
    for (const auto& point : scan_) points.push_back({point.code, point.errors == 0});
    int reference = commits_ == 0 ? delay_codes / 2 : data_phase_;
    int centre = circular_centre(points, 4 * quarter_, reference);
    return centre < 0 ? data_phase_ : centre;
}

bool Host::step() {
    if (harness_.writes_pending(receiver_)) return false;
    uint32_t status = harness_.read(receiver_, reg::status);
    int state = static_cast<int>(status & 7);
    bool scan_ready = status & (1u << 4), point_done = status & (1u << 5);
    if (last_state_ == rescan_state && state == align_state) ++restarts_;
    last_state_ = state;

    switch (phase_) {
        case Phase::start:
            for (const auto& [address, data] : configuration) harness_.write(receiver_, address, data);
            harness_.write(receiver_, reg::scan_cfg, (settings_.settle << 16) | settings_.scan_words);
            if (start_phase >= 0)
                harness_.write(receiver_, reg::data_phase, (static_cast<uint32_t>(quarter_) << 8) | start_phase);
            else
                harness_.write(receiver_, reg::data_phase, (static_cast<uint32_t>(quarter_) << 8) | 32);
            data_phase_ = start_phase >= 0 ? start_phase : 32;
            harness_.write(receiver_, reg::ctrl, control);
            phase_ = Phase::wait_scan;
            break;

        case Phase::wait_next:
            if (state == scanning_state_) break;
            phase_ = Phase::wait_scan;
            [[fallthrough]];
        case Phase::wait_scan:
            if (state == mission_state) {
                phase_ = Phase::finished;
            } else if ((state == scan_state || state == rescan_state) && scan_ready) {
                begin_sweep(state == scan_state && settings_.sweep_all);
                scanning_state_ = state;
                phase_ = Phase::sweep;
            }
            break;

        case Phase::sweep:
            if (state != scanning_state_) {
                ++interrupted_sweeps_;
                phase_ = Phase::wait_scan;
            } else if (sweep_index_ < sweep_codes_.size()) {
                harness_.write(receiver_, reg::clock_delay, sweep_codes_[sweep_index_]);
                wait_words_ = 2;
                phase_ = Phase::wait_point;
            } else {
                phase_ = Phase::commit;
            }
            break;

        case Phase::wait_point:
            if (state != scanning_state_) {
                ++interrupted_sweeps_;
                phase_ = Phase::wait_scan;
            } else if (wait_words_ > 0) {
                --wait_words_;
            } else if (point_done) {
                scan_.push_back({sweep_codes_[sweep_index_], harness_.read(receiver_, reg::err_count)});
                ++sweep_index_;
                phase_ = Phase::sweep;
            }
            break;

        case Phase::commit:
            data_phase_ = choose_centre();
            if (scanning_state_ == rescan_state && rescans_++ == 0 && rescan_fixed) {
                int ui = 4 * quarter_;
                data_phase_ = committed_.back() + rescan_move;
                if (data_phase_ >= delay_codes) data_phase_ -= ui;
                if (data_phase_ < 0) data_phase_ += ui;
            }
            harness_.write(receiver_, reg::data_phase, (static_cast<uint32_t>(quarter_) << 8) | data_phase_);
            harness_.write(receiver_, reg::commit, 1);
            committed_.push_back(data_phase_);
            ++commits_;
            phase_ = Phase::wait_next;
            break;

        case Phase::finished:
            return true;
    }
    return phase_ == Phase::finished;
}

}  // namespace plux

#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <string>
#include <vector>

#include "link.hpp"

class Vrx_ctrl;
class VerilatedContext;

namespace plux {

// REGISTERS
namespace reg {
constexpr uint8_t ctrl = 0x00, status = 0x04, flags = 0x08, taps_a = 0x0c, taps_b = 0x10, trims = 0x14,
                  levels = 0x18, clock_delay = 0x1c, data_phase = 0x20, commit = 0x24, err_count = 0x28,
                  scan_cfg = 0x2c, cal_cfg = 0x30, adapt_cfg = 0x34, adapt_dwell = 0x38, range_limit = 0x3c,
                  align_cfg = 0x40, nbr_offset = 0x44, align_a = 0x48, align_b = 0x4c, margin_even = 0x50,
                  margin_odd = 0x54, ones_even = 0x58, ones_odd = 0x5c, margin_cfg = 0x7c, zero_margin_even = 0x80,
                  zero_margin_odd = 0x84, zeros_even = 0x88, zeros_odd = 0x8c;
}

enum State { reset_state = 0, cal_state, scan_state, align_state, adapt_state, rescan_state, mission_state };
const char* state_name(int state);

enum Pattern { mission_pattern = 0, prbs_pattern, mid_pattern, quiet_pattern };

// flag bits of FLAGS
namespace flag {
constexpr uint32_t cal_fail = 0xf, lms_timeout = 1u << 4, lms_range = 1u << 5, nbr_align_fail = 1u << 6,
                   timeout = 1u << 7;
}

struct ReceiverSetup {
    Parameters parameters;
    int victim_lane = 1;
    int lane_a = 0, lane_b = 2;
    int word_phase = 0;          // bits 0, 2, 4 or 6: where the RX divider starts in the sample stream
    double neighbour_skew_ps = 0;
};

struct HarnessSetup {
    int lanes = 3;
    std::vector<int> lane_phase;   // TX divider start of each lane in bits, 0 to 7
    std::vector<ReceiverSetup> receivers;
    unsigned seed = 1;
};

struct TracePoint {
    long word;
    int state;
    Codes codes;
};

class Harness {
public:
    explicit Harness(const HarnessSetup& setup);
    ~Harness();

    // one 500 MHz word: four clk2g cycles
    void run_word();
    long words() const { return words_; }

    uint32_t read(int receiver, uint8_t address);
    void write(int receiver, uint8_t address, uint32_t data);  // applied on the next clk edge
    bool writes_pending(int receiver) const;

    void set_grant(int receiver, bool grant);
    void set_payload(int lane, uint32_t word);  // the word a lane's transmitter sends in MISSION
    int state(int receiver);
    int requested_pattern(int receiver, int line);  // 0 own transmitter, 1 neighbour A, 2 neighbour B
    Codes codes(int receiver);
    Link& link(int receiver);
    int receivers() const { return static_cast<int>(receivers_.size()); }

    // neighbour offset k (m = p + k) that the correlation should find, from the model's own cursors at the clock
    // code ALIGN used; a code that wrapped by one UI from the data phase relabels the bits by one
    int true_offset(int receiver, int line, const Codes& codes, int data_phase = -1) const;

    // which lane's request sets each transmitter's pattern
    std::vector<int> lane_patterns();

private:
    struct Lane;
    struct Receiver;

    void cycle();
    void evaluate_all();
    void drive_transmitters();
    void prepare_receiver_inputs();

    std::unique_ptr<VerilatedContext> context_;
    std::vector<std::unique_ptr<Lane>> lanes_;
    std::vector<std::unique_ptr<Receiver>> receivers_;
    long cycles_ = 0;
    long words_ = 0;
    int receive_lag_ = 0;       // bits between a sample and its place in rx_data
    int neighbour_delay_ = 0;   // clk2g cycles from a TX byte to the neighbour port
};

// HOST
// Eye scan and commits through the register port, as the link's host would run them.
struct HostSettings {
    uint32_t scan_words = 64;
    uint32_t settle = 8;
    bool sweep_all = true;
};

struct ScanPoint {
    int code;
    uint32_t errors;
};

class Host {
public:
    Host(Harness& harness, int receiver, const HostSettings& settings = {});

    // one step after each word; returns true when the host has nothing more to do
    bool step();
    bool done() const { return phase_ == Phase::finished; }

    int data_phase() const { return data_phase_; }
    int quarter() const { return quarter_; }
    int commits() const { return commits_; }
    int restarts() const { return restarts_; }
    const std::vector<ScanPoint>& last_scan() const { return scan_; }
    std::vector<int> committed_phases() const { return committed_; }

    // start-up overrides for the bench's cases
    int start_phase = -1;                   // DATA_PHASE written before run, -1 leaves the reset value
    std::vector<std::pair<uint8_t, uint32_t>> configuration;
    uint32_t control = 1;                    // CTRL as written to start, run and any overrides
    bool rescan_fixed = false;               // the first rescan commits the data phase in use plus rescan_move
    int rescan_move = 0;
    int interrupted_sweeps() const { return interrupted_sweeps_; }

private:
    enum class Phase { start, wait_scan, sweep, wait_point, commit, wait_next, finished };

    void begin_sweep(bool whole);
    int choose_centre() const;

    Harness& harness_;
    int receiver_;
    HostSettings settings_;
    Phase phase_ = Phase::start;
    std::vector<int> sweep_codes_;
    size_t sweep_index_ = 0;
    std::vector<ScanPoint> scan_;
    int quarter_ = 12;
    int data_phase_ = 32;
    int commits_ = 0;
    int restarts_ = 0;
    int last_state_ = 0;
    int scanning_state_ = 0;
    int rescans_ = 0;
    int interrupted_sweeps_ = 0;
    int wait_words_ = 0;
    std::vector<int> committed_;
};

int quarter_codes(const Parameters& parameters);

}  // namespace plux

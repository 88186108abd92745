#pragma once

#include <functional>
#include <string>
#include <vector>

#include "harness.hpp"

namespace plux {

struct TrainingSetup {
    Parameters parameters;
    unsigned seed = 1;
    std::vector<int> lane_phase = {0, 0, 0};  // neighbour A, victim, neighbour B
    int word_phase = 0;
    double neighbour_skew_ps = 0;
    int start_phase = -1;
    bool rescan_fixed = false;
    int rescan_move = 0;
    int stop_state = -1;                       // end the run when the sequencer enters this state
    long word_limit = 30000000;  // above the default time-outs with one restart, so a time-out flags first
    long trace_every = 0;
    std::vector<std::pair<uint8_t, uint32_t>> configuration;
    uint32_t control = 1;
    std::function<void(Harness&, long)> on_word;  // called after every word
};

struct TrainingResult {
    bool finished = false;        // MISSION reached within the word limit
    long words = 0;
    int final_state = 0;
    uint32_t flags = 0;
    Codes codes;
    int data_phase = 0, quarter = 0, commits = 0, restarts = 0;
    int offset_a = 0, offset_b = 0;          // NBR_OFFSET in use
    int align_phase = -1;                     // clock code of the last ALIGN
    int align_data_phase = -1;                // data phase during the last ALIGN
    int true_offset_a = 0, true_offset_b = 0;
    uint32_t align_a = 0, align_b = 0;        // ALIGN_A and ALIGN_B: largest and next correlation
    std::vector<TracePoint> trace;
    std::vector<ScanPoint> first_scan;
    std::vector<int> committed;
    int interrupted_sweeps = 0;
};

TrainingResult train(const TrainingSetup& setup);

// error levels at half the distance between the mean sampled one and zero, PRBS on all three lanes
std::array<int, 2> error_levels(const Parameters& parameters, const Codes& codes);

// eye over PRBS-7 on the victim and PRBS-9 and PRBS-11 on the neighbours, with a lead-in
double prbs_eye_height(const Parameters& parameters, const Codes& codes, long bits = 2032);

std::string flag_names(uint32_t flags);
int signed_field(uint32_t value, int bits);

}  // namespace plux

#pragma once

#include <cstdint>

namespace plux {

// Fibonacci LFSR, x^7+x^6+1, x^9+x^5+1 or x^11+x^9+1.
class Prbs {
public:
    Prbs(int order, uint32_t seed = 1) : order_(order), state_(seed ? seed : 1) {
        switch (order) {
            case 7: tap_ = 6; break;
            case 9: tap_ = 5; break;
            case 11: tap_ = 9; break;
            default: tap_ = 0;
        }
    }

    int next() {
        int bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1;
        state_ = ((state_ << 1) | bit) & ((1u << order_) - 1);
        return bit;
    }

    bool valid() const { return tap_ != 0; }

private:
    int order_;
    int tap_;
    uint32_t state_;
};

}  // namespace plux

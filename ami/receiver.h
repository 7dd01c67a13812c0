// Samplers, phase decision and CDR filter
#pragma once

#include <cstdint>
#include <deque>
#include <vector>

#include "parameters.h"

namespace sawrex {

constexpr int GROUPS = 16;
constexpr int SAMPLERS = 4;
constexpr int CODE_COUNT = 256;
constexpr int CODES_A_UI = 64;
constexpr int FRACTION_BITS = 16;
constexpr int PATH_OFF = 15;

// Votes and transitions of one group from Di, Ei and the next group's D0
struct GroupVote {
    int votes;
    int transitions;
};

GroupVote group_vote(const int *data, const int *edges, int following);
int window_call(int votes, int transitions, int last_call);

// Second-order filter of rtl/cdr_filter.sv, one step a 125 MHz cycle
class LoopFilter {
public:
    LoopFilter(int kp_shift, int ki_shift) : kp_shift_(kp_shift), ki_shift_(ki_shift) {}

    void step(int balance);
    int code() const { return static_cast<int>(phase_ >> FRACTION_BITS); }
    std::uint32_t phase() const { return phase_; }
    std::int32_t frequency() const { return frequency_; }

private:
    int kp_shift_;
    int ki_shift_;
    std::uint32_t phase_ = 0;
    std::int32_t frequency_ = 0;
};

class Receiver {
public:
    Receiver(const Settings &settings, double sample_interval, double bit_time);

    // Take the CTLE output of one GetWave call; decides every frame that it completes.
    void take(const double *samples, long count);

    // Move up to `limit` queued clock times into `out`; returns how many.
    long give_clock_times(double *out, long limit);

    int code() const { return filter_.code(); }
    std::int32_t frequency() const { return filter_.frequency(); }
    long frames() const { return frame_; }
    long long calls_up() const { return calls_up_; }
    long long calls_down() const { return calls_down_; }

    // Calls of each frame decided since the last take, bit g for group g, 1 meaning up
    const std::vector<int> &new_call_words() const { return call_words_; }

private:
    struct Update {
        long frame;
        int balance;
    };

    void prepare_frame();
    bool frame_ready() const;
    void decide_frame();
    int decide(double time) const;
    double value_at(double time) const;

    double sample_interval_;
    double unit_interval_;
    double clock_period_;
    int latency_cycles_;
    LoopFilter filter_;

    std::vector<double> recent_;
    long long recent_start_ = 0;
    long long received_ = 0;

    long frame_ = 0;
    bool prepared_ = false;
    int last_code_ = 0;
    long long delay_codes_ = 0;
    double frame_start_ = 0;
    int pending_ = -1;
    int last_call_ = 0;
    int first_ups_ = 0;
    long long calls_up_ = 0;
    long long calls_down_ = 0;
    std::deque<Update> updates_;
    std::deque<double> clock_times_;
    std::vector<int> call_words_;
};

}  // namespace sawrex

// Samplers, phase decision and CDR filter
#include "receiver.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace sawrex {

namespace {

// A word of calls reaches the phase register five CLK250 cycles after the cycle that sampled
// its first frame, beside the demux latency: one to hold that frame, one to pair it with the
// next, one in the balance register and two to the next 125 MHz edge, as rtl/widen.sv and
// rtl/cdr_filter.sv run in model/loop.py.
constexpr long FILTER_PIPELINE = 5;

constexpr std::int32_t FREQUENCY_HIGHEST = 524287;
constexpr std::int32_t FREQUENCY_LOWEST = -524288;
constexpr std::uint32_t PHASE_MASK = (1u << 24) - 1;

// Scale a balance by 2^-shift in 16 fraction bits, rounding down as >>> does
std::int64_t scaled(int balance, int shift) {
    if (shift == PATH_OFF)
        return 0;
    return (static_cast<std::int64_t>(balance) * (1 << FRACTION_BITS)) >> shift;
}

}  // namespace

GroupVote group_vote(const int *data, const int *edges, int following) {
    GroupVote result{0, 0};
    for (int i = 0; i < SAMPLERS; ++i) {
        int later = i + 1 < SAMPLERS ? data[i + 1] : following;
        if (data[i] == later)
            continue;
        result.transitions += 1;
        result.votes += edges[i] == data[i] ? 1 : -1;
    }
    return result;
}

int window_call(int votes, int transitions, int last_call) {
    if (votes > 0)
        return 1;
    if (votes < 0)
        return 0;
    if (transitions == 0)
        return 1 - last_call;
    return last_call;
}

void LoopFilter::step(int balance) {
    std::int64_t proportional = scaled(balance, kp_shift_);
    std::int64_t integral = scaled(balance, ki_shift_);

    // Step the phase with the old frequency, then the frequency
    phase_ = (phase_ + static_cast<std::uint32_t>(proportional & PHASE_MASK) +
              static_cast<std::uint32_t>(static_cast<std::int64_t>(frequency_) & PHASE_MASK)) & PHASE_MASK;
    std::int64_t sum = static_cast<std::int64_t>(frequency_) + integral;
    frequency_ = static_cast<std::int32_t>(std::clamp<std::int64_t>(sum, FREQUENCY_LOWEST, FREQUENCY_HIGHEST));
}

Receiver::Receiver(const Settings &settings, double sample_interval, double bit_time)
    : sample_interval_(sample_interval),
      unit_interval_(bit_time),
      clock_period_(SAMPLERS * bit_time),
      latency_cycles_(settings.latency_cycles),
      filter_(settings.kp_shift, settings.ki_shift) {}

void Receiver::take(const double *samples, long count) {
    recent_.insert(recent_.end(), samples, samples + count);
    received_ += count;
    call_words_.clear();
    for (;;) {
        if (!prepared_)
            prepare_frame();
        if (!frame_ready())
            break;
        decide_frame();
    }
}

long Receiver::give_clock_times(double *out, long limit) {
    long count = std::min<long>(limit, static_cast<long>(clock_times_.size()));
    for (long i = 0; i < count; ++i) {
        out[i] = clock_times_.front();
        clock_times_.pop_front();
    }
    return count;
}

void Receiver::prepare_frame() {
    // Apply every word whose turn has come
    while (!updates_.empty() && updates_.front().frame <= frame_) {
        filter_.step(updates_.front().balance);
        updates_.pop_front();
    }

    // Follow the rotator the short way round, as the phases move continuously
    int code = filter_.code();
    int step = (code - last_code_ + CODE_COUNT + CODE_COUNT / 2) % CODE_COUNT - CODE_COUNT / 2;
    delay_codes_ += step;
    last_code_ = code;

    // Put D0 of the first group one UI after time zero at code 0
    frame_start_ = unit_interval_ + static_cast<double>(frame_) * GROUPS * clock_period_ +
                   static_cast<double>(delay_codes_) * unit_interval_ / CODES_A_UI;
    prepared_ = true;
}

bool Receiver::frame_ready() const {
    double last = frame_start_ + GROUPS * clock_period_;
    return static_cast<long long>(std::floor(last / sample_interval_)) + 2 <= received_;
}

double Receiver::value_at(double time) const {
    double position = time / sample_interval_;
    long long index = static_cast<long long>(std::floor(position));
    double fraction = position - static_cast<double>(index);
    long long local = index - recent_start_;
    if (local < 0 || local + 1 >= static_cast<long long>(recent_.size()))
        throw std::logic_error("a sampling instant lies outside the kept waveform");
    return recent_[local] * (1.0 - fraction) + recent_[local + 1] * fraction;
}

int Receiver::decide(double time) const { return value_at(time) > 0.0 ? 1 : 0; }

void Receiver::decide_frame() {
    int data[GROUPS][SAMPLERS];
    int edges[GROUPS][SAMPLERS];

    // Sample the data and edges of every group
    for (int group = 0; group < GROUPS; ++group) {
        double clock = frame_start_ + group * clock_period_;
        for (int i = 0; i < SAMPLERS; ++i) {
            double instant = clock + i * unit_interval_;
            data[group][i] = decide(instant);
            edges[group][i] = decide(instant + unit_interval_ / 2);
            clock_times_.push_back(instant - unit_interval_ / 2);
        }
    }

    // Take the next frame's D0 now, and this frame's from the last one, as model/receiver.py does
    int next = decide(frame_start_ + GROUPS * clock_period_);
    if (pending_ >= 0)
        data[0][0] = pending_;
    pending_ = next;

    // Call each group
    int ups = 0;
    int word = 0;
    for (int group = 0; group < GROUPS; ++group) {
        int following = group + 1 < GROUPS ? data[group + 1][0] : pending_;
        GroupVote vote = group_vote(data[group], edges[group], following);
        last_call_ = window_call(vote.votes, vote.transitions, last_call_);
        ups += last_call_;
        word |= last_call_ << group;
    }
    call_words_.push_back(word);
    calls_up_ += ups;
    calls_down_ += GROUPS - ups;

    // Pair two frames into one word of 32 calls
    if (frame_ % 2 == 0)
        first_ups_ = ups;
    else
        updates_.push_back({frame_ - 1 + latency_cycles_ + FILTER_PIPELINE, 2 * (first_ups_ + ups) - 2 * GROUPS});

    // Drop samples that no later frame can reach
    double keep_from = frame_start_ + (GROUPS - 1) * clock_period_;
    long long first_kept = static_cast<long long>(std::floor(keep_from / sample_interval_)) - 2;
    if (first_kept - recent_start_ > 4096) {
        recent_.erase(recent_.begin(), recent_.begin() + (first_kept - recent_start_));
        recent_start_ = first_kept;
    }

    ++frame_;
    prepared_ = false;
}

}  // namespace sawrex

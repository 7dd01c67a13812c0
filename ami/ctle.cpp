// Front-end CTLE as an FIR at the sample interval
#include "ctle.h"

#include <algorithm>
#include <cmath>

namespace sawrex {

namespace {

constexpr double PI = 3.14159265358979323846;

// Response length in its slowest time constants, and the shortest span kept
constexpr double DECAY_CONSTANTS = 40.0;
constexpr double SHORTEST_SPAN = 1e-9;
constexpr long LONGEST_FILTER = 1L << 14;

// Images of the response folded into the band, each side
constexpr int IMAGES = 200;

// Slowest decay rate of the poles, in 1/s
double slowest_rate(const FrontEnd &fit) {
    double pole = 2 * PI * fit.pole_hz;
    double peak = 2 * PI * fit.peak_hz;
    double damping = 1.0 / (2.0 * fit.quality);
    double pair = damping >= 1.0 ? peak * (damping - std::sqrt(damping * damping - 1.0)) : peak * damping;
    return std::min(pole, pair);
}

}  // namespace

std::complex<double> front_end_response(const FrontEnd &fit, double frequency) {
    const std::complex<double> s(0.0, 2 * PI * frequency);
    double wz = 2 * PI * fit.zero_hz;
    double wp = 2 * PI * fit.pole_hz;
    double w0 = 2 * PI * fit.peak_hz;
    std::complex<double> pole = 1.0 + s / wp;
    return fit.gain * (1.0 + s / wz) / (pole * pole * (1.0 + s / (fit.quality * w0) + (s / w0) * (s / w0))) *
           std::exp(-s * fit.delay_s);
}

std::vector<double> design_taps(const FrontEnd &fit, double sample_interval) {
    // Size the span to the slowest pole and the delay
    double span = std::max(SHORTEST_SPAN, fit.delay_s + DECAY_CONSTANTS / slowest_rate(fit));
    long length = static_cast<long>(std::ceil(span / sample_interval)) + 1;
    if (length > LONGEST_FILTER)
        throw ParameterError("the sample interval is too short for the CTLE's span");
    long points = 256;
    while (points < 2 * length)
        points *= 2;

    // Sample the triangle-hold response on the DFT grid, folding its images into the band
    long half = points / 2;
    double rate = 1.0 / sample_interval;
    std::vector<std::complex<double>> response(half + 1);
    for (long m = 0; m <= half; ++m) {
        double base = m / (points * sample_interval);
        std::complex<double> sum = 0.0;
        for (int image = -IMAGES; image <= IMAGES; ++image) {
            double frequency = base + image * rate;
            double x = PI * frequency * sample_interval;
            double hold = x == 0.0 ? 1.0 : std::sin(x) / x;
            sum += front_end_response(fit, frequency) * hold * hold;
        }
        response[m] = sum;
    }
    response[half] = response[half].real();

    // Take the taps from the inverse DFT
    std::vector<double> taps(length);
    for (long n = 0; n < length; ++n) {
        double sum = response[0].real() + response[half].real() * ((n % 2) ? -1.0 : 1.0);
        for (long m = 1; m < half; ++m) {
            double angle = 2 * PI * static_cast<double>((m * n) % points) / points;
            sum += 2.0 * (response[m].real() * std::cos(angle) - response[m].imag() * std::sin(angle));
        }
        taps[n] = sum / points;
    }
    return taps;
}

Filter::Filter(std::vector<double> taps) : taps_(std::move(taps)), history_(taps_.size() - 1, 0.0) {}

void Filter::reset() { std::fill(history_.begin(), history_.end(), 0.0); }

void Filter::run(double *samples, long count) {
    const long order = static_cast<long>(taps_.size()) - 1;
    std::vector<double> line(history_);
    line.insert(line.end(), samples, samples + count);

    // Convolve with the taps, newest sample first
    for (long i = 0; i < count; ++i) {
        const double *newest = line.data() + i + order;
        double sum = 0.0;
        for (long k = 0; k <= order; ++k)
            sum += taps_[k] * newest[-k];
        samples[i] = sum;
    }

    // Keep the last inputs for the next block
    std::copy(line.end() - order, line.end(), history_.begin());
}

}  // namespace sawrex

// Front-end CTLE as an FIR at the sample interval
#pragma once

#include <complex>
#include <vector>

#include "parameters.h"

namespace sawrex {

std::complex<double> front_end_response(const FrontEnd &fit, double frequency);
std::vector<double> design_taps(const FrontEnd &fit, double sample_interval);

class Filter {
public:
    explicit Filter(std::vector<double> taps);

    // Filter a block in place; the last inputs are kept for the next block.
    void run(double *samples, long count);
    void reset();
    const std::vector<double> &taps() const { return taps_; }

private:
    std::vector<double> taps_;
    std::vector<double> history_;
};

}  // namespace sawrex

// AMI parameter strings
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace sawrex {

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Node {
    std::string name;
    std::vector<std::string> values;
    std::vector<Node> children;
};

// One front-end fit, in the form of model.link.front_end_form
struct FrontEnd {
    double gain = 0;
    double zero_hz = 0;
    double pole_hz = 0;
    double peak_hz = 0;
    double quality = 0;
    double delay_s = 0;
};

constexpr int BOOST_CODES = 8;

struct Settings {
    int boost = 4;
    int kp_shift = 6;
    int ki_shift = 13;
    int latency_cycles = 2;
    std::vector<FrontEnd> front_ends;
};

Node parse_tree(const std::string &text);
Settings read_settings(const std::string &text);

}  // namespace sawrex

// AMI parameter strings
#include "parameters.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace sawrex {

namespace {

const char *FRONT_END_FIELDS[] = {"gain", "zero_hz", "pole_hz", "peak_hz", "quality", "delay_s"};

class Reader {
public:
    explicit Reader(const std::string &text) : text_(text) {}

    Node node() {
        skip();
        if (!take('('))
            fail("a '(' was expected");
        Node result;
        result.name = atom();
        if (result.name.empty())
            fail("a name was expected after '('");
        for (;;) {
            skip();
            if (at_end())
                fail("the string ends inside (" + result.name);
            if (take(')'))
                return result;
            if (text_[position_] == '(')
                result.children.push_back(node());
            else
                result.values.push_back(atom());
        }
    }

    void finish() {
        skip();
        if (!at_end())
            fail("text follows the closing ')'");
    }

private:
    bool at_end() const { return position_ >= text_.size(); }

    void skip() {
        while (!at_end() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool take(char c) {
        if (!at_end() && text_[position_] == c) {
            ++position_;
            return true;
        }
        return false;
    }

    std::string atom() {
        skip();
        std::string word;
        if (take('"')) {
            while (!at_end() && text_[position_] != '"')
                word += text_[position_++];
            if (!take('"'))
                fail("a quoted string is not closed");
            return word;
        }
        while (!at_end()) {
            char c = text_[position_];
            if (std::isspace(static_cast<unsigned char>(c)) || c == '(' || c == ')')
                break;
            word += c;
            ++position_;
        }
        return word;
    }

    [[noreturn]] void fail(const std::string &what) const {
        throw ParameterError("parameter string: " + what + " at character " + std::to_string(position_));
    }

    const std::string &text_;
    std::size_t position_ = 0;
};

const std::string &single_value(const Node &leaf, const std::string &path) {
    if (leaf.values.size() != 1 || !leaf.children.empty())
        throw ParameterError("parameter " + path + " must hold exactly one value");
    return leaf.values[0];
}

double number(const Node &leaf, const std::string &path) {
    const std::string &word = single_value(leaf, path);
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw ParameterError("parameter " + path + " is not a number: '" + word + "'");
    return value;
}

int whole_number(const Node &leaf, const std::string &path, int lowest, int highest) {
    const std::string &word = single_value(leaf, path);
    char *end = nullptr;
    errno = 0;
    long value = std::strtol(word.c_str(), &end, 10);
    if (word.empty() || *end != '\0' || errno != 0)
        throw ParameterError("parameter " + path + " is not a whole number: '" + word + "'");
    if (value < lowest || value > highest)
        throw ParameterError("parameter " + path + " = " + word + " is outside " + std::to_string(lowest) +
                             " to " + std::to_string(highest));
    return static_cast<int>(value);
}

FrontEnd read_front_end(const Node &branch, const std::string &path) {
    if (!branch.values.empty())
        throw ParameterError(path + " must hold only its six fits");
    double fields[6];
    bool seen[6] = {false, false, false, false, false, false};
    for (const Node &leaf : branch.children) {
        int index = -1;
        for (int i = 0; i < 6; ++i)
            if (leaf.name == FRONT_END_FIELDS[i])
                index = i;
        std::string name = path + "." + leaf.name;
        if (index < 0)
            throw ParameterError("unknown parameter " + name);
        if (seen[index])
            throw ParameterError("parameter " + name + " is given twice");
        fields[index] = number(leaf, name);
        seen[index] = true;
    }
    for (int i = 0; i < 6; ++i)
        if (!seen[i])
            throw ParameterError(path + " lacks " + FRONT_END_FIELDS[i]);

    FrontEnd fit{fields[0], fields[1], fields[2], fields[3], fields[4], fields[5]};
    if (fit.gain <= 0)
        throw ParameterError(path + ".gain must be above 0");
    if (fit.zero_hz <= 0 || fit.pole_hz <= 0 || fit.peak_hz <= 0 || fit.quality <= 0)
        throw ParameterError(path + " needs frequencies and a quality above 0");
    if (fit.delay_s < 0 || fit.delay_s > 1e-9)
        throw ParameterError(path + ".delay_s must lie from 0 to 1 ns");
    return fit;
}

}  // namespace

Node parse_tree(const std::string &text) {
    Reader reader(text);
    Node root = reader.node();
    reader.finish();
    return root;
}

Settings read_settings(const std::string &text) {
    Node root = parse_tree(text);
    if (!root.values.empty())
        throw ParameterError("parameter string: the root holds a bare value");

    Settings settings;
    settings.front_ends.resize(BOOST_CODES);
    bool have_fit[BOOST_CODES] = {};
    bool have_table = false;
    for (const Node &node : root.children) {
        if (node.name == "boost")
            settings.boost = whole_number(node, "boost", 0, BOOST_CODES - 1);
        else if (node.name == "kp_shift")
            settings.kp_shift = whole_number(node, "kp_shift", 0, 15);
        else if (node.name == "ki_shift")
            settings.ki_shift = whole_number(node, "ki_shift", 0, 15);
        else if (node.name == "latency_cycles")
            settings.latency_cycles = whole_number(node, "latency_cycles", 0, 64);
        else if (node.name == "ctle") {
            if (!node.values.empty())
                throw ParameterError("ctle must hold only its boost codes");
            have_table = true;
            for (const Node &branch : node.children) {
                int code = -1;
                for (int i = 0; i < BOOST_CODES; ++i)
                    if (branch.name == "boost_" + std::to_string(i))
                        code = i;
                if (code < 0)
                    throw ParameterError("unknown parameter ctle." + branch.name);
                if (have_fit[code])
                    throw ParameterError("ctle." + branch.name + " is given twice");
                settings.front_ends[code] = read_front_end(branch, "ctle." + branch.name);
                have_fit[code] = true;
            }
        } else
            throw ParameterError("unknown parameter " + node.name);
    }

    if (!have_table)
        throw ParameterError("the parameter string holds no ctle table");
    for (int i = 0; i < BOOST_CODES; ++i)
        if (!have_fit[i])
            throw ParameterError("the ctle table lacks boost_" + std::to_string(i));
    return settings;
}

}  // namespace sawrex

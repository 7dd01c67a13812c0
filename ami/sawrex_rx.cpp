// Sawrex receiver IBIS-AMI model
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "ctle.h"
#include "parameters.h"
#include "receiver.h"

namespace {

using sawrex::Filter;
using sawrex::ParameterError;
using sawrex::Receiver;
using sawrex::Settings;

struct Model {
    Settings settings;
    Filter filter;
    Receiver receiver;
    double sample_interval;
    double bit_time;
    std::string parameters_out;
    std::string message;

    Model(const Settings &chosen, std::vector<double> taps, double interval, double bit)
        : settings(chosen), filter(std::move(taps)), receiver(chosen, interval, bit),
          sample_interval(interval), bit_time(bit) {}
};

// Init's message when it fails, as no model is left to hold it
std::string failure;

std::string format(const char *pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    if (AMI_memory_handle)
        *AMI_memory_handle = nullptr;
    try {
        if (!AMI_parameters_in)
            throw ParameterError("no parameter string was given");
        if (!(sample_interval > 0) || !(bit_time > 0) || !std::isfinite(sample_interval) || !std::isfinite(bit_time))
            throw ParameterError("the sample interval and the bit time must be above 0");
        if (sample_interval > bit_time / 2)
            throw ParameterError("the sample interval must be at most half a bit time");
        if (row_size < 0 || aggressors < 0 || (row_size > 0 && !impulse_matrix))
            throw ParameterError("the impulse matrix is missing or has a negative size");

        // Read the parameters and design the CTLE at the chosen boost
        Settings settings = sawrex::read_settings(AMI_parameters_in);
        const sawrex::FrontEnd &fit = settings.front_ends[settings.boost];
        std::vector<double> taps = sawrex::design_taps(fit, sample_interval);

        // Apply it to the through channel and every aggressor
        Filter init_filter(taps);
        for (long row = 0; row <= aggressors && row_size > 0; ++row) {
            init_filter.reset();
            init_filter.run(impulse_matrix + row * row_size, row_size);
        }

        Model *model = new Model(settings, taps, sample_interval, bit_time);
        model->parameters_out = "(sawrex_rx (boost " + std::to_string(settings.boost) + ")(ctle_taps " +
                                std::to_string(taps.size()) + "))";
        model->message = "Sawrex receiver: boost " + std::to_string(settings.boost) + ", kp_shift " +
                         std::to_string(settings.kp_shift) + ", ki_shift " + std::to_string(settings.ki_shift) +
                         ", latency " + std::to_string(settings.latency_cycles) + " CLK250 cycles, CTLE of " +
                         std::to_string(taps.size()) + " taps at " + format("%.4g", sample_interval * 1e12) + " ps";
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
        if (msg)
            *msg = const_cast<char *>(model->message.c_str());
        if (AMI_memory_handle)
            *AMI_memory_handle = model;
        else
            delete model;
        return 1;
    } catch (const std::exception &error) {
        failure = std::string("Sawrex receiver: AMI_Init failed: ") + error.what();
        if (msg)
            *msg = const_cast<char *>(failure.c_str());
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>("(sawrex_rx )");
        return 0;
    }
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory) {
    Model *model = static_cast<Model *>(AMI_memory);
    if (!model || wave_size < 0 || (wave_size > 0 && !wave))
        return 0;
    try {
        // Equalise, then let the samplers and the loop read the CTLE output
        model->filter.run(wave, wave_size);
        model->receiver.take(wave, wave_size);

        // Hand back at most one clock time a bit of this call, then the -1 that ends them
        long bits = static_cast<long>(std::floor(wave_size * model->sample_interval / model->bit_time + 1e-9));
        // Fill the rest of the bits' places with -1 too, so that no stale time is read.
        if (clock_times) {
            long given = model->receiver.give_clock_times(clock_times, bits);
            for (long i = given; i <= bits; ++i)
                clock_times[i] = -1.0;
        }

        model->parameters_out = "(sawrex_rx (code " + std::to_string(model->receiver.code()) + ")(frequency_codes " +
                                format("%.6f", model->receiver.frequency() / 65536.0) + ")(frames " +
                                std::to_string(model->receiver.frames()) + ")(calls_up " +
                                std::to_string(model->receiver.calls_up()) + ")(calls_down " +
                                std::to_string(model->receiver.calls_down()) + ")(call_words";
        for (int word : model->receiver.new_call_words())
            model->parameters_out += " " + std::to_string(word);
        model->parameters_out += "))";
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
        return 1;
    } catch (const std::exception &error) {
        model->message = std::string("Sawrex receiver: AMI_GetWave failed: ") + error.what();
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>(model->message.c_str());
        return 0;
    }
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}  // extern "C"

// Loop filter alone on a sequence of word balances, for the tests
extern "C" long sawrex_loop_filter(int kp_shift, int ki_shift, const int *balances, long count, int *codes,
                                   int *frequencies) {
    if (kp_shift < 0 || kp_shift > 15 || ki_shift < 0 || ki_shift > 15 || count < 0)
        return 0;
    sawrex::LoopFilter filter(kp_shift, ki_shift);
    for (long i = 0; i < count; ++i) {
        if (balances[i] < -32 || balances[i] > 32)
            return 0;
        filter.step(balances[i]);
        codes[i] = filter.code();
        frequencies[i] = filter.frequency();
    }
    return 1;
}

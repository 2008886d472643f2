// ============================================================================
// pamdrv13_tx.cpp  IBIS-AMI transmitter, trimmed PAM4 levels and FFE
// ============================================================================

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <string>
#include <vector>

#include "corners.h"

namespace {

using pamdrv13::Corner;
using pamdrv13::CORNERS;

const char *const MODEL_NAME     = "pamdrv13_tx";
const char *const DEFAULT_CORNER = "typical";
constexpr int     TAPS           = 4;

// pre, main, post and post2, in order of latency
constexpr int TAP_SLICES[TAPS] = {pamdrv13::PRE_SLICES, pamdrv13::MAIN_SLICES, pamdrv13::POST_SLICES,
                                  pamdrv13::POST2_SLICES};

// ----------------------------------------------------------------------------
// Model state
// ----------------------------------------------------------------------------

struct Model {
    const Corner       *corner = nullptr;
    long                samples_per_bit = 0;
    double              weights[TAPS] = {};
    std::vector<double> history;
    long                head = 0;
    bool                started = false;
    std::string         parameters_out;
    std::string         message;
};

// AMI_Init can fail before a model exists, and its message must outlive the
// call, so a failed init leaves the text here.
std::string failure_message;

// ----------------------------------------------------------------------------
// Parameter string
// ----------------------------------------------------------------------------

// The string is a tree of (name value) branches. Tokens are "(", ")" and
// atoms, an atom being a quoted string or a bare word.
bool tokenize(const std::string &text, std::vector<std::string> &tokens, std::string &error)
{
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            tokens.emplace_back(1, c);
            ++i;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string::npos) {
                error = "unterminated string in the parameters";
                return false;
            }
            tokens.push_back(text.substr(i + 1, end - i - 1));
            i = end + 1;
        } else {
            size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))
                   && text[end] != '(' && text[end] != ')')
                ++end;
            tokens.push_back(text.substr(i, end - i));
            i = end;
        }
    }
    return true;
}

// Value of the first (name value) branch, empty when the string has none.
bool find_parameter(const std::string &text, const std::string &name, std::string &value,
                    std::string &error)
{
    std::vector<std::string> tokens;
    if (!tokenize(text, tokens, error))
        return false;

    int depth = 0;
    for (const std::string &token : tokens) {
        if (token == "(")
            ++depth;
        else if (token == ")")
            --depth;
        if (depth < 0) {
            error = "unbalanced parentheses in the parameters";
            return false;
        }
    }
    if (depth != 0) {
        error = "unbalanced parentheses in the parameters";
        return false;
    }

    for (size_t k = 0; k + 1 < tokens.size(); ++k) {
        if (tokens[k] != "(" || tokens[k + 1] != name)
            continue;
        if (k + 3 >= tokens.size() || tokens[k + 2] == "(" || tokens[k + 2] == ")" || tokens[k + 3] != ")") {
            error = "parameter " + name + " needs exactly one value";
            return false;
        }
        value = tokens[k + 2];
        return true;
    }
    value.clear();
    return true;
}

const Corner *find_corner(const std::string &name)
{
    for (const Corner &corner : CORNERS)
        if (name == corner.name)
            return &corner;
    return nullptr;
}

std::string corner_names()
{
    std::string names;
    for (const Corner &corner : CORNERS)
        names += std::string(names.empty() ? "" : ", ") + corner.name;
    return names;
}

// ----------------------------------------------------------------------------
// Levels and taps
// ----------------------------------------------------------------------------

// Ideal input levels are -1/2, -1/6, 1/6 and 1/2. A sample takes the symbol
// of the nearest one.
int symbol_of(double sample)
{
    if (sample < -1.0 / 3.0)
        return 0;
    if (sample < 0.0)
        return 1;
    if (sample < 1.0 / 3.0)
        return 2;
    return 3;
}

double trimmed_level(const Model &model, double sample)
{
    return model.corner->levels[symbol_of(sample)];
}

// y[n] = pre x[n] + main x[n - bit] + post x[n - 2 bit] + post2 x[n - 3 bit],
// so the pre-cursor tap costs one bit of latency. delayed[k] is x[n - k bit].
double ffe(const Model &model, const double (&delayed)[TAPS])
{
    double sum = 0.0;
    for (int k = 0; k < TAPS; ++k)
        sum += model.weights[k] * delayed[k];
    return sum;
}

}  // namespace

// ============================================================================
// AMI entry points
// ============================================================================

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
              void **AMI_memory_handle, char **msg)
{
    (void) aggressors;
    *AMI_memory_handle = nullptr;
    *AMI_parameters_out = nullptr;

    auto fail = [&](const std::string &text) {
        failure_message = std::string(MODEL_NAME) + " error: " + text;
        *msg = const_cast<char *>(failure_message.c_str());
        return 0L;
    };

    // corner
    std::string name;
    std::string error;
    if (!find_parameter(AMI_parameters_in ? AMI_parameters_in : "", "corner", name, error))
        return fail(error);
    if (name.empty())
        name = DEFAULT_CORNER;
    const Corner *corner = find_corner(name);
    if (!corner)
        return fail("unknown corner '" + name + "', the corners are " + corner_names());

    // bit time in samples
    if (!(sample_interval > 0.0) || !(bit_time > 0.0) || row_size < 1)
        return fail("sample interval, bit time and row size must be positive");
    double ratio = bit_time / sample_interval;
    long samples_per_bit = std::lround(ratio);
    if (samples_per_bit < 1 || std::fabs(ratio - samples_per_bit) > 1e-6 * ratio)
        return fail("the bit time must be a whole number of sample intervals");

    Model *model = new Model;
    model->corner = corner;
    model->samples_per_bit = samples_per_bit;
    for (int k = 0; k < TAPS; ++k)
        model->weights[k] = double(TAP_SLICES[k]) / pamdrv13::SLICES;
    model->history.assign((TAPS - 1) * samples_per_bit, 0.0);

    // FFE on the victim's impulse response, in place
    std::vector<double> impulse(impulse_matrix, impulse_matrix + row_size);
    for (long n = 0; n < row_size; ++n) {
        double delayed[TAPS];
        for (int k = 0; k < TAPS; ++k) {
            long back = n - k * samples_per_bit;
            delayed[k] = back >= 0 ? impulse[back] : 0.0;
        }
        impulse_matrix[n] = ffe(*model, delayed);
    }

    char text[256];
    std::snprintf(text, sizeof text, "(%s (corner \"%s\") (trim_code %d))", MODEL_NAME, corner->name,
                  corner->trim_code);
    model->parameters_out = text;
    std::snprintf(text, sizeof text,
                  "%s: corner %s, trim code %d, taps %+d %+d %+d %+d of %d slices, levels %+.4f %+.4f %+.4f %+.4f",
                  MODEL_NAME, corner->name, corner->trim_code, pamdrv13::PRE_SLICES, pamdrv13::MAIN_SLICES,
                  pamdrv13::POST_SLICES, pamdrv13::POST2_SLICES, pamdrv13::SLICES, corner->levels[0],
                  corner->levels[1], corner->levels[2], corner->levels[3]);
    model->message = text;

    *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    *msg = const_cast<char *>(model->message.c_str());
    *AMI_memory_handle = model;
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory_handle)
{
    (void) clock_times;
    Model *model = static_cast<Model *>(AMI_memory_handle);
    if (!model || wave_size < 0)
        return 0;
    *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());

    // The first call holds its first level as the history, so a record
    // starts settled instead of from zero.
    const long bit = model->samples_per_bit;
    const long size = (TAPS - 1) * bit;
    if (!model->started && wave_size > 0) {
        model->history.assign(size, trimmed_level(*model, wave[0]));
        model->started = true;
    }

    // history rings the last three bits of levels, head at the oldest
    for (long n = 0; n < wave_size; ++n) {
        double delayed[TAPS];
        delayed[0] = trimmed_level(*model, wave[n]);
        for (int k = 1; k < TAPS; ++k)
            delayed[k] = model->history[(model->head + size - k * bit) % size];
        wave[n] = ffe(*model, delayed);
        model->history[model->head] = delayed[0];
        model->head = (model->head + 1) % size;
    }
    return 1;
}

long AMI_Close(void *AMI_memory_handle)
{
    delete static_cast<Model *>(AMI_memory_handle);
    return 1;
}

}  // extern "C"

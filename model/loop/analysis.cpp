// Loop response and jitter analysis
#include "loop/analysis.hpp"

#include "loop/loop_model.hpp"

#include <algorithm>
#include <cmath>

namespace rinwin {

namespace {

constexpr double pi = 3.14159265358979323846;

// In-place radix-2 FFT
void fft(std::vector<std::complex<double>>& data)
{
    size_t n = data.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        std::complex<double> step = std::polar(1.0, -2.0 * pi / double(length));
        for (size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1.0;
            for (size_t k = 0; k < length / 2; ++k) {
                std::complex<double> even = data[start + k];
                std::complex<double> odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= step;
            }
        }
    }
}

} // namespace

std::complex<double> tone(const std::vector<double>& samples, double cycles_per_sample)
{
    if (samples.empty()) throw ModelError("no samples for the tone");
    std::complex<double> sum = 0.0;
    for (size_t i = 0; i < samples.size(); ++i)
        sum += samples[i] * std::polar(1.0, -2.0 * pi * cycles_per_sample * double(i));
    return 2.0 * sum / double(samples.size());
}

double band_rms(const std::vector<double>& samples, double sample_hz, double low_hz, double high_hz)
{
    size_t n = 1;
    while (n * 2 <= samples.size()) n *= 2;
    if (n < 64) throw ModelError("too few samples for a spectrum");
    if (!(high_hz > low_hz) || high_hz > sample_hz / 2) throw ModelError("band outside the spectrum");

    // Remove the mean and the slope
    double sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (size_t i = 0; i < n; ++i) {
        sum_x += double(i);
        sum_y += samples[i];
        sum_xx += double(i) * double(i);
        sum_xy += double(i) * samples[i];
    }
    double slope = (n * sum_xy - sum_x * sum_y) / (n * sum_xx - sum_x * sum_x);
    double intercept = (sum_y - slope * sum_x) / double(n);

    // Window and transform
    std::vector<std::complex<double>> data(n);
    double window_power = 0;
    for (size_t i = 0; i < n; ++i) {
        double w = 0.5 - 0.5 * std::cos(2.0 * pi * double(i) / double(n));
        window_power += w * w;
        data[i] = w * (samples[i] - intercept - slope * double(i));
    }
    fft(data);

    // Sum the one-sided power in the band
    double bin_hz = sample_hz / double(n);
    double power = 0;
    for (size_t k = 1; k < n / 2; ++k) {
        double f = k * bin_hz;
        if (f < low_hz || f > high_hz) continue;
        power += 2.0 * std::norm(data[k]) / window_power;
    }
    return std::sqrt(power / double(n));
}

Response response(const std::vector<double>& frequency_hz, const std::vector<double>& gain_db)
{
    if (frequency_hz.size() != gain_db.size() || frequency_hz.size() < 2)
        throw ModelError("the transfer needs at least two points");
    for (size_t i = 1; i < frequency_hz.size(); ++i)
        if (!(frequency_hz[i] > frequency_hz[i - 1])) throw ModelError("transfer frequencies must rise");
    if (gain_db.front() < -3.0) throw ModelError("the transfer is already below -3 dB at its lowest frequency");

    Response result{0.0, greatest(gain_db)};
    size_t peak = size_t(std::max_element(gain_db.begin(), gain_db.end()) - gain_db.begin());
    for (size_t i = peak + 1; i < gain_db.size(); ++i) {
        if (gain_db[i] >= -3.0) continue;
        double fraction = (gain_db[i - 1] + 3.0) / (gain_db[i - 1] - gain_db[i]);
        result.bandwidth_hz = std::exp(std::log(frequency_hz[i - 1]) +
                                       fraction * (std::log(frequency_hz[i]) - std::log(frequency_hz[i - 1])));
        return result;
    }
    throw ModelError("the transfer never falls below -3 dB in the measured range");
}

size_t index_of_least(const std::vector<double>& values)
{
    if (values.empty()) throw ModelError("no values to pick the least of");
    return size_t(std::min_element(values.begin(), values.end()) - values.begin());
}

size_t index_of_greatest(const std::vector<double>& values)
{
    if (values.empty()) throw ModelError("no values to pick the greatest of");
    return size_t(std::max_element(values.begin(), values.end()) - values.begin());
}

double least(const std::vector<double>& values)
{
    return values[index_of_least(values)];
}

double greatest(const std::vector<double>& values)
{
    return values[index_of_greatest(values)];
}

} // namespace rinwin

// Loop response and jitter analysis
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace rinwin {

// Complex amplitude of a tone at a frequency given in cycles a sample
std::complex<double> tone(const std::vector<double>& samples, double cycles_per_sample);

// RMS of a record within a frequency band, from a Hann-windowed FFT
double band_rms(const std::vector<double>& samples, double sample_hz, double low_hz, double high_hz);

// -3 dB bandwidth and peaking of a measured transfer
struct Response {
    double bandwidth_hz;
    double peaking_db;
};
Response response(const std::vector<double>& frequency_hz, const std::vector<double>& gain_db);

// Smallest and largest of a set and where they are, refusing an empty set
size_t index_of_least(const std::vector<double>& values);
size_t index_of_greatest(const std::vector<double>& values);
double least(const std::vector<double>& values);
double greatest(const std::vector<double>& values);

} // namespace rinwin

// Loop model analysis tests
#include "test_loop_check.hpp"

#include "loop/analysis.hpp"

#include <cmath>

using namespace rinwin;

int main()
{
    const double pi = 3.14159265358979323846;

    check::section("tone");
    std::vector<double> sine(1000), cosine(1000), doubled(1000);
    for (size_t i = 0; i < sine.size(); ++i) {
        sine[i] = 2.5 * std::sin(2 * pi * 0.01 * i);
        cosine[i] = 2.5 * std::cos(2 * pi * 0.01 * i);
        doubled[i] = 2 * sine[i];
    }
    check::near(std::abs(tone(sine, 0.01)), 2.5, 1e-9, "sine amplitude");
    check::near(std::abs(tone(cosine, 0.01)), 2.5, 1e-9, "cosine amplitude");
    check::near(std::abs(tone(doubled, 0.01)), 5.0, 1e-9, "doubled amplitude");
    check::near(std::abs(tone(sine, 0.02)), 0.0, 1e-9, "nothing at another bin");

    // One unit of sine at 1 MHz, sampled at 250 MHz on a whole bin
    check::section("band rms");
    std::vector<double> record(1 << 15);
    double bin = 250e6 / record.size();
    double hz = std::round(1e6 / bin) * bin;
    for (size_t i = 0; i < record.size(); ++i) record[i] = std::sin(2 * pi * hz * i / 250e6) + 3.0 + 1e-4 * i;
    check::near(band_rms(record, 250e6, 1e4, 1e8), std::sqrt(0.5), 0.01, "sine in band, offset and slope removed");
    check::near(band_rms(record, 250e6, 2e6, 1e8), 0.0, 0.01, "sine below the band");
    check::model_fails([&] { band_rms(std::vector<double>(10, 0.0), 250e6, 1e4, 1e8); }, "too short a record");
    check::model_fails([&] { band_rms(record, 250e6, 1e4, 2e8); }, "band past Nyquist");

    check::section("response");
    Response result = response({1e6, 2e6, 4e6, 6e6, 8e6}, {0.0, 1.0, 1.5, -6.0, -10.0});
    check::near(result.bandwidth_hz, 4e6 * std::pow(1.5, 0.6), 1.0, "crossing between 4 and 6 MHz");
    check::near(result.peaking_db, 1.5, 1e-12, "peaking");
    check::model_fails([&] { response({1e6, 2e6}, {-4.0, -6.0}); }, "below -3 dB from the start");
    check::model_fails([&] { response({1e6, 2e6}, {0.0, -1.0}); }, "never crosses -3 dB");
    check::model_fails([&] { response({2e6, 1e6}, {0.0, -6.0}); }, "falling frequencies");

    check::section("worst");
    check::near(least({3.2, 7.9}), 3.2, 0, "least, low first");
    check::near(least({7.9, 3.2}), 3.2, 0, "least, low last");
    check::near(greatest({3.2, 7.9}), 7.9, 0, "greatest, high last");
    check::near(greatest({7.9, 3.2}), 7.9, 0, "greatest, high first");
    check::expect(index_of_greatest({1.0, 4.4, 2.0}) == 1, "index of the greatest");
    check::expect(index_of_least({1.0, 4.4, 0.5}) == 2, "index of the least");
    check::model_fails([&] { least({}); }, "empty set");
    check::model_fails([&] { greatest({}); }, "empty set");

    return check::finish("loop analysis");
}

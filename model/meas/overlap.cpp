// DCO band overlap
#include "meas/overlap.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace meas {

namespace {

bool reaches(double low, double high, double range_low, double range_high)
{
    return low <= range_high && high >= range_low;
}

std::string band_name(int code)
{
    return "band " + std::to_string(code);
}

} // namespace

std::vector<Band> bands_from_table(const Table& table)
{
    std::vector<Band> bands;
    for (const auto& row : table) {
        if (row.size() != 3)
            throw Error("band row needs 3 fields");
        if (row[0] != std::floor(row[0]) || row[0] < 0.0 || row[0] > 1.0e6)
            throw Error("band code is not a non-negative integer: " + std::to_string(row[0]));
        bands.push_back({static_cast<int>(row[0]), row[1], row[2]});
    }
    return bands;
}

Overlap band_overlap(std::vector<Band> bands, double range_low_hz, double range_high_hz)
{
    if (!(range_low_hz < range_high_hz))
        throw Error("range low must be below range high");
    if (bands.size() < 2)
        throw Error("need at least two bands");

    // Order and validate bands
    std::sort(bands.begin(), bands.end(),
              [](const Band& a, const Band& b) { return a.code < b.code; });
    for (std::size_t i = 0; i < bands.size(); ++i) {
        const Band& band = bands[i];
        if (!(band.f_low_hz > 0.0))
            throw Error(band_name(band.code) + ": f_low must be positive");
        if (band.f_high_hz < band.f_low_hz)
            throw Error(band_name(band.code) + ": f_high below f_low");
        if (i == 0)
            continue;
        const Band& faster = bands[i - 1];
        if (band.code == faster.code)
            throw Error(band_name(band.code) + " appears twice");
        if (band.code != faster.code + 1)
            throw Error("gap in band codes between " + std::to_string(faster.code) + " and " +
                        std::to_string(band.code));

        // Reject a band that is not slower than the one before it, since reversed
        // bands would read as a large overlap and a negative step.
        if (!(band.f_low_hz < faster.f_low_hz))
            throw Error(band_name(band.code) + " is not slower than " + band_name(faster.code));
    }

    // Span all bands
    Overlap result;
    result.f_min_hz = std::numeric_limits<double>::infinity();
    result.f_max_hz = 0.0;
    for (const Band& band : bands) {
        result.f_min_hz = std::min(result.f_min_hz, band.f_low_hz);
        result.f_max_hz = std::max(result.f_max_hz, band.f_high_hz);
    }

    // Compare adjacent pairs in range
    bool any_pair = false;
    result.band_overlap_pct = std::numeric_limits<double>::infinity();
    result.band_step_max_pct = -std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i + 1 < bands.size(); ++i) {
        const Band& faster = bands[i];
        const Band& slower = bands[i + 1];
        const double low = std::min(faster.f_low_hz, slower.f_low_hz);
        const double high = std::max(faster.f_high_hz, slower.f_high_hz);
        if (!reaches(low, high, range_low_hz, range_high_hz))
            continue;
        any_pair = true;
        const double overlap = 100.0 * (slower.f_high_hz - faster.f_low_hz) / faster.f_low_hz;
        if (overlap < result.band_overlap_pct) {
            result.band_overlap_pct = overlap;
            result.band_overlap_worst_band = faster.code;
        }
        const double step = 100.0 * (faster.f_low_hz - slower.f_low_hz) / slower.f_low_hz;
        result.band_step_max_pct = std::max(result.band_step_max_pct, step);
    }
    if (!any_pair)
        throw Error("no adjacent band pair reaches into the frequency range");

    // Find the narrowest fine range in range
    bool any_band = false;
    result.fine_range_min_pct = std::numeric_limits<double>::infinity();
    for (const Band& band : bands) {
        if (!reaches(band.f_low_hz, band.f_high_hz, range_low_hz, range_high_hz))
            continue;
        any_band = true;
        const double fine = 100.0 * (band.f_high_hz - band.f_low_hz) / band.f_low_hz;
        result.fine_range_min_pct = std::min(result.fine_range_min_pct, fine);
    }
    if (!any_band)
        throw Error("no band reaches into the frequency range");
    return result;
}

} // namespace meas

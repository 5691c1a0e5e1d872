// Band overlap tests
#include "check.hpp"

#include "meas/overlap.hpp"

#include <algorithm>
#include <string>

namespace {

// Nine bands, 0 fastest, with unequal overlaps and the least one at band 4
std::vector<meas::Band> known_bands()
{
    return {
        {0, 7.20e9, 8.00e9}, {1, 6.20e9, 7.21e9}, {2, 5.60e9, 6.60e9},
        {3, 4.80e9, 5.80e9}, {4, 4.00e9, 4.95e9}, {5, 3.30e9, 4.10e9},
        {6, 2.70e9, 3.40e9}, {7, 2.20e9, 2.90e9}, {8, 1.80e9, 2.21e9},
    };
}

void check_known(const meas::Overlap& result, const std::string& order)
{
    using check::expect;
    using check::near;
    near(result.f_min_hz, 1.8e9, 1.0, order + ": f_min 1.8 GHz");
    near(result.f_max_hz, 8.0e9, 1.0, order + ": f_max 8.0 GHz");
    near(result.band_overlap_pct, 2.5, 1e-9, order + ": least overlap 2.5% in range");
    expect(result.band_overlap_worst_band == 4,
           order + ": worst pair is band 4, got " + std::to_string(result.band_overlap_worst_band));
    near(result.band_step_max_pct, 100.0 * 0.5 / 2.2, 1e-9, order + ": largest step 22.73% at band 6");
    near(result.fine_range_min_pct, 100.0 / 5.6, 1e-9, order + ": narrowest fine range 17.86% at band 2");
}

} // namespace

int main()
{
    using check::expect;
    using check::fails;
    using check::near;

    check::section("known table in three band orders");
    auto bands = known_bands();
    check_known(meas::band_overlap(bands), "ascending");
    std::reverse(bands.begin(), bands.end());
    check_known(meas::band_overlap(bands), "descending");
    std::rotate(bands.begin(), bands.begin() + 4, bands.end());
    std::swap(bands[1], bands[6]);
    check_known(meas::band_overlap(bands), "shuffled");

    check::section("range override");
    const auto low_range = meas::band_overlap(known_bands(), 1.5e9, 2.5e9);
    near(low_range.band_overlap_pct, 100.0 * 0.01 / 2.2, 1e-9, "1.5..2.5 GHz: least overlap 0.45%");
    expect(low_range.band_overlap_worst_band == 7, "1.5..2.5 GHz: worst pair is band 7, got " +
                                                       std::to_string(low_range.band_overlap_worst_band));
    near(low_range.fine_range_min_pct, 100.0 * 0.41 / 1.8, 1e-9, "1.5..2.5 GHz: narrowest fine range 22.78%");

    check::section("negative overlap is reported, not clipped");
    const std::vector<meas::Band> gapped{{0, 5.0e9, 6.0e9}, {1, 4.0e9, 4.9e9}};
    near(meas::band_overlap(gapped).band_overlap_pct, -2.0, 1e-9, "0.1 GHz hole reads -2%");

    check::section("table conversion");
    const meas::Table table{{1, 4.0e9, 5.0e9}, {0, 4.8e9, 6.0e9}};
    const auto converted = meas::bands_from_table(table);
    expect(converted.size() == 2 && converted[0].code == 1 && converted[1].f_high_hz == 6.0e9,
           "rows become bands in file order");
    fails([] { meas::bands_from_table({{0.5, 4.0e9, 5.0e9}}); }, "band code 0.5");
    fails([] { meas::bands_from_table({{-1, 4.0e9, 5.0e9}}); }, "band code -1");

    check::section("bad band tables must fail");
    auto duplicate = known_bands();
    duplicate.push_back({4, 4.00e9, 4.95e9});
    fails([&] { meas::band_overlap(duplicate); }, "duplicate band 4");
    auto gap = known_bands();
    gap.erase(gap.begin() + 3);
    fails([&] { meas::band_overlap(gap); }, "band 3 missing");
    auto inverted = known_bands();
    std::swap(inverted[2].f_low_hz, inverted[2].f_high_hz);
    fails([&] { meas::band_overlap(inverted); }, "band 2 with f_high below f_low");
    auto reversed = known_bands();
    for (auto& band : reversed)
        band.code = 8 - band.code;
    fails([&] { meas::band_overlap(reversed); }, "larger code faster");
    fails([] { meas::band_overlap(known_bands(), 10e9, 12e9); }, "no pair in 10..12 GHz");
    fails([] { meas::band_overlap({{0, 5.0e9, 6.0e9}}); }, "single band");
    fails([] { meas::band_overlap({{0, 6.5e9, 7.0e9}, {1, 2.0e9, 2.5e9}}); },
          "pair spans the range but no band reaches into it");
    fails([] { meas::band_overlap({{0, 0.0, 6.0e9}, {1, -1.0, 5.0e9}}); }, "zero f_low");

    return check::finish("meas_overlap");
}

// Reader tests
#include "check.hpp"

#include "meas/reader.hpp"

#include <sstream>

namespace {

meas::Waveform wave(const std::string& text)
{
    std::istringstream in(text);
    return meas::parse_wrdata(in, "inline");
}

meas::Table table(const std::string& text, std::size_t columns)
{
    std::istringstream in(text);
    return meas::parse_table(in, columns, "inline");
}

const std::string good_wave =
    " time            v(dco_tdc)      i(vdd)          \n"
    " 0.00000000e+00  1.00000000e-01 -2.00000000e-03 \n"
    " 1.00000000e-12  2.00000000e-01 -2.50000000e-03 \n"
    " 2.00000000e-12  3.00000000e-01 -3.00000000e-03 \n";

} // namespace

int main()
{
    using check::expect;
    using check::fails;
    using check::near;

    check::section("numbers");
    double value = 0.0;
    expect(meas::parse_number("1.5e-12", value) && value == 1.5e-12, "1.5e-12 parses");
    expect(meas::parse_number("-3", value) && value == -3.0, "-3 parses");
    expect(!meas::parse_number("1.5e-12x", value), "1.5e-12x is rejected");
    expect(!meas::parse_number("abc", value), "abc is rejected");
    expect(!meas::parse_number("", value), "empty token is rejected");
    expect(!meas::parse_number("nan", value), "nan is rejected");
    expect(!meas::parse_number("inf", value), "inf is rejected");

    check::section("wrdata columns and names");
    const auto w = wave(good_wave);
    expect(w.time().size() == 3, "three rows read");
    near(w.time()[2], 2e-12, 0.0, "time of row 3");
    near(w.signal("v(dco_tdc)")[1], 0.2, 0.0, "v(dco_tdc) by its ngspice name");
    near(w.signal("dco_tdc")[1], 0.2, 0.0, "dco_tdc without the v( ) wrapper");
    near(w.signal("V(DCO_TDC)")[2], 0.3, 0.0, "V(DCO_TDC) in upper case");
    near(w.signal("DCO_TDC")[0], 0.1, 0.0, "DCO_TDC bare in upper case");
    near(w.signal("i(vdd)")[2], -3.0e-3, 0.0, "i(vdd) branch current");
    expect(w.column_index("dco_tdc") == 1 && w.column_index("i(vdd)") == 2,
           "column indices 1 and 2");

    check::section("wrdata garbled input must fail");
    fails([&] { w.signal("v(dco_ref)"); }, "missing column v(dco_ref)");
    fails([] { meas::read_wrdata("/nonexistent/rinwin_wave.txt"); }, "missing file");
    fails([] { wave(""); }, "empty file");
    fails([] { wave("\n\n"); }, "blank file");
    fails([] { wave(" time v(a)\n"); }, "header without data rows");
    fails([] { wave(" time v(a)\n 0 0.1\n 1e-12 abc\n"); }, "text in a number field");
    fails([] { wave(" time v(a)\n 0 0.1\n 1e-12 nan\n"); }, "nan in a number field");
    fails([] { wave(" time v(a)\n 0 0.1\n 1e-12\n"); }, "row with too few columns");
    fails([] { wave(" time v(a)\n 0 0.1\n 1e-12 0.2 0.3\n"); }, "row with too many columns");
    fails([] { wave(" time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n"); }, "decreasing time");
    fails([] { wave(" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n"); }, "repeated time");
    fails([] { wave(" v(a) v(b)\n 0 0.1\n"); }, "first column not time");
    fails([] { wave(" time v(a) time v(b)\n 0 0.1 0 0.2\n"); },
          "second time column, written without wr_singlescale");
    fails([] { wave(" time\n 0\n 1e-12\n"); }, "no signal columns");
    fails([] { wave(" time v(a) V(A)\n 0 0.1 0.2\n").signal("a"); }, "ambiguous bare name");
    fails([] { wave(" time v(a) V(A)\n 0 0.1 0.2\n").signal("v(a)"); }, "duplicated column name");
    expect(wave(" time v(a) a\n 0 0.1 0.2\n").column_index("v(a)") == 1,
           "exact name wins over the bare match");

    check::section("tables");
    const auto t = table("# band f_low f_high\n0 5e9 6e9\n\n  # slower\n1 4e9 5.1e9\n", 3);
    expect(t.size() == 2, "two rows read past comments and blank lines");
    near(t[1][2], 5.1e9, 0.0, "row 2 column 3");
    fails([] { table("0 5e9\n", 3); }, "table row with too few columns");
    fails([] { table("0 5e9 6e9 7e9\n", 3); }, "table row with too many columns");
    fails([] { table("0 5e9 six\n", 3); }, "text in a table field");
    fails([] { table("0 5e9 6e9 # fast\n", 3); }, "trailing comment is not a number");
    fails([] { table("", 3); }, "empty table");
    fails([] { table("# only a comment\n", 3); }, "table with only comments");
    fails([] { meas::read_table("/nonexistent/rinwin_table.txt", 3); }, "missing table file");

    return check::finish("meas_reader");
}

// Unit test harness
#pragma once

#include "meas/reader.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace check {

inline int checks = 0;
inline int failures = 0;

inline void section(const std::string& title)
{
    std::printf("\n-- %s\n", title.c_str());
    std::fflush(stdout);
}

inline void expect(bool ok, const std::string& what)
{
    ++checks;
    if (!ok)
        ++failures;
    std::printf("%s  %s\n", ok ? "pass" : "FAIL", what.c_str());
    std::fflush(stdout);
}

inline bool close(double got, double want, double tolerance)
{
    return std::fabs(got - want) <= tolerance;
}

inline void near(double got, double want, double tolerance, const std::string& what)
{
    char detail[160];
    std::snprintf(detail, sizeof detail, " (got %.10g, want %.10g +- %.3g)", got, want, tolerance);
    expect(close(got, want, tolerance), what + detail);
}

template <class Body>
void fails(Body body, const std::string& what)
{
    std::string message = " (no error raised)";
    bool raised = false;
    try {
        body();
    } catch (const meas::Error& error) {
        raised = true;
        message = std::string(" -> ") + error.what();
    }
    expect(raised, what + message);
}

inline int finish(const char* area)
{
    std::printf("\n%s: %d checks, %d failed\n", area, checks, failures);
    return failures == 0 ? 0 : 1;
}

} // namespace check

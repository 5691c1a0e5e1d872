// Loop model divider and counter tests
#include "test_loop_check.hpp"

#include "loop/counter.hpp"

#include <cmath>
#include <set>

using namespace rinwin;

int main()
{
    // Divide by 4 from edge 0: rises on edges 1, 5, 9 and falls on 3, 7, 11
    check::section("divided edges");
    check::expect(divided_falls(0.0, 2048.0, 0.0, 4) == 512, "2048 DCO cycles give 512 falls");
    check::expect(divided_falls(0.5, 3.0, 0.0, 4) == 1, "the fall on edge 3 counts at its edge");
    check::expect(divided_falls(3.0, 6.9, 0.0, 4) == 0, "no fall between edges 3 and 7");
    check::expect(divided_falls(3.0, 7.0, 0.0, 4) == 1, "the fall on edge 7");
    check::expect(divided_falls(0.0, 10.0, 0.0, 2) == 5, "divide by 2 falls every second edge");
    check::expect(divided_falls(0.0, 20.0, 0.0, 8) == 2, "divide by 8 falls on 5 and 13");
    check::expect(divided_falls(100.0, 103.0, 100.0, 4) == 1, "origin moves the edges");
    check::expect(divided_falls(100.0, 102.9, 100.0, 4) == 0, "and nothing before them");

    check::section("divided level");
    check::expect(!divided_high(0.5, 0.0, 4), "low before the first edge");
    check::expect(divided_high(1.5, 0.0, 4), "high after edge 1");
    check::expect(divided_high(2.5, 0.0, 4), "high after edge 2");
    check::expect(!divided_high(3.5, 0.0, 4), "low after edge 3");
    check::expect(divided_high(5.5, 0.0, 4), "high again after edge 5");

    // A 128-cycle gate at 4.001 GHz spans 2048.512 DCO cycles, so the count
    // is 512 or 513 by gate phase, and at exactly 4 GHz always 512
    check::section("gate phase");
    std::set<long> fast, exact;
    for (int step = 0; step < 100; ++step) {
        double start = step / 100.0 * 4.0;
        fast.insert(divided_falls(start, start + 2048.512, 0.0, 4));
        exact.insert(divided_falls(start, start + 2048.0, 0.0, 4));
    }
    check::expect(fast == std::set<long>{512, 513}, "4.001 GHz counts 512 or 513");
    check::expect(exact == std::set<long>{512}, "4.000 GHz counts 512 at every phase");

    return check::finish("loop counter");
}

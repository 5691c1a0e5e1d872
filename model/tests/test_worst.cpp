// Worst-case pick tests
#include "check.hpp"

#include "meas/worst.hpp"

int main()
{
    using check::fails;
    using check::near;
    using meas::Pick;

    check::section("worst pick in both orders");
    near(meas::worst({3, 5}, Pick::max), 5, 0.0, "max of 3 5 is 5");
    near(meas::worst({5, 3}, Pick::max), 5, 0.0, "max of 5 3 is 5");
    near(meas::worst({3, 5}, Pick::min), 3, 0.0, "min of 3 5 is 3");
    near(meas::worst({5, 3}, Pick::min), 3, 0.0, "min of 5 3 is 3");
    near(meas::worst({-2, -7, -4}, Pick::max), -2, 0.0, "max of negatives is -2");
    near(meas::worst({-2, -7, -4}, Pick::min), -7, 0.0, "min of negatives is -7");
    near(meas::worst({1.25}, Pick::min), 1.25, 0.0, "single value is its own worst");

    check::section("worst with no values must fail");
    fails([] { meas::worst({}, Pick::max); }, "max of nothing");
    fails([] { meas::worst({}, Pick::min); }, "min of nothing");

    return check::finish("meas_worst");
}

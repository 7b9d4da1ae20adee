// =============================================================================
// test_table.cpp  Multilinear interpolation on and off the grid
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <vector>

#include "base/error.hpp"
#include "csm/table.hpp"

using isocsm::Error;
using isocsm::csm::Table;

namespace {

// Multilinear with distinct coefficients plus a term the grid cannot follow
double f2(double x, double y)
{
    return 1 + 2 * x + 3 * y + 5 * x * y + x * x * y * y;
}

double f3(double a, double b, double c)
{
    return 1 + 2 * a + 3 * b + 5 * c + 7 * a * b + 11 * b * c + 13 * a * c + 17 * a * b * c + a * a + b * b * c;
}

Table table2()
{
    const std::vector<double> x{0, 1, 3}, y{-1, 0, 2, 5};
    std::vector<double> values;
    for (double a : x)
        for (double b : y)
            values.push_back(f2(a, b));
    return Table({x, y}, values);
}

Table table3()
{
    const std::vector<double> a{0, 1, 2}, b{0, 0.5, 1.5}, c{-1, 1, 2};
    std::vector<double> values;
    for (double p : a)
        for (double q : b)
            for (double r : c)
                values.push_back(f3(p, q, r));
    return Table({a, b, c}, values);
}

// Squares and a cube that no cell follows, with coefficients chosen so that
// no two grid values agree
double f4(double a, double b, double c, double d)
{
    return 1.1 + 2.3 * a + 3.7 * b + 5.3 * c + 7.1 * d + 11.3 * a * b + 13.7 * c * d + 17.9 * a * b * c * d + a * a +
           b * b * c + 0.5 * d * d * d + 0.3 * a * c * c;
}

// Axis a uniform, b and d with unequal steps, c with four points
const std::vector<std::vector<double>> grid4{{0, 1, 2}, {-1, 0, 1.5}, {0, 0.5, 1, 1.5}, {1, 2, 4}};

Table table4()
{
    std::vector<double> values;
    for (double a : grid4[0])
        for (double b : grid4[1])
            for (double c : grid4[2])
                for (double d : grid4[3])
                    values.push_back(f4(a, b, c, d));
    return Table(grid4, values);
}

// Weight of grid point k at x and its slope: the hat of k, with the first
// and last interval extended past the ends of the axis
struct Hat {
    double weight = 0;
    double slope = 0;
};

Hat hat(const std::vector<double>& axis, std::size_t k, double x)
{
    std::size_t i = 0;
    while (i + 2 < axis.size() && x >= axis[i + 1])
        ++i;
    const double width = axis[i + 1] - axis[i];
    const double t = (x - axis[i]) / width;
    if (k == i)
        return {1 - t, -1 / width};
    if (k == i + 1)
        return {t, 1 / width};
    return {};
}

// Sum over every grid point of its value times the product of its hats
double hat_sum(const std::vector<double>& point, std::vector<double>& gradient)
{
    double value = 0;
    gradient.assign(4, 0.0);
    for (std::size_t i = 0; i < grid4[0].size(); ++i)
        for (std::size_t j = 0; j < grid4[1].size(); ++j)
            for (std::size_t k = 0; k < grid4[2].size(); ++k)
                for (std::size_t l = 0; l < grid4[3].size(); ++l) {
                    const Hat h[4] = {hat(grid4[0], i, point[0]), hat(grid4[1], j, point[1]),
                                      hat(grid4[2], k, point[2]), hat(grid4[3], l, point[3])};
                    const double corner = f4(grid4[0][i], grid4[1][j], grid4[2][k], grid4[3][l]);
                    value += corner * h[0].weight * h[1].weight * h[2].weight * h[3].weight;
                    for (std::size_t a = 0; a < 4; ++a) {
                        double product = h[a].slope;
                        for (std::size_t b = 0; b < 4; ++b)
                            if (b != a)
                                product *= h[b].weight;
                        gradient[a] += corner * product;
                    }
                }
    return value;
}

void expect_point(const Table& table, std::vector<double> point, double value, std::vector<double> gradient)
{
    std::vector<double> got;
    const double result = table.value(point, &got);
    EXPECT_NEAR(result, value, 1e-12 * std::max(1.0, std::abs(value)));
    ASSERT_EQ(got.size(), gradient.size());
    for (std::size_t a = 0; a < gradient.size(); ++a)
        EXPECT_NEAR(got[a], gradient[a], 1e-12 * std::max(1.0, std::abs(gradient[a]))) << "axis " << a;
}

}  // namespace

// -----------------------------------------------------------------------------
// Two axes
// -----------------------------------------------------------------------------

TEST(Table, TwoAxesOffTheGrid)
{
    const Table table = table2();

    // cell x 0..1, y 0..2, where f2 itself is 7.75
    expect_point(table, {0.5, 1.0}, 8.5, {9.0, 6.5});

    // last interval of both axes
    expect_point(table, {2.0, 3.5}, 123.0, {77.5, 48.0});
}

TEST(Table, TwoAxesGridLineTakesUpperInterval)
{
    const Table table = table2();

    // x = 1 is interior, so x 1..3 holds the point (the lower interval gives 9)
    expect_point(table, {1.0, 1.0}, 13.0, {15.0, 10.0});

    // the last grid point takes the last interval
    expect_point(table, {3.0, 5.0}, 322.0, {127.0, 81.0});
}

TEST(Table, TwoAxesOutsideExtendsLastInterval)
{
    const Table table = table2();

    // x past the top, y below the bottom
    expect_point(table, {4.0, -2.0}, -11.0, {0.0, 10.0});

    // y past the top
    expect_point(table, {0.5, 6.0}, 51.0, {64.0, 9.0});

    const double inside[2] = {3.0, 5.0};
    const double above[2] = {3.0, 5.0000001};
    const double below[2] = {-1e-12, 0.0};
    const double nan[2] = {std::nan(""), 0.0};
    EXPECT_TRUE(table.inside(inside));
    EXPECT_FALSE(table.inside(above));
    EXPECT_FALSE(table.inside(below));
    EXPECT_FALSE(table.inside(nan));
}

// -----------------------------------------------------------------------------
// Three axes
// -----------------------------------------------------------------------------

TEST(Table, ThreeAxesOffTheGrid)
{
    const Table table = table3();
    expect_point(table, {0.5, 1.0, 0.0}, 9.0, {10.0, 6.5, 32.25});

    // last interval of every axis
    expect_point(table, {1.5, 1.0, 1.5}, 113.375, {57.0, 71.25, 62.25});
}

TEST(Table, ThreeAxesGridLinesAndOutside)
{
    const Table table = table3();

    // interior grid line on a and b, c inside its first cell
    expect_point(table, {1.0, 0.5, 1.0}, 41.25, {30.0, 40.0, 32.25});

    // a past the top, b below the bottom, c past the top
    expect_point(table, {2.5, -0.5, 3.0}, 32.75, {15.0, 182.5, 10.5});
}

TEST(Table, GridValuesAndRawPointers)
{
    const Table table = table3();
    EXPECT_EQ(table.at({2, 1, 0}), f3(2, 0.5, -1));

    const double point[3] = {1.5, 1.0, 1.5};
    double gradient[3] = {0, 0, 0};
    EXPECT_NEAR(table.value(point, gradient), 113.375, 1e-12 * 113.375);
    EXPECT_NEAR(gradient[2], 62.25, 1e-12 * 62.25);
    EXPECT_NEAR(table.value(point), 113.375, 1e-12 * 113.375);
}

// -----------------------------------------------------------------------------
// Four axes
// -----------------------------------------------------------------------------

TEST(Table, FourAxesCornersAllDiffer)
{
    auto values = table4().values();
    std::sort(values.begin(), values.end());
    EXPECT_EQ(std::adjacent_find(values.begin(), values.end()), values.end());
}

TEST(Table, FourAxesOffTheGrid)
{
    const Table table = table4();
    for (const std::vector<double>& point :
         {std::vector<double>{0.5, -0.25, 0.75, 1.5}, std::vector<double>{1.25, 0.6, 0.2, 2.5}}) {
        std::vector<double> gradient;
        const double value = hat_sum(point, gradient);
        expect_point(table, point, value, gradient);
    }
}

TEST(Table, FourAxesLastIntervalOfEveryAxis)
{
    const Table table = table4();
    const std::vector<double> point{1.7, 0.9, 1.2, 3.1};
    std::vector<double> gradient;
    const double value = hat_sum(point, gradient);
    expect_point(table, point, value, gradient);

    // By hand: the multilinear terms are exact, and a^2, b^2, c^2 and d^3
    // are linear across the cell (a 1..2, b 0..1.5, c 1..1.5, d 2..4)
    const double a = 1.7, b = 0.9, c = 1.2, d = 3.1;
    const double multilinear =
        1.1 + 2.3 * a + 3.7 * b + 5.3 * c + 7.1 * d + 11.3 * a * b + 13.7 * c * d + 17.9 * a * b * c * d;
    const double a2 = 1 + 0.7 * 3, b2 = 0.6 * 2.25, c2 = 1 + 0.4 * 1.25, d3 = 8 + 0.55 * 56;
    EXPECT_NEAR(value, multilinear + a2 + b2 * c + 0.5 * d3 + 0.3 * a * c2, 1e-12 * value);
}

TEST(Table, FourAxesOutsideExtendsTheEdgeIntervals)
{
    // a past the top, b below the bottom, c inside, d past the top
    const Table table = table4();
    const std::vector<double> point{2.5, -1.5, 0.25, 5.0};
    std::vector<double> gradient;
    const double value = hat_sum(point, gradient);
    expect_point(table, point, value, gradient);
    EXPECT_FALSE(table.inside(point.data()));
}

// -----------------------------------------------------------------------------
// Bad tables
// -----------------------------------------------------------------------------

TEST(Table, RejectsBadInput)
{
    EXPECT_THROW(Table({}, {}), Error);
    EXPECT_THROW(Table({{0.0}}, {1.0}), Error);
    EXPECT_THROW(Table({{0.0, 0.0}}, {1.0, 2.0}), Error);
    EXPECT_THROW(Table({{1.0, 0.0}}, {1.0, 2.0}), Error);
    EXPECT_THROW(Table({{0.0, 1.0}}, {1.0}), Error);
    EXPECT_THROW(Table({{0.0, 1.0}}, {1.0, std::nan("")}), Error);
    EXPECT_THROW(Table({{0.0, std::nan("")}}, {1.0, 2.0}), Error);

    const Table table = table2();
    EXPECT_THROW(table.value(std::vector<double>{1.0}), Error);
    EXPECT_THROW(table.at({3, 0}), Error);
    EXPECT_THROW(Table().value(std::vector<double>{}), Error);
}

TEST(Table, UniformAxis)
{
    const auto axis = Table::uniform(-0.175, 0.875, 46);
    ASSERT_EQ(axis.size(), 46u);
    EXPECT_EQ(axis.front(), -0.175);
    EXPECT_EQ(axis.back(), 0.875);
    EXPECT_NEAR(axis[1] - axis[0], 0.7 / 30, 1e-15);
    EXPECT_THROW(Table::uniform(0, 1, 1), Error);
    EXPECT_THROW(Table::uniform(1, 1, 5), Error);
}

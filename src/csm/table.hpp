// =============================================================================
// table.hpp  Regular grid tables with multilinear interpolation
// =============================================================================
#pragma once

#include <cstddef>
#include <vector>

namespace isocsm::csm {

// Values are stored with the last axis varying fastest. Every axis is
// strictly increasing with at least two points, and every value is finite.
class Table {
public:
    static constexpr std::size_t max_dimensions = 8;

    Table() = default;
    Table(std::vector<std::vector<double>> axes, std::vector<double> values);

    std::size_t dimensions() const { return axes_.size(); }
    const std::vector<std::vector<double>>& axes() const { return axes_; }
    const std::vector<double>& values() const { return values_; }
    double at(const std::vector<std::size_t>& index) const;

    // Interval rule: index i such that axis[i] <= x < axis[i+1]; a point on an
    // interior grid line takes the upper interval, the last grid point the
    // last interval. Outside the axis the first or last interval is extended
    // linearly. gradient, when given, receives the partial derivatives of the
    // interval that holds the point.
    double value(const double* point, double* gradient = nullptr) const;
    double value(const std::vector<double>& point, std::vector<double>* gradient = nullptr) const;

    bool inside(const double* point) const;

    // Uniform axis of count points from low to high
    static std::vector<double> uniform(double low, double high, std::size_t count);

private:
    std::vector<std::vector<double>> axes_;
    std::vector<double> values_;
    std::vector<std::size_t> strides_;
    std::vector<double> inverse_step_;  // 1/step of a uniform axis, 0 for others
    std::vector<std::vector<double>> inverse_width_;
};

}  // namespace isocsm::csm

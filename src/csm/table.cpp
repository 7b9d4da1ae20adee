// =============================================================================
// table.cpp  Regular grid tables with multilinear interpolation
// =============================================================================
#include "csm/table.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "base/error.hpp"

namespace isocsm::csm {

Table::Table(std::vector<std::vector<double>> axes, std::vector<double> values)
    : axes_(std::move(axes)), values_(std::move(values))
{
    if (axes_.empty())
        throw Error("table has no axis");

    std::size_t count = 1;
    for (std::size_t a = 0; a < axes_.size(); ++a) {
        const auto& axis = axes_[a];
        if (axis.size() < 2)
            throw Error("table axis " + std::to_string(a) + " has fewer than two points");
        for (std::size_t k = 0; k < axis.size(); ++k) {
            if (!std::isfinite(axis[k]))
                throw Error("table axis " + std::to_string(a) + " point " + std::to_string(k) + " is not finite");
            if (k > 0 && !(axis[k] > axis[k - 1]))
                throw Error("table axis " + std::to_string(a) + " is not increasing at point " + std::to_string(k));
        }
        count *= axis.size();
    }
    if (values_.size() != count)
        throw Error("table holds " + std::to_string(values_.size()) + " values, its axes need " +
                    std::to_string(count));

    // strides, last axis fastest
    strides_.assign(axes_.size(), 1);
    for (std::size_t a = axes_.size() - 1; a > 0; --a)
        strides_[a - 1] = strides_[a] * axes_[a].size();
}

double Table::at(const std::vector<std::size_t>& index) const
{
    if (index.size() != axes_.size())
        throw Error("table index has " + std::to_string(index.size()) + " entries for " +
                    std::to_string(axes_.size()) + " axes");
    std::size_t offset = 0;
    for (std::size_t a = 0; a < index.size(); ++a) {
        if (index[a] >= axes_[a].size())
            throw Error("table index " + std::to_string(index[a]) + " is past axis " + std::to_string(a));
        offset += index[a] * strides_[a];
    }
    return values_[offset];
}

double Table::value(const double* point, double* gradient) const
{
    const std::size_t dims = axes_.size();
    if (dims == 0)
        throw Error("table is empty");

    // interval and fraction per axis
    std::vector<std::size_t> lower(dims);
    std::vector<double> fraction(dims), width(dims);
    for (std::size_t a = 0; a < dims; ++a) {
        const auto& axis = axes_[a];
        const double x = point[a];
        std::size_t i = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
        i = i == 0 ? 0 : i - 1;
        i = std::min(i, axis.size() - 2);
        lower[a] = i;
        width[a] = axis[i + 1] - axis[i];
        fraction[a] = (x - axis[i]) / width[a];
    }

    // sum over the corners of the cell
    double result = 0;
    if (gradient)
        std::fill(gradient, gradient + dims, 0.0);
    const std::size_t corners = std::size_t(1) << dims;
    for (std::size_t corner = 0; corner < corners; ++corner) {
        std::size_t offset = 0;
        double weight = 1;
        for (std::size_t a = 0; a < dims; ++a) {
            const bool upper = (corner >> a) & 1;
            offset += (lower[a] + upper) * strides_[a];
            weight *= upper ? fraction[a] : 1 - fraction[a];
        }
        const double corner_value = values_[offset];
        result += weight * corner_value;

        if (gradient) {
            for (std::size_t d = 0; d < dims; ++d) {
                double partial = ((corner >> d) & 1 ? 1.0 : -1.0) / width[d];
                for (std::size_t a = 0; a < dims; ++a)
                    if (a != d)
                        partial *= (corner >> a) & 1 ? fraction[a] : 1 - fraction[a];
                gradient[d] += partial * corner_value;
            }
        }
    }
    return result;
}

double Table::value(const std::vector<double>& point, std::vector<double>* gradient) const
{
    if (point.size() != axes_.size())
        throw Error("table point has " + std::to_string(point.size()) + " coordinates for " +
                    std::to_string(axes_.size()) + " axes");
    if (gradient) {
        gradient->assign(axes_.size(), 0.0);
        return value(point.data(), gradient->data());
    }
    return value(point.data(), nullptr);
}

bool Table::inside(const double* point) const
{
    for (std::size_t a = 0; a < axes_.size(); ++a)
        if (point[a] < axes_[a].front() || point[a] > axes_[a].back())
            return false;
    return true;
}

std::vector<double> Table::uniform(double low, double high, std::size_t count)
{
    if (count < 2 || !(high > low))
        throw Error("uniform axis needs two points and high above low");
    std::vector<double> axis(count);
    for (std::size_t k = 0; k < count; ++k)
        axis[k] = low + (high - low) * double(k) / double(count - 1);
    axis.back() = high;
    return axis;
}

}  // namespace isocsm::csm

// =============================================================================
// table.cpp  Regular grid tables with multilinear interpolation
// =============================================================================
#include "csm/table.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

#include "base/error.hpp"

namespace isocsm::csm {

Table::Table(std::vector<std::vector<double>> axes, std::vector<double> values)
    : axes_(std::move(axes)), values_(std::move(values))
{
    if (axes_.empty())
        throw Error("table has no axis");
    if (axes_.size() > max_dimensions)
        throw Error("table has " + std::to_string(axes_.size()) + " axes, at most " +
                    std::to_string(max_dimensions) + " are supported");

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
    for (std::size_t k = 0; k < values_.size(); ++k)
        if (!std::isfinite(values_[k]))
            throw Error("table value " + std::to_string(k) + " is not finite");

    // strides, last axis fastest
    strides_.assign(axes_.size(), 1);
    for (std::size_t a = axes_.size() - 1; a > 0; --a)
        strides_[a - 1] = strides_[a] * axes_[a].size();

    // A uniform axis finds its interval by division. The guess is then
    // corrected against the stored points, so rounding never moves a point
    // across a grid line.
    inverse_step_.assign(axes_.size(), 0.0);
    inverse_width_.assign(axes_.size(), {});
    for (std::size_t a = 0; a < axes_.size(); ++a) {
        const auto& axis = axes_[a];
        for (std::size_t k = 0; k + 1 < axis.size(); ++k)
            inverse_width_[a].push_back(1 / (axis[k + 1] - axis[k]));

        const double step = (axis.back() - axis.front()) / double(axis.size() - 1);
        bool uniform = true;
        for (std::size_t k = 0; k < axis.size() && uniform; ++k)
            uniform = std::abs(axis[k] - (axis.front() + double(k) * step)) <= 1e-6 * step;
        if (uniform)
            inverse_step_[a] = 1 / step;
    }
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

namespace {

// Multilinear value and partials in a cell. Axis a of the cell starts at
// base with stride[a]. dims is a template argument where it is small, so
// the loops unroll.
template <std::size_t Fixed>
double reduce(std::size_t dims, const double* values, std::size_t base, const std::size_t* stride,
              const double* fraction, const double* inverse_width, double* gradient)
{
    constexpr std::size_t most = Table::max_dimensions;
    if (Fixed > 0)
        dims = Fixed;

    // corners of the cell, bit a of the index set for the upper point on axis a
    const std::size_t corners = std::size_t(1) << dims;
    double corner[std::size_t(1) << (Fixed > 0 ? Fixed : most)];
    for (std::size_t c = 0; c < corners; ++c) {
        std::size_t offset = base;
        for (std::size_t a = 0; a < dims; ++a)
            if ((c >> a) & 1)
                offset += stride[a];
        corner[c] = values[offset];
    }

    // one axis at a time, highest first, carrying the partials of the axes
    // already reduced
    if (!gradient) {
        for (std::size_t a = dims; a-- > 0;) {
            const std::size_t half = std::size_t(1) << a;
            for (std::size_t c = 0; c < half; ++c)
                corner[c] += fraction[a] * (corner[c + half] - corner[c]);
        }
        return corner[0];
    }

    double partial[Fixed > 0 ? Fixed : most][std::size_t(1) << ((Fixed > 0 ? Fixed : most) - 1)];
    for (std::size_t a = dims; a-- > 0;) {
        const std::size_t half = std::size_t(1) << a;
        for (std::size_t c = 0; c < half; ++c) {
            for (std::size_t b = a + 1; b < dims; ++b)
                partial[b][c] += fraction[a] * (partial[b][c + half] - partial[b][c]);
            partial[a][c] = (corner[c + half] - corner[c]) * inverse_width[a];
            corner[c] += fraction[a] * (corner[c + half] - corner[c]);
        }
    }
    for (std::size_t a = 0; a < dims; ++a)
        gradient[a] = partial[a][0];
    return corner[0];
}

}  // namespace

double Table::value(const double* point, double* gradient) const
{
    const std::size_t dims = axes_.size();
    if (dims == 0)
        throw Error("table is empty");

    // interval and fraction per axis
    std::size_t base = 0;
    double fraction[max_dimensions], inverse_width[max_dimensions];
    for (std::size_t a = 0; a < dims; ++a) {
        const auto& axis = axes_[a];
        const std::size_t last = axis.size() - 2;
        const double x = point[a];
        std::size_t i;
        if (inverse_step_[a] > 0) {
            const double guess = (x - axis[0]) * inverse_step_[a];
            i = !(guess > 0) ? 0 : guess >= double(last) ? last : std::size_t(guess);
            if (i > 0 && x < axis[i])
                --i;
            else if (i < last && x >= axis[i + 1])
                ++i;
        } else {
            i = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
            i = i == 0 ? 0 : std::min(i - 1, last);
        }
        base += i * strides_[a];
        inverse_width[a] = inverse_width_[a][i];
        fraction[a] = (x - axis[i]) * inverse_width[a];
    }

    const double* values = values_.data();
    const std::size_t* stride = strides_.data();
    switch (dims) {
    case 1: return reduce<1>(dims, values, base, stride, fraction, inverse_width, gradient);
    case 2: return reduce<2>(dims, values, base, stride, fraction, inverse_width, gradient);
    case 3: return reduce<3>(dims, values, base, stride, fraction, inverse_width, gradient);
    case 4: return reduce<4>(dims, values, base, stride, fraction, inverse_width, gradient);
    default: return reduce<0>(dims, values, base, stride, fraction, inverse_width, gradient);
    }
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
        if (!(point[a] >= axes_[a].front() && point[a] <= axes_[a].back()))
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

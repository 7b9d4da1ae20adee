// =============================================================================
// model_sample.hpp  Small hand-built CSM model for file tests
// =============================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "csm/model.hpp"

namespace isocsm::testing_support {

// Axis a holds sizes[a] points over a span of its own, and every value of
// every table differs, few of them exact in binary
inline csm::Table sample_table(const std::vector<std::size_t>& sizes, double scale, int tag)
{
    std::vector<std::vector<double>> axes;
    std::size_t count = 1;
    for (std::size_t a = 0; a < sizes.size(); ++a) {
        axes.push_back(csm::Table::uniform(-0.175 - 0.01 * tag, 0.875 + 0.003 * double(a), sizes[a]));
        count *= sizes[a];
    }
    std::vector<double> values(count);
    for (std::size_t k = 0; k < count; ++k)
        values[k] = scale * (1 + double(k) / 3.0 + double(tag) / 7.0 - 1e-3 * double(k * k));
    return csm::Table(axes, values);
}

inline csm::Model sample_model()
{
    csm::Model model;
    model.cell = "NAND2xp33_ASAP7_75t_R";
    model.corner = "ss_0p63v_125c";
    model.vdd = 0.63;
    model.input = "A";
    model.output = "Y";
    model.side_state = {{"B", 1}};
    model.nodes = {"X", "Y"};

    csm::Model::Term stack;
    stack.current = {"X", {"A", "X", "Y"}, sample_table({3, 4, 2}, 1e-5, 1)};
    csm::Model::Term output;
    output.current = {"Y", {"A", "X", "Y"}, sample_table({4, 2, 3}, -2e-5, 2)};
    output.weight = -0.5;
    model.currents = {stack, output};

    model.cap_axes = {"A", "X", "Y"};
    model.capacitance.assign(3, {});
    for (std::size_t k = 0; k < 3; ++k)
        for (std::size_t j = 0; j < 3; ++j) {
            const double scale = (k == j ? 1e-16 : -1e-17) * double(1 + k + 3 * j);
            model.capacitance[k].push_back(
                sample_table({2 + k % 2, 2 + j % 2, 2 + (k + j) % 3}, scale, int(3 + k + 3 * j)));
        }
    model.runs = {"3f2a", "b91c"};
    return model;
}

}  // namespace isocsm::testing_support

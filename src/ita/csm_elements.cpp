// =============================================================================
// csm_elements.cpp  CSM current tables and capacitance matrices
// =============================================================================
#include "ita/csm_elements.hpp"

#include <string>

#include "base/error.hpp"

namespace isocsm::ita {

namespace {

std::vector<int> carrying_of(const std::vector<int>& axes, const std::vector<int>& rows)
{
    std::vector<int> nodes;
    for (int k : rows) {
        if (k < 0 || std::size_t(k) >= axes.size())
            throw Error("capacitance row " + std::to_string(k) + " is past its " + std::to_string(axes.size()) +
                        " axes");
        nodes.push_back(axes[k]);
    }
    return nodes;
}

}  // namespace

// -----------------------------------------------------------------------------
// Current table
// -----------------------------------------------------------------------------

CsmCurrent::CsmCurrent(int node, std::vector<int> controls, const csm::Table& table, double weight)
    : Element<double>({node}, controls), node_(node), controls_(std::move(controls)), table_(&table), weight_(weight)
{
    if (controls_.size() != table.dimensions())
        throw Error("current table has " + std::to_string(table.dimensions()) + " axes for " +
                    std::to_string(controls_.size()) + " controls");
}

std::vector<int> CsmCurrent::channel_nodes() const
{
    std::vector<int> nodes{node_};
    nodes.insert(nodes.end(), controls_.begin(), controls_.end());
    return nodes;
}

void CsmCurrent::stamp(Row<double>& row, const double* v, const double*, const double&) const
{
    const std::size_t dims = controls_.size();
    double point[csm::Table::max_dimensions];
    double gradient[csm::Table::max_dimensions];
    for (std::size_t a = 0; a < dims; ++a)
        point[a] = v[controls_[a]];

    // current into the node counts negative in a residual of leaving currents
    const double current = table_->value(point, gradient);
    row.residual -= weight_ * current;
    for (std::size_t a = 0; a < dims; ++a)
        row.add(controls_[a], -weight_ * gradient[a]);
}

// -----------------------------------------------------------------------------
// Capacitance matrix
// -----------------------------------------------------------------------------

CsmCapacitance::CsmCapacitance(std::vector<int> axes, std::vector<int> rows,
                               const std::vector<std::vector<csm::Table>>& tables)
    : Element<double>(carrying_of(axes, rows), axes), axes_(std::move(axes)), rows_(std::move(rows)),
      tables_(&tables)
{
    const std::size_t m = axes_.size();
    if (m > csm::Table::max_dimensions)
        throw Error("capacitance matrix has " + std::to_string(m) + " axes");
    if (tables.size() != m)
        throw Error("capacitance matrix has " + std::to_string(tables.size()) + " rows for " + std::to_string(m) +
                    " axes");
    for (std::size_t k = 0; k < m; ++k) {
        if (tables[k].size() != m)
            throw Error("capacitance row " + std::to_string(k) + " has " + std::to_string(tables[k].size()) +
                        " entries for " + std::to_string(m) + " axes");
        for (const auto& table : tables[k])
            if (table.dimensions() != m)
                throw Error("capacitance table has " + std::to_string(table.dimensions()) + " axes for " +
                            std::to_string(m) + " voltages");
    }
    matrix_.assign(rows_.size() * m, 0.0);
}

void CsmCapacitance::stamp(Row<double>& row, const double* v, const double* vn, const double& h) const
{
    const std::size_t m = axes_.size();
    // matrix over h, once a step
    if (stale_ || h != matrix_h_) {
        double point[csm::Table::max_dimensions];
        for (std::size_t j = 0; j < m; ++j)
            point[j] = vn[axes_[j]];
        for (std::size_t r = 0; r < rows_.size(); ++r)
            for (std::size_t j = 0; j < m; ++j)
                matrix_[r * m + j] = (*tables_)[rows_[r]][j].value(point) / h;
        matrix_h_ = h;
        stale_ = false;
    }

    std::size_t r = 0;
    while (axes_[rows_[r]] != row.node())
        ++r;
    const double* c = &matrix_[r * m];
    for (std::size_t j = 0; j < m; ++j) {
        const int node = axes_[j];
        row.residual += c[j] * (v[node] - vn[node]);
        row.add(node, c[j]);
    }
}

}  // namespace isocsm::ita

// =============================================================================
// csm_elements.hpp  CSM current tables and capacitance matrices
// =============================================================================
#pragma once

#include <vector>

#include "csm/table.hpp"
#include "ita/circuit.hpp"

namespace isocsm::ita {

// Current weight x I(v_controls) driven into node. The table must outlive
// the element.
class CsmCurrent : public Element<double> {
public:
    CsmCurrent(int node, std::vector<int> controls, const csm::Table& table, double weight = 1);

    // The stage nodes of one cell form one group
    std::vector<int> channel_nodes() const override;

    void stamp(Row<double>& row, const double* v, const double* vn, const double& h) const override;

private:
    int node_;
    std::vector<int> controls_;
    const csm::Table* table_;
    double weight_;
};

// sum_j C_kj(vn) (v_j - vn_j) / h on every unknown node k of axes. The
// matrix over h is evaluated once a step at the previous voltages, and again
// when a row of the same step comes with another h. tables[k][j] is C_kj
// over the voltages of axes. The tables must outlive the element.
class CsmCapacitance : public Element<double> {
public:
    CsmCapacitance(std::vector<int> axes, std::vector<int> rows, const std::vector<std::vector<csm::Table>>& tables);

    bool reactive() const override { return true; }
    void begin_step() override { stale_ = true; }
    void stamp(Row<double>& row, const double* v, const double* vn, const double& h) const override;

private:
    std::vector<int> axes_;       // node of each matrix index
    std::vector<int> rows_;       // matrix index of each carrying node
    const std::vector<std::vector<csm::Table>>* tables_;
    mutable std::vector<double> matrix_;  // rows_ x axes_, over matrix_h_
    mutable double matrix_h_ = 0;
    mutable bool stale_ = true;
};

}  // namespace isocsm::ita

// =============================================================================
// circuit.hpp  Nodes, elements and backward Euler node equations
// =============================================================================
#pragma once

#include <algorithm>
#include <cstddef>
#include <functional>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "base/error.hpp"

namespace isocsm::ita {

// -----------------------------------------------------------------------------
// Row of one node equation
// -----------------------------------------------------------------------------

// Residual F_i (sum of the currents that leave node i) and its partials. A
// relaxation row keeps only the diagonal. A full row also collects every
// partial, summed per node, for Newton and the dominance ratio.
template <class Scalar>
class Row {
public:
    void resize(std::size_t nodes)
    {
        partials_.assign(nodes, Scalar(0));
        seen_.assign(nodes, 0);
        touched_.clear();
        touched_.reserve(nodes);
    }

    void start(int node, bool full)
    {
        for (int j : touched_) {
            partials_[j] = Scalar(0);
            seen_[j] = 0;
        }
        touched_.clear();
        node_ = node;
        full_ = full;
        residual = Scalar(0);
        diagonal = Scalar(0);
    }

    void add(int j, const Scalar& x)
    {
        if (j == node_)
            diagonal += x;
        if (full_) {
            if (!seen_[j]) {
                seen_[j] = 1;
                touched_.push_back(j);
            }
            partials_[j] += x;
        }
    }

    int node() const { return node_; }
    const std::vector<int>& touched() const { return touched_; }
    const Scalar& partial(int j) const { return partials_[j]; }

    Scalar residual{0};
    Scalar diagonal{0};

private:
    int node_ = -1;
    bool full_ = false;
    std::vector<Scalar> partials_;
    std::vector<char> seen_;
    std::vector<int> touched_;
};

// -----------------------------------------------------------------------------
// Element interface
// -----------------------------------------------------------------------------

// An element adds its current out of row.node() and the partials of that
// current to the row. Carrying nodes are those whose equations it enters,
// controlling nodes those whose voltages it reads.
template <class Scalar>
class Element {
public:
    Element(std::vector<int> carrying, std::vector<int> controlling)
        : carrying_(std::move(carrying)), controlling_(std::move(controlling))
    {
    }
    virtual ~Element() = default;

    const std::vector<int>& carrying() const { return carrying_; }
    const std::vector<int>& controlling() const { return controlling_; }

    // Reactive elements are left out of the DC operating point
    virtual bool reactive() const { return false; }

    // Called once a time step, before any row of the step
    virtual void begin_step() {}

    // Nodes that the element joins into one channel-connected group
    virtual std::vector<int> channel_nodes() const { return {}; }

    virtual void stamp(Row<Scalar>& row, const Scalar* v, const Scalar* vn, const Scalar& h) const = 0;

private:
    std::vector<int> carrying_;
    std::vector<int> controlling_;
};

// -----------------------------------------------------------------------------
// Linear elements
// -----------------------------------------------------------------------------

template <class Scalar>
class Capacitor : public Element<Scalar> {
public:
    Capacitor(int a, int b, Scalar farads) : Element<Scalar>({a, b}, {a, b}), a_(a), b_(b), c_(farads) {}

    bool reactive() const override { return true; }

    void stamp(Row<Scalar>& row, const Scalar* v, const Scalar* vn, const Scalar& h) const override
    {
        const Scalar g = c_ / h;
        const Scalar current = g * ((v[a_] - vn[a_]) - (v[b_] - vn[b_]));
        if (row.node() == a_) {
            row.residual += current;
            row.add(a_, g);
            row.add(b_, -g);
        } else {
            row.residual -= current;
            row.add(a_, -g);
            row.add(b_, g);
        }
    }

private:
    int a_, b_;
    Scalar c_;
};

template <class Scalar>
class Conductance : public Element<Scalar> {
public:
    Conductance(int a, int b, Scalar siemens) : Element<Scalar>({a, b}, {a, b}), a_(a), b_(b), g_(siemens) {}

    std::vector<int> channel_nodes() const override { return {a_, b_}; }

    void stamp(Row<Scalar>& row, const Scalar* v, const Scalar*, const Scalar&) const override
    {
        const Scalar current = g_ * (v[a_] - v[b_]);
        if (row.node() == a_) {
            row.residual += current;
            row.add(a_, g_);
            row.add(b_, -g_);
        } else {
            row.residual -= current;
            row.add(a_, -g_);
            row.add(b_, g_);
        }
    }

private:
    int a_, b_;
    Scalar g_;
};

// Current g (v_c - v_d) that leaves p and enters q
template <class Scalar>
class Vccs : public Element<Scalar> {
public:
    Vccs(int p, int q, int c, int d, Scalar siemens)
        : Element<Scalar>({p, q}, {c, d}), p_(p), q_(q), c_(c), d_(d), g_(siemens)
    {
    }

    std::vector<int> channel_nodes() const override { return {p_, q_}; }

    void stamp(Row<Scalar>& row, const Scalar* v, const Scalar*, const Scalar&) const override
    {
        const Scalar current = g_ * (v[c_] - v[d_]);
        if (row.node() == p_) {
            row.residual += current;
            row.add(c_, g_);
            row.add(d_, -g_);
        } else {
            row.residual -= current;
            row.add(c_, -g_);
            row.add(d_, g_);
        }
    }

private:
    int p_, q_, c_, d_;
    Scalar g_;
};

// -----------------------------------------------------------------------------
// Circuit
// -----------------------------------------------------------------------------

template <class Scalar>
class Circuit {
public:
    using Waveform = std::function<Scalar(const Scalar& time)>;

    int add_node(const std::string& name) { return add(name, nullptr); }

    int add_fixed(const std::string& name, Waveform waveform)
    {
        if (!waveform)
            throw Error("fixed node " + name + " has no waveform");
        return add(name, std::move(waveform));
    }

    template <class Kind, class... Args>
    Kind& emplace(Args&&... args)
    {
        auto element = std::make_unique<Kind>(std::forward<Args>(args)...);
        Kind& placed = *element;
        for (int j : placed.carrying())
            check(j);
        for (int j : placed.controlling())
            check(j);
        elements_.push_back(std::move(element));
        built_ = false;
        return placed;
    }

    // Indexes the elements by carrying node and finds the fanout of every
    // node: the unknown nodes whose equation reads it
    void build()
    {
        const std::size_t n = names_.size();
        at_.assign(n, {});
        fanout_.assign(n, {});
        for (const auto& element : elements_) {
            const auto& carry = element->carrying();
            for (std::size_t k = 0; k < carry.size(); ++k)
                if (std::find(carry.begin(), carry.begin() + k, carry[k]) == carry.begin() + k &&
                    !fixed(carry[k]))
                    at_[carry[k]].push_back(element.get());

            std::vector<int> reads = carry;
            reads.insert(reads.end(), element->controlling().begin(), element->controlling().end());
            for (int i : reads)
                for (int j : carry)
                    if (!fixed(j))
                        fanout_[i].push_back(j);
        }
        for (auto& list : fanout_) {
            std::sort(list.begin(), list.end());
            list.erase(std::unique(list.begin(), list.end()), list.end());
        }
        build_groups();
        built_ = true;
    }

    bool built() const { return built_; }
    std::size_t size() const { return names_.size(); }
    bool fixed(int node) const { return bool(waveforms_[node]); }
    const std::string& name(int node) const { return names_[node]; }
    const std::vector<int>& unknown() const { return unknown_; }
    const std::vector<int>& fixed_nodes() const { return fixed_; }
    const std::vector<int>& fanout(int node) const { return fanout_[node]; }

    // Channel-connected group of an unknown node (-1 for a fixed node) and
    // the unknown nodes of a group, in index order
    int group_of(int node) const { return group_[node]; }
    const std::vector<int>& group(int id) const { return groups_[id]; }
    const std::vector<std::unique_ptr<Element<Scalar>>>& elements() const { return elements_; }

    void apply_fixed(Scalar* v, const Scalar& time) const
    {
        for (int i : fixed_)
            v[i] = waveforms_[i](time);
    }

    void begin_step() const
    {
        for (const auto& element : elements_)
            element->begin_step();
    }

    // F_i and its partials at v, previous voltages vn and step h. dc leaves
    // the reactive elements out.
    void row(Row<Scalar>& row, int node, const Scalar* v, const Scalar* vn, const Scalar& h, bool full,
             bool dc = false) const
    {
        row.start(node, full);
        for (const Element<Scalar>* element : at_[node])
            if (!(dc && element->reactive()))
                element->stamp(row, v, vn, h);
    }

private:
    int add(const std::string& name, Waveform waveform)
    {
        const int node = int(names_.size());
        names_.push_back(name);
        (waveform ? fixed_ : unknown_).push_back(node);
        waveforms_.push_back(std::move(waveform));
        built_ = false;
        return node;
    }

    // Unknown nodes joined through the channel nodes of elements, by
    // union-find. A path through a fixed node joins nothing.
    void build_groups()
    {
        const std::size_t n = names_.size();
        std::vector<int> parent(n);
        for (std::size_t i = 0; i < n; ++i)
            parent[i] = int(i);
        auto root = [&parent](int i) {
            while (parent[i] != i)
                i = parent[i] = parent[parent[i]];
            return i;
        };
        for (const auto& element : elements_) {
            int first = -1;
            for (int j : element->channel_nodes()) {
                if (fixed(j))
                    continue;
                if (first < 0)
                    first = j;
                else
                    parent[root(j)] = root(first);
            }
        }

        group_.assign(n, -1);
        groups_.clear();
        std::vector<int> id_of_root(n, -1);
        for (int i : unknown_) {
            const int r = root(i);
            if (id_of_root[r] < 0) {
                id_of_root[r] = int(groups_.size());
                groups_.emplace_back();
            }
            group_[i] = id_of_root[r];
            groups_[group_[i]].push_back(i);
        }
    }

    void check(int node) const
    {
        if (node < 0 || std::size_t(node) >= names_.size())
            throw Error("element refers to node " + std::to_string(node) + " of a circuit with " +
                        std::to_string(names_.size()) + " nodes");
    }

    std::vector<std::string> names_;
    std::vector<Waveform> waveforms_;
    std::vector<int> unknown_, fixed_;
    std::vector<std::unique_ptr<Element<Scalar>>> elements_;
    std::vector<std::vector<Element<Scalar>*>> at_;
    std::vector<std::vector<int>> fanout_;
    std::vector<int> group_;
    std::vector<std::vector<int>> groups_;
    bool built_ = false;
};

}  // namespace isocsm::ita

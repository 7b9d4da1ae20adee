// =============================================================================
// relaxation.cpp  Event-driven relaxation of one time point
// =============================================================================
#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <type_traits>
#include <vector>

#include <boost/multiprecision/cpp_int.hpp>

#include "base/error.hpp"
#include "base/text.hpp"
#include "ita/ita.hpp"
#include "ita/newton.hpp"

namespace isocsm::ita {

namespace {

RelaxOptions with_limit(long limit)
{
    RelaxOptions options;
    options.limit = limit;
    return options;
}

}  // namespace

template <class Scalar>
Relaxation<Scalar>::Relaxation(const Circuit<Scalar>& circuit, Scalar tau, RelaxOptions options)
    : circuit_(circuit),
      tau_(tau),
      options_(std::move(options)),
      limit_(options_.limit > 0 ? options_.limit : evaluation_limit(circuit.unknown().size()))
{
    if (!circuit.built())
        throw Error("circuit is not built");
    if (options_.mode == Mode::group && !std::is_same_v<Scalar, double>)
        throw Error("group mode solves in double precision only");
    if (options_.group_iterations < 1 || options_.group_solves < 0 || !(options_.group_tolerance > 0))
        throw Error("group Newton needs a positive iteration count and tolerance");
    const std::size_t n = circuit.size();
    active_.assign(n, 0);
    queued_.assign(n, 0);
    queue_.assign(n + 1, 0);
    row_.resize(n);
}

template <class Scalar>
Relaxation<Scalar>::Relaxation(const Circuit<Scalar>& circuit, Scalar tau, long limit)
    : Relaxation(circuit, tau, with_limit(limit))
{
}

// -----------------------------------------------------------------------------
// Queue
// -----------------------------------------------------------------------------

template <class Scalar>
void Relaxation<Scalar>::push(int node)
{
    if (queued_[node])
        return;
    queued_[node] = 1;
    queue_[tail_] = node;
    tail_ = tail_ + 1 == queue_.size() ? 0 : tail_ + 1;
}

template <class Scalar>
int Relaxation<Scalar>::pop()
{
    const int node = queue_[head_];
    head_ = head_ + 1 == queue_.size() ? 0 : head_ + 1;
    queued_[node] = 0;
    return node;
}

template <class Scalar>
void Relaxation<Scalar>::clear()
{
    while (head_ != tail_)
        pop();
}

// -----------------------------------------------------------------------------
// Time point
// -----------------------------------------------------------------------------

template <class Scalar>
long Relaxation<Scalar>::relax_time_point(Scalar* v, const Scalar* vn, const Scalar& h, double time)
{
    using std::abs;

    // @line L4
    for (int i : circuit_.unknown()) {
        if (active_[i]) {
            push(i);
            active_[i] = 0;
        }
    }

    long evaluations = 0, since_group = 0;
    int groups = 0;
    while (head_ != tail_) {  // @line L5
        const int i = pop();  // @line L6

        circuit_.row(row_, i, v, vn, h, false);  // @line L7
        if (row_.diagonal == Scalar(0)) {
            clear();
            throw NonConvergence("node " + circuit_.name(i) + " has a zero self-derivative at t = " + seconds(time));
        }
        const Scalar delta = -row_.residual / row_.diagonal;  // @line L8
        v[i] += delta;
        ++evaluations;

        if (abs(delta) > tau_)  // @line L9
            for (int j : circuit_.fanout(i))
                push(j);

        if (++since_group <= limit_ || (options_.mode == Mode::group && head_ == tail_))
            continue;
        if (options_.mode == Mode::strict || ++groups > options_.group_solves) {
            clear();
            throw NonConvergence("relaxation passed " + std::to_string(limit_) + " node evaluations at t = " +
                                 seconds(time));
        }
        solve_group(v, vn, h, time);
        since_group = 0;
    }
    return evaluations;
}

// -----------------------------------------------------------------------------
// Group mode
// -----------------------------------------------------------------------------

// Newton on the union of the channel-connected groups of the queued nodes,
// then every node that reads a moved node is queued again
template <class Scalar>
void Relaxation<Scalar>::solve_group(Scalar* v, const Scalar* vn, const Scalar& h, double time)
{
    std::vector<char> taken(circuit_.size(), 0);
    std::vector<int> nodes;
    while (head_ != tail_) {
        const int i = pop();
        for (int j : circuit_.group(circuit_.group_of(i))) {
            if (!taken[j]) {
                taken[j] = 1;
                nodes.push_back(j);
            }
        }
    }
    std::sort(nodes.begin(), nodes.end());

    if constexpr (std::is_same_v<Scalar, double>) {
        before_.clear();
        for (int j : nodes)
            before_.push_back(v[j]);

        NewtonOptions newton;
        newton.iterations = options_.group_iterations;
        newton.tolerance = options_.group_tolerance;
        int iterations = 0;
        try {
            iterations = Newton(circuit_, nodes, newton).solve(v, vn, h, false, time);
        } catch (const NonConvergence& error) {
            throw NonConvergence(std::string("group Newton: ") + error.what());
        }
        ++group_solves_;
        group_iterations_ += iterations;

        if (options_.log) {
            std::string names;
            for (int j : nodes)
                names += (names.empty() ? "" : " ") + circuit_.name(j);
            options_.log("t = " + seconds(time) + ": group Newton on " + names + " in " + std::to_string(iterations) +
                         " iterations");
        }

        for (std::size_t k = 0; k < nodes.size(); ++k)
            if (std::abs(v[nodes[k]] - before_[k]) > tau_)
                for (int j : circuit_.fanout(nodes[k]))
                    push(j);
    } else {
        (void)v, (void)vn, (void)h, (void)time;
        throw Error("group mode solves in double precision only");
    }
}

template class Relaxation<double>;
template class Relaxation<boost::multiprecision::cpp_rational>;

}  // namespace isocsm::ita

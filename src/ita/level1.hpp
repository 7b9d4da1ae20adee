// =============================================================================
// level1.hpp  Level-1 (Shichman-Hodges) MOSFET element
// =============================================================================
#pragma once

#include "ita/circuit.hpp"

namespace isocsm::ita {

enum class Channel { n, p };

// Level-1 parameters: k = KP W / L, vt the threshold's magnitude, lambda the
// channel-length modulation
template <class Scalar>
struct Level1 {
    Scalar k;
    Scalar vt;
    Scalar lambda;
};

// Drain-to-source current for vds >= 0 with gm and gds
template <class Scalar>
struct Level1Core {
    Scalar current{0};
    Scalar gm{0};
    Scalar gds{0};
};

template <class Scalar>
Level1Core<Scalar> level1_core(const Level1<Scalar>& p, const Scalar& vgs, const Scalar& vds)
{
    const Scalar overdrive = vgs - p.vt;
    if (!(overdrive > Scalar(0)))
        return {};
    const Scalar clm = Scalar(1) + p.lambda * vds;

    // linear region
    if (vds < overdrive) {
        const Scalar a = overdrive * vds - vds * vds / Scalar(2);
        return {p.k * a * clm, p.k * vds * clm, p.k * (overdrive - vds) * clm + p.k * a * p.lambda};
    }

    // saturation
    const Scalar half = p.k / Scalar(2) * overdrive * overdrive;
    return {half * clm, p.k * overdrive * clm, half * p.lambda};
}

// Channel current from terminal d to terminal s and its partials in vd, vg
// and vs
template <class Scalar>
struct Level1Current {
    Scalar current{0};
    Scalar gd{0};
    Scalar gg{0};
    Scalar gs{0};
};

// The device is symmetric, so d and s swap roles when the voltages reverse.
// A p device is the n device on negated voltages.
template <class Scalar>
Level1Current<Scalar> level1_current(Channel channel, const Level1<Scalar>& p, const Scalar& vd, const Scalar& vg,
                                     const Scalar& vs)
{
    if (channel == Channel::p) {
        const auto n = level1_current(Channel::n, p, Scalar(-vd), Scalar(-vg), Scalar(-vs));
        return {-n.current, n.gd, n.gg, n.gs};
    }
    if (vd >= vs) {
        const auto core = level1_core(p, Scalar(vg - vs), Scalar(vd - vs));
        return {core.current, core.gds, core.gm, -core.gds - core.gm};
    }
    const auto core = level1_core(p, Scalar(vg - vd), Scalar(vs - vd));
    return {-core.current, core.gds + core.gm, -core.gm, -core.gds};
}

template <class Scalar>
class Mosfet : public Element<Scalar> {
public:
    Mosfet(Channel channel, int drain, int gate, int source, Level1<Scalar> parameters)
        : Element<Scalar>({drain, source}, {drain, gate, source}),
          channel_(channel),
          d_(drain),
          g_(gate),
          s_(source),
          p_(parameters)
    {
    }

    std::vector<int> channel_nodes() const override { return {d_, s_}; }

    void stamp(Row<Scalar>& row, const Scalar* v, const Scalar*, const Scalar&) const override
    {
        const auto i = level1_current(channel_, p_, v[d_], v[g_], v[s_]);
        const Scalar sign = row.node() == d_ ? Scalar(1) : Scalar(-1);
        row.residual += sign * i.current;
        row.add(d_, sign * i.gd);
        row.add(g_, sign * i.gg);
        row.add(s_, sign * i.gs);
    }

private:
    Channel channel_;
    int d_, g_, s_;
    Level1<Scalar> p_;
};

}  // namespace isocsm::ita

// =============================================================================
// progress.cpp  Progress line of a characterisation on standard error
// =============================================================================
#include "flow/progress.hpp"

#include <sstream>

namespace isocsm::flow {

std::string progress_line(const std::string& corner, const Stages& stages, const spice::Tally& tally)
{
    std::ostringstream line;
    line << "progress " << corner << ": models " << stages.models << "/" << stages.models_total << ", tables "
         << stages.tables << "/" << stages.tables_total << ", checks " << stages.checks << "/" << stages.checks_total
         << "; decks " << tally.ran.load() << " run, " << tally.cached.load() << " cached, " << tally.failed.load()
         << " failed";
    if (tally.listed.load() > 0)
        line << ", " << tally.listed.load() << " listed";
    return line.str();
}

void Progress::totals(long models, long tables, long checks)
{
    std::lock_guard<std::mutex> guard(lock_);
    stages_.models_total = models;
    stages_.tables_total = tables;
    stages_.checks_total = checks;
}

void Progress::done(Item item)
{
    std::lock_guard<std::mutex> guard(lock_);
    // every model, and every tenth part of the tables and checks
    auto tenth = [](long count, long total) { return total > 0 && (count * 10 / total) != ((count - 1) * 10 / total); };
    bool show = false;
    switch (item) {
    case Item::model:
        ++stages_.models;
        show = true;
        break;
    case Item::table:
        ++stages_.tables;
        show = tenth(stages_.tables, stages_.tables_total);
        break;
    case Item::check:
        ++stages_.checks;
        show = tenth(stages_.checks, stages_.checks_total);
        break;
    }
    if (show)
        out_ << progress_line(corner_, stages_, tally_) << "\n" << std::flush;
}

void Progress::print()
{
    std::lock_guard<std::mutex> guard(lock_);
    out_ << progress_line(corner_, stages_, tally_) << "\n" << std::flush;
}

Stages Progress::stages() const
{
    std::lock_guard<std::mutex> guard(lock_);
    return stages_;
}

}  // namespace isocsm::flow

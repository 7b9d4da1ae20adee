// =============================================================================
// progress.hpp  Progress line of a characterisation on standard error
// =============================================================================
#pragma once

#include <mutex>
#include <ostream>
#include <string>

#include "spice/spice.hpp"

namespace isocsm::flow {

// Items of a corner done out of their total
struct Stages {
    long models = 0, models_total = 0;  // current and capacitance tables assembled and saved
    long tables = 0, tables_total = 0;  // NLDM tables of an input and output edge
    long checks = 0, checks_total = 0;  // trajectory and transistor checks
};

// "progress CORNER: models 3/10, tables 0/8, checks 0/64; decks 12 run, 4
// cached, 1 failed", with "N listed" after failed in a listing run
std::string progress_line(const std::string& corner, const Stages& stages, const spice::Tally& tally);

// Counts of one corner, printed to out after every model and after every
// tenth part of the tables and checks, and at the end of each stage
class Progress {
public:
    enum class Item { model, table, check };

    Progress(std::string corner, const spice::Tally& tally, std::ostream& out, std::mutex& lock)
        : corner_(std::move(corner)), tally_(tally), out_(out), lock_(lock) {}

    void totals(long models, long tables, long checks);
    void done(Item item);     // one item finished, whether it passed or failed
    void print();             // a line now, at the end of a stage
    Stages stages() const;

private:
    std::string corner_;
    const spice::Tally& tally_;
    std::ostream& out_;
    std::mutex& lock_;
    Stages stages_;
};

}  // namespace isocsm::flow

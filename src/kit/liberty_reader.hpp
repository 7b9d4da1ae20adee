// =============================================================================
// liberty_reader.hpp  Recursive-descent Liberty reader for kit headers
// =============================================================================
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace isocsm::kit {

struct Attribute {
    std::string name;
    std::vector<std::string> values;  // a simple attribute holds one value
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;                 // library, cell, pin, timing, cell_rise ...
    std::vector<std::string> names;   // the group's arguments
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    std::string file;
    int line = 0;

    const Attribute* find(const std::string& name) const;
    const Attribute& require(const std::string& name) const;  // Error "file:line: ..." when missing
    std::vector<const Group*> children(const std::string& type) const;
    const Group* child(const std::string& type, const std::string& name) const;
};

// Reads plain or gzip files. Any token that cannot be placed is an Error with
// file and line. With header_only the read stops at the first cell group.
Group read_liberty(const std::filesystem::path& path, bool header_only = false);
Group parse_liberty(const std::string& text, const std::string& file_name, bool header_only = false);

}  // namespace isocsm::kit

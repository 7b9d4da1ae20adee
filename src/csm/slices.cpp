// =============================================================================
// slices.cpp  Four-axis tables played in ngspice as table3D slices
// =============================================================================
#include "csm/slices.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

#include "base/error.hpp"
#include "base/files.hpp"

namespace isocsm::csm {

namespace fs = std::filesystem;

namespace {

constexpr std::size_t axes_played = 4;

// Shortest decimal that reads back as the same double, so that grid points
// and values reach ngspice unrounded
std::string exact(double value)
{
    char text[40];
    for (int digits = 1; digits <= 17; ++digits) {
        std::snprintf(text, sizeof text, "%.*g", digits, value);
        if (std::strtod(text, nullptr) == value)
            break;
    }
    return text;
}

void check_four_axes(const Table& table, const std::string& what)
{
    if (table.dimensions() != axes_played)
        throw Error(what + ": table has " + std::to_string(table.dimensions()) + " axes, slices need exactly " +
                    std::to_string(axes_played));
    for (std::size_t a = 0; a < axes_played; ++a)
        if (table.axes()[a].size() < 2)
            throw Error(what + ": table axis " + std::to_string(a) + " has fewer than two points");
}

void check_name(const std::string& name)
{
    bool good = !name.empty() && name[0] >= 'a' && name[0] <= 'z';
    for (char c : name)
        good = good && ((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_');
    if (!good)
        throw Error("slice name '" + name + "' is not lower case letters, digits and underscores after a letter");
}

void check_node(const std::string& node)
{
    bool good = !node.empty();
    for (char c : node)
        good = good && std::isgraph(static_cast<unsigned char>(c)) && c != '(' && c != ')' && c != ',' && c != '=';
    if (!good)
        throw Error("slice node '" + node + "' is not a plain node name");
}

void check_unit(double unit)
{
    if (!std::isfinite(unit) || !(unit > 0))
        throw Error("slice unit " + exact(unit) + " is not a finite positive number");
}

// -----------------------------------------------------------------------------
// Reading
// -----------------------------------------------------------------------------

struct Lines {
    std::vector<std::string> text;
    std::vector<std::size_t> number;  // line number in the file
};

// Data lines only. An empty line is skipped and a line of spaces is data, as
// in table3D.
Lines data_lines(const std::string& text)
{
    Lines lines;
    std::istringstream stream(text);
    std::string line;
    std::size_t number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '*')
            continue;
        lines.text.push_back(line);
        lines.number.push_back(number);
    }
    return lines;
}

double plain_number(const std::string& field, std::size_t line)
{
    const std::string allowed = "0123456789+-.eE";
    bool digit = false;
    for (char c : field) {
        if (allowed.find(c) == std::string::npos)
            throw Error("slice line " + std::to_string(line) + ": '" + field + "' is not a plain number");
        digit = digit || (c >= '0' && c <= '9');
    }
    char* end = nullptr;
    const double value = std::strtod(field.c_str(), &end);
    if (!digit || end != field.c_str() + field.size() || !std::isfinite(value))
        throw Error("slice line " + std::to_string(line) + ": '" + field + "' is not a finite number");
    return value;
}

std::vector<double> numbers(const Lines& lines, std::size_t k)
{
    std::istringstream fields(lines.text[k]);
    std::vector<double> values;
    std::string field;
    while (fields >> field)
        values.push_back(plain_number(field, lines.number[k]));
    return values;
}

std::vector<double> row(const Lines& lines, std::size_t k, std::size_t count, const std::string& what)
{
    if (k >= lines.text.size())
        throw Error("slice ends before " + what);
    auto values = numbers(lines, k);
    if (values.size() != count)
        throw Error("slice line " + std::to_string(lines.number[k]) + ": " + what + " holds " +
                    std::to_string(values.size()) + " numbers, expected " + std::to_string(count));
    return values;
}

std::size_t count_of(const Lines& lines, std::size_t k, const std::string& what)
{
    const double value = row(lines, k, 1, what).front();
    if (value != std::floor(value) || value < 2 || value > 1e6)
        throw Error("slice line " + std::to_string(lines.number[k]) + ": " + what + " " + exact(value) +
                    " is not a whole number of at least two");
    return static_cast<std::size_t>(value);
}

}  // namespace

// -----------------------------------------------------------------------------
// Slice files
// -----------------------------------------------------------------------------

std::string slice_text(const Table& table, std::size_t index)
{
    check_four_axes(table, "slice");
    const auto& axes = table.axes();
    if (index >= axes[3].size())
        throw Error("slice index " + std::to_string(index) + " is past axis 3 of " + std::to_string(axes[3].size()) +
                    " points");

    std::ostringstream text;
    text << "* slice " << index << " of a four-axis table, axis 3 at " << exact(axes[3][index]) << "\n";

    // counts and axes
    const char* labels[3] = {"x", "y", "z"};
    for (std::size_t a = 0; a < 3; ++a)
        text << "* " << labels[a] << " points (axis " << a << ")\n" << axes[a].size() << "\n";
    for (std::size_t a = 0; a < 3; ++a) {
        text << "* " << labels[a] << " values\n";
        for (std::size_t k = 0; k < axes[a].size(); ++k) {
            if (!std::isfinite(axes[a][k]))
                throw Error("slice: axis " + std::to_string(a) + " point " + std::to_string(k) + " is not finite");
            text << (k ? " " : "") << exact(axes[a][k]);
        }
        text << "\n";
    }

    // one block a z point, one row a y point, x along the row
    for (std::size_t z = 0; z < axes[2].size(); ++z) {
        text << "* z = " << exact(axes[2][z]) << "\n";
        for (std::size_t y = 0; y < axes[1].size(); ++y) {
            for (std::size_t x = 0; x < axes[0].size(); ++x) {
                const double value = table.at({x, y, z, index});
                if (!std::isfinite(value))
                    throw Error("slice: value at " + std::to_string(x) + " " + std::to_string(y) + " " +
                                std::to_string(z) + " " + std::to_string(index) + " is not finite");
                text << (x ? " " : "") << exact(value);
            }
            text << "\n";
        }
    }
    return text.str();
}

Table read_slice(const std::string& text)
{
    const Lines lines = data_lines(text);

    // header
    std::array<std::size_t, 3> counts{};
    const char* labels[3] = {"x count", "y count", "z count"};
    for (std::size_t a = 0; a < 3; ++a)
        counts[a] = count_of(lines, a, labels[a]);
    std::vector<std::vector<double>> axes;
    const char* rows[3] = {"x values", "y values", "z values"};
    for (std::size_t a = 0; a < 3; ++a)
        axes.push_back(row(lines, 3 + a, counts[a], rows[a]));

    // blocks, stored z fastest for Table
    const std::size_t nx = counts[0], ny = counts[1], nz = counts[2];
    std::vector<double> values(nx * ny * nz);
    std::size_t k = 6;
    for (std::size_t z = 0; z < nz; ++z)
        for (std::size_t y = 0; y < ny; ++y, ++k) {
            auto line = row(lines, k, nx, "row " + std::to_string(y) + " of block " + std::to_string(z));
            for (std::size_t x = 0; x < nx; ++x)
                values[(x * ny + y) * nz + z] = line[x];
        }
    if (k != lines.text.size())
        throw Error("slice line " + std::to_string(lines.number[k]) + ": data past the last block");

    try {
        return Table(std::move(axes), std::move(values));
    } catch (const Error& error) {
        throw Error(std::string("slice: ") + error.what());
    }
}

void write_slice(const Table& table, std::size_t index, const fs::path& file)
{
    const std::string text = slice_text(table, index);
    write_text(file, text);

    Table back = read_slice(read_text(file));
    const auto& axes = table.axes();
    bool same = back.axes().size() == 3;
    for (std::size_t a = 0; same && a < 3; ++a)
        same = back.axes()[a] == axes[a];
    for (std::size_t x = 0; same && x < axes[0].size(); ++x)
        for (std::size_t y = 0; same && y < axes[1].size(); ++y)
            for (std::size_t z = 0; same && z < axes[2].size(); ++z)
                same = back.at({x, y, z}) == table.at({x, y, z, index});
    if (!same)
        throw Error("slice file " + file.string() + " does not read back as slice " + std::to_string(index));
}

// -----------------------------------------------------------------------------
// Playback
// -----------------------------------------------------------------------------

std::string slice_file_name(const std::string& name, std::size_t index)
{
    check_name(name);
    return name + "_" + std::to_string(index) + ".table";
}

std::vector<spice::Link> write_slices(const Table& table, const std::string& name, const fs::path& folder)
{
    check_four_axes(table, "slices " + name);
    fs::create_directories(folder);
    std::vector<spice::Link> links;
    for (std::size_t k = 0; k < table.axes()[3].size(); ++k) {
        const std::string file = slice_file_name(name, k);
        write_slice(table, k, folder / file);
        links.push_back({file, folder / file});
    }
    return links;
}

std::string slice_lines(const Table& table, const std::string& name, const std::array<std::string, 4>& nodes,
                        const std::string& output, double unit)
{
    check_four_axes(table, "slices " + name);
    check_name(name);
    for (const auto& node : nodes)
        check_node(node);
    check_node(output);
    check_unit(unit);

    const auto& last = table.axes()[3];
    std::ostringstream lines;

    // order=2 is the least table3D takes. The default 3 ends ngspice with a
    // segmentation fault on a three-point axis (order 4 on four points), and
    // order shapes only the partials, never the value. The %v outputs hold
    // each slice node at its value without a load.
    lines << "* " << name << ": table3D slices over " << nodes[0] << " " << nodes[1] << " " << nodes[2]
          << ", hat weights over " << nodes[3] << "\n";
    for (std::size_t k = 0; k < last.size(); ++k) {
        const std::string slice = name + "_s" + std::to_string(k);
        const std::string model = name + "_m" + std::to_string(k);
        lines << "a_" << slice << " %v(" << nodes[0] << ") %v(" << nodes[1] << ") %v(" << nodes[2] << ") %v("
              << slice << ") " << model << "\n";
        lines << ".model " << model << " table3d (order=2 offset=0 gain=" << exact(1 / unit) << " file=\""
              << slice_file_name(name, k) << "\")\n";
    }

    // Each hat lists every grid point, so pwl's linear extension past the
    // ends gives Table's extension of the edge interval.
    for (std::size_t k = 0; k < last.size(); ++k) {
        lines << "b_" << name << "_w" << k << " " << name << "_w" << k << " 0 v = pwl(v(" << nodes[3] << ")";
        for (std::size_t j = 0; j < last.size(); ++j)
            lines << ", " << exact(last[j]) << "," << (j == k ? "1" : "0");
        lines << ")\n";
    }

    lines << "b_" << name << " " << output << " 0 v = ";
    for (std::size_t k = 0; k < last.size(); ++k)
        lines << (k ? "\n+ + " : "") << "v(" << name << "_s" << k << ")*v(" << name << "_w" << k << ")";
    lines << "\n";
    return lines.str();
}

spice::Deck slice_deck(const Table& table, const std::vector<std::array<double, 4>>& points, const fs::path& folder,
                       double unit)
{
    check_four_axes(table, "slice deck");
    check_unit(unit);
    if (points.empty())
        throw Error("slice deck: no point to evaluate");

    std::ostringstream steps;
    for (std::size_t p = 0; p < points.size(); ++p) {
        for (std::size_t a = 0; a < axes_played; ++a) {
            if (!std::isfinite(points[p][a]))
                throw Error("slice deck: point " + std::to_string(p) + " axis " + std::to_string(a) +
                            " is not finite");
            steps << "alter v" << a << " dc = " << exact(points[p][a]) << "\n";
        }
        steps << "op\nwrdata result.txt v(value)\ndestroy all\n";
    }

    std::string shape;
    for (std::size_t a = 0; a < axes_played; ++a)
        shape += (a ? "x" : "") + std::to_string(table.axes()[a].size());

    spice::Deck deck;
    deck.title = "table_slices " + shape;
    deck.links = write_slices(table, "table", folder);
    deck.text = spice::render_file("table_slices.sp",
                                   {{"shape", shape},
                                    {"slices", slice_lines(table, "table", {"x0", "x1", "x2", "x3"}, "value", unit)},
                                    {"points", steps.str()}});
    deck.result_file = "result.txt";
    deck.rows = points.size();
    deck.columns = 2;
    return deck;
}

std::vector<double> slice_values(const spice::Result& result, std::size_t points, double unit)
{
    check_unit(unit);
    if (result.rows.size() != points)
        throw Error("slice result " + result.folder.string() + ": " + std::to_string(result.rows.size()) +
                    " rows for " + std::to_string(points) + " points");
    std::vector<double> values;
    for (const auto& row : result.rows) {
        if (row.size() != 2 || !std::isfinite(row[1]))
            throw Error("slice result " + result.folder.string() + ": a row is not a scale and one finite value");
        values.push_back(row[1] * unit);
    }
    return values;
}

}  // namespace isocsm::csm

// =============================================================================
// liberty_reader.cpp  Recursive-descent Liberty reader for kit headers
// =============================================================================
#include "kit/liberty_reader.hpp"

#include <zlib.h>

#include <cctype>
#include <cstring>

#include "base/error.hpp"

namespace isocsm::kit {

// -----------------------------------------------------------------------------
// Group lookups
// -----------------------------------------------------------------------------

const Attribute* Group::find(const std::string& name) const
{
    for (const auto& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

const Attribute& Group::require(const std::string& name) const
{
    if (const auto* attribute = find(name))
        return *attribute;
    std::string label = type;
    if (!names.empty())
        label += " (" + names.front() + ")";
    throw Error(file + ":" + std::to_string(line) + ": " + label + " has no attribute " + name);
}

std::vector<const Group*> Group::children(const std::string& child_type) const
{
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == child_type)
            found.push_back(&group);
    return found;
}

const Group* Group::child(const std::string& child_type, const std::string& name) const
{
    for (const auto& group : groups)
        if (group.type == child_type && !group.names.empty() && group.names.front() == name)
            return &group;
    return nullptr;
}

// -----------------------------------------------------------------------------
// Tokens
// -----------------------------------------------------------------------------

namespace {

struct Token {
    enum Kind { word, string, symbol, end } kind = end;
    std::string text;
    int line = 0;
};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

    const Token& peek()
    {
        if (!ready_) {
            current_ = scan();
            ready_ = true;
        }
        return current_;
    }

    Token take()
    {
        peek();
        ready_ = false;
        return current_;
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(file_ + ":" + std::to_string(line) + ": " + message);
    }

    const std::string& file() const { return file_; }

private:
    static bool word_char(char c)
    {
        return std::isalnum(static_cast<unsigned char>(c)) || std::strchr("_.-+!*&|^'[]<>/@$%#?=~", c);
    }

    void skip_space()
    {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == '\\' && next_is_line_end(position_ + 1)) {
                ++position_;  // line continuation
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position_;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                int start = line_;
                auto close = text_.find("*/", position_ + 2);
                if (close == std::string::npos)
                    fail(start, "unterminated comment");
                for (auto i = position_; i < close; ++i)
                    if (text_[i] == '\n')
                        ++line_;
                position_ = close + 2;
            } else {
                break;
            }
        }
    }

    bool next_is_line_end(std::size_t at) const
    {
        while (at < text_.size() && (text_[at] == ' ' || text_[at] == '\t' || text_[at] == '\r'))
            ++at;
        return at >= text_.size() || text_[at] == '\n';
    }

    Token scan()
    {
        skip_space();
        Token token;
        token.line = line_;
        if (position_ >= text_.size())
            return token;

        char c = text_[position_];
        if (c == '"') {
            token.kind = Token::string;
            ++position_;
            while (true) {
                if (position_ >= text_.size())
                    fail(token.line, "unterminated string");
                char s = text_[position_];
                if (s == '"')
                    break;
                if (s == '\\' && next_is_line_end(position_ + 1)) {
                    ++position_;
                    continue;
                }
                if (s == '\n')
                    ++line_;
                if (s != '\n' && s != '\r')
                    token.text += s;
                ++position_;
            }
            ++position_;
            return token;
        }
        if (std::strchr("(){}:;,", c)) {
            token.kind = Token::symbol;
            token.text = c;
            ++position_;
            return token;
        }
        if (!word_char(c))
            fail(line_, std::string("unexpected character '") + c + "'");
        token.kind = Token::word;
        while (position_ < text_.size() && word_char(text_[position_])) {
            if (text_[position_] == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*')
                break;
            token.text += text_[position_++];
        }
        return token;
    }

    const std::string& text_;
    std::string file_;
    std::size_t position_ = 0;
    int line_ = 1;
    Token current_;
    bool ready_ = false;
};

// -----------------------------------------------------------------------------
// Statements
// -----------------------------------------------------------------------------

class Parser {
public:
    Parser(Lexer& lexer, bool header_only) : lexer_(lexer), header_only_(header_only) {}

    Group top()
    {
        auto first = lexer_.take();
        if (first.kind != Token::word)
            lexer_.fail(first.line, "expected a library group");
        Group library;
        statement(first, library, 0);
        if (library.groups.size() != 1 || library.groups.front().type != "library")
            lexer_.fail(first.line, "expected a library group");
        Group result = std::move(library.groups.front());
        if (!stopped_) {
            auto tail = lexer_.take();
            if (tail.kind != Token::end)
                lexer_.fail(tail.line, "unexpected '" + tail.text + "' after the library group");
        }
        return result;
    }

private:
    bool is(const Token& token, const char* symbol) const
    {
        return token.kind == Token::symbol && token.text == symbol;
    }

    void body(Group& group, int depth)
    {
        while (true) {
            auto token = lexer_.take();
            if (is(token, "}"))
                return;
            if (token.kind == Token::end)
                lexer_.fail(group.line, "group " + group.type + " is not closed");
            if (token.kind != Token::word)
                lexer_.fail(token.line, "unexpected '" + token.text + "'");
            if (!statement(token, group, depth + 1))
                return;
        }
    }

    // Returns false once header_only has met the first cell group
    bool statement(const Token& name, Group& parent, int depth)
    {
        auto next = lexer_.take();

        // simple attribute
        if (is(next, ":")) {
            Attribute attribute{name.text, {}, false, name.line};
            std::string value;
            int parts = 0;
            while (true) {
                const auto& part = lexer_.peek();
                if (part.kind != Token::word && part.kind != Token::string)
                    break;
                if (parts > 0 && part.line != name.line)
                    break;
                if (parts++ > 0)
                    value += ' ';
                value += lexer_.take().text;
            }
            if (parts == 0)
                lexer_.fail(next.line, "attribute " + name.text + " has no value");
            attribute.values.push_back(value);
            if (is(lexer_.peek(), ";"))
                lexer_.take();
            parent.attributes.push_back(std::move(attribute));
            return true;
        }

        if (!is(next, "("))
            lexer_.fail(next.line, "expected ':' or '(' after " + name.text + ", found '" + next.text + "'");

        // argument list
        std::vector<std::string> arguments;
        std::string argument;
        bool pending = false;
        while (true) {
            auto token = lexer_.take();
            if (is(token, ")"))
                break;
            if (is(token, ",")) {
                arguments.push_back(argument);
                argument.clear();
                pending = false;
                continue;
            }
            if (token.kind != Token::word && token.kind != Token::string)
                lexer_.fail(token.line, "unexpected '" + token.text + "' in the arguments of " + name.text);
            if (pending)
                argument += ' ';
            argument += token.text;
            pending = true;
        }
        if (pending || !arguments.empty())
            arguments.push_back(argument);

        // group or complex attribute
        if (is(lexer_.peek(), "{")) {
            if (header_only_ && name.text == "cell") {
                stopped_ = true;
                return false;
            }
            lexer_.take();
            Group group;
            group.type = name.text;
            group.names = std::move(arguments);
            group.file = lexer_.file();
            group.line = name.line;
            body(group, depth);
            parent.groups.push_back(std::move(group));
            return !stopped_;
        }
        parent.attributes.push_back(Attribute{name.text, std::move(arguments), true, name.line});
        if (is(lexer_.peek(), ";"))
            lexer_.take();
        return true;
    }

    Lexer& lexer_;
    bool header_only_;
    bool stopped_ = false;
};

// -----------------------------------------------------------------------------
// File input
// -----------------------------------------------------------------------------

// True when a line of the text opens a cell group
bool has_cell_group(const std::string& text, std::size_t from)
{
    for (auto at = text.find("cell", from); at != std::string::npos; at = text.find("cell", at + 4)) {
        auto before = at;
        while (before > 0 && (text[before - 1] == ' ' || text[before - 1] == '\t'))
            --before;
        if (before > 0 && text[before - 1] != '\n')
            continue;
        auto after = at + 4;
        while (after < text.size() && (text[after] == ' ' || text[after] == '\t'))
            ++after;
        if (after < text.size() && text[after] == '(')
            return true;
    }
    return false;
}

std::string read_maybe_gzip(const std::filesystem::path& path, bool header_only)
{
    if (!std::filesystem::exists(path))
        throw Error("Liberty file not found: " + path.string());
    gzFile input = gzopen(path.c_str(), "rb");
    if (!input)
        throw Error("cannot open Liberty file " + path.string());

    // gzread passes plain files through unchanged
    std::string text;
    char buffer[1 << 16];
    bool last_chunk = false;
    while (true) {
        int count = gzread(input, buffer, sizeof buffer);
        if (count < 0) {
            int code = 0;
            std::string reason = gzerror(input, &code);
            gzclose(input);
            throw Error("cannot read Liberty file " + path.string() + ": " + reason);
        }
        if (count == 0)
            break;
        auto searched = text.size() > 64 ? text.size() - 64 : 0;
        text.append(buffer, count);
        // One more chunk after the cell line keeps its opening brace in the text
        if (last_chunk)
            break;
        if (header_only && has_cell_group(text, searched))
            last_chunk = true;
    }
    gzclose(input);
    return text;
}

}  // namespace

// -----------------------------------------------------------------------------
// Entry points
// -----------------------------------------------------------------------------

Group parse_liberty(const std::string& text, const std::string& file_name, bool header_only)
{
    Lexer lexer(text, file_name);
    Parser parser(lexer, header_only);
    return parser.top();
}

Group read_liberty(const std::filesystem::path& path, bool header_only)
{
    return parse_liberty(read_maybe_gzip(path, header_only), path.string(), header_only);
}

}  // namespace isocsm::kit

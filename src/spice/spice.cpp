// =============================================================================
// spice.cpp  Deck rendering, cached ngspice runs and the worker pool
// =============================================================================
#include "spice/spice.hpp"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <iostream>
#include <memory>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

#include <lzma.h>
#include <nlohmann/json.hpp>
#include <openssl/evp.h>

#include "base/error.hpp"
#include "base/files.hpp"

namespace isocsm::spice {

namespace fs = std::filesystem;

namespace {

// -----------------------------------------------------------------------------
// Hashing
// -----------------------------------------------------------------------------

class Sha256 {
public:
    Sha256() : context_(EVP_MD_CTX_new())
    {
        if (!context_ || EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) != 1)
            throw Error("OpenSSL SHA-256 initialisation failed");
    }
    ~Sha256() { EVP_MD_CTX_free(context_); }
    Sha256(const Sha256&) = delete;
    Sha256& operator=(const Sha256&) = delete;

    // Every field is preceded by its length so that no two field lists collide
    void field(const std::string& text)
    {
        std::string length = std::to_string(text.size()) + ":";
        update(length);
        update(text);
    }

    std::string hex()
    {
        unsigned char digest[EVP_MAX_MD_SIZE];
        unsigned int size = 0;
        if (EVP_DigestFinal_ex(context_, digest, &size) != 1)
            throw Error("OpenSSL SHA-256 finalisation failed");
        static const char digits[] = "0123456789abcdef";
        std::string text;
        for (unsigned int i = 0; i < size; ++i) {
            text += digits[digest[i] >> 4];
            text += digits[digest[i] & 15];
        }
        return text;
    }

private:
    void update(const std::string& text)
    {
        if (EVP_DigestUpdate(context_, text.data(), text.size()) != 1)
            throw Error("OpenSSL SHA-256 update failed");
    }

    EVP_MD_CTX* context_;
};

std::string sha256(const std::string& text)
{
    Sha256 hash;
    hash.field(text);
    return hash.hex();
}

std::string file_hash(const fs::path& path)
{
    if (!fs::is_regular_file(path))
        throw Error("linked file missing: " + path.string());
    return sha256(read_text(path));
}

// -----------------------------------------------------------------------------
// Processes
// -----------------------------------------------------------------------------

// Environment of every ngspice run: this process's own with glibc's heap
// trim threshold and top pad at 64 MB. glibc hands freed heap back to the
// kernel above 128 kB, and ngspice frees every analysis, so each AC run of a
// capacitance session faulted its matrices in afresh: 130 brk calls a run and
// half of the session's time in the kernel. Keeping 64 MB cut an 800-run
// AOI22xp5 session from 3.1 s to 1.8 s with a byte-identical result file.
class Environment {
public:
    Environment()
    {
        const std::string tunables = "glibc.malloc.trim_threshold=67108864:glibc.malloc.top_pad=67108864";
        bool merged = false;
        for (char** entry = environ; *entry; ++entry) {
            std::string text = *entry;
            if (text.rfind("GLIBC_TUNABLES=", 0) == 0) {
                text += ":" + tunables;
                merged = true;
            }
            entries_.push_back(std::move(text));
        }
        if (!merged)
            entries_.push_back("GLIBC_TUNABLES=" + tunables);
        for (auto& entry : entries_)
            pointers_.push_back(entry.data());
        pointers_.push_back(nullptr);
    }

    Environment(const Environment&) = delete;
    Environment& operator=(const Environment&) = delete;

    char* const* pointers() const { return pointers_.data(); }

private:
    std::vector<std::string> entries_;
    std::vector<char*> pointers_;
};

const Environment& ngspice_environment()
{
    static const Environment environment;
    return environment;
}

// Complete lines that the log has gained since offset; whether one marks a
// failed operating point or a singular matrix, after which ngspice runs on
bool log_gained_failure(const fs::path& log, std::size_t& offset, std::string& partial)
{
    FILE* file = std::fopen(log.c_str(), "rb");
    if (!file)
        return false;
    bool failed = false;
    if (std::fseek(file, long(offset), SEEK_SET) == 0) {
        char buffer[65536];
        std::size_t count;
        while (!failed && (count = std::fread(buffer, 1, sizeof buffer, file)) > 0) {
            offset += count;
            partial.append(buffer, count);
            std::size_t start = 0, end;
            while ((end = partial.find('\n', start)) != std::string::npos) {
                if (operating_point_failed(partial.substr(start, end - start))) {
                    failed = true;
                    break;
                }
                start = end + 1;
            }
            partial.erase(0, failed ? partial.size() : start);
        }
    }
    std::fclose(file);
    return failed;
}

// Runs argv in folder with stdout and stderr to output; returns the wait
// status. With watch set, the log is read as it grows and the run is stopped
// at the first line of a failed operating point or a singular matrix, which
// fails it by the success rule, and stopped is set:
// a failing nesting order of a current session otherwise ran on for 100 s
// after its first singular-matrix warning, and its result was never used.
int spawn(const std::vector<std::string>& arguments, const fs::path& folder, const fs::path& output,
          bool watch = false, bool* stopped = nullptr, long* peak_kb = nullptr)
{
    if (stopped)
        *stopped = false;
    std::vector<char*> argv;
    for (const auto& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);
    std::string folder_text = folder.string();
    std::string output_text = output.string();

    char* const* envp = ngspice_environment().pointers();

    // Only async-signal-safe calls between fork and exec, because other workers
    // hold locks in this process
    pid_t child = fork();
    if (child < 0)
        throw Error("fork failed for " + arguments.front() + ": " + std::strerror(errno));
    if (child == 0) {
        if (chdir(folder_text.c_str()) != 0)
            _exit(126);
        int out = open(output_text.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
        int in = open("/dev/null", O_RDONLY | O_CLOEXEC);
        if (out < 0 || in < 0)
            _exit(126);
        if (dup2(in, 0) < 0 || dup2(out, 1) < 0 || dup2(out, 2) < 0)
            _exit(126);
        execvpe(argv[0], argv.data(), envp);
        _exit(127);
    }

    int status = 0;
    std::size_t offset = 0;
    std::string partial;

    // The poll starts at 1 ms and doubles to 20 ms, so that a short run is
    // not held for a whole poll after it ends
    auto pause = std::chrono::milliseconds(1);
    struct rusage usage {};
    auto peak = [&] {
        if (peak_kb)
            *peak_kb = usage.ru_maxrss;
    };
    while (watch) {
        pid_t done = wait4(child, &status, WNOHANG, &usage);
        if (done == child) {
            peak();
            return status;
        }
        if (done < 0 && errno != EINTR)
            throw Error("waitpid failed for " + arguments.front() + ": " + std::strerror(errno));
        if (log_gained_failure(output, offset, partial)) {
            kill(child, SIGKILL);
            if (stopped)
                *stopped = true;
            break;
        }
        std::this_thread::sleep_for(pause);
        pause = std::min(2 * pause, std::chrono::milliseconds(20));
    }
    while (wait4(child, &status, 0, &usage) < 0) {
        if (errno != EINTR)
            throw Error("waitpid failed for " + arguments.front() + ": " + std::strerror(errno));
    }
    peak();
    return status;
}

bool exited_cleanly(int status)
{
    return WIFEXITED(status) && WEXITSTATUS(status) == 0;
}

std::string describe(int status)
{
    if (WIFEXITED(status))
        return "exit status " + std::to_string(WEXITSTATUS(status));
    if (WIFSIGNALED(status))
        return "signal " + std::to_string(WTERMSIG(status));
    return "wait status " + std::to_string(status);
}

const std::string& ngspice_version()
{
    static std::once_flag once;
    static std::string version;
    static std::string failure;
    std::call_once(once, [] {
        char pattern[] = "/tmp/isocsm-ngspice-version-XXXXXX";
        if (!mkdtemp(pattern)) {
            failure = std::string("cannot create a folder for ngspice --version: ") + std::strerror(errno);
            return;
        }
        fs::path folder = pattern;
        fs::path output = folder / "version.log";
        try {
            int status = spawn({"ngspice", "--version"}, folder, output);
            std::string text = fs::exists(output) ? read_text(output) : std::string();
            if (!exited_cleanly(status) || text.find("ngspice") == std::string::npos)
                failure = "ngspice --version failed (" + describe(status) + "): " + text;
            else
                version = text;
        } catch (const std::exception& error) {
            failure = error.what();
        }
        std::error_code ignored;
        fs::remove_all(folder, ignored);
    });
    if (!failure.empty())
        throw Error(failure);
    return version;
}

// -----------------------------------------------------------------------------
// Run folders
// -----------------------------------------------------------------------------

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Whether a log line marks a failed run by the success rule
bool failure_line(const std::string& line)
{
    static const char* const patterns[] = {"error", "fatal", "singular", "timestep too small", "transient op"};
    std::string folded = lower(line);
    for (const char* pattern : patterns)
        if (folded.find(pattern) != std::string::npos)
            return true;
    return false;
}

// First log line that marks a failed run, or empty; op_failed tells whether
// any such line marks a failed operating point
std::string log_failure(const fs::path& log, bool* op_failed = nullptr)
{
    if (op_failed)
        *op_failed = false;
    if (!fs::exists(log))
        return "no log written";
    std::istringstream text(read_text(log));
    std::string line, first;
    while (std::getline(text, line)) {
        if (!failure_line(line))
            continue;
        if (first.empty())
            first = line;
        if (op_failed && retry_cures(line))
            *op_failed = true;
    }
    return first;
}

// Reads rows x columns finite numbers from a result's text, named file in
// messages; the reason on failure
std::string parse_result(const std::string& content, const std::string& file, const Deck& deck,
                         std::vector<std::vector<double>>& rows)
{
    rows.clear();
    std::istringstream text(content);
    std::string line;
    std::size_t number = 0;
    while (std::getline(text, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                return file + ":" + std::to_string(number) + ": not a finite number '" + field + "'";
            row.push_back(value);
        }
        if (row.size() != deck.columns)
            return file + ":" + std::to_string(number) + ": " + std::to_string(row.size())
                + " columns, expected " + std::to_string(deck.columns);
        rows.push_back(std::move(row));
    }
    if (deck.rows_at_least ? rows.size() < deck.rows : rows.size() != deck.rows)
        return file + ": " + std::to_string(rows.size()) + " rows, expected " +
               (deck.rows_at_least ? "at least " : "") + std::to_string(deck.rows);
    return {};
}

// Result file of a fresh run folder
std::string read_result(const fs::path& file, const Deck& deck, std::vector<std::vector<double>>& rows)
{
    rows.clear();
    if (!fs::is_regular_file(file))
        return "result file missing: " + file.string();
    return parse_result(read_text(file), file.string(), deck, rows);
}

// -----------------------------------------------------------------------------
// Compressed entries
// -----------------------------------------------------------------------------

// xz preset of a file of this many bytes. Waveforms and logs below 1 MB take
// preset 6: 40 transistor transients of the release went from 33.3 MB to
// 3.33 MB at preset 4 in 10.4 s and to 2.99 MB at preset 6 in 17.9 s, and
// the release's 18034 of them made most of its cache. Larger files are
// current sessions of 46-point grids, whose digits are near their entropy:
// a 5.7 MB session went to 1.32 MB at preset 1 in 0.24 s, and preset 4
// took 3.1 s for 1.08 MB, a sixth of the session's own ngspice time.
std::uint32_t preset_for(std::size_t bytes)
{
    return bytes <= (std::size_t(1) << 20) ? 6 : 1;
}

// Paths in an entry that hold a file's compressed text
fs::path packed_path(const fs::path& file)
{
    return fs::path(file.string() + ".xz");
}

}  // namespace

std::string compress_text(const std::string& text)
{
    std::string out(lzma_stream_buffer_bound(text.size()), '\0');
    std::size_t written = 0;
    auto status = lzma_easy_buffer_encode(preset_for(text.size()), LZMA_CHECK_CRC64, nullptr,
                                          reinterpret_cast<const std::uint8_t*>(text.data()), text.size(),
                                          reinterpret_cast<std::uint8_t*>(out.data()), &written, out.size());
    if (status != LZMA_OK)
        throw Error("xz compression failed (liblzma status " + std::to_string(int(status)) + ")");
    out.resize(written);
    return out;
}

std::string decompress_text(const std::string& packed, const std::string& name)
{
    lzma_stream stream = LZMA_STREAM_INIT;
    if (lzma_stream_decoder(&stream, UINT64_MAX, 0) != LZMA_OK)
        throw Error(name + ": xz decoder initialisation failed");
    std::unique_ptr<lzma_stream, void (*)(lzma_stream*)> guard(&stream, lzma_end);
    std::string text;
    std::uint8_t buffer[1 << 16];
    stream.next_in = reinterpret_cast<const std::uint8_t*>(packed.data());
    stream.avail_in = packed.size();
    while (true) {
        stream.next_out = buffer;
        stream.avail_out = sizeof buffer;
        auto status = lzma_code(&stream, LZMA_FINISH);
        text.append(reinterpret_cast<const char*>(buffer), sizeof buffer - stream.avail_out);
        if (status == LZMA_STREAM_END) {
            if (stream.avail_in != 0)
                throw Error(name + ": bytes after the end of its xz stream");
            return text;
        }
        if (status != LZMA_OK)
            throw Error(name + ": not a complete xz stream (liblzma status " + std::to_string(int(status)) + ")");
    }
}

std::string read_entry_file(const fs::path& file)
{
    fs::path packed = packed_path(file);
    if (!fs::is_regular_file(packed))
        throw Error("cache entry file missing: " + packed.string());
    return decompress_text(read_text(packed), packed.string());
}

fs::path entry_log(const fs::path& folder)
{
    return packed_path(folder / "ngspice.log");
}

namespace {

// Compresses every file of a finished run folder but its manifest, each to
// NAME.xz in place of NAME
void pack_folder(const fs::path& folder)
{
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().filename() != "manifest")
            files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    for (const auto& file : files) {
        write_text(packed_path(file), compress_text(read_text(file)));
        fs::remove(file);
    }
}

struct Hashes {
    std::string key;
    std::vector<std::pair<std::string, std::string>> links;  // name, SHA-256
};

Hashes hash_deck(const Deck& deck)
{
    Hashes hashes;
    std::set<std::string> names;
    for (const auto& link : deck.links) {
        if (link.name.empty() || link.name.find('/') != std::string::npos || link.name == "." || link.name == "..")
            throw Error(deck.title + ": link name '" + link.name + "' is not a plain file name");
        if (!names.insert(link.name).second)
            throw Error(deck.title + ": link name '" + link.name + "' given twice");
        hashes.links.emplace_back(link.name, file_hash(link.target));
    }
    std::sort(hashes.links.begin(), hashes.links.end());

    Sha256 hash;
    hash.field(deck.text);
    for (const auto& [name, digest] : hashes.links) {
        hash.field(name);
        hash.field(digest);
    }
    hash.field(ngspice_version());
    hashes.key = hash.hex();
    return hashes;
}

// Manifest of an entry that attempt 1, 2 or 3 served
std::string manifest_text(const Hashes& hashes, const Deck& deck, int served)
{
    std::ostringstream text;
    text << "key  " << hashes.key << "\n";
    text << "deck " << sha256(deck.text) << "\n";
    for (const auto& [name, digest] : hashes.links)
        text << "link " << digest << " " << name << "\n";
    if (served == 2)
        text << "retry " << sha256(retry_text(deck)) << "\n";
    if (served == 3)
        text << "third " << sha256(third_text(deck)) << "\n";
    return text.str();
}

// Reason an entry does not serve this deck, or empty; served is the
// attempt that made it
std::string check_entry(const fs::path& folder, const Hashes& hashes, const Deck& deck,
                        std::vector<std::vector<double>>& rows, int& served)
{
    fs::path manifest = folder / "manifest";
    if (!fs::is_regular_file(manifest))
        return "manifest missing";
    std::string text = read_text(manifest);
    served = 0;
    if (text == manifest_text(hashes, deck, 1))
        served = 1;
    else if (!deck.retry_options.empty() && text == manifest_text(hashes, deck, 2))
        served = 2;
    else if (!deck.retry_options.empty() && !deck.third_options.empty() && text == manifest_text(hashes, deck, 3))
        served = 3;
    if (served == 0)
        return "manifest does not match key " + hashes.key;
    try {
        if (read_entry_file(folder / "deck.sp") != deck.text)
            return "deck.sp does not match";
        if (served == 2 && read_entry_file(folder / "retry.sp") != retry_text(deck))
            return "retry.sp does not match";
        if (served == 3 && read_entry_file(folder / "third.sp") != third_text(deck))
            return "third.sp does not match";
        fs::path result = folder / deck.result_file;
        return parse_result(read_entry_file(result), packed_path(result).string(), deck, rows);
    } catch (const Error& error) {
        return error.what();
    }
}

std::string temporary_suffix()
{
    static std::atomic<unsigned> sequence{0};
    return ".tmp." + std::to_string(getpid()) + "." + std::to_string(sequence++);
}

}  // namespace

// -----------------------------------------------------------------------------
// Decks
// -----------------------------------------------------------------------------

std::string render(const std::string& template_text, const std::map<std::string, std::string>& values)
{
    std::string text;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        std::size_t open = template_text.find("{{", position);
        if (open == std::string::npos) {
            text.append(template_text, position, std::string::npos);
            break;
        }
        std::size_t close = template_text.find("}}", open + 2);
        std::size_t line = 1 + std::count(template_text.begin(), template_text.begin() + open, '\n');
        if (close == std::string::npos)
            throw Error("deck template line " + std::to_string(line) + ": '{{' without '}}'");
        std::string name = template_text.substr(open + 2, close - open - 2);
        auto value = values.find(name);
        if (value == values.end())
            throw Error("deck template line " + std::to_string(line) + ": no value for {{" + name + "}}");
        text.append(template_text, position, open - position);
        text += value->second;
        used.insert(name);
        position = close + 2;
    }

    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw Error("deck template: value '" + name + "' is never used");
    return text;
}

std::string render_file(const std::string& template_name, const std::map<std::string, std::string>& values)
{
    fs::path path = project_root() / "decks" / template_name;
    if (!fs::is_regular_file(path))
        throw Error("deck template missing: " + path.string());
    try {
        return render(read_text(path), values);
    } catch (const Error& error) {
        throw Error(path.string() + ": " + error.what());
    }
}

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------

std::string cache_key(const Deck& deck)
{
    return hash_deck(deck).key;
}

std::vector<std::string> deck_keys(const std::vector<Deck>& decks)
{
    std::vector<std::string> keys;
    for (const auto& deck : decks)
        keys.push_back(cache_key(deck));
    return keys;
}

bool operating_point_failed(const std::string& log_line)
{
    std::string folded = lower(log_line);
    return folded.find("transient op") != std::string::npos
        || folded.find("operating point could not") != std::string::npos
        || folded.find("singular matrix") != std::string::npos;
}

bool retry_cures(const std::string& log_line)
{
    return operating_point_failed(log_line) || lower(log_line).find("timestep too small") != std::string::npos;
}

namespace {

std::string with_options(const Deck& deck, const std::string& options, const char* attempt)
{
    if (options.empty())
        throw Error(deck.title + ": no options for a " + attempt + " attempt");
    auto title_end = deck.text.find('\n');
    if (title_end == std::string::npos)
        throw Error(deck.title + ": deck without a line after its title");
    return deck.text.substr(0, title_end + 1) + options + "\n" + deck.text.substr(title_end + 1);
}

}  // namespace

std::string retry_text(const Deck& deck)
{
    return with_options(deck, deck.retry_options, "second");
}

std::string third_text(const Deck& deck)
{
    return with_options(deck, deck.third_options, "third");
}

namespace {

// One attempt in a fresh folder under the cache root; the reason of a
// failure, or empty, and the largest resident set of its ngspice in peak_kb
std::string attempt(const Deck& deck, const std::string& text, const fs::path& work,
                    std::vector<std::vector<double>>& rows, bool& op_failed, long& peak_kb)
{
    op_failed = false;
    fs::remove_all(work);
    fs::create_directories(work);
    write_text(work / "deck.sp", text);
    for (const auto& link : deck.links)
        fs::create_symlink(fs::absolute(link.target), work / link.name);

    fs::path log = work / "ngspice.log";
    bool stopped = false;
    int status = spawn({"ngspice", "-b", "deck.sp"}, work, log, true, &stopped, &peak_kb);

    std::string line = log_failure(log, &op_failed);
    if (stopped && !line.empty())
        return "log line '" + line + "'";
    if (!exited_cleanly(status))
        return "ngspice " + describe(status) + (line.empty() ? "" : ", log line '" + line + "'");
    if (!line.empty())
        return "log line '" + line + "'";
    return read_result(work / deck.result_file, deck, rows);
}

// Moves a failed attempt to the cache's failed folder without its partial
// result, which is never read and made 163 MB of the release's failed
// attempts; its log path
fs::path keep_failed(const fs::path& work, const Deck& deck, const RunOptions& options, const std::string& name)
{
    fs::path failed = options.cache_root / "failed" / name;
    fs::create_directories(failed.parent_path());
    fs::remove_all(failed);
    fs::remove(work / deck.result_file);
    fs::rename(work, failed);
    return failed / "ngspice.log";
}

}  // namespace

namespace {

// Adds to the tally of options, where it has one, when it leaves scope: a
// run, a failure or a listing, with the wall time since it began and the
// largest resident set of its attempts
class Count {
public:
    explicit Count(const RunOptions& options) : tally_(options.tally.get()), start_(std::chrono::steady_clock::now()) {}
    ~Count()
    {
        if (!tally_)
            return;
        long seen = tally_->peak_kb.load();
        while (peak_kb_ > seen && !tally_->peak_kb.compare_exchange_weak(seen, peak_kb_)) {
        }
        switch (kind_) {
        case Kind::cached: ++tally_->cached; return;
        case Kind::listed: ++tally_->listed; return;
        case Kind::ran: ++tally_->ran; break;
        case Kind::failed: ++tally_->failed; break;
        }
        tally_->microseconds += std::chrono::duration_cast<std::chrono::microseconds>(
                                    std::chrono::steady_clock::now() - start_).count();
    }
    Count(const Count&) = delete;
    Count& operator=(const Count&) = delete;
    void cached() { kind_ = Kind::cached; }
    void listed() { kind_ = Kind::listed; }
    void ran() { kind_ = Kind::ran; }
    void peak(long kb) { peak_kb_ = std::max(peak_kb_, kb); }

private:
    enum class Kind { failed, ran, cached, listed };
    Tally* tally_;
    std::chrono::steady_clock::time_point start_;
    Kind kind_ = Kind::failed;  // until the run ends well
    long peak_kb_ = 0;
};

// In a listing run, the failure that the failed folder records for a deck
// that was run before and failed at its last attempt, or at an earlier
// one otherwise than at its operating point. Empty where no such failure is
// recorded, so that the deck is listed.
std::string recorded_failure(const Deck& deck, const Hashes& hashes, const RunOptions& options)
{
    std::vector<std::string> folders = {hashes.key};
    if (!deck.retry_options.empty()) {
        folders.push_back(hashes.key + ".retry");
        if (!deck.third_options.empty())
            folders.push_back(hashes.key + ".third");
    }
    for (std::size_t i = 0; i < folders.size(); ++i) {
        fs::path log = options.cache_root / "failed" / folders[i] / "ngspice.log";
        if (!fs::is_regular_file(log))
            return {};
        bool op_failed = false;
        std::string line = log_failure(log, &op_failed);
        if (!op_failed || i + 1 == folders.size())
            return deck.title + ": ngspice run failed before (" +
                   (line.empty() ? "see its log" : "log line '" + line + "'") + "), log " + log.string();
    }
    return {};
}

}  // namespace

fs::path write_deck_folder(const Deck& deck, const fs::path& into)
{
    Hashes hashes = hash_deck(deck);
    fs::path folder = into / hashes.key;
    nlohmann::json description;
    description["title"] = deck.title;
    description["result_file"] = deck.result_file;
    description["rows"] = deck.rows;
    description["rows_at_least"] = deck.rows_at_least;
    description["columns"] = deck.columns;
    description["retry_options"] = deck.retry_options;
    description["third_options"] = deck.third_options;
    description["links"] = nlohmann::json::array();
    for (const auto& link : deck.links)
        description["links"].push_back({{"name", link.name}, {"target", fs::absolute(link.target).string()}});
    fs::create_directories(folder);
    write_text(folder / "deck.sp", deck.text);
    write_text(folder / "deck.json", description.dump(1) + "\n");
    return folder;
}

Deck read_deck_folder(const fs::path& folder)
{
    fs::path file = folder / "deck.json";
    if (!fs::is_regular_file(file) || !fs::is_regular_file(folder / "deck.sp"))
        throw Error(folder.string() + ": not a deck folder (deck.sp and deck.json)");
    Deck deck;
    try {
        auto description = nlohmann::json::parse(read_text(file));
        deck.title = description.at("title").get<std::string>();
        deck.result_file = description.at("result_file").get<std::string>();
        deck.rows = description.at("rows").get<std::size_t>();
        deck.rows_at_least = description.at("rows_at_least").get<bool>();
        deck.columns = description.at("columns").get<std::size_t>();
        deck.retry_options = description.at("retry_options").get<std::string>();
        deck.third_options = description.at("third_options").get<std::string>();
        for (const auto& link : description.at("links"))
            deck.links.push_back({link.at("name").get<std::string>(), link.at("target").get<std::string>()});
    } catch (const nlohmann::json::exception& error) {
        throw Error(file.string() + ": " + error.what());
    }
    deck.text = read_text(folder / "deck.sp");
    auto key = cache_key(deck);
    if (folder.filename() != key)
        throw Error(folder.string() + ": the deck's key is " + key + ", not the folder's name");
    return deck;
}

Result run(const Deck& deck, const RunOptions& options)
{
    Count count(options);
    if (deck.result_file.empty() || deck.result_file.find('/') != std::string::npos)
        throw Error(deck.title + ": result file '" + deck.result_file + "' is not a plain file name");
    if (options.cache_root.empty())
        throw Error(deck.title + ": no cache root given");
    if (deck.rows == 0 || deck.columns == 0)
        throw Error(deck.title + ": deck expects " + std::to_string(deck.rows) + " rows of "
                    + std::to_string(deck.columns) + " columns, so no result can be checked");

    Hashes hashes = hash_deck(deck);
    fs::path folder = options.cache_root / hashes.key;
    Result result;
    result.folder = folder;
    result.log = entry_log(folder);

    // cached entry
    if (fs::exists(folder)) {
        int served_by = 0;
        std::string reason = check_entry(folder, hashes, deck, result.rows, served_by);
        result.retried = served_by > 1;
        if (reason.empty()) {
            result.cached = true;
            count.cached();
            if (result.retried)
                std::cerr << "spice: " << deck.title << ": cached " << (served_by == 3 ? "third" : "second")
                          << " attempt with '" << (served_by == 3 ? deck.third_options : deck.retry_options)
                          << "', first log " << packed_path(folder / "first.log").string() << "\n";
            return result;
        }
        std::cerr << "spice: deleting corrupt cache entry " << folder.string() << " (" << reason << ")\n";
        fs::remove_all(folder);
    }

    // listing run
    if (!options.list_into.empty()) {
        std::string failure = recorded_failure(deck, hashes, options);
        if (!failure.empty())
            throw Error(failure);
        write_deck_folder(deck, options.list_into);
        count.listed();
        throw NotCached(deck.title + ": not cached, listed as " + (options.list_into / hashes.key).string());
    }

    // first attempt
    fs::create_directories(options.cache_root);
    fs::path work = options.cache_root / (hashes.key + temporary_suffix());
    bool op_failed = false;
    long peak_kb = 0;
    std::string reason = attempt(deck, deck.text, work, result.rows, op_failed, peak_kb);
    count.peak(peak_kb);

    // second and third attempts while the operating point fails
    struct Later {
        const std::string& options;
        std::string text;
        const char* suffix;   // of its failed folder
        const char* file;     // of its deck in the entry
    };
    std::vector<Later> later;
    if (!deck.retry_options.empty()) {
        later.push_back({deck.retry_options, retry_text(deck), ".retry", "retry.sp"});
        if (!deck.third_options.empty())
            later.push_back({deck.third_options, third_text(deck), ".third", "third.sp"});
    }
    std::string history = deck.title + ": ngspice run failed (" + reason + ")";
    std::vector<std::pair<std::string, fs::path>> logs;   // entry name, failed log
    const char* failed_suffix = "";
    int served = 1;
    for (const auto& next : later) {
        if (reason.empty() || !op_failed)
            break;
        fs::path log = keep_failed(work, deck, options, hashes.key + failed_suffix);
        history += ", log " + log.string();
        logs.emplace_back(logs.empty() ? "first.log" : "retry.log", log);
        std::cerr << "spice: " << deck.title << ": attempt failed (" << reason << "), log " << log.string()
                  << "; run again with '" << next.options << "'\n";
        work = options.cache_root / (hashes.key + temporary_suffix());
        reason = attempt(deck, next.text, work, result.rows, op_failed, peak_kb);
        count.peak(peak_kb);
        failed_suffix = next.suffix;
        ++served;
        if (!reason.empty()) {
            history += ", and again with '" + next.options + "' (" + reason + ")";
            continue;
        }
        fs::rename(work / "deck.sp", work / next.file);
        write_text(work / "deck.sp", deck.text);
        for (const auto& [name, failed_log] : logs)
            fs::copy_file(failed_log, work / name, fs::copy_options::overwrite_existing);
        result.retried = true;
    }

    if (!reason.empty()) {
        fs::path log = keep_failed(work, deck, options, hashes.key + failed_suffix);
        throw Error(history + ", log " + log.string());
    }

    // entry
    for (const auto& link : deck.links)
        fs::remove(work / link.name);
    pack_folder(work);
    write_text(work / "manifest", manifest_text(hashes, deck, served));
    std::error_code collision;
    fs::rename(work, folder, collision);
    if (collision) {
        // Another worker placed the same entry first
        fs::remove_all(work);
        std::vector<std::vector<double>> rows;
        int other_served = 0;
        std::string other = check_entry(folder, hashes, deck, rows, other_served);
        if (!other.empty())
            throw Error(deck.title + ": cannot place cache entry " + folder.string() + ": " + collision.message());
    }
    count.ran();
    return result;
}

std::vector<Result> run_all(const std::vector<Deck>& decks, const RunOptions& options)
{
    std::size_t total = decks.size();
    std::vector<Result> results(total);
    std::vector<std::exception_ptr> failures(total);

    std::size_t jobs = options.jobs > 0 ? static_cast<std::size_t>(options.jobs)
                                        : std::max(1u, std::thread::hardware_concurrency());
    jobs = std::min(jobs, std::max<std::size_t>(total, 1));

    std::atomic<std::size_t> next{0};
    std::mutex progress;
    std::size_t done = 0;
    std::size_t cached = 0;
    std::size_t failed = 0;

    auto worker = [&] {
        for (std::size_t index = next++; index < total; index = next++) {
            bool ok = true;
            try {
                results[index] = run(decks[index], options);
            } catch (...) {
                failures[index] = std::current_exception();
                ok = false;
            }
            std::lock_guard<std::mutex> lock(progress);
            ++done;
            if (!ok)
                ++failed;
            else if (results[index].cached)
                ++cached;
            if (options.progress)
                std::cerr << "spice " << done << "/" << total << " cached " << cached << " failed " << failed << "\n";
        }
    };

    std::vector<std::thread> workers;
    for (std::size_t i = 0; i < jobs; ++i)
        workers.emplace_back(worker);
    for (auto& thread : workers)
        thread.join();

    for (const auto& failure : failures)
        if (failure)
            std::rethrow_exception(failure);
    return results;
}

}  // namespace isocsm::spice

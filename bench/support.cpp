// =============================================================================
// support.cpp  Timing, dates and child runs shared by the benchmarks
// =============================================================================
#include "support.hpp"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <ctime>

#include "base/error.hpp"

namespace isocsm::bench {

double seconds_since(Clock::time_point start)
{
    return std::chrono::duration<double>(Clock::now() - start).count();
}

std::string utc_date()
{
    const std::time_t now = std::time(nullptr);
    std::tm utc{};
    gmtime_r(&now, &utc);
    char text[32];
    std::strftime(text, sizeof text, "%Y-%m-%d %H:%M UTC", &utc);
    return text;
}

int run_command(const std::vector<std::string>& arguments, const std::filesystem::path& log)
{
    std::vector<char*> argv;
    for (const auto& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);
    std::string log_text = log.string();

    pid_t child = fork();
    if (child < 0)
        throw Error("fork failed for " + arguments.front() + ": " + std::strerror(errno));
    if (child == 0) {
        int out = open(log_text.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
        int in = open("/dev/null", O_RDONLY | O_CLOEXEC);
        if (out < 0 || in < 0 || dup2(in, 0) < 0 || dup2(out, 1) < 0 || dup2(out, 2) < 0)
            _exit(126);
        execv(argv[0], argv.data());
        _exit(127);
    }
    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR)
            throw Error("waitpid failed for " + arguments.front() + ": " + std::strerror(errno));
    if (!WIFEXITED(status))
        throw Error(arguments.front() + " ended on signal " + std::to_string(WTERMSIG(status)) + ", log " + log_text);
    return WEXITSTATUS(status);
}

}  // namespace isocsm::bench

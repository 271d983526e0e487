// ============================================================
// Runner.cpp  Cached ngspice batch runs, two at a time
// ============================================================
#include "spice/Runner.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <regex>
#include <sstream>

#include "spice/Hash.h"
#include "spice/Includes.h"
#include "util/Text.h"

namespace fs = std::filesystem;

namespace cupring {

namespace {

std::string capture(const std::string& command) {
  std::string text;
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return text;
  char buffer[512];
  while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
  if (pclose(pipe) != 0) return "";
  return text;
}

// ngspice runs in the request's folder (the project's), so a deck names
// project files by relative paths and its cache key does not depend on where
// the project lies.
pid_t launch(const std::string& ngspice, const std::string& folder, const std::string& working_folder) {
  std::string deck = fs::absolute(folder + "/deck.sp").string();
  std::string listing = fs::absolute(folder + "/out.txt").string();
  std::string notes = fs::absolute(folder + "/err.txt").string();
  pid_t pid = fork();
  if (pid < 0) throw RunError("fork failed");
  if (pid == 0) {
    // Notes go apart from the listing, so they never split a printed line
    if (!working_folder.empty() && chdir(working_folder.c_str()) != 0) _exit(126);
    int out = open(listing.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    int err = open(notes.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (out < 0 || err < 0) _exit(126);
    int in = open("/dev/null", O_RDONLY);
    dup2(in, 0);
    dup2(out, 1);
    dup2(err, 2);
    execlp(ngspice.c_str(), ngspice.c_str(), "-b", deck.c_str(), static_cast<char*>(nullptr));
    _exit(127);
  }
  return pid;
}

std::string format_values(const std::map<std::string, double>& values) {
  std::ostringstream text;
  text.precision(12);
  for (const auto& [name, value] : values) text << name << " = " << value << "\n";
  return text.str();
}

}  // namespace

std::map<std::string, double> parse_measures(const std::string& listing) {
  static const std::regex line_pattern(
      R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(\s|$))");
  std::map<std::string, double> values;
  std::istringstream in(listing);
  std::string line;
  std::smatch match;
  while (std::getline(in, line))
    if (std::regex_search(line, match, line_pattern)) values[lower(match[1])] = std::stod(match[2]);
  return values;
}

int transient_operating_points(const std::string& notes) {
  std::istringstream in(notes);
  std::string line;
  int count = 0;
  while (std::getline(in, line))
    if (lower(trim(line)) == "note: transient op finished successfully") ++count;
  return count;
}

std::string first_error_line(const std::string& listing) {
  std::istringstream in(listing);
  std::string line;
  std::string found;
  int following = 0;
  while (std::getline(in, line)) {
    std::string text = lower(trim(line));
    if (!found.empty()) {
      // The two lines after an error name the element and the cause.
      if (!text.empty()) found += " | " + trim(line);
      if (--following == 0) break;
      continue;
    }
    if (text.rfind("error", 0) == 0 || text.find(" failed!") != std::string::npos ||
        text.find("could not find a valid modelname") != std::string::npos ||
        text.find("fatal") != std::string::npos) {
      found = trim(line);
      following = 2;
    }
  }
  return found;
}

Runner::Runner(std::string runs_folder, std::string ngspice, int jobs)
    : runs_folder_(std::move(runs_folder)), ngspice_(std::move(ngspice)), jobs_(jobs) {
  if (jobs_ < 1 || jobs_ > 2) throw RunError("at most two ngspice runs go at a time");
}

const std::string& Runner::version() {
  if (version_.empty()) {
    version_ = capture(ngspice_ + " -v 2>&1");
    if (version_.find("ngspice") == std::string::npos)
      throw RunError("cannot run " + ngspice_ + " -v");
  }
  return version_;
}

std::string Runner::cache_key(const RunRequest& request) {
  std::string material = "deck\n" + request.deck + "\nversion\n" + version() + "\n";
  // Included files count by content, hashed every time, so an edited model
  // file is never mistaken for the old one; the deck already holds their names.
  for (const auto& file : included_files(request.deck, request.folder, request.name))
    material += "file " + sha256_hex(read_file(file)) + "\n";
  return sha256_hex(material);
}

std::vector<RunResult> Runner::run_all(const std::vector<RunRequest>& requests) {
  if (list_limit_ && requests.size() > list_limit_)
    throw RunError("a step of " + std::to_string(requests.size()) + " decks exceeds run_list_maxsize " +
                   std::to_string(list_limit_));
  fs::create_directories(runs_folder_);
  std::vector<RunResult> results(requests.size());
  std::vector<size_t> queue;
  for (size_t i = 0; i < requests.size(); ++i) {
    results[i].key = cache_key(requests[i]);
    results[i].folder = (fs::path(runs_folder_) / results[i].key).string();
    fs::path done = fs::path(results[i].folder) / "measures.txt";
    if (fs::exists(done)) {
      results[i].values = parse_measures(read_file(done.string()));
      results[i].cached = true;
      ++cache_hits_;
    } else {
      queue.push_back(i);
    }
  }

  using Clock = std::chrono::steady_clock;
  std::map<pid_t, size_t> running;
  std::map<size_t, Clock::time_point> started;
  std::string failure;
  size_t next = 0;
  auto finish = [&](size_t index, int status) {
    double seconds = std::chrono::duration<double>(Clock::now() - started[index]).count();
    const RunRequest& request = requests[index];
    RunResult& result = results[index];
    std::string temporary = result.folder + ".part";
    std::string listing = read_file(temporary + "/out.txt");
    std::string error = first_error_line(listing);
    if (error.empty()) error = first_error_line(read_file(temporary + "/err.txt"));
    bool exited = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    auto values = parse_measures(listing);
    std::string missing;
    for (const auto& name : request.measures)
      if (!values.count(lower(name))) missing += " " + name;
    if (!exited || !error.empty() || !missing.empty()) {
      std::string kept = result.folder + ".failed";
      fs::remove_all(kept);
      fs::rename(temporary, kept);
      std::ostringstream message;
      message << request.name << ": ngspice run failed, deck " << kept << "/deck.sp";
      if (!exited) message << " (exit status " << (WIFEXITED(status) ? WEXITSTATUS(status) : -1) << ")";
      if (!error.empty()) message << ": " << error;
      if (!missing.empty()) message << "; missing measures:" << missing;
      if (failure.empty()) failure = message.str();
      return;
    }
    result.values = values;
    write_file(temporary + "/measures.txt", format_values(values));
    fs::remove_all(result.folder);
    fs::rename(temporary, result.folder);
    ++runs_done_;
    std::cout << "  run " << runs_done_ << ": " << request.name << " done in " << std::fixed
              << std::setprecision(1) << seconds << " s\n" << std::defaultfloat << std::flush;
  };

  while ((next < queue.size() && failure.empty()) || !running.empty()) {
    while (failure.empty() && next < queue.size() && static_cast<int>(running.size()) < jobs_) {
      size_t index = queue[next++];
      std::string temporary = results[index].folder + ".part";
      fs::remove_all(temporary);
      fs::create_directories(temporary);
      write_file(temporary + "/deck.sp", requests[index].deck);
      std::cout << "  deck " << next << " of " << queue.size() << ": " << requests[index].name
                << " (" << results[index].key.substr(0, 12) << ")\n" << std::flush;
      started[index] = Clock::now();
      running[launch(ngspice_, temporary, requests[index].folder)] = index;
    }
    int status = 0;
    pid_t pid = waitpid(-1, &status, 0);
    if (pid < 0) break;
    auto found = running.find(pid);
    if (found == running.end()) continue;
    size_t index = found->second;
    running.erase(found);
    finish(index, status);
  }
  if (!failure.empty()) throw RunError(failure);
  return results;
}

}  // namespace cupring

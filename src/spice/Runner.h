// ============================================================
// Runner.h  Cached ngspice batch runs, two at a time
// ============================================================
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace cupring {

struct RunRequest {
  std::string name;                   // what the run is for, printed in errors
  std::string deck;                   // rendered deck text
  std::string folder;                 // folder that relative includes start from, where ngspice runs
  std::vector<std::string> measures;  // each must be printed as name = value
};

struct RunResult {
  std::string key;
  std::string folder;
  bool cached = false;
  std::map<std::string, double> values;
};

class RunError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

class Runner {
public:
  Runner(std::string runs_folder, std::string ngspice = "ngspice", int jobs = 2);

  // SHA-256 of the deck, the content of every file it includes, and the ngspice version.
  std::string cache_key(const RunRequest& request);

  // Runs every request not already cached, at most `jobs` at a time. The first
  // failure stops the step: no new run starts, and RunError names the deck. A
  // step of more decks than the list limit fails before any runs.
  std::vector<RunResult> run_all(const std::vector<RunRequest>& requests);

  const std::string& version();
  int jobs() const { return jobs_; }

  // At most this many decks in one run_all; 0 leaves the count open.
  void set_list_limit(size_t limit) { list_limit_ = limit; }
  int cache_hits() const { return cache_hits_; }
  int runs_done() const { return runs_done_; }

private:
  std::string runs_folder_;
  std::string ngspice_;
  int jobs_;
  size_t list_limit_ = 0;
  std::string version_;
  int cache_hits_ = 0;
  int runs_done_ = 0;
};

// Parses every `name = number` line of an ngspice listing.
std::map<std::string, double> parse_measures(const std::string& listing);

// The first line that marks an ngspice error, or "" when there is none.
std::string first_error_line(const std::string& listing);

// How many operating points ngspice's notes say it reached only by its
// transient operating point, every other stepping having failed: such a
// state need not be the DC one.
int transient_operating_points(const std::string& notes);

}  // namespace cupring

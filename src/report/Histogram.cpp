// ============================================================
// Histogram.cpp  Relative-error histograms as CSV and PNG
// ============================================================
#include "report/Histogram.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "util/Text.h"

extern char** environ;

namespace cupring {

namespace {

// gnuplot single-quoted string: a quote inside is doubled.
std::string gp_quote(const std::string& text) {
  std::string out = "'";
  for (char c : text) out += c == '\'' ? std::string("''") : std::string(1, c);
  return out + "'";
}

std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"\n") == std::string::npos) return text;
  std::string out = "\"";
  for (char c : text) out += c == '"' ? std::string("\"\"") : std::string(1, c);
  return out + "\"";
}

// Runs gnuplot on `script` with output and errors into `log`; returns the exit status.
int run_gnuplot(const std::string& script, const std::string& log) {
  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);
  std::string program = "gnuplot";
  char* argv[] = {program.data(), const_cast<char*>(script.c_str()), nullptr};
  pid_t pid = 0;
  int spawned = posix_spawnp(&pid, "gnuplot", &actions, nullptr, argv, environ);
  posix_spawn_file_actions_destroy(&actions);
  if (spawned != 0) return -1;
  int status = 0;
  if (waitpid(pid, &status, 0) < 0) return -1;
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

void write_histogram(const std::string& prefix, const std::string& title,
                     const std::vector<HistogramSeries>& series, double bin_percent) {
  if (!(bin_percent > 0.0) || !std::isfinite(bin_percent)) throw std::invalid_argument("histogram bin width must be positive");
  if (series.empty()) throw std::invalid_argument("histogram has no series");
  // Bin k holds [k w, (k + 1) w): a value on an edge goes to the bin above it.
  auto bin_of = [&](double v) {
    long k = static_cast<long>(std::floor(v / bin_percent));
    if (v >= (k + 1) * bin_percent) ++k;
    if (v < k * bin_percent) --k;
    return k;
  };
  long lo = 0, hi = 0;
  bool first = true;
  for (const HistogramSeries& s : series) {
    if (s.percent.empty()) throw std::invalid_argument("histogram series " + s.name + " is empty");
    for (double v : s.percent) {
      if (!std::isfinite(v)) throw std::invalid_argument("histogram series " + s.name + " holds a value that is not finite");
      long k = bin_of(v);
      lo = first ? k : std::min(lo, k);
      hi = first ? k : std::max(hi, k);
      first = false;
    }
  }
  if (hi - lo >= 100000) throw std::invalid_argument("histogram would need more than 100000 bins");

  std::vector<std::vector<long>> counts(series.size(), std::vector<long>(hi - lo + 1, 0));
  for (size_t s = 0; s < series.size(); ++s)
    for (double v : series[s].percent) ++counts[s][bin_of(v) - lo];

  std::ostringstream csv;
  csv << "lower_percent,upper_percent";
  for (const HistogramSeries& s : series) csv << "," << csv_field(s.name);
  csv << "\n";
  for (long k = lo; k <= hi; ++k) {
    csv << format_number(k * bin_percent) << "," << format_number((k + 1) * bin_percent);
    for (size_t s = 0; s < series.size(); ++s) csv << "," << counts[s][k - lo];
    csv << "\n";
  }
  std::string csv_path = prefix + ".csv", png_path = prefix + ".png", gp_path = prefix + ".gp";
  write_file(csv_path, csv.str());

  std::ostringstream gp;
  gp << "if (strstrt(GPVAL_TERMINALS, 'pngcairo') > 0) { set terminal pngcairo size 1000,600 } "
        "else { set terminal png size 1000,600 }\n"
     << "set output " << gp_quote(png_path) << "\n"
     << "set datafile separator ','\n"
     << "set title " << gp_quote(title) << " noenhanced\n"
     << "set style data histograms\n"
     << "set style histogram clustered gap 1\n"
     << "set style fill solid 0.8 border -1\n"
     << "set xlabel 'relative error, lower bin edge (%)'\n"
     << "set ylabel 'count'\n"
     << "set yrange [0:*]\n"
     << "set xtics rotate by -45\n"
     << "set key noenhanced\n"
     << "plot ";
  for (size_t s = 0; s < series.size(); ++s)
    gp << (s ? ", " : "") << gp_quote(csv_path) << " skip 1 using " << s + 3 << (s ? "" : ":xtic(1)") << " title "
       << gp_quote(series[s].name);
  gp << "\n";
  write_file(gp_path, gp.str());

  std::filesystem::remove(png_path);
  std::string log = prefix + ".gp.log";
  int status = run_gnuplot(gp_path, log);
  if (status != 0) {
    std::string detail;
    try {
      detail = trim(read_file(log));
    } catch (const std::exception&) {
    }
    throw std::runtime_error(status < 0 ? "cannot run gnuplot for " + gp_path + (detail.empty() ? "" : ": " + detail)
                                        : "gnuplot failed on " + gp_path + " (exit " + std::to_string(status) + ")" +
                                              (detail.empty() ? "" : ": " + detail));
  }
  std::error_code ec;
  if (!std::filesystem::exists(png_path) || std::filesystem::file_size(png_path, ec) == 0)
    throw std::runtime_error("gnuplot did not write " + png_path);
}

}  // namespace cupring

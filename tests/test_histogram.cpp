// ============================================================
// test_histogram.cpp  Relative-error histograms as CSV and PNG
// ============================================================
#include <gtest/gtest.h>

#include <sys/stat.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>

#include "report/Histogram.h"
#include "util/Text.h"

using namespace cupring;
namespace fs = std::filesystem;

namespace {

const fs::path kRuns = fs::path(CUPRING_ROOT) / "build" / "test-runs" / "histogram";

std::vector<HistogramSeries> two_series() {
  return {{"OUT-PAD index", {-7.5, -2.5, 0.0, 2.5, 5.0, 12.0}}, {"OUT-PAD physical", {1.0, 4.99, 5.0}}};
}

// Runs `body` with PATH set to `path`, restoring PATH afterwards.
template <class Body>
void with_path(const std::string& path, Body body) {
  const char* old = std::getenv("PATH");
  std::string saved = old ? old : "";
  setenv("PATH", path.c_str(), 1);
  try {
    body();
  } catch (...) {
    setenv("PATH", saved.c_str(), 1);
    throw;
  }
  setenv("PATH", saved.c_str(), 1);
}

// A folder holding a fake gnuplot that runs `script`.
std::string fake_gnuplot(const std::string& name, const std::string& script) {
  fs::path folder = kRuns / name;
  fs::create_directories(folder);
  std::string program = (folder / "gnuplot").string();
  write_file(program, "#!/bin/sh\n" + script + "\n");
  chmod(program.c_str(), 0755);
  return folder.string();
}

}  // namespace

TEST(Histogram, CsvRowsAndPng) {
  fs::remove_all(kRuns / "two");
  std::string prefix = (kRuns / "two" / "errors").string();
  write_histogram(prefix, "PAD from OUT: relative error", two_series(), 5.0);

  // Bins are [k 5, (k + 1) 5) %: a value on an edge goes to the bin above it,
  // so 0.0 goes to [0, 5) and 5.0 (in both series) to [5, 10).
  //   index:    -7.5 -> [-10,-5)  -2.5 -> [-5,0)  0.0, 2.5 -> [0,5)  5.0 -> [5,10)  12.0 -> [10,15)
  //   physical:  1.0, 4.99 -> [0,5)  5.0 -> [5,10)
  EXPECT_EQ(read_file(prefix + ".csv"),
            "lower_percent,upper_percent,OUT-PAD index,OUT-PAD physical\n"
            "-10,-5,1,0\n"
            "-5,0,1,0\n"
            "0,5,2,2\n"
            "5,10,1,1\n"
            "10,15,1,0\n");
  EXPECT_TRUE(fs::exists(prefix + ".gp"));
  std::string png = read_file(prefix + ".png");
  ASSERT_GE(png.size(), 8u);
  EXPECT_EQ(png.substr(0, 8), std::string("\x89PNG\r\n\x1a\n", 8));
}

TEST(Histogram, EmptySeriesOrNanFails) {
  std::string prefix = (kRuns / "bad" / "errors").string();
  EXPECT_THROW(write_histogram(prefix, "t", {{"a", {1.0}}, {"b", {}}}, 5.0), std::invalid_argument);
  EXPECT_THROW(write_histogram(prefix, "t", {{"a", {1.0, std::nan("")}}}, 5.0), std::invalid_argument);
  EXPECT_THROW(write_histogram(prefix, "t", {{"a", {std::numeric_limits<double>::infinity()}}}, 5.0),
               std::invalid_argument);
}

TEST(Histogram, MissingGnuplotFails) {
  fs::path empty = kRuns / "empty-path";
  fs::remove_all(empty);
  fs::create_directories(empty);
  std::string prefix = (kRuns / "no-gnuplot" / "errors").string();
  with_path(empty.string(), [&] { EXPECT_THROW(write_histogram(prefix, "t", two_series(), 5.0), std::runtime_error); });
  EXPECT_NE(std::getenv("PATH"), nullptr);
  EXPECT_NE(std::string(std::getenv("PATH")), empty.string());
}

TEST(Histogram, FailingGnuplotOrNoPngFails) {
  std::string prefix = (kRuns / "fake" / "errors").string();
  with_path(fake_gnuplot("failing", "exit 3"),
            [&] { EXPECT_THROW(write_histogram(prefix, "t", two_series(), 5.0), std::runtime_error); });
  with_path(fake_gnuplot("silent", "exit 0"),
            [&] { EXPECT_THROW(write_histogram(prefix, "t", two_series(), 5.0), std::runtime_error); });
}

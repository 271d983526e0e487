// ============================================================
// Histogram.h  Relative-error histograms as CSV and PNG
// ============================================================
#pragma once

#include <string>
#include <vector>

namespace cupring {

struct HistogramSeries {
  std::string name;             // e.g. OUT-PAD index
  std::vector<double> percent;  // relative errors in percent
};

// Writes PREFIX.csv (one row per bin: lower edge, upper edge, one count per
// series) and PREFIX.png drawn by gnuplot from it. Bins are `bin_percent`
// wide and cover every value. Throws when gnuplot is missing or fails, or
// when a series is empty or holds a value that is not finite.
void write_histogram(const std::string& prefix, const std::string& title,
                     const std::vector<HistogramSeries>& series, double bin_percent);

}  // namespace cupring
